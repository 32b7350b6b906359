* BIAS
* Every gate line that sets a current in the input branch or the fold node leaves here through an RC
* filter well below the shaping band, because a mirror copies its reference's noise times its ratio.
.subckt preamp_bias ibias_pin ibias ibias_low nbias nfold ncasc vlow vdd vss
XPpin ibias_pin ibias_pin vdd vdd sg13_lv_pmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u   ; 1 uA pin diode
XRpin ibias_pin ibias vss rppd w=0.5u l=95.44u b=39 ps=0.18u   ; 2 Mohm in 40 folds
XCpin1 ibias vdd cap_cmim w=73.35u l=73.35u   ; 40 pF in five units, the kit's largest MIM device being 5625 um2; 2 kHz quiets every PMOS mirror of the pin
XCpin2 ibias vdd cap_cmim w=73.35u l=73.35u
XCpin3 ibias vdd cap_cmim w=73.35u l=73.35u
XCpin4 ibias vdd cap_cmim w=73.35u l=73.35u
XCpin5 ibias vdd cap_cmim w=73.35u l=73.35u

* LOOP SINK REFERENCE
XPnref nbias ibias vdd vdd sg13_lv_pmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u   ; 1 uA into the loop sink reference
XNref nbias nbias vss vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u   ; reference of the loop's 20 nA sinks

* AMPLIFIER SINKS AND CASCODE GATE
* The sink reference diode also sets the cascode gate, a resistor drop above it, so the fold node
* sits a fixed margin above the sink's saturation voltage at every corner.
XPcasc ncasc_diode ibias vdd vdd sg13_lv_pmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u   ; 0.5 uA for the stack
XRcasc ncasc_diode nfold_diode vss rppd w=0.5u l=79.36u b=7 ps=0.18u   ; 330 kohm, splits the slow corner headroom between the sink and the cascode
XNfref nfold_diode nfold_diode vss vss sg13_lv_nmos w=0.5u l=8u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u   ; one sink unit, gm/I near 8
XRnfold nfold_diode nfold vss rppd w=0.5u l=95.44u b=39 ps=0.18u   ; 2 Mohm
XCnfold1 nfold vss cap_cmim w=66.97u l=66.97u   ; three units make 20 pF, 4 kHz
XCnfold2 nfold vss cap_cmim w=66.97u l=66.97u
XCnfold3 nfold vss cap_cmim w=66.97u l=66.97u
XRncasc ncasc_diode ncasc vss rppd w=0.5u l=95.44u b=39 ps=0.18u   ; 2 Mohm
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
XPcsa vss csa_out csa_shift csa_shift sg13_lv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u   ; wide for a small shift, so both tails keep headroom at slow
XPvbl_bias vbl_shift ibias vdd vdd sg13_lv_pmos w=0.5u l=25u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u   ; 20 nA
XPvbl vss vbl vbl_shift vbl_shift sg13_lv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u   ; matched follower
.ends

