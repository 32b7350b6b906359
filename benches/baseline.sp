baseline against leakage
.include cells/channel.sp
.param leakage=0 vth=0.3 code=6
xchan in cal ibias vref vth trim3 trim2 trim1 trim0 ph_rst hit ph_out vdd 0 channel
.include benches/fixture.sp
.include benches/operating_point.sp
vcal cal_source 0 0.8
vph_rst ph_rst_source 0 pwl(0 {vdd} 2.105u {vdd} 2.11u 0)

.control
* NO LEAKAGE
* Each operating point is confirmed by a short transient from it.
op
set csa_op_0 = $&v(xchan.csa_out)
set sh_op_0 = $&v(xchan.sh_out)
tran 100n 20u
meas tran csa_tran find v(xchan.csa_out) at=20u
meas tran sh_tran find v(xchan.sh_out) at=20u
set csa_0 = $&csa_tran
set sh_0 = $&sh_tran

* FULL LEAKAGE
alterparam leakage = 150e-9
source benches/settle.spiceinit
set csa_op_150 = $&v(xchan.csa_out)
set sh_op_150 = $&v(xchan.sh_out)
tran 100n 20u
meas tran csa_tran find v(xchan.csa_out) at=20u
meas tran sh_tran find v(xchan.sh_out) at=20u
set csa_150 = $&csa_tran
set sh_150 = $&sh_tran

* SHIFT
setplot const
let drift = vector(4)
let drift[0] = abs($csa_0 - $csa_op_0)
let drift[1] = abs($sh_0 - $sh_op_0)
let drift[2] = abs($csa_150 - $csa_op_150)
let drift[3] = abs($sh_150 - $sh_op_150)
let op_drift_mv = 1e3*vecmax(drift)
let csa_shift_mv = 1e3*($csa_150 - $csa_0)
let sh_shift_mv = 1e3*($sh_150 - $sh_0)
let shifts = vector(2)
let shifts[0] = abs(csa_shift_mv)
let shifts[1] = abs(sh_shift_mv)
let shift_mv = vecmax(shifts)
echo "csa_out_0na = $csa_0"
echo "csa_out_150na = $csa_150"
echo "sh_out_0na = $sh_0"
echo "sh_out_150na = $sh_150"
echo "csa_shift_mv = $&csa_shift_mv"
echo "sh_shift_mv = $&sh_shift_mv"
echo "op_drift_mv = $&op_drift_mv"
echo "shift_mv = $&shift_mv"
.endc
.end
