* IDLE TRIP POINT
* As a tester would, vth is ramped down at 0.1 mV/us with no input until hit rises, and set 1.5 mV
* (about 2,000 e-) above that. The ramp starts 15 us after the hold's reset.
* A dc scan of vth lost Newton at the slow corner where hit flips the latch and the hold starts
* tracking, and a scan with the hold in reset reads a baseline that the reset current through vrst
* has pulled down by about 2 mV. The closing reset restores each source of the deck, and the deck's
* vth then takes the threshold.
.control
let scan_top = v(xchan.sh_out) + 15m
let scan_bottom = v(xchan.sh_out) - 10m
let reset_level = v(vdd)
let half_supply = reset_level/2
set half_supply = $&half_supply
alter vcal pwl = [ 0 0.8 1 0.8 ]
alter vph_rst pwl = [ 0 $&reset_level 5.105e-6 $&reset_level 5.11e-6 0 ]
alter vvth pwl = [ 0 $&scan_top 20e-6 $&scan_top 270e-6 $&scan_bottom ]
tran 0.5u 270u 0 0.5u
meas tran trip_time when v(hit)=$half_supply rise=1
meas tran trip find v(vth) at=trip_time
let threshold = trip + 1.5m
alterparam vth = $&threshold
reset
echo "vth_trip = $&trip"
echo "vth_set = $&threshold"
let trip_time_us = 1e6*trip_time
echo "trip_time_us = $&trip_time_us"
.endc
