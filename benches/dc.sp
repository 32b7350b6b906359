rest offset and source floor of the leakage loop
.include cells/channel.sp
.param leakage=0 vth=0.3 code=6
xchan in cal ibias vref vth trim3 trim2 trim1 trim0 ph_rst hit ph_out vdd 0 channel
.include benches/fixture.sp
vcal cal_source 0 0.8
vph_rst ph_rst_source 0 0

* The sweep holds to the loop's solution at the slow corner only with reltol at its default.
.options reltol=1e-3

.control
* OPERATING POINT AND LEAKAGE SWEEP
* Newton converges on its own where the detector leaks 20 nA the other way, because the loop then
* holds the source fully off and the low clamp holds csa_out. The sweep carries that solution up
* to 200 nA in steps of 0.1 nA, and its last point shows the source's ceiling with in at its
* operating point.
* benches/probes.spiceinit names the leakage source's device, which the extraction renumbers.
source benches/probes.spiceinit
save all $source_current
dc ileakage -20n 200n 0.1n
source benches/source_check.spiceinit
let offset = 1e3*(v(xchan.csa_out) - v(xchan.vbl))
let source = $source_current
let vint = v(xchan.xpreamp.vint)
let offset_0na_mv = offset[200]
let offset_1na_mv = offset[210]
let offset_150na_mv = offset[1700]
let source_floor_pa = 1e12*source[0]
let source_0na_pa = 1e12*source[200]
let source_150na_na = 1e9*source[1700]
let vint_off = vint[0]
let vint_0na = vint[200]
let vint_1na = vint[210]
let vint_150na = vint[1700]
let offset_200na_mv = offset[2200]
let source_200na_na = 1e9*source[2200]
let rest_offset_mv = abs(offset_0na_mv)
if abs(offset_1na_mv) > rest_offset_mv
  let rest_offset_mv = abs(offset_1na_mv)
end
if abs(offset_150na_mv) > rest_offset_mv
  let rest_offset_mv = abs(offset_150na_mv)
end
echo "offset_0na_mv = $&offset_0na_mv"
echo "offset_1na_mv = $&offset_1na_mv"
echo "offset_150na_mv = $&offset_150na_mv"
echo "source_0na_pa = $&source_0na_pa"
echo "source_150na_na = $&source_150na_na"
echo "source_floor_pa = $&source_floor_pa"
echo "vint_0na = $&vint_0na"
echo "vint_1na = $&vint_1na"
echo "vint_150na = $&vint_150na"
echo "vint_off = $&vint_off"
echo "offset_200na_mv = $&offset_200na_mv"
echo "source_200na_na = $&source_200na_na"
echo "rest_offset_mv = $&rest_offset_mv"
.endc
.end