* LIFTED NMOS DIODE
* Long NMOS leak nA at zero Vgs at ff and 70 C, so a plain diode cannot carry pA. The follower
* holds the drain above the gate, and the gate may fall below vlow.
.subckt preamp_lifted drain gate nbias vlow vdd vss
XNload drain gate vlow vss sg13_lv_nmos w=2u l=8u ng=4 ad=0.38p as=0.53p pd=3.52u ps=5.12u   ; 4 units
XNfollow vdd drain gate vss sg13_lv_nmos w=0.3u l=0.3u ng=1 ad=0.1p as=0.1p pd=1.3u ps=1.3u   ; small shift, keeps the drain under the tail at slow
XNsink gate nbias vss vss sg13_lv_nmos w=0.5u l=25u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u   ; a few nA, 0.2 nA at slow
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
XRzero out zero vss rppd w=1u l=9.37u b=1 ps=0.18u   ; 5 kohm moves the zero left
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
* Each side of the pair has its own lifted diode, and the reference side reaches vint through a PMOS
* mirror, so a stray current that enters both diodes cancels. Only PMOS gates and the two mirror
* outputs touch vint.
.subckt preamp_integrator csa_shift vbl_shift ibias_low nbias itail vint vlow vdd vss
XPtail itail ibias_low vdd vdd sg13_lv_pmos w=0.15u l=40u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u   ; 2.4 pA at tt, sets the slew limit and gm
XPout_side dout csa_shift itail vdd sg13_lv_pmos w=0.3u l=1u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u   ; 0.3 um2, its gate current stays well under the tail at ff
XPref_side dref vbl_shift itail vdd sg13_lv_pmos w=0.3u l=1u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u   ; pair
XNout dout gout vlow vss sg13_lv_nmos w=0.15u l=20u ng=1 ad=0.05p as=0.05p pd=1u ps=1u   ; lifted diode, small W/L for pA
XNout_follow vdd dout gout vss sg13_lv_nmos w=0.3u l=0.3u ng=1 ad=0.1p as=0.1p pd=1.3u ps=1.3u   ; small shift, keeps dout under the tail at slow
XNout_sink gout nbias vss vss sg13_lv_nmos w=0.5u l=25u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u   ; a few nA
XNref dref gref vlow vss sg13_lv_nmos w=0.15u l=20u ng=1 ad=0.05p as=0.05p pd=1u ps=1u   ; matched lifted diode
XNref_follow vdd dref gref vss sg13_lv_nmos w=0.3u l=0.3u ng=1 ad=0.1p as=0.1p pd=1.3u ps=1.3u   ; matched follower
XNref_sink gref nbias vss vss sg13_lv_nmos w=0.5u l=25u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u   ; a few nA
XNdown vint gout vlow vss sg13_lv_nmos w=0.15u l=20u ng=1 ad=0.05p as=0.05p pd=1u ps=1u   ; copies the csa_out side
XNflip flip gref vlow vss sg13_lv_nmos w=0.15u l=20u ng=1 ad=0.05p as=0.05p pd=1u ps=1u   ; copies the vbl side
XPflip flip flip vdd vdd sg13_lv_pmos w=0.15u l=40u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u   ; long, saturated at pA even at ff
XPup vint flip vdd vdd sg13_lv_pmos w=0.15u l=40u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u   ; matched copy
XCint1 vint vss cap_cmim w=71.55u l=71.55u   ; five units make 38 pF
XCint2 vint vss cap_cmim w=71.55u l=71.55u
XCint3 vint vss cap_cmim w=71.55u l=71.55u
XCint4 vint vss cap_cmim w=71.55u l=71.55u
XCint5 vint vss cap_cmim w=71.55u l=71.55u
.ends

* LEAKAGE SOURCE
* The amplifier holds set at vint, so the source carries (vint - vbl) / 2 Mohm, about 0.5 uS. The
* mirror input and the source share the filtered gate, so the stage is fully off with that gate at
* vdd, where a PMOS leaks far less than an NMOS. The standing sink keeps the source on with no
* leakage, because the source can only add current and the input device's gate current would
* otherwise leave the transconductor to carry it.
.subckt preamp_source in vint vbl ibias ibias_low nbias vlow vdd vss
XPbase_tail btail ibias vdd vdd sg13_lv_pmos w=0.5u l=25u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u   ; long, small tail
XPbase_ref bgate vbl btail vdd sg13_lv_pmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u   ; base follows vbl
XPbase_fb bmirror base btail vdd sg13_lv_pmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u   ; pair
XNbase_load bmirror bmirror vss vss sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u   ; mirror load
XNbase_load_out bgate bmirror vss vss sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u   ; mirror load
XCbase bgate vss cap_cmim w=15u l=15u   ; 0.35 pF, local loop
XNbase base bgate vss vss sg13_lv_nmos w=0.5u l=4u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u   ; sinks up to 200 nA with its gate under 0.5 V at slow
XPbase_keep base ibias vdd vdd sg13_lv_pmos w=0.5u l=25u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u   ; keeps the sink in regulation with the source off
XNvi_tail vtail nbias vss vss sg13_lv_nmos w=0.15u l=25u ng=1 ad=0.05p as=0.05p pd=1u ps=1u   ; about 1 nA, a slow stage passes less of its own noise
XNvi_set vmirror set vtail vss sg13_lv_nmos w=2.4u l=0.15u ng=1 ad=0.8p as=0.8p pd=5.5u ps=5.5u   ; 16 units, the offset puts the turn-on 0.1 V above vbl
XNvi_int ogate vint vtail vss sg13_lv_nmos w=0.15u l=0.15u ng=1 ad=0.05p as=0.05p pd=1u ps=1u   ; one unit, its gate current into vint stays under 0.1 pA at ff
XPvi_load vmirror vmirror vdd vdd sg13_lv_pmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u   ; mirror load, pulls ogate to vdd
XPvi_load_out ogate vmirror vdd vdd sg13_lv_pmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u   ; mirror load
XCfilter1 ogate vdd cap_cmim w=72.9u l=72.9u   ; five units make 40 pF, the stage's noise below its own bandwidth counts at the input
XCfilter2 ogate vdd cap_cmim w=72.9u l=72.9u
XCfilter3 ogate vdd cap_cmim w=72.9u l=72.9u
XCfilter4 ogate vdd cap_cmim w=72.9u l=72.9u
XCfilter5 ogate vdd cap_cmim w=72.9u l=72.9u
XPdrive set ogate vdd vdd sg13_lv_pmos w=1u l=6u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u   ; mirror input, same unit as the source
XRset set base vss rppd w=0.5u l=95.44u b=39 ps=0.18u   ; 2 Mohm, 200 nA within 0.4 V at slow
XPsource in ogate vdd vdd sg13_lv_pmos w=1u l=6u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u   ; 1:1, 19 pA at zero gate drive at ff, 200 nA with 0.55 V at slow
XPsink_ref sink_ref ibias_low vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u   ; about 0.3 nA reference
Xsink_diode sink_ref sink_gate nbias vlow vdd vss preamp_lifted
XNsink in sink_gate vlow vss sg13_lv_nmos w=0.5u l=8u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u   ; a quarter of the reference
.ends

