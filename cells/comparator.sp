.subckt comparator sh_out vth hit ibias vdd vss

* BIAS
xbias ibias ibias vdd vdd sg13_lv_pmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; 0.5 uA reference, long for mirror accuracy
xtail tail ibias vdd vdd sg13_lv_pmos w=4u l=2u ng=4 ad=0.68p as=0.68p pd=5.4u ps=5.4u ; 2 uA, four reference units

* INPUT STAGE
xin1 side1 sh_out tail vdd sg13_lv_pmos w=4u l=0.5u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u ; weak inversion for gm, moderate area for offset
xin2 side2 vth tail vdd sg13_lv_pmos w=4u l=0.5u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u ; matches xin1
xload1 side1 side1 vss vss sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; 1 uA diode, low Vgs for pair headroom
xload2 side2 side2 vss vss sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; matches xload1

* GAIN STAGE
xsink decide side1 vss vss sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; 1:1 copy of the sh_out side
xturn turn side2 vss vss sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; 1:1 copy of the vth side
xturnload turn turn vdd vdd sg13_lv_pmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; PMOS mirror input
xsource decide turn vdd vdd sg13_lv_pmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; decide rises when sh_out passes vth

* HYSTERESIS
* A hit adds 3% of the reference to decide, so at tt sh_out must fall about 0.5 mV further before hit clears.
xhyst hystsource ibias vdd vdd sg13_lv_pmos w=0.3u l=20u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u ; 3% of the reference
xhystswitch decide hit_n hystsource vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u ; on while hit is high

* OUTPUT
xn1 hit_n decide vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u ; long, limits crowbar current near the trip
xp1 hit_n decide vdd vdd sg13_lv_pmos w=0.6u l=0.5u ng=1 ad=0.2p as=0.2p pd=1.88u ps=1.88u ; long, limits crowbar current near the trip
xn2 hit hit_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; drives 20 fF and the latch
xp2 hit hit_n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; drives 20 fF and the latch
.ends
