peak detector loop gain while tracking
.include cells/channel.sp

.param level = 0.18 track_current = 0.1u vac = 1 iac = 0

* SUPPLY AND BIAS
vsupply vdd 0 {vdd}
iibias vdd ibias 1u
ribias vdd ibias 100meg
vvref vref_source 0 0.15
rvref vref_source vref 1k
xbias ibias vref vbl vrst ib_preamp ib_preamp_low ib_shaper ib_peakhold ib_comparator vdd 0 bias
xpreamp_diode ib_preamp ib_preamp vdd vdd sg13_lv_pmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; stands for the preamp's bias diode
xpreamp_low_diode ib_preamp_low ib_preamp_low vdd vdd sg13_lv_pmos w=0.3u l=10u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u ; stands for the preamp's 10 nA diode
xshaper_diode ib_shaper ib_shaper vdd vdd sg13_lv_pmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; stands for the shaper OTA's bias diode
cwire_vrst vrst 0 10f
cwire_bias3 ib_shaper 0 10f
cwire_bias4 ib_peakhold 0 10f
cwire_bias5 ib_comparator 0 10f

* SHAPER OUTPUT SECTION AT CODE 6
* The shaper OTA's closed-loop output is shown by 2 kohm. Its DC level sets the tracking point.
vtrim trim_high 0 {vdd}
rtrim3 0 trim3 1k
rtrim2 trim_high trim2 1k
rtrim1 trim_high trim1 1k
rtrim0 0 trim0 1k
xdecoder trim3 trim2 trim1 trim0 short3 short2 short1 short0 select3 select2 select1 select0 vdd 0 shaper_decoder
vsignal signal 0 {level}
rsignal signal out 2k
xoutput out sh_out short3 short2 short1 short0 0 shaper_output
cwire_sh_out sh_out 0 25f

* COMPARATOR
vvth vth_source 0 0.1515
rvth vth_source vth 1k
xcomparator sh_out vth hit ib_comparator vdd 0 comparator
cwire_hit hit 0 15f
chit_load hit 0 20f

* RESET
vph_rst ph_rst_source 0 0
rph_rst ph_rst_source ph_rst 1k

* TRACKING CURRENT
* Bench source of the hold capacitor's charging current, drawn from ph_out through an NMOS mirror.
itrack vdd trackgate {track_current}
xtrackdiode trackgate trackgate 0 0 sg13_lv_nmos w=1u l=4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xtrack ph_out trackgate 0 0 sg13_lv_nmos w=1u l=4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* READOUT LOAD
cwire_ph_out ph_out 0 10f
cph_out_load ph_out 0 0.2p

* PEAK HOLD WITH A TIAN BREAK AT THE OTA OUTPUT
xota sh_out ph_out drive ib_peakhold vdd 0 peakhold_ota
vbreak gatedrive drive dc 0 ac {vac}
ibreak 0 drive dc 0 ac {iac}
xhold gatedrive track track_n release_n ph_rst ph_out vrst vdd 0 peakhold_hold
xlatch hit ph_rst track track_n release_n vdd 0 peakhold_latch

.options reltol=1e-4

.control
set num_threads=1
save v(drive) i(vbreak) v(ph_out) v(sh_out) v(hit) v(track)
let margins = vector(2)
let crossings = vector(2)
let checks = vector(2)

* 10% AND 100% OF FULL SCALE
compose levels values 0.18 0.45
compose currents values 0.1u 1u
foreach case 0 1
  let l = const.levels[$case]
  let c = const.currents[$case]
  alterparam level = $&l
  alterparam track_current = $&c
  alterparam vac = 1
  alterparam iac = 0
  reset
  op
  let tracking = v(track)/v(hit)
  let const.checks[$case] = v(ph_out) - v(sh_out)
  print v(sh_out) v(ph_out) v(drive) v(hit) v(track)
  if tracking < 0.9
    let const.checks[$case] = 999
  end
  ac dec 20 1k 1g
  let vx1 = v(drive)
  let ix1 = i(vbreak)
  set first = $curplot
  alterparam vac = 0
  alterparam iac = 1
  reset
  ac dec 20 1k 1g
  let vx1 = {$first}.vx1
  let ix1 = {$first}.ix1
  let vx2 = v(drive)
  let ix2 = i(vbreak)
  let d = 2*(ix1*vx2 - vx1*ix2) - vx1 - ix2
  let loop = -1/(1 - 1/d)
  let magnitude = mag(loop)
  let phase = 180/pi*cph(loop)
  let crossing = -1
  let phase_at = -999
  meas ac crossing when magnitude=1 fall=1
  meas ac phase_at find phase at=crossing
  meas ac gain_low find magnitude at=1k
  meas ac phase_low find phase at=1k
* A loop gain that rises through unity again above the crossing fails the case.
  let beyond = 2*crossing
  let regain = 2
  meas ac regain max magnitude from=$&beyond to=1g
  let const.margins[$case] = 180 + phase_at
  let const.crossings[$case] = crossing
  if crossing < 0
    let const.margins[$case] = -999
  end
  if regain > 1
    let const.margins[$case] = -999
  end
  echo "case $case: crossing $&crossing Hz, low-frequency gain $&gain_low, phase $&phase_low deg"
end
setplot const
let phase_margin_deg = min(margins[0], margins[1])
if abs(checks[0]) > 0.05
  let phase_margin_deg = -999
end
if abs(checks[1]) > 0.05
  let phase_margin_deg = -999
end
let margin_low = margins[0]
let margin_high = margins[1]
let crossing_low_mhz = crossings[0]/1e6
let crossing_high_mhz = crossings[1]/1e6
let error_low_mv = 1000*checks[0]
let error_high_mv = 1000*checks[1]
echo "tracking_error_low_mv = $&error_low_mv"
echo "tracking_error_high_mv = $&error_high_mv"
echo "phase_margin_low_deg = $&margin_low"
echo "phase_margin_high_deg = $&margin_high"
echo "crossing_low_mhz = $&crossing_low_mhz"
echo "crossing_high_mhz = $&crossing_high_mhz"
echo "phase_margin_deg = $&phase_margin_deg"
.endc
.end
