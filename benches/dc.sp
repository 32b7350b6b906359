rest offset and source floor of the leakage loop
.include cells/channel.sp
.param leakage=0 vth=0.3 code=6
xchan in cal ibias vref vth trim3 trim2 trim1 trim0 ph_rst hit ph_out vdd 0 channel
.include benches/fixture.sp
vcal cal_source 0 0.8
rcal cal_source cal 1k
vph_rst ph_rst 0 0

* The loop integrates a few pA, so the default gmin and abstol of 1 pA would each move the
* operating point by millivolts.
.options reltol=1e-3 abstol=1e-15 gmin=1e-18

.control
set num_threads=1

* OPERATING POINT AND LEAKAGE SWEEP
* A failed operating point must void the run, not fall back on a transient. Newton converges at
* full leakage on its own, and the sweep carries that solution down to no leakage.
optran 1 1 1 0 0 0
save all @n.xchan.xpreamp.xsource.xpsource.nsg13_lv_pmos[ids]
dc ileakage 150n 0 -1n
let offset = 1e3*(v(xchan.csa_out) - v(xchan.vbl))
let source_pa = 1e12*@n.xchan.xpreamp.xsource.xpsource.nsg13_lv_pmos[ids]
let vint = v(xchan.xpreamp.vint)
let offset_0na_mv = offset[150]
let offset_1na_mv = offset[149]
let offset_150na_mv = offset[0]
let source_floor_pa = source_pa[150]
let source_150na_na = source_pa[0]/1000
let vint_0na = vint[150]
let vint_1na = vint[149]
let vint_150na = vint[0]
let rest_offset_mv = vecmax(abs(offset[149]))
if abs(offset[150]) > rest_offset_mv
  let rest_offset_mv = abs(offset[150])
end
if abs(offset[0]) > rest_offset_mv
  let rest_offset_mv = abs(offset[0])
end
echo "offset_0na_mv = $&offset_0na_mv"
echo "offset_1na_mv = $&offset_1na_mv"
echo "offset_150na_mv = $&offset_150na_mv"
echo "source_floor_pa = $&source_floor_pa"
echo "source_150na_na = $&source_150na_na"
echo "vint_0na = $&vint_0na"
echo "vint_1na = $&vint_1na"
echo "vint_150na = $&vint_150na"
echo "rest_offset_mv = $&rest_offset_mv"
.endc
.end
