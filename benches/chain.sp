chain of six events
.include cells/channel.sp
.param leakage=1n vth=0.3 code=6
xchan in cal ibias vref vth trim3 trim2 trim1 trim0 ph_rst hit ph_out vdd 0 channel
.include benches/fixture.sp
.include benches/operating_point.sp

* EVENTS
* Falling cal steps of 1,000, 4,000, 40,000, 100,000 and 400,000 electrons on the nominal
* 110 fF, small to large. ph_rst sets the hold's latch before the first, and each event is read
* and cleared by ph_rst 12 us after it. The 4,000 e- event comes 1 ms after the reset before it.
* The post takes each charge from the cal source current.
.param q1=1.457m q2=5.826m q3=58.26m q4=145.65m q5=582.6m
vcal cal_source 0 pwl(0 0.8 20u 0.8 20.005u {0.8-q1}
+ 1040u {0.8-q1} 1040.005u {0.8-q1-q2}
+ 1340u {0.8-q1-q2} 1340.005u {0.8-q1-q2-q3}
+ 1640u {0.8-q1-q2-q3} 1640.005u {0.8-q1-q2-q3-q4}
+ 1940u {0.8-q1-q2-q3-q4} 1940.005u {0.8-q1-q2-q3-q4-q5})
vph_rst ph_rst_source 0 pwl(0 {vdd} 5.105u {vdd} 5.11u 0
+ 32u 0 32.005u {vdd} 32.105u {vdd} 32.11u 0
+ 1052u 0 1052.005u {vdd} 1052.105u {vdd} 1052.11u 0
+ 1352u 0 1352.005u {vdd} 1352.105u {vdd} 1352.11u 0
+ 1652u 0 1652.005u {vdd} 1652.105u {vdd} 1652.11u 0
+ 1952u 0 1952.005u {vdd} 1952.105u {vdd} 1952.11u 0)
.include benches/threshold.sp

.control
* EVENTS AT 1 NA
tran 1u 1.98m 0 10u
wrdata chain_1na.txt v(hit) v(ph_out) v(cal) i(vcal) v(ph_rst) v(vdd) v(xchan.sh_out) v(xchan.csa_out)

* ONE EVENT AT 150 NA FROM ITS OWN OPERATING POINT
* The 100,000 e- event at 20 us meets the same ph_rst schedule as the first event.
alterparam leakage = 150e-9
source benches/settle.spiceinit
let low = 0.8 - 145.65m
alter vcal pwl = [ 0 0.8 20e-6 0.8 20.005e-6 $&low ]
tran 1u 60u 0 10u
wrdata chain_150na.txt v(hit) v(ph_out) v(cal) i(vcal) v(ph_rst) v(vdd) v(xchan.sh_out) v(xchan.csa_out)
.endc
.end
