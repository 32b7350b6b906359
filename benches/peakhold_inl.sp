peak hold linearity and reset level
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
vrst ph_rst 0 pwl(0 {vdd} 0.3u {vdd} 0.305u 0 8u 0 8.005u {vdd} 8.2u {vdd} 8.205u 0)

* LOAD
xload ph_out 0 cap_cmim w=11.5u l=11.5u

xdut sh_out hit ph_rst vrst ph_out ibias vdd 0 peakhold

.options method=gear
.control
set num_threads=1
save v(sh_out) v(ph_out) v(vrst) v(vdd) i(vsupply)
* Source steps are e times the wanted sh_out peaks of 3, 30, 75, 150 and 300 mV.
compose amplitudes values 0.00816 0.0816 0.204 0.408 0.816
let peaks = vector(5)
let held = vector(5)
let reset_mv = 0
let power_uw = 0
foreach target 0 1 2 3 4
  let a = const.amplitudes[$target]
  alterparam amplitude = $&a
  reset
  tran 2n 11u
  meas tran baseline find v(sh_out) at=0.9u
  meas tran peak max v(sh_out) from=1u to=5u
  meas tran hold find v(ph_out) at=7.8u
  meas tran rest find v(ph_out) at=10.8u
  meas tran reference find v(vrst) at=10.8u
  meas tran supply_avg avg i(vsupply) from=0.5u to=0.9u
  meas tran supply_v find v(vdd) at=0.5u
  let const.peaks[$target] = peak - baseline
  let const.held[$target] = hold
  let const.reset_mv = 1000*(rest - reference)
  let const.power_uw = -1e6*supply_v*supply_avg
  echo "peak_$target = $&peak held_$target = $&hold"
end
setplot const
let slope = (held[4] - held[0])/(peaks[4] - peaks[0])
let deviation = held - (held[0] + slope*(peaks - peaks[0]))
let ph_inl_mv = 1000*vecmax(abs(deviation))
let ph_inl_pct = 100*ph_inl_mv/300
print peaks held deviation
echo "ph_gain = $&slope"
echo "ph_inl_mv = $&ph_inl_mv"
echo "ph_inl_pct = $&ph_inl_pct"
echo "reset_minus_vrst_mv = $&reset_mv"
echo "peakhold_power_uw = $&power_uw"
.endc
.end
