.subckt inner a b vdd vss
XN1 a mid vss vss sg13_lv_nmos w=1u l=1u
XN2 mid b vss vss sg13_lv_nmos w=1u l=1u
XC1 mid vss cap_cmim w=10u l=10u   ; plate behind the kit's series resistor
.ends

.subckt preamp in out vdd vss
Xfirst in node vdd vss inner
Xsecond node out vdd vss inner
cload out vss 1f
.ends
