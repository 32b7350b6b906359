peak hold linearity over eight charges
.include cells/channel.sp
.param electrons=4000 vth=0.15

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
vcsa csa_source 0 pwl(0 0.35 2u 0.35 2.005u {0.35+electrons*1u})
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
* ph_rst clears the hold and leaves its latch in reset before the event.
vph_rst ph_rst_source 0 pwl(0 0 0.2u 0 0.205u {vdd} 0.305u {vdd} 0.31u 0)
rph_rst ph_rst_source ph_rst 1k

vhold_supply vdd hold_vdd 0
xdut sh_out hit ph_rst vrst ph_out ib_peakhold hold_vdd 0 peakhold
cph_out ph_out 0 0.21p ; readout load and wire

.options method=gear reltol=1e-4 abstol=1e-12 itl4=100 chgtol=1e-16

.control
set num_threads=1
save v(sh_out) v(hit) v(ph_out) v(vdd) i(vhold_supply)
compose charges values 4000 10000 25000 50000 100000 200000 300000 400000
let peaks = vector(8)
let held = vector(8)
let power_uw = 0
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

* CHARGES
* The held value is read 1 us after hit falls, and the sh_out peak is taken from its own baseline.
setplot const
let failed = 0
foreach event 0 1 2 3 4 5 6 7
  setplot const
  let q = charges[$event]
  alterparam electrons = $&q
  reset
  alter vvth dc = $&threshold
  tran 5n 16u
  let released = -1
  meas tran released when v(hit)=0.66 fall=1 from=2u
  let read = released + 1u
  meas tran baseline avg v(sh_out) from=1.5u to=2u
  meas tran peak max v(sh_out) from=2u to=10u
  meas tran hold find v(ph_out) at=$&read
  meas tran supply_avg avg i(vhold_supply) from=1u to=1.9u
  meas tran supply_v find v(vdd) at=1.5u
  let const.peaks[$event] = peak - baseline
  let const.held[$event] = hold
  let const.power_uw = 1e6*supply_v*supply_avg
  if released < 0
    let const.failed = 1
  end
end
setplot const
let scale = (held[7] - held[0])*400000/(charges[7] - charges[0])
let slope = (held[7] - held[0])/(peaks[7] - peaks[0])
let deviation = held - (held[0] + slope*(peaks - peaks[0]))
let ph_inl_pct = 100*vecmax(abs(deviation))/scale
let charge_slope = (held[7] - held[0])/(charges[7] - charges[0])
let charge_deviation = held - (held[0] + charge_slope*(charges - charges[0]))
let ph_inl_charge_pct = 100*vecmax(abs(charge_deviation))/scale
let full_scale_mv = 1000*scale
if failed > 0
  let ph_inl_pct = 999
  let ph_inl_charge_pct = 999
end
print charges peaks held deviation charge_deviation
echo "ph_gain = $&slope"
echo "full_scale_mv = $&full_scale_mv"
echo "ph_inl_pct = $&ph_inl_pct"
echo "ph_inl_charge_pct = $&ph_inl_charge_pct"
echo "peakhold_power_uw = $&power_uw"
.endc
.end
