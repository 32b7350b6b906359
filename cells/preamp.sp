* BIAS
* Every gate line that sets a current in the input branch or the fold node leaves here through an RC
* filter well below the shaping band, because a mirror copies its reference's noise times its ratio.
.subckt preamp_bias ibias_pin ibias ibias_low nbias nfold ncasc vlow vdd vss
XPpin ibias_pin ibias_pin vdd vdd sg13_lv_pmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u   ; 1 uA pin diode
XRpin ibias_pin ibias vss rppd w=0.5u l=3846u   ; 2 Mohm
XCpin ibias vdd cap_cmim w=164u l=164u   ; 40 pF, 2 kHz, quiets every PMOS mirror of the pin

* LOOP SINK REFERENCE
XPnref nbias ibias vdd vdd sg13_lv_pmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u   ; 1 uA into the loop sink reference
XNref nbias nbias vss vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u   ; reference of the loop's 20 nA sinks

* AMPLIFIER SINKS AND CASCODE GATE
* The sink reference diode also sets the cascode gate, a resistor drop above it, so the fold node
* sits a fixed margin above the sink's saturation voltage at every corner.
XPcasc ncasc_diode ibias vdd vdd sg13_lv_pmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u   ; 0.5 uA for the stack
XRcasc ncasc_diode nfold_diode vss rppd w=0.5u l=640u   ; 330 kohm, splits the slow corner headroom between the sink and the cascode
XNfref nfold_diode nfold_diode vss vss sg13_lv_nmos w=0.5u l=8u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u   ; one sink unit, gm/I near 8
XRnfold nfold_diode nfold vss rppd w=0.5u l=3846u   ; 2 Mohm
XCnfold nfold vss cap_cmim w=116u l=116u   ; 20 pF, 4 kHz
XRncasc ncasc_diode ncasc vss rppd w=0.5u l=3846u   ; 2 Mohm
XCncasc ncasc vss cap_cmim w=58u l=58u   ; 5 pF, 16 kHz

* LOW CURRENTS
XPlow ibias_low ibias_low vdd vdd sg13_lv_pmos w=20u l=1u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u   ; 10 nA pin diode
XPvlow vlow ibias vdd vdd sg13_lv_pmos w=0.5u l=25u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u   ; about 20 nA into the low rail
XPlowrail vss vss vlow vlow sg13_lv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u   ; low rail a PMOS threshold up
.ends

* LEVEL SHIFT
* The NMOS loads sit on vlow, so both pairs need their inputs lifted by a PMOS follower.
.subckt preamp_shift csa_out vbl csa_shift vbl_shift ibias vdd vss
XPcsa_bias csa_shift ibias vdd vdd sg13_lv_pmos w=0.5u l=25u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u   ; 20 nA
XPcsa vss csa_out csa_shift csa_shift sg13_lv_pmos w=0.3u l=4u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u   ; own well, no body effect
XPvbl_bias vbl_shift ibias vdd vdd sg13_lv_pmos w=0.5u l=25u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u   ; 20 nA
XPvbl vss vbl vbl_shift vbl_shift sg13_lv_pmos w=0.3u l=4u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u   ; matched follower
.ends

* LIFTED NMOS DIODE
* Long NMOS leak nA at zero Vgs at ff and 70 C, so a plain diode cannot carry pA. The follower
* holds the drain above the gate, and the gate may fall below vlow.
.subckt preamp_lifted drain gate nbias vlow vdd vss
XNload drain gate vlow vss sg13_lv_nmos w=2u l=8u ng=4 ad=0.38p as=0.53p pd=3.52u ps=5.12u   ; 4 units
XNfollow vdd drain gate vss sg13_lv_nmos w=0.15u l=10u ng=1 ad=0.05p as=0.05p pd=1u ps=1u   ; narrow, for a large shift
XNsink gate nbias vss vss sg13_lv_nmos w=0.5u l=25u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u   ; about 20 nA
.ends

* CHARGE AMPLIFIER
.subckt preamp_amp in out nfold ncasc vdd vss
XPin fold in vdd vdd sg13_lv_pmos w=160u l=0.7u ng=16 ad=30.4p as=33.4p pd=166.1u ps=186.7u   ; 35 uA, gate area for 1/f
XNfold fold nfold vss vss sg13_lv_nmos w=27u l=8u ng=4 ad=5.13p as=7.02p pd=29.56u ps=40.5u   ; 54 units, 38 uA at gm/I near 8
XNcas left ncasc fold vss sg13_lv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u   ; 2.6 uA, wide for a fast fold node
XPleft left left vdd vdd sg13_lv_pmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u   ; 2.6 uA mirror input, gm/I near 10, small gate for a fast mirror pole
XPright stage left vdd vdd sg13_lv_pmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u   ; non-inverting first stage
XNright stage nfold vss vss sg13_lv_nmos w=2u l=8u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u   ; 4 units, 2.6 uA
XPout out stage vdd vdd sg13_lv_pmos w=40u l=0.3u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u   ; 9 uA, gm for the 4 pF load
XNout out nfold vss vss sg13_lv_nmos w=7u l=8u ng=2 ad=1.33p as=2.38p pd=8.04u ps=15.36u   ; 14 units, 9 uA
XCmiller zero stage cap_cmim w=23u l=23u   ; 0.8 pF Miller
XRzero out zero vss rppd w=1u l=20u   ; 5 kohm moves the zero left
.ends

