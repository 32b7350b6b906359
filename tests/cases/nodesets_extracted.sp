* preamp, extracted by Magic
.subckt preamp in vdd vss
X0 xamp_fold in xamp_fold vdd sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=1u l=1u pre_layout=0
X1 in net_1_2_3 vss rppd l=10u w=0.5u b=0
X2 xamp_fold vss cap_cmim l=10u w=10u
Cw0 xsource_ogate xamp_fold 1e-15
Rfloat0 net_1_2_3 0 1e15
.ends preamp
