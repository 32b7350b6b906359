return of csa_out after a full-scale event
.include cells/channel.sp
.param leakage=0 vth=0.3 code=6
xchan in cal ibias vref vth trim3 trim2 trim1 trim0 ph_rst hit ph_out vdd 0 channel
.include benches/fixture.sp

* EVENT
* 400,000 e- on the nominal 110 fF 20 us after the settling time.
vcal cal_source 0 pwl(0 0.8 {settle+20u} 0.8 {settle+20.005u} 0.2174)
rcal cal_source cal 1k
vph_rst ph_rst 0 0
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
foreach leakage 0 1e-9 150e-9
  alterparam leakage=$leakage
  reset
  tran 1u 20.72m 19.99m 10u
  wrdata return_{$leakage}.txt v(xchan.csa_out) v(cal)
end
.endc
.end
