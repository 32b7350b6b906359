leakage loop gain at 1 and 150 nA

* The command bench leakage_loop (nahpulsechain/benches.py) runs this deck on the netlist that signoff hands
* over. It adds the cells and channel_preamp_probed, the channel whose preamp nahpulsechain/probes.py
* has rebuilt with the probes, from the extraction or from the schematic.
.param leakage=1n vth=0.3 code=6
xchan in cal ibias vref vth trim3 trim2 trim1 trim0 ph_rst hit ph_out vdd 0 channel_preamp_probed
.include benches/fixture.sp
.include benches/nodesets.sp

* CALIBRATION AND RESET PINS
vcal cal_source 0 0.8
* The hold sits in reset as between events. With ph_rst low the extracted preamp's settle sweep lost
* Newton at its first point at the slow corner.
vph_rst ph_rst_source 0 {vdd}

.control
* LOOP GAIN
* The probe drives the gate of the voltage-to-current stage, so the voltage ratio across it is the
* loop gain. The integrator makes the gain fall from its plateau, and the margin is read where it
* first falls through 0 dB.
foreach leakage 1e-9 150e-9
  if $leakage < 1e-8
    set label = at_1na
  else
    set label = at_150na
  end
  alterparam leakage=$leakage
  source benches/settle.spiceinit
  alter @v.xchan.xpreamp.vint_probe[acmag] = 1
  save v(xchan.csa_out) v(xchan.vbl) v(xchan.xpreamp.vint) v(xchan.xpreamp.source_vint)
  ac dec 20 0.01 1meg
  let loop_gain = -v(xchan.xpreamp.vint)/v(xchan.xpreamp.source_vint)
  let gain_db = db(loop_gain)
  let phase_deg = cph(loop_gain)*180/pi
  meas ac crossover when gain_db=0 fall=1
  meas ac phase_at_crossover find phase_deg at=crossover
  let margin = 180 + phase_at_crossover
  let gain_low = gain_db[0]
  echo "margin_deg_$label = $&margin"
  echo "crossover_hz_$label = $&crossover"
  echo "loop_gain_db_10mhz_$label = $&gain_low"
  set margin_$label = $&margin
end
let margin_low = $margin_at_1na
let margin_high = $margin_at_150na
let phase_margin_deg = margin_low
if margin_high < margin_low
  let phase_margin_deg = margin_high
end
echo "phase_margin_deg = $&phase_margin_deg"
.endc
.end
