chain of six events
.include cells/channel.sp
.param leakage=1n vth=0.3 code=6
xchan in cal ibias vref vth trim3 trim2 trim1 trim0 ph_rst hit ph_out vdd 0 channel
.include benches/fixture.sp

* EVENTS
* Every stimulus waits until the 20 ms that the operating point takes, because the transient
* operating point runs the sources on their own time axis.
* Falling cal steps of 1,000, 4,000, 40,000, 100,000 and 400,000 electrons on the nominal
* 110 fF, small to large. Each is read and cleared by ph_rst
* 12 us later. The 4,000 e- event comes 1 ms after the reset before it. The charge itself is
* taken from the cal source current in the post script.
.param q1=1.457m q2=5.826m q3=58.26m q4=145.65m q5=582.6m
vcal cal_source 0 pwl(0 0.8 {settle+20u} 0.8 {settle+20.005u} {0.8-q1}
+ {settle+1040u} {0.8-q1} {settle+1040.005u} {0.8-q1-q2}
+ {settle+1340u} {0.8-q1-q2} {settle+1340.005u} {0.8-q1-q2-q3}
+ {settle+1640u} {0.8-q1-q2-q3} {settle+1640.005u} {0.8-q1-q2-q3-q4}
+ {settle+1940u} {0.8-q1-q2-q3-q4} {settle+1940.005u} {0.8-q1-q2-q3-q4-q5})
rcal cal_source cal 1k
vph_rst ph_rst_source 0 pwl(0 0 {settle+5u} 0 {settle+5.005u} {vdd} {settle+5.105u} {vdd} {settle+5.11u} 0
+ {settle+32u} 0 {settle+32.005u} {vdd} {settle+32.105u} {vdd} {settle+32.11u} 0
+ {settle+1052u} 0 {settle+1052.005u} {vdd} {settle+1052.105u} {vdd} {settle+1052.11u} 0
+ {settle+1352u} 0 {settle+1352.005u} {vdd} {settle+1352.105u} {vdd} {settle+1352.11u} 0
+ {settle+1652u} 0 {settle+1652.005u} {vdd} {settle+1652.105u} {vdd} {settle+1652.11u} 0
+ {settle+1952u} 0 {settle+1952.005u} {vdd} {settle+1952.105u} {vdd} {settle+1952.11u} 0)
rph_rst ph_rst_source ph_rst 1k

.options method=gear reltol=1e-4 abstol=1e-12 itl4=100 chgtol=1e-16

.control
set num_threads=1

* OPERATING POINT
* The leakage loop integrates pA on 38 pF, which defeats Newton at any leakage, so the operating
* point is the end of a 20 ms transient. The setting takes effect at the reset.
optran 0 0 0 10u 20m 0
reset
set wr_singlescale
set wr_vecnames
option numdgt=12

* IDLE TRIP POINT
dc vvth 0.22 0.10 -0.1m
let hit_share = v(hit)/v(vdd)
meas dc trip when hit_share=0.5 rise=1
wrdata chain_scan.txt v(hit) v(vdd)
let threshold = trip + 1.5m
set threshold_v = $&threshold
alter vvth dc = $threshold_v
echo "vth_set = $threshold_v"

* EVENTS AT 1 NA
tran 1u 21.98m 19.99m 10u
wrdata chain_1na.txt v(hit) v(ph_out) v(cal) i(vcal) v(ph_rst) v(vdd) v(xchan.sh_out) v(xchan.csa_out)

* ONE EVENT AT 150 NA FROM ITS OWN OPERATING POINT
* Only the 100,000 e- event is kept, so it meets the same ph_rst schedule.
alterparam leakage=150n
alterparam q1=0
alterparam q2=0
alterparam q3=0
alterparam q5=0
reset
alter vvth dc = $threshold_v
tran 1u 21.68m 21.62m 10u
wrdata chain_150na.txt v(hit) v(ph_out) v(cal) i(vcal) v(ph_rst) v(vdd) v(xchan.sh_out) v(xchan.csa_out)
.endc
.end
