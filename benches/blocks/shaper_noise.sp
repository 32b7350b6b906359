shaper output noise and its ENC share at code 6 with the preamp driving csa_out
.include cells/channel.sp
.param leakage=0 vth=0.3 code=6 step=0
xchan in cal ibias vref vth trim3 trim2 trim1 trim0 ph_rst hit ph_out vdd 0 channel
.include benches/fixture.sp
.include benches/operating_point.sp

* EVENT
* cal falls by 4,000 e- on 110 fF at 3 us.
vcal cal_source 0 dc 0.8 ac 1 pwl(0 0.8 3u 0.8 3.005u {0.8-step})
vph_rst ph_rst_source 0 0

* IDLE HOLD STATE
* The hold idles in reset, as between events. Its latch is set there by .ic, because the operating
* point leaves it metastable.
.ic v(xchan.xpeakhold.xlatch.released)=0 v(xchan.xpeakhold.xlatch.latched)={vdd}

* RPPD NOISE CHECK
* An rppd and a plain resistor, each across the same capacitor, must both give kT/C.
Vcheck check_source 0 dc 0 ac 1
Xcheck_poly check_source check_poly 0 rppd w=1u l=1700u b=0
Ccheck_poly check_poly 0 2p
Rcheck_plain check_source check_plain 444k
Ccheck_plain check_plain 0 2p

.options reltol=1e-4

.control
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

* PEAK PER ELECTRON
alterparam step=5.826e-3
reset
save xchan.sh_out xchan.csa_out
tran 5n 8u
meas tran early avg v(xchan.sh_out) from=2u to=2.5u
meas tran base avg v(xchan.sh_out) from=2.5u to=3u
meas tran top max v(xchan.sh_out) from=3u to=8u
let per_electron_uv = (top - base)*1e6/4000
let drift = (base - early)*1e6
meas tran csa_out avg v(xchan.csa_out) from=2.5u to=3u
echo "csa_out_v = $&csa_out"
echo "baseline_drift_uv = $&drift"
echo "peak_uv_per_e = $&per_electron_uv"
set per_electron_value = $&per_electron_uv
destroy all

* OUTPUT NOISE
* The shaper's own share is the sh_out density less the csa_out density carried through the
* shaper's transfer, so the preamp and bias noise drop out.
alterparam step=0
reset
noise v(xchan.sh_out) vcal dec 20 1 100meg
setplot previous
set channel_plot = $curplot
noise v(xchan.csa_out) vcal dec 20 1 100meg
setplot previous
set preamp_plot = $curplot
ac dec 20 1 100meg
let transfer = mag(v(xchan.sh_out)/v(xchan.csa_out))
set transfer_plot = $curplot
setplot $channel_plot
let channel_density = onoise_spectrum^2
let carried_density = ({$transfer_plot}.transfer*{$preamp_plot}.onoise_spectrum)^2
let shaper_density = channel_density - carried_density
let channel_uv = sqrt(integ(channel_density))*1e6
let shaper_uv = sqrt(integ(shaper_density))*1e6
let channel_noise = channel_uv[length(channel_uv)-1]
let shaper_noise = shaper_uv[length(shaper_uv)-1]
let enc_channel = channel_noise/$per_electron_value
let enc_shaper = shaper_noise/$per_electron_value
echo "onoise_uv = $&channel_noise"
echo "shaper_onoise_uv = $&shaper_noise"
echo "enc_channel_e = $&enc_channel"
echo "enc_shaper_e = $&enc_shaper"
.endc
.end
