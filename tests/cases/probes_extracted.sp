* A preamp as Magic extracts it, cut down to the devices that the probes look for and their neighbours
.subckt preamp in cal csa_out vbl ibias_pin ibias_low vdd vss
X0 csa_out xamp_stage vdd vdd sg13_lv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.3u pre_layout=0
X1 vdd xamp_stage csa_out vdd sg13_lv_pmos ad=3.4p pd=20.68u as=1.9p ps=10.38u w=10u l=0.3u pre_layout=0
X2 vss nfold csa_out vss sg13_lv_nmos ad=1.19p pd=7.68u as=0.665p ps=3.88u w=3.5u l=8u pre_layout=0
X3 csa_out nfold vss vss sg13_lv_nmos ad=0.665p pd=3.88u as=1.19p ps=7.68u w=3.5u l=8u pre_layout=0
X4 xamp_zero net_26_14 vss rppd l=10u w=1u b=0
X5 csa_out net_26_14 vss rppd l=10u w=1u b=0
X6 xamp_zero xamp_stage cap_cmim l=23u w=23u
X7 net_755_28 csa_out vss rppd l=96.2u w=0.5u b=0
X8 net_755_28 net_748_88 vss rppd l=96.2u w=0.5u b=0
X9 net_748_88 xstartup_clamp_source vss rppd l=96.2u w=0.5u b=0
X10 in xstartup_clamp_low xstartup_clamp_source vss sg13_lv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=1u pre_layout=0
X11 xsource_ogate vint xsource_vtail vss sg13_lv_nmos ad=0.1p pd=1.34u as=0.1p ps=1.34u w=0.15u l=0.15u pre_layout=0
X12 vint vint xstartup_high_copy vdd sg13_lv_pmos ad=0.1p pd=1.34u as=0.1p ps=1.34u w=0.15u l=1u pre_layout=0
X13 xsource_set xsource_ogate vdd vdd sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=6u pre_layout=0
X14 in xsource_ogate vdd vdd sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=6u pre_layout=0
X15 vss csa_out csa_shift csa_shift sg13_lv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=1u pre_layout=0
X16 in csa_out cap_cmim l=10.3u w=10.3u
Cw0 csa_out vss 4.5e-15
Cw1 net_26_14 vss 1.2e-16
Cw2 net_755_28 vss 1.1e-16
Cw3 vint vss 2e-15
.ends preamp
