shaper output noise and ENC at code 6
.include cells/shaper.sp

.param bit3=0 bit2=1 bit1=1 bit0=0
.param electrons=4000

* SUPPLY AND REFERENCE
Vsupply vdd 0 {vdd}
Vreference reference 0 0.15
Rreference reference vref 1k

* Stands in for the bias block until it exists.
Ibias ibias 0 0.5u

* PREAMP OUTPUT STAGE
Vcsa drive 0 dc 0.35 ac 1 pwl(0 0.35 1u 0.35 1.02u {0.35+electrons*1u} 10u {0.35+electrons*1u})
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

* OUTPUT NOISE
noise v(sh_out) vcsa dec 20 1 100meg
setplot noise2
let onoise = onoise_total*1e6
echo "onoise_uv = $&onoise"
set onoise_value = $&onoise

* PEAK PER ELECTRON
save v(sh_out)
tran 2n 5u
meas tran base avg v(sh_out) from=0.5u to=1u
meas tran top max v(sh_out) from=1u to=5u
let per_electron = (top - base)/4000
let enc = $onoise_value/(per_electron*1e6)
echo "enc_shaper_e = $&enc"
.endc
.end
