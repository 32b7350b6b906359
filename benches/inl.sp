peak-hold linearity over eight charges
.include cells/channel.sp
.param leakage=1n vth=0.3 code=6 q1=5.826m q2=14.56m q3=36.41m q4=72.83m q5=145.65m q6=291.3m
xchan in cal ibias vref vth trim3 trim2 trim1 trim0 ph_rst hit ph_out vdd 0 channel
.include benches/fixture.sp

* EVENTS
* Every stimulus starts after the settling time, because the transient operating point runs the
* sources on their own time axis. Events come 300 us apart, each read and cleared by ph_rst 12 us
* after it. A charge of zero gives no event. The post script takes each charge from the cal current.
vcal cal_source 0 pwl(0 0.8 {settle+20u} 0.8 {settle+20.005u} {0.8-q1} {settle+320u} {0.8-q1}
+ {settle+320.005u} {0.8-q1-q2} {settle+620u} {0.8-q1-q2} {settle+620.005u} {0.8-q1-q2-q3}
+ {settle+920u} {0.8-q1-q2-q3} {settle+920.005u} {0.8-q1-q2-q3-q4}
+ {settle+1220u} {0.8-q1-q2-q3-q4} {settle+1220.005u} {0.8-q1-q2-q3-q4-q5}
+ {settle+1520u} {0.8-q1-q2-q3-q4-q5} {settle+1520.005u} {0.8-q1-q2-q3-q4-q5-q6})
rcal cal_source cal 1k
vph_rst ph_rst_source 0 pwl(0 0
+ {settle+5u} 0 {settle+5.005u} {vdd} {settle+5.105u} {vdd} {settle+5.11u} 0
+ {settle+32u} 0 {settle+32.005u} {vdd} {settle+32.105u} {vdd} {settle+32.11u} 0
+ {settle+332u} 0 {settle+332.005u} {vdd} {settle+332.105u} {vdd} {settle+332.11u} 0
+ {settle+632u} 0 {settle+632.005u} {vdd} {settle+632.105u} {vdd} {settle+632.11u} 0
+ {settle+932u} 0 {settle+932.005u} {vdd} {settle+932.105u} {vdd} {settle+932.11u} 0
+ {settle+1232u} 0 {settle+1232.005u} {vdd} {settle+1232.105u} {vdd} {settle+1232.11u} 0
+ {settle+1532u} 0 {settle+1532.005u} {vdd} {settle+1532.105u} {vdd} {settle+1532.11u} 0)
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

* CHARGES
* 4,000 to 400,000 e- on the nominal 110 fF. The six smaller ones share a run. The two largest
* would take cal below vss together, so each has a run of its own, with cal changed at its source
* rather than by a reset, which would repeat the 20 ms operating point.
alter vvth dc = $threshold
tran 10n 21.85m 19.9995m 10u
wrdata inl_1.txt v(hit) v(ph_out) v(cal) i(vcal) v(vdd) v(ph_rst)
foreach step 436.9e-3 582.6e-3
  let low = 0.8 - $step
  alter vcal pwl = [ 0 0.8 20.02e-3 0.8 20.020005e-3 $&low ]
  tran 10n 20.04m 19.9995m 10u
  wrdata inl_{$step}.txt v(hit) v(ph_out) v(cal) i(vcal) v(vdd) v(ph_rst)
end
.endc
.end
