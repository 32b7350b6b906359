peak hold idle after reset
.include cells/channel.sp
.param vth=0.15 first=0.4 second=4m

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
* A large event at 2 us, then a small one at 1022 us after 1 ms in reset. The csa_out steps
* stay up, because the shaper passes no DC.
vcsa csa_source 0 pwl(0 0.35 2u 0.35 2.005u {0.35+first} 1022u {0.35+first} 1022.005u {0.35+first+second})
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
vph_rst ph_rst_source 0 pwl(0 0 0.2u 0 0.205u {vdd} 0.305u {vdd} 0.31u 0 20u 0 20.005u {vdd} 20.105u {vdd} 20.11u 0)
rph_rst ph_rst_source ph_rst 1k

vhold_supply vdd hold_vdd 0
xdut sh_out hit ph_rst vrst ph_out ib_peakhold hold_vdd 0 peakhold
cph_out ph_out 0 0.21p ; readout load and wire

.options method=gear reltol=1e-4 abstol=1e-12 itl4=100 chgtol=1e-16

.control
set num_threads=1
save v(sh_out) v(hit) v(ph_out) v(vrst) v(vdd) i(vhold_supply)
let threshold = 0.15
let gain = -1
let fresh_mv = 999

* IDLE TRIP POINT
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
* A 40 mV step at csa_out sizes the late event to 3 mV above the sh_out baseline.
setplot const
alterparam first = 40m
alterparam second = 0
reset
alter vvth dc = $&threshold
tran 5n 8u
meas tran baseline avg v(sh_out) from=1.5u to=2u
meas tran peak max v(sh_out) from=2u to=8u
let const.gain = (peak - baseline)/40m
setplot const
echo "shaper_gain = $&gain"

* SAME EVENT FROM A FRESH RESET
let small = 3m/gain
let large = 300m/gain
alterparam first = $&small
reset
alter vvth dc = $&threshold
tran 5n 10u
let released = -1
let hold = -1
meas tran released when v(hit)=0.66 fall=1 from=2u
let read = released + 1u
meas tran baseline avg v(sh_out) from=1.5u to=2u
meas tran hold find v(ph_out) at=$&read
let const.fresh_mv = 1000*(hold - baseline)
if released < 0
  let const.fresh_mv = 999
end
setplot const

* EVENT, RESET, 1 MS IDLE, EVENT
* The 50 ns step limit keeps the run near 21,000 points. The idle window runs from 1 us after
* the end of ph_rst to the second event, and the reset settle is the time from the end of ph_rst
* until ph_out last crosses 1 mV below vrst.
alterparam first = $&large
alterparam second = $&small
reset
alter vvth dc = $&threshold
tran 5n 1040u 0 50n
let offset = v(ph_out) - v(vrst)
let hit_top = -1
let offset_top = -1
let offset_bottom = 1
let settle = -1
let released = -1
let idle_start = -1
let idle_top = 1
let idle_bottom = -1
let hold = -1
meas tran settle when offset=-1m cross=last from=20u to=1021u
meas tran idle_start find v(ph_out) at=21.11u
meas tran idle_top max v(ph_out) from=21.11u to=1022u
meas tran idle_bottom min v(ph_out) from=21.11u to=1022u
meas tran offset_top max offset from=21.11u to=1022u
meas tran offset_bottom min offset from=21.11u to=1022u
meas tran hit_top max v(hit) from=20.11u to=1022u
meas tran supply_avg avg i(vhold_supply) from=100u to=1000u
meas tran supply_v find v(vdd) at=500u
meas tran baseline avg v(sh_out) from=1015u to=1022u
meas tran first_baseline avg v(sh_out) from=1.5u to=2u
meas tran first_hold max v(ph_out) from=2u to=20u
meas tran peak max v(sh_out) from=1022u to=1030u
meas tran released when v(hit)=0.66 fall=1 from=1022u
let read = released + 1u
meas tran hold find v(ph_out) at=$&read
let idle_drift_mv = 1000*max(idle_top - idle_start, idle_start - idle_bottom)
let idle_offset_mv = 1000*max(offset_top, -offset_bottom)
let idle_peak_mv = 1000*(peak - baseline)
let idle_held_mv = 1000*(hold - baseline)
let idle_error_mv = idle_held_mv - fresh_mv
let first_held_mv = 1000*(first_hold - first_baseline)
let baseline_shift_mv = 1000*(baseline - first_baseline)
let hit_idle_v = hit_top
let idle_power_uw = 1e6*supply_v*supply_avg
let reset_settle_ns = 1e9*(settle - 20.11u)
if released < 1022u
  let idle_held_mv = 999
  let idle_error_mv = 999
end
if settle < 0
  let reset_settle_ns = 999999
end
if offset_top < -0.5
  let idle_offset_mv = 999
end
if offset_bottom > 0.5
  let idle_offset_mv = 999
end
if gain < 0.1
  let idle_error_mv = 999
end
echo "first_held_mv = $&first_held_mv"
echo "idle_peak_mv = $&idle_peak_mv"
echo "fresh_held_mv = $&fresh_mv"
echo "idle_held_mv = $&idle_held_mv"
echo "idle_error_mv = $&idle_error_mv"
echo "idle_drift_mv = $&idle_drift_mv"
echo "idle_offset_mv = $&idle_offset_mv"
echo "baseline_shift_mv = $&baseline_shift_mv"
echo "hit_idle_v = $&hit_idle_v"
echo "reset_settle_ns = $&reset_settle_ns"
echo "peakhold_idle_power_uw = $&idle_power_uw"
.endc
.end
