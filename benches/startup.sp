start-up from a supply ramp and recovery from the integrator's top rail with the supply up
.include cells/channel.sp
.param leakage=0 vth=0.3 code=6 vint_start=0
xchan in cal ibias vref vth trim3 trim2 trim1 trim0 ph_rst hit ph_out vdd 0 channel
.include benches/fixture.sp
vcal cal_source 0 0.8
vph_rst ph_rst_source 0 0
.ic v(xchan.xpreamp.vint)={vint_start}

.control
let supply = @vsupply[dc]
let worst = 0

* SIX STARTS
* Power-up: the supply ramps from zero in 10 us and every node starts at zero, the integrator too.
* An unpowered chip cannot keep vint at the top rail, because the drain junctions of the integrator's
* PMOS mirror discharge it into the supply as the supply falls, so a power-up always starts at the
* low rail.
* Top rail: the supply is up and vint is held at the supply for the operating point, as after a
* leakage that falls from above the source's range. The transient then releases it.
* The final baselines are the last values of a 70 ms run. A run counts as not settled, and stands
* as 70 ms, if its last 10 ms move csa_out or sh_out by more than 1 mV or vint by more than 50 uV,
* or if csa_out ends more than 10 mV from vbl. The vint test catches an integrator that still ramps
* through the stage's dead zone while csa_out already looks settled.
foreach rail 0 1
  foreach current 0 1e-9 150e-9
    if $current < 1e-10
      set label = at_0na
    else
      if $current < 1e-8
        set label = at_1na
      else
        set label = at_150na
      end
    end
    let vint_start = $rail*supply
    alterparam leakage=$current
    alterparam vint_start=$&vint_start
    reset
    if $rail = 0
      alter vsupply pwl = [ 0 0 10e-6 $&supply ]
      tran 10u 70m 0 100u uic
    else
      tran 10u 70m 0 100u
    end
    let settle_run = 0
    let rest = v(xchan.csa_out) - v(xchan.vbl)
    let rest_final = abs(rest[length(rest) - 1])
    let vint_trace = v(xchan.xpreamp.vint)
    meas tran vint_earlier find v(xchan.xpreamp.vint) at=60m
    let vint_drift = abs(vint_earlier - vint_trace[length(vint_trace) - 1])
    foreach node csa_out sh_out
      let trace = v(xchan.$node)
      let final = trace[length(trace) - 1]
      meas tran earlier find v(xchan.$node) at=60m
      let drift = abs(earlier - final)
      let error = abs(trace - final) - 5m
      let settled = 0
      * A trace that never leaves the band has no crossing, and a failed measure would void the run.
      if vecmax(error) > 0
        meas tran settled when error=0 cross=last
      end
      if drift > 1m
        let settled = 70m
      end
      if rest_final > 10m
        let settled = 70m
      end
      if vint_drift > 50u
        let settled = 70m
      end
      if settled > settle_run
        let settle_run = settled
      end
    end
    let settle_run_ms = 1e3*settle_run
    echo "settle_ms_rail{$rail}_$label = $&settle_run_ms"
    if settle_run_ms > worst
      let worst = settle_run_ms
    end
  end
end
echo "settle_ms = $&worst"
.endc
.end
