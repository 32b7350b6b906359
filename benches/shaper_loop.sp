shaper amplifier loop gain at code 6 with the preamp driving csa_out

.include cells/channel.sp
.include benches/probed_channel.sp
.param leakage=0 vth=0.3 code=6
xchan in cal ibias vref vth trim3 trim2 trim1 trim0 ph_rst hit ph_out vdd 0 channel_probed
.include benches/fixture.sp

* CALIBRATION AND RESET PINS
vcal cal_source 0 0.8
rcal cal_source cal 1k
vph_rst ph_rst_source 0 0
rph_rst ph_rst_source ph_rst 1k

.options method=gear reltol=1e-4 abstol=1e-12 itl4=100 chgtol=1e-16

.control
set num_threads=1

* OPERATING POINT
* The leakage loop integrates pA on 38 pF, which defeats Newton, so the operating point is the
* end of a 20 ms transient. The setting takes effect at the reset.
optran 0 0 0 10u 20m 0
reset
save v(xchan.csa_out) v(xchan.vbl) v(xchan.sh_out) v(vref) v(xchan.xshaper.ota_out) v(xchan.xshaper.out) i(v.xchan.xshaper.vota_probe)

* OPERATING POINT
op
let csa_out = v(xchan.csa_out)
let offset = (v(xchan.sh_out) - v(vref))*1e3
echo "csa_out_v = $&csa_out"
echo "baseline_offset_mv = $&offset"

* LOOP GAIN
* Middlebrook double injection. The voltage run gives Tv from the two sides of the probe and the
* current run gives Ti from the currents on either side of the injection node.
alter @v.xchan.xshaper.vota_probe[acmag] = 1
alter @i.xchan.xshaper.iota_inject[acmag] = 0
ac dec 20 0.1 1g
let voltage_ratio = -v(xchan.xshaper.ota_out)/v(xchan.xshaper.out)
set voltage_plot = $curplot
alter @v.xchan.xshaper.vota_probe[acmag] = 0
alter @i.xchan.xshaper.iota_inject[acmag] = 1
ac dec 20 0.1 1g
let current_ratio = i(v.xchan.xshaper.vota_probe)/(1 - i(v.xchan.xshaper.vota_probe))
let tv = {$voltage_plot}.voltage_ratio
let loop_gain = (tv*current_ratio - 1)/(tv + current_ratio + 2)
let gain_db = db(loop_gain)
let phase_deg = cph(loop_gain)*180/pi
wrdata shaper_loop_gain.txt gain_db phase_deg
meas ac crossover when gain_db=0 fall=last
meas ac phase_at_crossover find phase_deg at=crossover
let margin = 180 + phase_at_crossover
let crossover_mhz = crossover/1e6
let gain_low = gain_db[0]
echo "phase_margin_deg = $&margin"
echo "crossover_mhz = $&crossover_mhz"
echo "loop_gain_db_0p1hz = $&gain_low"
.endc
.end
