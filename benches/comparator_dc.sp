comparator trip point, hysteresis and delay
.include cells/comparator.sp
.include cells/peakhold.sp

* SUPPLY AND BIAS
vsupply vdd 0 {vdd}
* Ideal stand-in for the bias block's 0.5 uA mirror output, to be replaced by the bias cell.
ibias ibias 0 0.5u

* SHAPER OUTPUT NETWORK
vsignal signal 0 pwl(0 0.14 20u 0.16 40u 0.14 42u 0.15)
rsignal signal sh_out 250k
xsignal sh_out 0 cap_cmim w=51u l=51u

* THRESHOLD
vthbase thbase 0 0.15
vthstep thsource thbase pwl(0 0 45u 0 45.005u 0.012 55u 0.012 55.005u 0)
rth thsource vth 5k

* LOAD
xload hit 0 track track_n release_n vdd 0 peakhold_latch
xcap hit 0 cap_cmim w=3.7u l=3.7u

xdut sh_out vth hit ibias vdd 0 comparator

.options method=gear
.control
set num_threads=1
save v(sh_out) v(vth) v(hit) v(vdd) i(vsupply)
tran 5n 40u
meas tran trip_rise find v(sh_out) when v(hit)=0.6 rise=1
meas tran trip_fall find v(sh_out) when v(hit)=0.6 fall=1
meas tran vth_level find v(vth) at=10u
let offset_mv = 1000*((trip_rise + trip_fall)/2 - vth_level)
let hysteresis_mv = 1000*(trip_rise - trip_fall)
echo "trip_v = $&trip_rise"
echo "offset_mv = $&offset_mv"
echo "hysteresis_mv = $&hysteresis_mv"

* The step lands 2 mV beyond the rising trip point measured above.
let thlow = 0.15 - (trip_rise - vth_level) - 0.002
alter vthbase dc = $&thlow
let middle = thlow + 0.006
set middle = $&middle
tran 2n 60u
meas tran sh_level find v(sh_out) at=54u
meas tran step_mid when v(vth)=$middle fall=1 from=54u
meas tran hit_rise when v(hit)=0.6 rise=1 from=54u
let delay_ns = 1e9*(hit_rise - step_mid)
meas tran supply_avg avg i(vsupply) from=50u to=54u
meas tran supply_v find v(vdd) at=50u
let power_uw = -1e6*supply_v*supply_avg
echo "delay_2mv_ns = $&delay_ns"
echo "sh_out_at_step = $&sh_level"
echo "comparator_power_uw = $&power_uw"
.endc
.end
