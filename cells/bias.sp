.subckt bias ibias vref vbl vrst ib_preamp ib_preamp_low ib_shaper ib_peakhold ib_comparator vdd vss

* REFERENCE
xref ibias ibias vss vss sg13_lv_nmos w=2u l=4u ng=2 ad=0.68p as=0.68p pd=4.68u ps=4.68u   ; two units at 1 uA, long for matching

* BLOCK CURRENTS
* A unit is W 1 um, L 4 um at 0.5 uA. Outputs sink from each block's PMOS diode.
xpre1 ib_preamp ibias vss vss sg13_lv_nmos w=1u l=4u ad=0.34p as=0.34p pd=2.68u ps=2.68u   ; 1 uA, two units
xpre2 ib_preamp ibias vss vss sg13_lv_nmos w=1u l=4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xsh ib_shaper ibias vss vss sg13_lv_nmos w=1u l=4u ad=0.34p as=0.34p pd=2.68u ps=2.68u   ; 0.5 uA
xph ib_peakhold ibias vss vss sg13_lv_nmos w=1u l=4u ad=0.34p as=0.34p pd=2.68u ps=2.68u   ; 0.5 uA
xcmp ib_comparator ibias vss vss sg13_lv_nmos w=1u l=4u ad=0.34p as=0.34p pd=2.68u ps=2.68u   ; 0.5 uA

* 10 nA STACK
* Eight long devices in series act as one of L 80 um, 1/50 of a unit.
xlow1 ib_preamp_low ibias low1 vss sg13_lv_nmos w=0.3u l=10u ad=0.1p as=0.1p pd=1.3u ps=1.3u   ; 10 nA, stacked for a 1:100 ratio
xlow2 low1 ibias low2 vss sg13_lv_nmos w=0.3u l=10u ad=0.1p as=0.1p pd=1.3u ps=1.3u
xlow3 low2 ibias low3 vss sg13_lv_nmos w=0.3u l=10u ad=0.1p as=0.1p pd=1.3u ps=1.3u
xlow4 low3 ibias low4 vss sg13_lv_nmos w=0.3u l=10u ad=0.1p as=0.1p pd=1.3u ps=1.3u
xlow5 low4 ibias low5 vss sg13_lv_nmos w=0.3u l=10u ad=0.1p as=0.1p pd=1.3u ps=1.3u
xlow6 low5 ibias low6 vss sg13_lv_nmos w=0.3u l=10u ad=0.1p as=0.1p pd=1.3u ps=1.3u
xlow7 low6 ibias low7 vss sg13_lv_nmos w=0.3u l=10u ad=0.1p as=0.1p pd=1.3u ps=1.3u
xlow8 low7 ibias vss vss sg13_lv_nmos w=0.3u l=10u ad=0.1p as=0.1p pd=1.3u ps=1.3u

* AMPLIFIER BASELINE
xblsink pbias ibias vss vss sg13_lv_nmos w=1u l=4u ad=0.34p as=0.34p pd=2.68u ps=2.68u   ; 0.5 uA into the PMOS diode
xbldiode pbias pbias vdd vdd sg13_lv_pmos w=2u l=4u ad=0.68p as=0.68p pd=4.68u ps=4.68u   ; long for matching with the source
xblsource vbl pbias vdd vdd sg13_lv_pmos w=2u l=4u ad=0.68p as=0.68p pd=4.68u ps=4.68u   ; 0.5 uA into the baseline resistor
xblres vbl vss vss rppd w=0.5u l=1346u   ; 0.35 V at 0.5 uA
xblcap vbl vss cap_cmim w=10u l=10u   ; 150 fF against coupling into vbl

* HOLD RESET LEVEL
xrstres vref vrst vss rppd w=1u l=154u   ; 20 mV at 0.5 uA, about 40 kohm source
xrstsink vrst ibias vss vss sg13_lv_nmos w=1u l=4u ad=0.34p as=0.34p pd=2.68u ps=2.68u   ; 0.5 uA

.ends bias
