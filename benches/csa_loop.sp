charge amplifier loop gain with the detector and the shaper at code 6

* The command bench csa_loop (nahpulsechain/benches.py) runs this deck on the netlist that signoff hands
* over. It adds the cells and channel_preamp_probed, the channel whose preamp nahpulsechain/probes.py
* has rebuilt with the probes, from the extraction or from the schematic.
.param leakage=0 vth=0.3 code=6
xchan in cal ibias vref vth trim3 trim2 trim1 trim0 ph_rst hit ph_out vdd 0 channel_preamp_probed
.include benches/fixture.sp
.include benches/operating_point.sp
vcal cal_source 0 0.8
* The hold sits in reset as between events. With ph_rst low the extracted preamp's settle sweep lost
* Newton at its first point at the slow corner.
vph_rst ph_rst_source 0 {vdd}

.control
* The bias block's level, which signoff/preamp.toml gives its corners for the preamp alone
let op_vbl = v(xchan.vbl)
echo "op_vbl_v = $&op_vbl"
save v(xchan.csa_out) v(xchan.xpreamp.amp_out) i(v.xchan.xpreamp.vamp_probe)

* LOOP GAIN
* Middlebrook double injection. The voltage run gives Tv from the two sides of the probe and the
* current run gives Ti from the currents on either side of the injection node. The post reads the
* crossover and the margin from csa_loop_gain.txt.
alter @v.xchan.xpreamp.vamp_probe[acmag] = 1
alter @i.xchan.xpreamp.iamp_inject[acmag] = 0
ac dec 20 0.1 1g
let voltage_ratio = -v(xchan.xpreamp.amp_out)/v(xchan.csa_out)
set voltage_plot = $curplot
alter @v.xchan.xpreamp.vamp_probe[acmag] = 0
alter @i.xchan.xpreamp.iamp_inject[acmag] = 1
ac dec 20 0.1 1g
let current_ratio = i(v.xchan.xpreamp.vamp_probe)/(1 - i(v.xchan.xpreamp.vamp_probe))
let tv = {$voltage_plot}.voltage_ratio
let loop_gain = (tv*current_ratio - 1)/(tv + current_ratio + 2)
let gain_db = db(loop_gain)
let phase_deg = cph(loop_gain)*180/pi
wrdata csa_loop_gain.txt gain_db phase_deg
.endc
.end
