* CHANNEL
.param settle=20m   ; length of the operating point transient, stimuli start after it
vsupply vdd 0 {vdd}

* DETECTOR
cdetector in 0 2p
ileakage in 0 {leakage}

* CHIP SURROUNDINGS
* The bias generator's mirror output is shown by its output resistance and capacitance.
iibias vdd ibias 1u
ribias vdd ibias 100meg
cibias ibias 0 0.2p   ; the generator's mirror drain and the wire to the channel
vvref vref_source 0 0.15
rvref vref_source vref 1k
vvth vth_source 0 {vth}
rvth vth_source vth 1k
vtrim3 trim3_source 0 {vdd*(floor(code/8)-2*floor(code/16))}
vtrim2 trim2_source 0 {vdd*(floor(code/4)-2*floor(code/8))}
vtrim1 trim1_source 0 {vdd*(floor(code/2)-2*floor(code/4))}
vtrim0 trim0_source 0 {vdd*(code-2*floor(code/2))}
rtrim3 trim3_source trim3 1k
rtrim2 trim2_source trim2 1k
rtrim1 trim1_source trim1 1k
rtrim0 trim0_source trim0 1k
cph_out_load ph_out 0 0.2p
chit_load hit 0 20f