* DC TRANSCONDUCTOR
.subckt preamp_return in csa_shift vbl_shift ibias_low nbias vlow vdd vss
XPtail tail ibias_low vdd vdd sg13_lv_pmos w=2u l=1u ng=4 ad=0.38p as=0.53p pd=3.52u ps=5.12u   ; 1 nA tail
XPout_side drop csa_shift tail vdd sg13_lv_pmos w=4u l=2u ng=4 ad=0.76p as=1.06p pd=5.52u ps=8.12u   ; pair, interdigitated later
XPref_side dref vbl_shift tail vdd sg13_lv_pmos w=4u l=2u ng=4 ad=0.76p as=1.06p pd=5.52u ps=8.12u   ; pair
Xdrop drop gdrop nbias vlow vdd vss preamp_lifted
XNsink in gdrop vlow vss sg13_lv_nmos w=0.5u l=8u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u   ; 1 unit, sinks a quarter
Xref dref gref nbias vlow vdd vss preamp_lifted
XNturn turn gref vlow vss sg13_lv_nmos w=2u l=8u ng=4 ad=0.38p as=0.53p pd=3.52u ps=5.12u   ; 4 units
XPturn turn turn vdd vdd sg13_lv_pmos w=2u l=8u ng=4 ad=0.38p as=0.53p pd=3.52u ps=5.12u   ; 4 units
XPsource in turn vdd vdd sg13_lv_pmos w=0.5u l=8u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u   ; 1 unit, sources a quarter
.ends

* LEAKAGE INTEGRATOR
* vint rises while csa_out sits above vbl. The tail is a few pA, so any stray current into vint
* moves the baseline by about 30 mV per pA.
.subckt preamp_integrator csa_shift vbl_shift ibias_low nbias itail vint vlow vdd vss
XPtail_a itail ibias_low vdd vdd sg13_lv_pmos w=0.15u l=20u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u   ; 5 pA unit
XPtail_b itail ibias_low vdd vdd sg13_lv_pmos w=0.15u l=20u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u   ; second unit of the tail
XPout_side dout csa_shift itail vdd sg13_lv_pmos w=4u l=2u ng=4 ad=0.76p as=1.06p pd=5.52u ps=8.12u   ; pair, common-centroid later
XPref_side vss vbl_shift itail vdd sg13_lv_pmos w=4u l=2u ng=4 ad=0.76p as=1.06p pd=5.52u ps=8.12u   ; pair
XNout dout gout vlow vss sg13_lv_nmos w=0.15u l=20u ng=1 ad=0.05p as=0.05p pd=1u ps=1u   ; lifted load, small W/L for pA
XNout_follow vdd dout gout vss sg13_lv_nmos w=0.15u l=10u ng=1 ad=0.05p as=0.05p pd=1u ps=1u   ; holds dout above gout
XNout_sink gout nbias vss vss sg13_lv_nmos w=0.5u l=25u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u   ; about 20 nA
XNdown vint gout vlow vss sg13_lv_nmos w=0.15u l=20u ng=1 ad=0.05p as=0.05p pd=1u ps=1u   ; copies the output side
XPup vint ibias_low vdd vdd sg13_lv_pmos w=0.15u l=20u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u   ; half the tail, matched unit
XCint vint vss cap_cmim w=160u l=160u   ; 38 pF integrator
.ends

* LEAKAGE SOURCE
* The keep-alive current holds set 0.15 V up, so the OTA can drive the follower below its source
* and the off current into in stays at a few pA even at ff and 70 C.
.subckt preamp_source in vint source_off ibias nbias vdd vss
XNshift vdd vint vint_low vss sg13_lv_nmos w=1u l=0.15u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u   ; small gate, its tunnel current of a few pA per um2 discharges vint
XNshift_sink vint_low nbias vss vss sg13_lv_nmos w=0.5u l=25u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u   ; about 20 nA
XPtail otail ibias vdd vdd sg13_lv_pmos w=0.5u l=25u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u   ; about 20 nA
XPplus omirror vint_low otail vdd sg13_lv_pmos w=4u l=4u ng=4 ad=0.76p as=1.06p pd=5.52u ps=8.12u   ; four times wider for the offset
XPminus ogate set otail vdd sg13_lv_pmos w=1u l=4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u   ; one unit, long so the tail sits high enough for ogate to drive the follower
XNload omirror omirror vss vss sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u   ; mirror load
XNload_out ogate omirror vss vss sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u   ; mirror load
XCcomp ogate vss cap_cmim w=26u l=26u   ; 1 pF, local loop
XPkeep set ibias vdd vdd sg13_lv_pmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u   ; 0.5 uA keep-alive
XNfollow drain ogate set vss sg13_lv_nmos w=8u l=1u ng=2 ad=1.52p as=2.72p pd=9.04u ps=17.36u   ; passes the set current, wide for a low Vgs under the amplifier ceiling
XRset set vss vss rppd w=0.5u l=462u   ; 240 kohm, keeps vint under the clamp gate at 150 nA
XPdiode drain drain vdd vdd sg13_lv_pmos w=12u l=3u ng=4 ad=2.28p as=2.58p pd=15.04u ps=17.64u   ; 8 units
XRfilter drain gate vss rppd w=0.5u l=1923u   ; 1 Mohm
XCfilter gate vdd cap_cmim w=82u l=82u   ; 10 pF, corner at 16 kHz
XPsource in gate vdd vdd sg13_lv_pmos w=1.5u l=3u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u   ; 1 unit, 8:1 down, low off current
XPoff_pull source_off ibias vdd vdd sg13_lv_pmos w=0.5u l=25u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u   ; 20 nA
XNoff_sense source_off ogate vss vss sg13_lv_nmos w=0.5u l=1u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u   ; low once the follower conducts
.ends

