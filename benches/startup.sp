start-up from a supply ramp
.include cells/channel.sp
.param leakage=0 vth=0.3 code=6 vint_start=0
xchan in cal ibias vref vth trim3 trim2 trim1 trim0 ph_rst hit ph_out vdd 0 channel
.include benches/fixture.sp
vcal cal_source 0 0.8
rcal cal_source cal 1k
vph_rst ph_rst 0 0
.ic v(xchan.xpreamp.vint)={vint_start}
.options method=gear reltol=1e-4 abstol=1e-12 itl4=100 chgtol=1e-16

* The supply ramps from zero in 10 us. Every node starts at zero except the leakage integrator,
* which starts at the bottom rail and, in the last run marked -1, at the top rail with no leakage.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
let supply = @vsupply[dc]
foreach run 0 1e-9 150e-9 -1
  if $run < 0
    alterparam leakage=0
    alterparam vint_start=1.2
  else
    alterparam leakage=$run
  end
  reset
  alter vsupply pwl = [ 0 0 10e-6 $&supply ]
  tran 20u 70m uic
  wrdata startup_{$run}.txt v(xchan.csa_out) v(xchan.sh_out) v(vdd)
end
.endc
.end
