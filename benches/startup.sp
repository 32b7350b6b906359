start-up from a supply ramp
.include cells/channel.sp
.param leakage=0 vth=0.3 code=6
.include benches/fixture.sp
vcal cal_source 0 0.8
rcal cal_source cal 1k
vph_rst ph_rst 0 0
.options method=gear reltol=1e-4 abstol=1e-13 itl4=50

* The supply ramps from zero in 10 us; every node starts at zero.
.control
set num_threads=1

* SETTLED REFERENCE
* The reference is the operating point, which is the end of a 20 ms transient because the leakage
* loop defeats Newton. The setting takes effect at the reset.
optran 0 0 0 10u 20m 0
reset
set wr_singlescale
set wr_vecnames
option numdgt=12
foreach leakage 0 1e-9 150e-9
  alterparam leakage=$leakage
  reset
  op
  wrdata final_{$leakage}.txt v(xchan.csa_out) v(xchan.sh_out)
  alter vsupply pwl = [ 0 0 10e-6 $&v(vdd) ]
  tran 20u 70m uic
  wrdata startup_{$leakage}.txt v(xchan.csa_out) v(xchan.sh_out) v(vdd)
  alter vsupply dc = $&v(vdd)
end
.endc
.end
