hold droop over 20 us
.include cells/channel.sp
.param leakage=1n vth=0.15 code=6 step=0
xchan in cal ibias vref vth trim3 trim2 trim1 trim0 ph_rst hit ph_out vdd 0 channel
.include benches/fixture.sp

* EVENT
* ph_rst clears the hold 0.5 us and cal falls by step 2 us after the settling time. No reset follows, so the
* hold keeps the peak for the rest of the run.
vcal cal_source 0 pwl(0 0.8 {settle+2u} 0.8 {settle+2.005u} {0.8-step})
rcal cal_source cal 1k
vph_rst ph_rst_source 0 pwl(0 0 {settle+0.5u} 0 {settle+0.505u} {vdd} {settle+0.605u} {vdd} {settle+0.61u} 0)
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
dc vvth 0.10 0.22 0.1m
let hit_share = v(hit)/v(vdd)
meas dc trip when hit_share=0.5 fall=1
let threshold = trip + 1.5m
set threshold = $&threshold

* 4,000 AND 400,000 ELECTRONS
* The post script takes the largest absolute change of ph_out from its value 1 us after the
* sh_out peak, over the 20 us that follow, and reports the worse of the two events.
foreach step 5.826e-3 582.6e-3
  alterparam step=$step
  reset
  alter vvth dc = $threshold
  tran 10n 20.026m 19.9995m 10u
  wrdata droop_{$step}.txt v(hit) v(ph_out) v(cal) i(vcal) v(vdd) v(xchan.sh_out)
end
.endc
.end
