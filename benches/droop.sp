hold droop over 20 us
.include cells/channel.sp
.param leakage=1n vth=0.3 code=6 q1=5.826m q2=582.6m
xchan in cal ibias vref vth trim3 trim2 trim1 trim0 ph_rst hit ph_out vdd 0 channel
.include benches/fixture.sp

* EVENTS
* Every stimulus starts after the settling time, because the transient operating point runs the
* sources on their own time axis. The two events come 300 us apart and each is held 40 us before
* ph_rst clears it.
vcal cal_source 0 pwl(0 0.8 {settle+20u} 0.8 {settle+20.005u} {0.8-q1} {settle+320u} {0.8-q1}
+ {settle+320.005u} {0.8-q1-q2})
rcal cal_source cal 1k
vph_rst ph_rst_source 0 pwl(0 0
+ {settle+5u} 0 {settle+5.005u} {vdd} {settle+5.105u} {vdd} {settle+5.11u} 0
+ {settle+60u} 0 {settle+60.005u} {vdd} {settle+60.105u} {vdd} {settle+60.11u} 0
+ {settle+360u} 0 {settle+360.005u} {vdd} {settle+360.105u} {vdd} {settle+360.11u} 0)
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
let threshold = trip + 1.5m
set threshold = $&threshold

* 4,000 AND 400,000 ELECTRONS
* The post script takes the largest absolute change of ph_out from its value 1 us after each
* sh_out peak, over the 20 us that follow, and reports the worse of the two events.
alter vvth dc = $threshold
tran 10n 20.37m 19.9995m 10u
wrdata droop.txt v(hit) v(ph_out) v(cal) i(vcal) v(vdd) v(ph_rst) v(xchan.sh_out)
.endc
.end