* START-UP
* Both clamps act only where csa_out leaves the in-range swing, near vdd or near ground, and each
* passes a share of its current to the integrator. The high one charges vint through a blocking
* diode, and the low one adds to the integrator's tail, where a stray current moves no offset.
.subckt preamp_startup in csa_out vint itail nbias ibias vdd vss
XPclamp_ref clamp_high clamp_high vdd vdd sg13_lv_pmos w=0.5u l=4u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u   ; reference diode one Vsg under vdd
XNclamp_ref clamp_high nbias vss vss sg13_lv_nmos w=0.15u l=40u ng=1 ad=0.05p as=0.05p pd=1u ps=1u   ; small reference current
XPclamp in clamp_high csa_out vdd sg13_lv_pmos w=20u l=1u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u   ; 160 reference units, holds 200 nA close to vdd
XPclamp_copy high_copy clamp_high csa_out vdd sg13_lv_pmos w=0.65u l=1u ng=1 ad=0.22p as=0.22p pd=1.98u ps=1.98u   ; a thirtieth of the clamp, small junction on high_copy
XPblock vint vint high_copy vdd sg13_lv_pmos w=0.15u l=1u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u   ; blocks vint from csa_out while the copy is off
XPlow_ref clamp_low ibias vdd vdd sg13_lv_pmos w=0.5u l=25u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u   ; small reference current
XNlow_ref clamp_low clamp_low vss vss sg13_lv_nmos w=0.5u l=4u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u   ; reference diode one Vgs over ground
XNclamp in clamp_low clamp_source vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u   ; 16 units, sinks the source's excess with csa_out near ground
XNclamp_copy low_copy clamp_low clamp_source vss sg13_lv_nmos w=0.15u l=2u ng=1 ad=0.05p as=0.05p pd=1u ps=1u   ; a twenty-seventh of the clamp
XPlow_diode low_copy low_copy vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u   ; turns the copy into a tail boost
XPlow_boost itail low_copy vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u   ; 1:1 into the integrator's tail
* The clamp closes a second loop around the amplifier, through the input node. Undegenerated it
* carried 340 nA at slow from the top rail, and its transconductance put that loop's zero above the
* amplifier's crossover, so the amplifier rang at 3 MHz while the clamp held csa_out.
XRclamp clamp_source csa_out vss rppd w=0.5u l=95.55u b=9 ps=0.18u   ; 500 kohm, holds the clamp under 2 uS

* POWER-ON PRESET
* A powered-down chip leaves vint at ground, below the stage's turn-on, where the integrator's pA
* would take seconds. A supply ramp of microseconds couples preset up, the follower lifts vint to about
* a threshold under preset, and a small sink discharges preset within a few ms. The loop then recovers as
* from the top rail. At rest preset sits at ground with vint above it, so the follower is held off with its
* gate below its source, and `op` has a single solution.
XCpreset1 vdd preset cap_cmim w=57.98u l=57.98u   ; two units make 10 pF, which couples the supply ramp onto preset
XCpreset2 vdd preset cap_cmim w=57.98u l=57.98u
XNpreset_discharge preset nbias vss vss sg13_lv_nmos w=0.15u l=40u ng=1 ad=0.05p as=0.05p pd=1u ps=1u   ; a few nA, holds preset at ground in op, and its low gate drive tunnels no current into preset
XNpreset vdd preset vint vss sg13_lv_nmos w=0.3u l=1u ng=1 ad=0.1p as=0.1p pd=1.3u ps=1.3u   ; follower, small gate, its gate sits 0.2 V or more under vint at rest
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
Xsource in vint vbl ibias ibias_low nbias vlow vdd vss preamp_source
Xstartup in csa_out vint itail nbias ibias vdd vss preamp_startup
.ends
