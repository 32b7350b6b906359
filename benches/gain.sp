channel gain at three trim codes
.include cells/channel.sp
.param leakage=1n vth=0.3 code=6 q1=58.26m q2=582.6m
xchan in cal ibias vref vth trim3 trim2 trim1 trim0 ph_rst hit ph_out vdd 0 channel
.include benches/fixture.sp

* EVENTS
* Every stimulus starts after the settling time, because the transient operating point runs the
* sources on their own time axis. Events come 300 us apart, each read and cleared by ph_rst 12 us
* after it. A charge of zero gives no event. The post script takes each charge from the cal current.
vcal cal_source 0 pwl(0 0.8 {settle+20u} 0.8 {settle+20.005u} {0.8-q1} {settle+320u} {0.8-q1}
+ {settle+320.005u} {0.8-q1-q2})
rcal cal_source cal 1k
vph_rst ph_rst_source 0 pwl(0 0
+ {settle+5u} 0 {settle+5.005u} {vdd} {settle+5.105u} {vdd} {settle+5.11u} 0
+ {settle+32u} 0 {settle+32.005u} {vdd} {settle+32.105u} {vdd} {settle+32.11u} 0
+ {settle+332u} 0 {settle+332.005u} {vdd} {settle+332.105u} {vdd} {settle+332.11u} 0)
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

* CODES
* 40,000 and 400,000 e- at each code. The gain is the slope between them, so the offsets of the
* shaper, the hold and its reset level drop out. The code is set at the trim pins' sources rather
* than by a reset, which would rebuild the circuit and repeat the 20 ms operating point.
let supply = @vsupply[dc]
alter vvth dc = $threshold
foreach code 6 0 15
  let bit3 = floor($code/8)
  let bit2 = floor($code/4) - 2*floor($code/8)
  let bit1 = floor($code/2) - 2*floor($code/4)
  let bit0 = $code - 2*floor($code/2)
  alter vtrim3 dc = $&bit3*$&supply
  alter vtrim2 dc = $&bit2*$&supply
  alter vtrim1 dc = $&bit1*$&supply
  alter vtrim0 dc = $&bit0*$&supply
  tran 10n 20.35m 19.9995m 10u
  wrdata gain_{$code}.txt v(hit) v(ph_out) v(cal) i(vcal) v(vdd) v(ph_rst) v(trim3) v(trim0)
end
.endc
.end
