peak hold droop over 20 us
.include cells/peakhold.sp

.param amplitude = 0.008

* SUPPLY AND BIAS
vsupply vdd 0 {vdd}
* Ideal stand-in for the bias block's 0.5 uA mirror output, to be replaced by the bias cell.
ibias ibias 0 0.5u
vreset resetsource 0 0.13
xrreset resetsource vrst 0 rppd w=0.5u l=77u b=0

* SHAPER OUTPUT NETWORK
* The source is the CR part of the shaper, the 250 kohm and 4 pF make the RC part.
vsignal signal 0 exp(0.15 {0.15 + amplitude} 1u 5n 1.02u 1u)
xrsignal signal sh_out 0 rppd w=0.5u l=480u b=0
xcsignal sh_out 0 cap_cmim w=51.6u l=51.6u

* CONTROLS
vhit hit 0 pwl(0 0 1.1u 0 1.105u {vdd} 7u {vdd} 7.005u 0)
vrst ph_rst 0 pwl(0 {vdd} 0.3u {vdd} 0.305u 0)

* LOAD
xload ph_out 0 cap_cmim w=11.5u l=11.5u

xdut sh_out hit ph_rst vrst ph_out ibias vdd 0 peakhold

.options method=gear
.control
set num_threads=1
save v(ph_out)
let droop = vector(2)

* 4,000 and 400,000 electrons, 3 and 300 mV peaks at sh_out
compose amplitudes values 0.00816 0.816
foreach event 0 1
  let a = const.amplitudes[$event]
  alterparam amplitude = $&a
  reset
  tran 5n 28u
  meas tran settled find v(ph_out) at=8u
  meas tran highest max v(ph_out) from=8u to=28u
  meas tran lowest min v(ph_out) from=8u to=28u
  let const.droop[$event] = 1000*max(highest - settled, settled - lowest)
end
setplot const
let droop_mv_small = droop[0]
let droop_mv_large = droop[1]
let droop_mv = max(droop_mv_small, droop_mv_large)
echo "droop_mv_small = $&droop_mv_small"
echo "droop_mv_large = $&droop_mv_large"
echo "droop_mv = $&droop_mv"
.endc
.end
