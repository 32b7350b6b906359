comparator trip point, hysteresis and delay
.include cells/channel.sp
.param level0=0.13 level1=0.17 level2=0.13 time1=1u time2=41u time3=81u

* SUPPLY AND BIAS
vsupply vdd 0 {vdd}
iibias vdd ibias 1u
ribias vdd ibias 100meg
vvref vref_source 0 0.15
rvref vref_source vref 1k
xbias ibias vref vbl vrst ib_preamp ib_preamp_low ib_shaper ib_peakhold ib_comparator vdd 0 bias
xpreamp_diode ib_preamp ib_preamp vdd vdd sg13_lv_pmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; stands for the preamp's bias diode
xpreamp_low_diode ib_preamp_low ib_preamp_low vdd vdd sg13_lv_pmos w=0.3u l=10u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u ; stands for the preamp's 10 nA diode
cwire_vrst vrst 0 10f
cwire_bias3 ib_shaper 0 10f
cwire_bias4 ib_peakhold 0 10f
cwire_bias5 ib_comparator 0 10f

* SHAPER AT CODE 6
vcsa csa_source 0 0.35
rcsa csa_source csa_out 1k
vtrim trim_high 0 {vdd}
rtrim3 0 trim3 1k
rtrim2 trim_high trim2 1k
rtrim1 trim_high trim1 1k
rtrim0 0 trim0 1k
xshaper csa_out vref trim3 trim2 trim1 trim0 sh_out ib_shaper vdd 0 shaper
cwire_sh_out sh_out 0 25f

* THRESHOLD
* The sweep runs vth up and down at 1 mV/us, and the step has 5 ns edges.
vvth vth_source 0 pwl(0 {level0} {time1} {level0} {time2} {level1} {time3} {level2})
rvth vth_source vth 1k

* PEAK HOLD AS LOAD
vph_rst ph_rst_source 0 0
rph_rst ph_rst_source ph_rst 1k
xpeakhold sh_out hit ph_rst vrst ph_out ib_peakhold vdd 0 peakhold
cph_out ph_out 0 0.21p
chit hit 0 35f ; wire and pin load

vcomparator_supply vdd comparator_vdd 0
xdut sh_out vth hit ib_comparator comparator_vdd 0 comparator

.options method=gear reltol=1e-4 abstol=1e-12 itl4=100 chgtol=1e-16

.control
set num_threads=1
save v(sh_out) v(vth) v(hit) v(vdd) i(vcomparator_supply)
let vth_fall = -1
let vth_rise = -1
let delay_ns = -1
let baseline = 0
let power_uw = 0

* TRIP POINTS
tran 10n 82u 0 100n
let hit_share = v(hit)/v(vdd)
meas tran vth_fall find v(vth) when hit_share=0.5 fall=1 from=1u
meas tran vth_rise find v(vth) when hit_share=0.5 rise=1 from=41u
meas tran baseline avg v(sh_out) from=1u to=81u
meas tran supply_avg avg i(vcomparator_supply) from=0.5u to=1u
meas tran supply_v find v(vdd) at=0.5u
let const.vth_fall = vth_fall
let const.vth_rise = vth_rise
let const.baseline = baseline
let const.power_uw = 1e6*supply_v*supply_avg
setplot const
let hysteresis_mv = 1000*(vth_fall - vth_rise)
let offset_mv = 1000*((vth_fall + vth_rise)/2 - baseline)
if vth_fall < 0
  let hysteresis_mv = 999
end
if vth_rise < 0
  let hysteresis_mv = 999
end

* DELAY AT 2 MV OVERDRIVE
* vth falls from 10 mV above the rising trip point to 2 mV below it.
let start = vth_rise + 10m
let finish = vth_rise - 2m
let middle = (start + finish)/2
set middle = $&middle
alterparam level0 = $&start
alterparam level1 = $&finish
alterparam level2 = $&finish
alterparam time1 = 5u
alterparam time2 = 5.005u
alterparam time3 = 10u
reset
tran 1n 10u
let step_mid = -1
let hit_rise = -1
meas tran step_mid when v(vth)=$middle fall=1 from=4.9u
let hit_share = v(hit)/v(vdd)
meas tran hit_rise when hit_share=0.5 rise=1 from=4.9u
let const.delay_ns = 1e9*(hit_rise - step_mid)
if hit_rise < 0
  let const.delay_ns = 999
end
if step_mid < 0
  let const.delay_ns = 999
end
setplot const

let sh_out_v = baseline
echo "sh_out_v = $&sh_out_v"
echo "trip_v = $&vth_rise"
echo "offset_mv = $&offset_mv"
echo "hysteresis_mv = $&hysteresis_mv"
echo "delay_2mv_ns = $&delay_ns"
echo "comparator_power_uw = $&power_uw"
.endc
.end
