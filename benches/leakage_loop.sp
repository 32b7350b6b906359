leakage loop gain at 1 and 150 nA

.include cells/channel.sp
.include benches/probed_channel.sp
.param leakage=1n vth=0.3 code=6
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
set worst_margin = 180

* LOOP GAIN
* The probe drives a gate, so the voltage ratio across it is the loop gain.
foreach leakage 1e-9 150e-9
  if $leakage < 1e-8
    set label = at_1na
  else
    set label = at_150na
  end
  alterparam leakage=$leakage
  reset
  alter @v.xchan.xpreamp.vint_probe[acmag] = 1
  save v(xchan.csa_out) v(xchan.vbl) v(xchan.xpreamp.vint) v(xchan.xpreamp.source_vint)
  ac dec 20 0.01 1meg
  let loop_gain = -v(xchan.xpreamp.vint)/v(xchan.xpreamp.source_vint)
  let gain_db = db(loop_gain)
  let phase_deg = cph(loop_gain)*180/pi
  meas ac crossover when gain_db=0 fall=last
  meas ac phase_at_crossover find phase_deg at=crossover
  let margin = 180 + phase_at_crossover
  let gain_low = gain_db[0]
  echo "margin_deg_$label = $&margin"
  echo "crossover_hz_$label = $&crossover"
  echo "loop_gain_db_10mhz_$label = $&gain_low"
  if margin < $worst_margin
    set worst_margin = $&margin
  end
  op
  let offset = (v(xchan.csa_out) - v(xchan.vbl))*1e3
  echo "csa_out_offset_mv_$label = $&offset"
  echo "vint_v_$label = $&v(xchan.xpreamp.vint)"
end
echo "phase_margin_deg = $worst_margin"
.endc
.end
