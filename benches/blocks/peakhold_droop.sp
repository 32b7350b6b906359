peak hold droop over 20 us
.include cells/channel.sp
.param step=4m vth=0.15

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
vcsa csa_source 0 pwl(0 0.35 2u 0.35 2.005u {0.35+step})
rcsa csa_source csa_out 1k
vtrim trim_high 0 {vdd}
rtrim3 0 trim3 1k
rtrim2 trim_high trim2 1k
rtrim1 trim_high trim1 1k
rtrim0 0 trim0 1k
xshaper csa_out vref trim3 trim2 trim1 trim0 sh_out ib_shaper vdd 0 shaper
cwire_sh_out sh_out 0 25f

* COMPARATOR
vvth vth_source 0 {vth}
rvth vth_source vth 1k
xcomparator sh_out vth hit ib_comparator vdd 0 comparator
chit hit 0 35f ; wire and pin load

* RESET
* ph_rst clears the hold and leaves its latch in reset before the event.
vph_rst ph_rst_source 0 pwl(0 0 0.2u 0 0.205u {vdd} 0.305u {vdd} 0.31u 0)
rph_rst ph_rst_source ph_rst 1k

xdut sh_out hit ph_rst vrst ph_out ib_peakhold vdd 0 peakhold
cph_out ph_out 0 0.21p ; readout load and wire

.options method=gear reltol=1e-4 abstol=1e-12 itl4=100 chgtol=1e-16

.control
set num_threads=1
save v(sh_out) v(hit) v(ph_out) v(vdd)
let droop = vector(2)
let held = vector(2)
let peaks = vector(2)
let gains = vector(2)
let threshold = 0.15
compose targets values 3m 300m

* IDLE TRIP POINT
* vth sits 1.5 mV above the idle trip point, as in the channel.
dc vvth 0.12 0.18 0.1m
let hit_share = v(hit)/v(vdd)
let trip = -1
meas dc trip when hit_share=0.5 fall=1
let const.threshold = trip + 1.5m
if trip < 0
  let const.threshold = 0.15
end
echo "trip_v = $&trip"

* SHAPER GAIN
* Steps at csa_out size each event by its sh_out peak above the baseline. The shaper compresses
* a little near full scale, so the large event is sized from a second step close to its own size.
foreach event 0 1
  setplot const
  let size = 40m
  if $event > 0
    let size = targets[1]/gains[0]
  end
  alterparam step = $&size
  reset
  alter vvth dc = $&threshold
  tran 5n 8u
  meas tran baseline avg v(sh_out) from=1.5u to=2u
  meas tran peak max v(sh_out) from=2u to=8u
  let const.gains[$event] = (peak - baseline)/size
end
setplot const
let gain_small = gains[0]
let gain_large = gains[1]
echo "shaper_gain_small = $&gain_small"
echo "shaper_gain_large = $&gain_large"

* 3 MV AND 300 MV EVENTS
* The hold is settled 1 us after hit falls, and the window runs 20 us from there.
foreach event 0 1
  setplot const
  let size = targets[$event]/gains[$event]
  alterparam step = $&size
  reset
  alter vvth dc = $&threshold
  tran 5n 37u
  let released = -1
  meas tran released when v(hit)=0.66 fall=1 from=2u
  let start = released + 1u
  let finish = start + 20u
  meas tran baseline avg v(sh_out) from=1.5u to=2u
  meas tran peak max v(sh_out) from=2u to=10u
  meas tran settled find v(ph_out) at=$&start
  meas tran highest max v(ph_out) from=$&start to=$&finish
  meas tran lowest min v(ph_out) from=$&start to=$&finish
  let const.droop[$event] = 1000*max(highest - settled, settled - lowest)
  let const.held[$event] = 1000*(settled - baseline)
  let const.peaks[$event] = 1000*(peak - baseline)
  if released < 0
    let const.droop[$event] = 999
  end
  let peak_mv = 1000*(peak - baseline)
  let held_mv = 1000*(settled - baseline)
  echo "event $event: hit falls at $&released s, peak $&peak_mv mV, held $&held_mv mV above the baseline"
end
setplot const
if min(gain_small, gain_large) < 0.1
  let droop[0] = 999
  let droop[1] = 999
end
let droop_mv_small = droop[0]
let droop_mv_large = droop[1]
let droop_mv = max(droop_mv_small, droop_mv_large)
let peak_small_mv = peaks[0]
let peak_large_mv = peaks[1]
let held_small_mv = held[0]
let held_large_mv = held[1]
echo "peak_small_mv = $&peak_small_mv"
echo "peak_large_mv = $&peak_large_mv"
echo "held_small_mv = $&held_small_mv"
echo "held_large_mv = $&held_large_mv"
echo "droop_mv_small = $&droop_mv_small"
echo "droop_mv_large = $&droop_mv_large"
echo "droop_mv = $&droop_mv"
.endc
.end
