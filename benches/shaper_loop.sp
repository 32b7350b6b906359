shaper amplifier loop gain at code 6
.include cells/shaper.sp

.param bit3=0 bit2=1 bit1=1 bit0=0

* SUPPLY AND REFERENCE
Vsupply vdd 0 {vdd}
Vreference reference 0 0.15
Rreference reference vref 1k

* Stands in for the bias block until it exists.
Ibias ibias 0 0.5u

* PREAMP OUTPUT STAGE
Vcsa drive 0 0.35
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

* SHAPER OPENED AT THE AMPLIFIER OUTPUT
Xdecoder trim3 trim2 trim1 trim0 short3 short2 short1 short0 select3 select2 select1 select0 vdd 0 shaper_decoder
Xinput csa_out x vref short3 short2 short1 short0 0 shaper_input
Xota x inn out ibias vdd 0 shaper_ota
Vprobe loop out dc 0 ac 0
Iinject 0 loop dc 0 ac 0
Xfeedback loop inn vref select3 select2 select1 select0 0 shaper_feedback
Xoutput loop sh_out short3 short2 short1 short0 0 shaper_output

* PEAK HOLD AND COMPARATOR INPUTS
Vload_source load_source 0 0.62
Vload_drain load_drain 0 0.3
Xload_hold load_drain sh_out load_source load_source sg13_lv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
Xload_comparator load_drain sh_out load_source load_source sg13_lv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
Cwire sh_out 0 20f

.control
set num_threads=1
save v(out) v(loop) i(vprobe)

* Middlebrook double injection. The voltage run gives Tv from the two sides of the probe and the
* current run gives Ti from the currents on either side of the injection node.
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
echo "phase_margin_deg = $&margin"
echo "crossover_mhz = $&crossover_mhz"
echo "loop_gain_db_1hz = $&dc_gain"
.endc
.end
