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
* The pins sink their currents through copies of the bias block's output devices (cells/bias.sp) from
* the chip's 1 uA reference, as in the channel. Ideal current sources on the pin diodes lost the
* settle sweep's first point at tt, which these mirrors reach by gmin stepping.
iibias vdd ibias 1u
ribias vdd ibias 100meg
cibias ibias 0 0.2p   ; the generator's mirror drain and the wire
xref ibias ibias 0 0 sg13_lv_nmos w=2u l=4u ng=2 ad=0.68p as=0.68p pd=4.68u ps=4.68u   ; the bias block's reference, two units
xpre1 ibias_pin ibias 0 0 sg13_lv_nmos w=1u l=4u ad=0.34p as=0.34p pd=2.68u ps=2.68u   ; 1 uA in two units, as xpre1 and xpre2
xpre2 ibias_pin ibias 0 0 sg13_lv_nmos w=1u l=4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xlow1 ibias_low ibias low1 0 sg13_lv_nmos w=0.3u l=10u ad=0.1p as=0.1p pd=1.3u ps=1.3u   ; 10 nA stack, as xlow1 to xlow8
xlow2 low1 ibias low2 0 sg13_lv_nmos w=0.3u l=10u ad=0.1p as=0.1p pd=1.3u ps=1.3u
xlow3 low2 ibias low3 0 sg13_lv_nmos w=0.3u l=10u ad=0.1p as=0.1p pd=1.3u ps=1.3u
xlow4 low3 ibias low4 0 sg13_lv_nmos w=0.3u l=10u ad=0.1p as=0.1p pd=1.3u ps=1.3u
xlow5 low4 ibias low5 0 sg13_lv_nmos w=0.3u l=10u ad=0.1p as=0.1p pd=1.3u ps=1.3u
xlow6 low5 ibias low6 0 sg13_lv_nmos w=0.3u l=10u ad=0.1p as=0.1p pd=1.3u ps=1.3u
xlow7 low6 ibias low7 0 sg13_lv_nmos w=0.3u l=10u ad=0.1p as=0.1p pd=1.3u ps=1.3u
xlow8 low7 ibias 0 0 sg13_lv_nmos w=0.3u l=10u ad=0.1p as=0.1p pd=1.3u ps=1.3u
cibias_pin ibias_pin 0 10f   ; the channel's wire estimate
cibias_low ibias_low 0 10f
* vbl comes from a PMOS source into a resistor in the bias block, which gives its level and impedance.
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
.endc

* ANALYSES
* A plain op missed the loop's solution at tt. The command first sweeps the leakage from 20 nA of
* reverse leakage, where the loop is saturated, up to the deck's leakage, and gives every net of the
* preamp a nodeset from the sweep's last point, as benches/settle.spiceinit does in the channel.
.control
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
