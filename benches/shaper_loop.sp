shaper amplifier loop gain at code 6
.include cells/channel.sp

.param code=6

* SUPPLY
Vsupply vdd 0 {vdd}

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
* The preamp's common-source stage looks like 1/gm of its output device, about 5 kohm, above its
* own loop bandwidth. The loop is run at 1, 5 and 20 kohm and the worst margin is kept.
.param source_resistance=5k
Vcsa drive 0 0.35
Rcsa drive csa_out {source_resistance}

* BLOCKS
Xbias ibias vref vbl vrst ib_preamp ib_preamp_low ib_shaper ib_peakhold ib_comparator vdd 0 bias
Xpeakhold sh_out hit ph_rst vrst ph_out ib_peakhold vdd 0 peakhold
Xcomparator sh_out vth hit ib_comparator vdd 0 comparator

* SHAPER OPENED AT THE AMPLIFIER OUTPUT
Xdecoder trim3 trim2 trim1 trim0 short3 short2 short1 short0 select3 select2 select1 select0 vdd 0 shaper_decoder
Xinput csa_out x vref short3 short2 short1 short0 0 shaper_input
Xota x inn out ib_shaper vdd 0 shaper_ota
Vprobe loop out dc 0 ac 0
Iinject 0 loop dc 0 ac 0
Xfeedback loop inn vref select3 select2 select1 select0 0 shaper_feedback
Xoutput loop sh_out short3 short2 short1 short0 0 shaper_output

* WIRE AND PIN LOADS
Cwire_csa_out csa_out 0 15f
Cwire_sh_out sh_out 0 25f
Cwire_ph_out ph_out 0 10f
Cwire_hit hit 0 15f
Cph_out_load ph_out 0 0.2p
Chit_load hit 0 20f

.control
set num_threads=1
option reltol=1e-4
save v(out) v(loop) i(vprobe) v(sh_out) v(vref)

op
let offset = (v(sh_out) - v(vref))*1e3
echo "baseline_offset_mv = $&offset"
set worst_margin = 180

* Middlebrook double injection. The voltage run gives Tv from the two sides of the probe and the
* current run gives Ti from the currents on either side of the injection node.
foreach resistance 1k 5k 20k
  alterparam source_resistance = $resistance
  reset
  alter @iinject[acmag] = 0
  alter @vprobe[acmag] = 1
  ac dec 20 1 1g
  let voltage_ratio = -v(out)/v(loop)
  set voltage_plot = $curplot
  alter @vprobe[acmag] = 0
  alter @iinject[acmag] = 1
  ac dec 20 1 1g
  let current_ratio = i(vprobe)/(1 - i(vprobe))
  let tv = {$voltage_plot}.voltage_ratio
  let loop_gain = (tv*current_ratio - 1)/(tv + current_ratio + 2)
  let gain_db = db(loop_gain)
  let phase_deg = cph(loop_gain)*180/pi
  meas ac crossover when gain_db=0 fall=1
  meas ac phase_at_crossover find phase_deg at=crossover
  let margin = 180 + phase_at_crossover
  let dc_gain = gain_db[0]
  let crossover_mhz = crossover/1e6
  echo "margin_deg_$resistance = $&margin"
  echo "crossover_mhz_$resistance = $&crossover_mhz"
  echo "loop_gain_db_1hz_$resistance = $&dc_gain"
  if margin < $worst_margin
    set worst_margin = $&margin
  end
end
echo "phase_margin_deg = $worst_margin"
.endc
.end
