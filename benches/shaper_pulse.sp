shaper pulse response at codes 6, 0 and 15
.include cells/shaper.sp

.param bit3=0 bit2=1 bit1=1 bit0=0
.param electrons=100000

* SUPPLY AND REFERENCE
Vsupply vdd 0 {vdd}
Vreference reference 0 0.15
Rreference reference vref 1k

* Stands in for the bias block until it exists.
Ibias ibias 0 0.5u

* PREAMP OUTPUT STAGE
Vcsa drive 0 pwl(0 0.35 1u 0.35 1.02u {0.35+electrons*1u} 10u {0.35+electrons*1u})
Rcsa drive csa_out 1k

* TRIM PINS
Vtrim3 code3 0 {vdd*bit3}
Vtrim2 code2 0 {vdd*bit2}
Vtrim1 code1 0 {vdd*bit1}
Vtrim0 code0 0 {vdd*bit0}
Rtrim3 code3 trim3 1k
Rtrim2 code2 trim2 1k
Rtrim1 code1 trim1 1k
Rtrim0 code0 trim0 1k

Xdut csa_out vref trim3 trim2 trim1 trim0 sh_out ibias vdd 0 shaper

* PEAK HOLD AND COMPARATOR INPUTS
Vload_source load_source 0 0.62
Vload_drain load_drain 0 0.3
Xload_hold load_drain sh_out load_source load_source sg13_lv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
Xload_comparator load_drain sh_out load_source load_source sg13_lv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
Cwire sh_out 0 20f

.control
set num_threads=1
option method=gear
save v(sh_out) v(csa_out) v(vdd) i(vsupply)

* CODE 6
tran 2n 7u
meas tran start when v(csa_out)=0.4 rise=1
meas tran base avg v(sh_out) from=0.5u to=1u
meas tran top max v(sh_out) from=1u to=7u
meas tran top_time max_at v(sh_out) from=1u to=7u
let half = base + (top - base)/2
meas tran half_rise when v(sh_out)=$&half rise=1
meas tran half_fall when v(sh_out)=$&half fall=1
let peaking = (top_time - start)*1e6
let gain = (top - base)*1e6/100000
let width = (half_fall - half_rise)*1e6
let baseline = base*1e3
echo "peaking_us = $&peaking"
echo "gain_uv_per_e = $&gain"
echo "width_us = $&width"
echo "baseline_mv = $&baseline"
meas tran supply_current avg i(vsupply) from=0.5u to=1u
meas tran supply_voltage avg v(vdd) from=0.5u to=1u
let power = -supply_current*supply_voltage*1e6
echo "power_uw = $&power"
destroy all

* CODE 0
alterparam bit2=0
alterparam bit1=0
reset
tran 2n 7u
meas tran start when v(csa_out)=0.4 rise=1
meas tran top_time max_at v(sh_out) from=1u to=7u
let peaking = (top_time - start)*1e6
echo "peaking_us_code0 = $&peaking"
destroy all

* CODE 15
alterparam bit3=1
alterparam bit2=1
alterparam bit1=1
alterparam bit0=1
reset
tran 2n 7u
meas tran start when v(csa_out)=0.4 rise=1
meas tran top_time max_at v(sh_out) from=1u to=7u
let peaking = (top_time - start)*1e6
echo "peaking_us_code15 = $&peaking"
.endc
.end
