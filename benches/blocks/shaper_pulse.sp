shaper pulse response at codes 6, 0 and 15
.include cells/channel.sp

.param code=6
.param electrons=100000

* SUPPLIES
* The shaper has its own source so that its power can be read alone.
Vsupply vdd 0 {vdd}
Vshaper vdd_shaper 0 {vdd}

* CHIP SURROUNDINGS
Iibias vdd ibias 1u
Ribias vdd ibias 100meg
Vvref vref_source 0 0.15
Rvref vref_source vref 1k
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
Vcsa drive 0 pwl(0 0.35 3u 0.35 3.02u {0.35+electrons*1u} 12u {0.35+electrons*1u})
Rcsa drive csa_out 1k

* BLOCKS
Xbias ibias vref vbl vrst ib_preamp ib_preamp_low ib_shaper ib_peakhold ib_comparator vdd 0 bias
Xdut csa_out vref trim3 trim2 trim1 trim0 sh_out ib_shaper vdd_shaper 0 shaper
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

.options reltol=1e-4

.control
set num_threads=1
set electrons = 100000
option method=gear reltol=1e-4
save v(sh_out) v(csa_out) v(vref) v(vdd_shaper) i(vshaper) v(hit) v(ph_out)

* CODE 6
tran 2n 9u
meas tran start when v(csa_out)=0.4 rise=1
meas tran base avg v(sh_out) from=2.5u to=3u
meas tran reference avg v(vref) from=2.5u to=3u
meas tran top max v(sh_out) from=3u to=9u
meas tran top_time max_at v(sh_out) from=3u to=9u
let half = base + (top - base)/2
meas tran half_rise when v(sh_out)=$&half rise=1
meas tran half_fall when v(sh_out)=$&half fall=1
meas tran hit_rise when v(hit)=0.6 rise=1
let peaking = (top_time - start)*1e6
let gain = (top - base)*1e6/$electrons
let width = (half_fall - half_rise)*1e6
let baseline = base*1e3
let offset = (base - reference)*1e3
echo "peaking_us = $&peaking"
echo "gain_uv_per_e = $&gain"
echo "width_us = $&width"
echo "baseline_mv = $&baseline"
echo "baseline_offset_mv = $&offset"
meas tran supply_current avg i(vshaper) from=2.5u to=3u
meas tran supply_voltage avg v(vdd_shaper) from=2.5u to=3u
let power = -supply_current*supply_voltage*1e6
echo "power_uw = $&power"
destroy all

* CODE 0
alterparam code=0
reset
tran 2n 9u
meas tran start when v(csa_out)=0.4 rise=1
meas tran base avg v(sh_out) from=2.5u to=3u
meas tran top max v(sh_out) from=3u to=9u
meas tran top_time max_at v(sh_out) from=3u to=9u
let peaking = (top_time - start)*1e6
let gain = (top - base)*1e6/$electrons
echo "peaking_us_code0 = $&peaking"
echo "gain_uv_per_e_code0 = $&gain"
destroy all

* CODE 15
alterparam code=15
reset
tran 2n 9u
meas tran start when v(csa_out)=0.4 rise=1
meas tran base avg v(sh_out) from=2.5u to=3u
meas tran top max v(sh_out) from=3u to=9u
meas tran top_time max_at v(sh_out) from=3u to=9u
let peaking = (top_time - start)*1e6
let gain = (top - base)*1e6/$electrons
echo "peaking_us_code15 = $&peaking"
echo "gain_uv_per_e_code15 = $&gain"
.endc
.end
