* OTA
.subckt peakhold_ota signal feedback drive ibias vdd vss
xbias ibias ibias vdd vdd sg13_lv_pmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; 0.5 uA reference, long for mirror accuracy
xtail tail ibias vdd vdd sg13_lv_pmos w=4u l=2u ng=4 ad=0.68p as=0.68p pd=5.4u ps=5.4u ; 2 uA, four reference units
xin1 side1 feedback tail vdd sg13_lv_pmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; small gate area, its gate leakage lands on the hold node
xin2 side2 signal tail vdd sg13_lv_pmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; matches xin1
xload1 side1 side1 vss vss sg13_lv_nmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; 1 uA diode, long for output resistance
xload2 side2 side2 vss vss sg13_lv_nmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; matches xload1
xsink drive side1 vss vss sg13_lv_nmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; 1:1 copy of the feedback side
xturn turn side2 vss vss sg13_lv_nmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; 1:1 copy of the signal side
xturnload turn turn vdd vdd sg13_lv_pmos w=8u l=2u ng=2 ad=1.36p as=2.72p pd=9.4u ps=18.8u ; PMOS mirror input, wide for a small saturation voltage
xsource drive turn vdd vdd sg13_lv_pmos w=8u l=2u ng=2 ad=1.36p as=2.72p pd=9.4u ps=18.8u ; pulls drive to vdd when sh_out falls
* A fixed 100 nA into drive turns the hold PMOS off fast once sh_out passes its peak.
* It costs a constant offset of a few mV, which the endpoint fit removes.
xlift drive ibias vdd vdd sg13_lv_pmos w=0.5u l=5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; 0.2 of the reference
xclamp drive drive vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; half of the hold PMOS, mirror gain 2 and the reset clamp
.ends

* HOLD NODE
.subckt peakhold_hold drive track track_n release_n ph_rst ph_out vrst vdd vss
xpass gate track_n drive vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; joins the hold PMOS to the OTA while tracking
xpull gate track vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; hold PMOS fully off in hold and reset
xcharge ph_out gate vdd vdd sg13_lv_pmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; long and narrow, off current about 50 pA at ff and 70 C
xreset ph_out release_n vrst vss sg13_lv_nmos w=0.5u l=2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; long for leakage, about 30 kohm on
* ph_rst dumps the held charge to vss before the switch to vrst takes over. Dumped into vrst, the charge
* flowed back through the bias block into vref and moved sh_out far enough to give a false hit.
* Between resets the keeper holds the middle of the stack at vrst, so xdump1 sits at -0.13 V of gate
* drive like xreset. With its source at vss it leaked nA at ff and 70 C.
xdump1 ph_out ph_rst dump vss sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; long, 50 pA off at ff and 70 C
xdump2 dump ph_rst vss vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; about 30 ns on the hold capacitor with xdump1
xkeep dump ph_rst_n vrst vss sg13_lv_nmos w=0.3u l=0.5u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u ; carries only the nA leak of xdump2
xkeep_n ph_rst_n ph_rst vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u ; minimum logic
xkeep_p ph_rst_n ph_rst vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.2p as=0.2p pd=1.88u ps=1.88u ; minimum logic
xhold ph_out vss cap_cmim w=40u l=40u ; 2.4 pF, sets droop per leakage
.ends

* RESET LATCH
.subckt peakhold_latch hit ph_rst track track_n release_n vdd vss
* released = NOR(ph_rst, latched), latched = NOR(hit, released)
xn1a released ph_rst vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u ; minimum logic
xn1b released latched vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u ; minimum logic
xp1a mid1 ph_rst vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.2p as=0.2p pd=1.88u ps=1.88u ; series pair, twice the NMOS
xp1b released latched mid1 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.2p as=0.2p pd=1.88u ps=1.88u ; series pair, twice the NMOS
xn2a latched hit vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u ; minimum logic
xn2b latched released vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u ; minimum logic
xp2a mid2 hit vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.2p as=0.2p pd=1.88u ps=1.88u ; series pair, twice the NMOS
xp2b latched released mid2 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.2p as=0.2p pd=1.88u ps=1.88u ; series pair, twice the NMOS

* reset switch drive
xn3 release_n released vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u ; minimum logic
xp3 release_n released vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.2p as=0.2p pd=1.88u ps=1.88u ; minimum logic

* track = hit and released
xn4a track_n hit mid4 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.2p as=0.2p pd=1.88u ps=1.88u ; series pair, twice minimum
xn4b mid4 released vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.2p as=0.2p pd=1.88u ps=1.88u ; series pair, twice minimum
xp4a track_n hit vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.2p as=0.2p pd=1.88u ps=1.88u ; minimum logic
xp4b track_n released vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.2p as=0.2p pd=1.88u ps=1.88u ; minimum logic
xn5 track track_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u ; minimum logic
xp5 track track_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.2p as=0.2p pd=1.88u ps=1.88u ; minimum logic
.ends

.subckt peakhold sh_out hit ph_rst vrst ph_out ibias vdd vss
xota sh_out ph_out drive ibias vdd vss peakhold_ota
xhold drive track track_n release_n ph_rst ph_out vrst vdd vss peakhold_hold
xlatch hit ph_rst track track_n release_n vdd vss peakhold_latch
.ends
