shaper amplifier loop gain at code 6 with the preamp driving csa_out

.include cells/channel.sp
.include benches/probed_channel.sp
.param leakage=0 vth=0.3 code=6
xchan in cal ibias vref vth trim3 trim2 trim1 trim0 ph_rst hit ph_out vdd 0 channel_shaper_probed
.include benches/fixture.sp
.include benches/operating_point.sp
vcal cal_source 0 0.8
vph_rst ph_rst_source 0 0

.control
save v(xchan.sh_out) v(vref) v(xchan.xshaper.ota_out) v(xchan.xshaper.out) i(v.xchan.xshaper.vota_probe)

* BASELINE
op
let offset = (v(xchan.sh_out) - v(vref))*1e3
echo "baseline_offset_mv = $&offset"

* LOOP GAIN
* Middlebrook double injection. The voltage run gives Tv from the two sides of the probe and the
* current run gives Ti from the currents on either side of the injection node. The post reads the
* crossover and the margin from shaper_loop_gain.txt.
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
.endc
.end
