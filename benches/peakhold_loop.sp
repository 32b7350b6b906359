peak detector loop gain while tracking
.include cells/peakhold.sp

.param level = 0.18 track_current = 0.1u vac = 1 iac = 0

* SUPPLY AND BIAS
vsupply vdd 0 {vdd}
* Ideal stand-in for the bias block's 0.5 uA mirror output, to be replaced by the bias cell.
ibias ibias 0 0.5u
vreset resetsource 0 0.13
xrreset resetsource vrst 0 rppd w=0.5u l=77u b=0

* SHAPER OUTPUT NETWORK
vsignal signal 0 {level}
xrsignal signal sh_out 0 rppd w=0.5u l=480u b=0
xcsignal sh_out 0 cap_cmim w=51.6u l=51.6u

* CONTROLS
vhit hitsource 0 {vdd}
rhit hitsource hit 5k
vrst rstsource 0 0
rrst rstsource ph_rst 5k

* TRACKING CURRENT
* An NMOS mirror draws the charging current of a rising pulse from ph_out, so the hold PMOS conducts at DC.
itrack vdd trackgate {track_current}
xtrackdiode trackgate trackgate 0 0 sg13_lv_nmos w=1u l=4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xtrack ph_out trackgate 0 0 sg13_lv_nmos w=1u l=4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* LOAD
xload ph_out 0 cap_cmim w=11.5u l=11.5u

* LOOP WITH TIAN BREAK AT THE OTA OUTPUT
xota sh_out ph_out drive ibias vdd 0 peakhold_ota
vbreak gatedrive drive dc 0 ac {vac}
ibreak 0 drive dc 0 ac {iac}
xhold gatedrive track track_n release_n ph_out vrst vdd 0 peakhold_hold
xlatch hit ph_rst track track_n release_n vdd 0 peakhold_latch

.control
set num_threads=1
save v(drive) i(vbreak) v(ph_out)
let margins = vector(2)
let crossings = vector(2)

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
  print v(ph_out) v(drive)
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
  meas ac crossing when magnitude=1 fall=1
  meas ac phase_at find phase at=crossing
  meas ac gain_low find magnitude at=1k
  let const.margins[$case] = 180 + phase_at
  let const.crossings[$case] = crossing
  echo "case $case: crossing $&crossing Hz, low-frequency gain $&gain_low"
end
setplot const
let phase_margin_deg = min(margins[0], margins[1])
let margin_low = margins[0]
let margin_high = margins[1]
let crossing_low_mhz = crossings[0]/1e6
let crossing_high_mhz = crossings[1]/1e6
echo "phase_margin_low_deg = $&margin_low"
echo "phase_margin_high_deg = $&margin_high"
echo "crossing_low_mhz = $&crossing_low_mhz"
echo "crossing_high_mhz = $&crossing_high_mhz"
echo "phase_margin_deg = $&phase_margin_deg"
.endc
.end
