rest offset and source floor of the leakage loop
.include cells/bias.sp
.include cells/preamp.sp
.include cells/shaper.sp
.param leakage=0 code=6

* SUPPLY AND CHIP SURROUNDINGS
vsupply vdd 0 {vdd}
iibias vdd ibias 1u
ribias vdd ibias 100meg
cibias ibias 0 0.2p
vvref vref_source 0 0.15
rvref vref_source vref 1k
vtrim3 trim3_source 0 {vdd*(floor(code/8)-2*floor(code/16))}
vtrim2 trim2_source 0 {vdd*(floor(code/4)-2*floor(code/8))}
vtrim1 trim1_source 0 {vdd*(floor(code/2)-2*floor(code/4))}
vtrim0 trim0_source 0 {vdd*(code-2*floor(code/2))}
rtrim3 trim3_source trim3 1k
rtrim2 trim2_source trim2 1k
rtrim1 trim1_source trim1 1k
rtrim0 trim0_source trim0 1k
vcal cal_source 0 0.8
rcal cal_source cal 1k

* DETECTOR
cdetector in 0 2p
ileakage in 0 {leakage}

* BIAS, PREAMP AND ITS LOAD
* The channel's wiring up to the shaper's input section. Past its series capacitor nothing draws DC
* current from csa_out, and Newton does not converge on the whole channel at the slow corner.
xbias ibias vref vbl vrst ib_preamp ib_preamp_low ib_shaper ib_peakhold ib_comparator vdd 0 bias
xpreamp in cal csa_out vbl ib_preamp ib_preamp_low vdd 0 preamp
xdecoder trim3 trim2 trim1 trim0 short3 short2 short1 short0 select3 select2 select1 select0 vdd 0 shaper_decoder
xinput csa_out shaper_x vref short3 short2 short1 short0 0 shaper_input
cota_input shaper_x 0 0.1p
rshaper_bias vdd ib_shaper 1meg
rpeakhold_bias vdd ib_peakhold 1meg
rcomparator_bias vdd ib_comparator 1meg
cwire_in in 0 30f
cwire_csa_out csa_out 0 15f
cwire_vbl vbl 0 10f

* The loop integrates a few pA, so the default gmin and abstol of 1 pA would each move the
* operating point by millivolts.
.options reltol=1e-3 abstol=1e-15 gmin=1e-18

.control
set num_threads=1

* OPERATING POINT AND LEAKAGE SWEEP
* A failed operating point must void the run, not fall back on a transient. Newton converges on its
* own where the detector leaks 10 nA the other way, because the loop then holds the source fully off
* and the low clamp holds csa_out. The sweep carries that solution up to 200 nA in steps of 0.1 nA.
* The last point shows the source's ceiling with in at its operating point.
optran 1 1 1 0 0 0
save all @n.xpreamp.xsource.xpsource.nsg13_lv_pmos[ids]
dc ileakage -10n 200n 0.1n
let offset = 1e3*(v(csa_out) - v(vbl))
let source = @n.xpreamp.xsource.xpsource.nsg13_lv_pmos[ids]
let vint = v(xpreamp.vint)
let offset_0na_mv = offset[100]
let offset_1na_mv = offset[110]
let offset_150na_mv = offset[1600]
let source_floor_pa = 1e12*source[0]
let source_0na_pa = 1e12*source[100]
let source_150na_na = 1e9*source[1600]
let vint_off = vint[0]
let vint_0na = vint[100]
let vint_1na = vint[110]
let vint_150na = vint[1600]
let offset_200na_mv = offset[2100]
let source_200na_na = 1e9*source[2100]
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