* START-UP
* Close to vdd a PMOS from csa_out turns on and feeds in, so the amplifier never rails and in stays at
* its operating point. Its well sits on vdd, because on csa_out its drain junction would conduct from in.
* Smaller copies on the same gate charge vint, a large one only while the source is still off, because
* near its turn-on the source's gate filter is slow and a large share overshoots. Fed from csa_out, the
* copies can't leak into vint while csa_out is in range. Below the swing a timer boosts
* the integrator tail after about a millisecond.
.subckt preamp_startup in csa_out source_off nbias ibias_low itail vint vdd vss
XPclamp_ref clamp_gate clamp_gate vdd vdd sg13_lv_pmos w=0.5u l=4u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u   ; reference diode one Vsg under vdd
XNclamp_ref clamp_gate nbias vss vss sg13_lv_nmos w=0.15u l=40u ng=1 ad=0.05p as=0.05p pd=1u ps=1u   ; about 4 nA
XPclamp in clamp_gate csa_out vdd sg13_lv_pmos w=20u l=1u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u   ; 160 reference units, holds 150 nA within 0.1 V of vdd
XPclamp_boost vint clamp_gate csa_out vdd sg13_lv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u   ; a tenth of the clamp into vint, settles in about 1 ms
XPclamp_fast fast clamp_gate csa_out vdd sg13_lv_pmos w=40u l=0.5u ng=8 ad=7.6p as=10.6p pd=41.52u ps=62.12u   ; eight times the clamp while the source is still off
XPfast_switch fast_series fast_on_n fast vdd sg13_lv_pmos w=0.5u l=2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u   ; passes up to vdd
XPfast_switch_b vint fast_on_n fast_series vdd sg13_lv_pmos w=0.5u l=2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u   ; stacked, its off current would move vint
XPfast_invert fast_on_n source_off vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u   ; switch drive
XNfast_invert fast_on_n source_off vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u   ; switch drive
XPlow_pull low ibias_low vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u   ; 1 nA timer charge
XNlow_sense low csa_out vss vss sg13_lv_nmos w=0.15u l=0.15u ng=1 ad=0.05p as=0.05p pd=1u ps=1u   ; short, for a low off current
XClow low vss cap_cmim w=31.6u l=31.6u   ; 1.5 pF timer
XPlow_invert low_n low vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u   ; timer inverter
XNlow_invert low_n low vss vss sg13_lv_nmos w=0.5u l=1u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u   ; timer inverter
XPlow_latch low low_n vdd vdd sg13_lv_pmos w=0.15u l=4u ng=1 ad=0.05p as=0.05p pd=1u ps=1u   ; positive feedback, the timer crosses the inverter fast and the sense still wins
XPlow_source low_boost ibias_low vdd vdd sg13_lv_pmos w=10u l=1u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u   ; 5 nA boost
XPlow_switch itail low_n low_boost vdd sg13_lv_pmos w=0.5u l=1u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u   ; on once the timer rises
.ends

* PREAMP
.subckt preamp in cal csa_out vbl ibias_pin ibias_low vdd vss
* The other blocks take their PMOS gates from the filtered line ibias, not from the pin.
Xbias ibias_pin ibias ibias_low nbias nfold ncasc vlow vdd vss preamp_bias
Xamp in csa_out nfold ncasc vdd vss preamp_amp
XCf in csa_out cap_cmim w=10.3u l=10.3u   ; 160 fF
XCinj cal in cap_cmim w=8.6u l=8.6u   ; 110 fF
Xshift csa_out vbl csa_shift vbl_shift ibias vdd vss preamp_shift
Xreturn in csa_shift vbl_shift ibias_low nbias vlow vdd vss preamp_return
Xintegrator csa_shift vbl_shift ibias_low nbias itail vint vlow vdd vss preamp_integrator
Xsource in vint source_off ibias nbias vdd vss preamp_source
Xstartup in csa_out source_off nbias ibias_low itail vint vdd vss preamp_startup
.ends
