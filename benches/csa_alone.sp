charge amplifier loop gain on the preamp alone with the detector and the shaper's CR at code 6

* The command bench csa_alone (nahpulsechain/benches.py) runs this deck on the netlist of
* signoff/preamp.toml. It adds preamp_probed, the preamp with its probes, and the CR section of
* cells/shaper.sp. vbl_level is the channel's vbl at the corner, a parameter of the corner.
.param leakage=1n code=6
xpreamp in cal csa_out vbl ibias_pin ibias_low vdd 0 preamp_probed

* SUPPLY AND DETECTOR
vsupply vdd 0 {vdd}
cdetector in 0 2p
ileakage in 0 {leakage}

* BIAS PINS
* The channel's bias block sinks 1 uA and 10 nA from the preamp's pin diodes through NMOS mirrors, and
* sets vbl with 0.5 uA from a PMOS into a resistor.
iibias_pin ibias_pin 0 1u
ribias_pin ibias_pin 0 100meg   ; output resistance of the two-unit mirror
cibias_pin ibias_pin 0 10f   ; the channel's wire estimate
iibias_low ibias_low 0 10n
ribias_low ibias_low 0 10g   ; the eight-device stack, a few nA at most through this
cibias_low ibias_low 0 10f
vvbl vbl_source 0 {vbl_level}
rvbl vbl_source vbl 700k   ; the bias block's rppd, 0.35 V at 0.5 uA
cvbl vbl 0 160f   ; its 150 fF and the wire

* CALIBRATION
vcal cal_source 0 0.8
rcal cal_source cal 1k

* SHAPER INPUT
* A short line is high where its trim bit is low, and the decoder's static gates drive it.
xinput csa_out x vref short3 short2 short1 short0 0 shaper_input
cwire_csa_out csa_out 0 15f   ; the channel's wire estimate to the shaper
vvref vref_source 0 0.15
rvref vref_source vref 1k
vshort3 short3_source 0 {vdd*(1-floor(code/8)+2*floor(code/16))}
vshort2 short2_source 0 {vdd*(1-floor(code/4)+2*floor(code/8))}
vshort1 short1_source 0 {vdd*(1-floor(code/2)+2*floor(code/4))}
vshort0 short0_source 0 {vdd*(1-code+2*floor(code/2))}
rshort3 short3_source short3 1k
rshort2 short2_source short2 1k
rshort1 short1_source short1 1k
rshort0 short0_source short0 1k

* SIMULATOR SETTINGS
* As in benches/fixture.sp, for the leakage loop's pA.
.options method=gear reltol=1e-4 abstol=1e-15 gmin=1e-18 itl4=100 chgtol=1e-16 itl1=1000

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
optran 1 1 1 0 10u 0

* OPERATING POINT
op
let op_csa_out = v(csa_out)
let op_offset = 1e3*(v(csa_out) - v(vbl))
let op_in = v(in)
let op_vint = v(xpreamp.vint)
let op_vbl = v(vbl)
echo "op_csa_out_v = $&op_csa_out"
echo "op_csa_offset_mv = $&op_offset"
echo "op_in_v = $&op_in"
echo "op_vint_v = $&op_vint"
echo "op_vbl_v = $&op_vbl"

* LOOP GAIN
* Middlebrook double injection, as in benches/csa_loop.sp.
save v(csa_out) v(xpreamp.amp_out) i(v.xpreamp.vamp_probe)
alter @v.xpreamp.vamp_probe[acmag] = 1
alter @i.xpreamp.iamp_inject[acmag] = 0
ac dec 20 0.1 1g
let voltage_ratio = -v(xpreamp.amp_out)/v(csa_out)
set voltage_plot = $curplot
alter @v.xpreamp.vamp_probe[acmag] = 0
alter @i.xpreamp.iamp_inject[acmag] = 1
ac dec 20 0.1 1g
let current_ratio = i(v.xpreamp.vamp_probe)/(1 - i(v.xpreamp.vamp_probe))
let tv = {$voltage_plot}.voltage_ratio
let loop_gain = (tv*current_ratio - 1)/(tv + current_ratio + 2)
let gain_db = db(loop_gain)
let phase_deg = cph(loop_gain)*180/pi
wrdata csa_alone_gain.txt gain_db phase_deg
.endc
.end
