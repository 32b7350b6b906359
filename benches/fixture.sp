* CHANNEL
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
rcal cal_source cal 1k   ; each deck drives cal_source
rph_rst ph_rst_source ph_rst 1k   ; each deck drives ph_rst_source
cph_out_load ph_out 0 0.2p
chit_load hit 0 20f

* HOLD LATCH
* The latch is bistable, so the operating point takes it in reset as between events. Each
* transient still clears it with a ph_rst pulse before its first event.
.nodeset v(xchan.xpeakhold.xlatch.released)=0 v(xchan.xpeakhold.xlatch.latched)={vdd}

* The leakage loop integrates a few pA, so the default gmin and abstol of 1 pA would each move the
* operating point by millivolts, and gmin 1e-12 stopped the inl transient on a time step too small.
* The settle script lowers the relative tolerance for its sweeps and puts it back for the op. The
* configurations give no reltol of their own, because a number there overrode this parameter at
* every reset.
.param relative_tolerance=1e-4
.options method=gear reltol={relative_tolerance} abstol=1e-15 gmin=1e-18 itl4=100 chgtol=1e-16
* From the settle sweep's nodesets Newton creeps to the loop's solution in a few hundred steps at the
* slow corner, more than the default limit of 100 before ngspice turns to gmin stepping.
.options itl1=1000

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12

* A step of 0 deselects ngspice's transient operating point, so an operating point that Newton,
* gmin and source stepping all miss stops the run with an error.
optran 1 1 1 0 10u 0
.endc
