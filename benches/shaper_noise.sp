shaper output noise and ENC at code 6
.include cells/channel.sp

.param code=6
.param electrons=4000

* SUPPLIES
Vsupply vdd 0 {vdd}

* CHIP SURROUNDINGS
* The csa_out and vref source resistors are kept silent, because the preamp's and the reference's
* noise is counted in their own budgets and this figure is the shaper's alone.
Iibias vdd ibias 1u
Ribias vdd ibias 100meg
Vvref vref_source 0 0.15
Rvref vref_source vref 1k noisy=0
Vvth vth_source 0 0.2
Rvth vth_source vth 1k
Vph_rst ph_rst_source 0 0
Rph_rst ph_rst_source ph_rst 1k
Vtrim3 trim3_source 0 {vdd*(floor(code/8)-2*floor(code/16))}
Vtrim2 trim2_source 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vtrim1 trim1_source 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vtrim0 trim0_source 0 {vdd*(code-2*floor(code/2))}
Rtrim3 trim3_source trim3 1k
Rtrim2 trim2_source trim2 1k
Rtrim1 trim1_source trim1 1k
Rtrim0 trim0_source trim0 1k

* PREAMP OUTPUT
Vcsa drive 0 dc 0.35 ac 1 pwl(0 0.35 3u 0.35 3.02u {0.35+electrons*1u} 12u {0.35+electrons*1u})
Rcsa drive csa_out 1k noisy=0

* BLOCKS
Xbias ibias vref vbl vrst ib_preamp ib_preamp_low ib_shaper ib_peakhold ib_comparator vdd 0 bias
Xdut csa_out vref trim3 trim2 trim1 trim0 sh_out ib_shaper vdd 0 shaper
Xpeakhold sh_out hit ph_rst vrst ph_out ib_peakhold vdd 0 peakhold
Xcomparator sh_out vth hit ib_comparator vdd 0 comparator

* IDLE HOLD STATE
* The hold idles in reset, as between events. Its latch is set there by .ic, because the operating
* point leaves it metastable and a ph_rst pulse kicks vref and sh_out for several microseconds.
.ic v(xpeakhold.xlatch.released)=0 v(xpeakhold.xlatch.latched)={vdd}

* WIRE AND PIN LOADS
Cwire_csa_out csa_out 0 15f
Cwire_sh_out sh_out 0 25f
Cwire_ph_out ph_out 0 10f
Cwire_hit hit 0 15f
Cph_out_load ph_out 0 0.2p
Chit_load hit 0 20f

* RPPD NOISE CHECK
* An rppd and a plain resistor, each across the same capacitor, must both give kT/C.
Vcheck check_source 0 dc 0 ac 1
Xcheck_poly check_source check_poly 0 rppd w=1u l=1700u b=0
Ccheck_poly check_poly 0 2p
Rcheck_plain check_source check_plain 444k
Ccheck_plain check_plain 0 2p

.control
set num_threads=1
option method=gear reltol=1e-4

* RPPD CHECK
noise v(check_poly) vcheck dec 20 1 1g
setplot noise2
let poly_uv = onoise_total*1e6
set poly_value = $&poly_uv
destroy all
noise v(check_plain) vcheck dec 20 1 1g
setplot noise2
let plain_uv = onoise_total*1e6
let ratio = $poly_value/plain_uv
echo "rppd_ktc_uv = $poly_value"
echo "plain_ktc_uv = $&plain_uv"
echo "rppd_noise_ratio = $&ratio"
destroy all

* OUTPUT NOISE
* One summary point per run keeps every device's integrated contribution in noise2.
noise v(sh_out) vcsa dec 20 1 100meg 1
setplot noise2
let onoise = onoise_total*1e6
echo "onoise_uv = $&onoise"
set onoise_value = $&onoise
print all > noise_contributions.txt

* PEAK PER ELECTRON
save v(sh_out)
tran 2n 7u
meas tran early avg v(sh_out) from=2u to=2.5u
meas tran base avg v(sh_out) from=2.5u to=3u
meas tran top max v(sh_out) from=3u to=7u
let per_electron = (top - base)/4000
let enc = $onoise_value/(per_electron*1e6)
let per_electron_uv = per_electron*1e6
let drift = (base - early)*1e6
echo "baseline_drift_uv = $&drift"
echo "peak_uv_per_e = $&per_electron_uv"
echo "enc_shaper_e = $&enc"
.endc
.end
