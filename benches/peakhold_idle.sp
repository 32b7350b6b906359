peak hold idle after reset
.include cells/channel.sp
.param vth=0.15

* SUPPLY AND BIAS
vsupply vdd 0 {vdd}
iibias vdd ibias 1u
ribias vdd ibias 100meg
vvref vref_source 0 0.15
rvref vref_source vref 1k
xbias ibias vref vbl vrst ib_preamp ib_preamp_low ib_shaper ib_peakhold ib_comparator vdd 0 bias
xpreamp_diode ib_preamp ib_preamp vdd vdd sg13_lv_pmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; stands for the preamp's bias diode
xpreamp_low_diode ib_preamp_low ib_preamp_low vdd vdd sg13_lv_pmos w=0.3u l=10u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u ; stands for the preamp's 10 nA diode
cwire_vrst vrst 0 10f
cwire_bias3 ib_shaper 0 10f
cwire_bias4 ib_peakhold 0 10f
cwire_bias5 ib_comparator 0 10f

* SHAPER AT CODE 6
vcsa csa_source 0 0.35
rcsa csa_source csa_out 1k
vtrim trim_high 0 {vdd}
rtrim3 0 trim3 1k
rtrim2 trim_high trim2 1k
rtrim1 trim_high trim1 1k
rtrim0 0 trim0 1k
xshaper csa_out vref trim3 trim2 trim1 trim0 sh_out ib_shaper vdd 0 shaper
cwire_sh_out sh_out 0 25f

* COMPARATOR
vvth vth_source 0 {vth}
rvth vth_source vth 1k
xcomparator sh_out vth hit ib_comparator vdd 0 comparator
chit hit 0 35f ; wire and pin load

* RESET
vph_rst ph_rst_source 0 pwl(0 0 0.5u 0 0.505u {vdd} 0.605u {vdd} 0.61u 0)
rph_rst ph_rst_source ph_rst 1k

vhold_supply vdd hold_vdd 0
xdut sh_out hit ph_rst vrst ph_out ib_peakhold hold_vdd 0 peakhold
cph_out ph_out 0 0.21p ; readout load and wire

.options method=gear reltol=1e-4 abstol=1e-13 itl4=50

.control
set num_threads=1
save v(hit) v(ph_out) v(vrst) v(vdd) i(vhold_supply)
let threshold = 0.15

* IDLE TRIP POINT
dc vvth 0.12 0.18 0.1m
let hit_share = v(hit)/v(vdd)
let trip = -1
meas dc trip when hit_share=0.5 fall=1
let const.threshold = trip + 1.5m
if trip < 0
  let const.threshold = 0.15
end
setplot const
alter vvth dc = $&threshold

* IDLE
* A 1 us step after the reset pulse keeps the 1 ms run short. The settle is the time from the end of
* ph_rst until ph_out last crosses 1 mV below vrst, and the idle window starts at 2 us.
tran 5n 1001u 0 1u
let offset = v(ph_out) - v(vrst)
let hit_top = -1
let offset_top = -1
let offset_bottom = 1
let settle = -1
meas tran settle when offset=-1m cross=last from=0.61u
meas tran offset_top max offset from=2u to=1001u
meas tran offset_bottom min offset from=2u to=1001u
meas tran hit_top max v(hit) from=0.61u to=1001u
meas tran supply_avg avg i(vhold_supply) from=100u to=1000u
meas tran supply_v find v(vdd) at=500u
let idle_offset_mv = 1000*max(offset_top, -offset_bottom)
let hit_idle_v = hit_top
if offset_top < -0.5
  let idle_offset_mv = 999
end
if offset_bottom > 0.5
  let idle_offset_mv = 999
end
let idle_power_uw = 1e6*supply_v*supply_avg
let reset_settle_ns = 1e9*(settle - 0.61u)
echo "idle_offset_mv = $&idle_offset_mv"
echo "hit_idle_v = $&hit_idle_v"
echo "reset_settle_ns = $&reset_settle_ns"
echo "peakhold_idle_power_uw = $&idle_power_uw"
.endc
.end
