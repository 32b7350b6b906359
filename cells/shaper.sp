* TRIM DECODER
* A short line is high when its trim bit is low and closes the switch across a resistor segment.
* A select line follows the trim bit and connects a capacitor segment.
.subckt shaper_decoder trim3 trim2 trim1 trim0 short3 short2 short1 short0 select3 select2 select1 select0 vdd vss
Xfirst_up3 short3 trim3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; static logic, minimum length
Xfirst_down3 short3 trim3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; static logic, minimum length
Xsecond_up3 select3 short3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; static logic, minimum length
Xsecond_down3 select3 short3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; static logic, minimum length
Xfirst_up2 short2 trim2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; static logic, minimum length
Xfirst_down2 short2 trim2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; static logic, minimum length
Xsecond_up2 select2 short2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; static logic, minimum length
Xsecond_down2 select2 short2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; static logic, minimum length
Xfirst_up1 short1 trim1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; static logic, minimum length
Xfirst_down1 short1 trim1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; static logic, minimum length
Xsecond_up1 select1 short1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; static logic, minimum length
Xsecond_down1 select1 short1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; static logic, minimum length
Xfirst_up0 short0 trim0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; static logic, minimum length
Xfirst_down0 short0 trim0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; static logic, minimum length
Xsecond_up0 select0 short0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; static logic, minimum length
Xsecond_down0 select0 short0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; static logic, minimum length
.ends shaper_decoder

* TRIMMED RESISTOR
* The total is rnom times (0.7 + code/30). Wire the low end to the quiet low-voltage node (vref or
* sh_out), because the switches sit there and need about 1 V of gate drive that hardly moves.
.subckt shaper_ladder high low short3 short2 short1 short0 vss rnom=500k
Xfixed high n3 vss rppd w=1u l={0.7*rnom*1u/260} b=0 ; 0.7 of nominal, untrimmed part, puts the typical code near the middle
Xsegment3 n3 n2 vss rppd w=1u l={8*rnom*1u/(30*260)} b=0 ; 8 steps of 3.3%
Xsegment2 n2 n1 vss rppd w=1u l={4*rnom*1u/(30*260)} b=0 ; 4 steps
Xsegment1 n1 n0 vss rppd w=1u l={2*rnom*1u/(30*260)} b=0 ; 2 steps
Xsegment0 n0 low vss rppd w=1u l={rnom*1u/(30*260)} b=0 ; 1 step of 3.3%
Xswitch3 n3 short3 n2 vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u ; on-resistance small against the smallest segment
Xswitch2 n2 short2 n1 vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u ; as the other switches
Xswitch1 n1 short1 n0 vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u ; as the other switches
Xswitch0 n0 short0 low vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u ; as the other switches
.ends shaper_ladder

* AMPLIFIER
.subckt shaper_ota inp inn out ibias vdd vss
Xbias ibias ibias vdd vdd sg13_lv_pmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; 0.5 uA diode, long for matching
Xtail tail ibias vdd vdd sg13_lv_pmos w=16u l=2u ng=8 ad=2.72p as=3.06p pd=21.4u ps=24.1u ; 4 uA, eight units of the diode
Xinput_plus right inp tail tail sg13_lv_pmos w=40u l=2u ng=8 ad=6.8p as=6.8p pd=45.4u ps=45.4u ; 2 uA weak inversion, gate area for 1/f
Xinput_minus left inn tail tail sg13_lv_pmos w=40u l=2u ng=8 ad=6.8p as=6.8p pd=45.4u ps=45.4u ; matched to the other input
Xmirror left left vss vss sg13_lv_nmos w=8u l=2u ng=4 ad=1.36p as=1.7p pd=10.7u ps=13.4u ; 2 uA, gate area for 1/f, Vgs low enough for the pair
Xload right left vss vss sg13_lv_nmos w=8u l=2u ng=4 ad=1.36p as=1.7p pd=10.7u ps=13.4u ; matched to the mirror
Xdriver out right vss vss sg13_lv_nmos w=24u l=2u ng=12 ad=4.08p as=4.42p pd=32.1u ps=34.7u ; 6 uA, three loads for zero systematic offset
Xsource out ibias vdd vdd sg13_lv_pmos w=24u l=2u ng=12 ad=4.08p as=4.42p pd=32.1u ps=34.7u ; 6 uA, twelve units of the diode
Xzero right zero vss rppd w=1u l=38u b=0 ; 10 kohm, moves the Miller zero past the crossover
Xmiller zero out cap_cmim w=26u l=26u ; 1 pF for about 5 MHz gain-bandwidth
.ends shaper_ota

* CR SECTION
.subckt shaper_input csa_out x vref short3 short2 short1 short0 vss
Xc1 csa_out x cap_cmim w=51.6u l=51.6u ; 4 pF, kT/C of the CR section
Xr1 x vref short3 short2 short1 short0 vss shaper_ladder rnom=481k ; 2.18 times the gain network time constant, cancels its pole
.ends shaper_input

* GAIN NETWORK
* Rf and Rg set a flat gain of 2.18 in the pulse band while Cg holds the DC gain at one.
* Rg times Cg is the differentiating time constant and R1 times C1 is that times the gain, so the
* zero of this network cancels the pole of the CR section. Cg is trimmed rather than Rg so that
* the gain stays put over the code, and its switches sit at vref.
.subckt shaper_feedback out inn vref select3 select2 select1 select0 vss
Xrf out inn vss rppd w=1u l=875u b=0 ; 228 kohm, gain of 2.18 from the loaded peak factor
Xrg inn ground vss rppd w=1u l=742u b=0 ; 193 kohm, low enough for about 50 e- from the gain network
Xcg ground vref cap_cmim w=47.05u l=47.05u ; 3.33 pF, 0.7 of nominal
Xcg3 ground bottom3 cap_cmim w=29.06u l=29.06u ; 8 steps of 158 fF
Xcg2 ground bottom2 cap_cmim w=20.55u l=20.55u ; 4 steps
Xcg1 ground bottom1 cap_cmim w=14.53u l=14.53u ; 2 steps
Xcg0 ground bottom0 cap_cmim w=10.27u l=10.27u ; 1 step of 3.3% of 4.75 pF
Xswitch3 bottom3 select3 vref vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; 0.5 ns with its segment
Xswitch2 bottom2 select2 vref vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; 0.5 ns with its segment
Xswitch1 bottom1 select1 vref vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; 0.5 ns with its segment
Xswitch0 bottom0 select0 vref vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; 0.5 ns with its segment
.ends shaper_feedback

* RC SECTION
.subckt shaper_output out sh_out short3 short2 short1 short0 vss
Xr2 out sh_out short3 short2 short1 short0 vss shaper_ladder rnom=444k ; 0.9 us on C2 and the gate load
Xc2 sh_out vss cap_cmim w=36.5u l=36.5u ; 2 pF, kT/C divided by the gain
.ends shaper_output

.subckt shaper csa_out vref trim3 trim2 trim1 trim0 sh_out ibias vdd vss
Xdecoder trim3 trim2 trim1 trim0 short3 short2 short1 short0 select3 select2 select1 select0 vdd vss shaper_decoder
Xinput csa_out x vref short3 short2 short1 short0 vss shaper_input
Xota x inn out ibias vdd vss shaper_ota
Xfeedback out inn vref select3 select2 select1 select0 vss shaper_feedback
Xoutput out sh_out short3 short2 short1 short0 vss shaper_output
.ends shaper
