hold droop over 20 us
.include cells/channel.sp
.param leakage=1n vth=0.3 code=6 q1=5.826m q2=582.6m
xchan in cal ibias vref vth trim3 trim2 trim1 trim0 ph_rst hit ph_out vdd 0 channel
.include benches/fixture.sp
.include benches/operating_point.sp

* EVENTS
* 4,000 and 400,000 e- on the nominal 110 fF, 300 us apart. ph_rst sets the hold's latch before
* the first, and each event is held 40 us before ph_rst clears it.
vcal cal_source 0 pwl(0 0.8 20u 0.8 20.005u {0.8-q1} 320u {0.8-q1} 320.005u {0.8-q1-q2})
vph_rst ph_rst_source 0 pwl(0 {vdd} 5.105u {vdd} 5.11u 0
+ 60u 0 60.005u {vdd} 60.105u {vdd} 60.11u 0
+ 360u 0 360.005u {vdd} 360.105u {vdd} 360.11u 0)
.include benches/threshold.sp

.control
* HOLD
* The post takes the largest absolute change of ph_out from its value 1 us after each sh_out
* peak, over the 20 us that follow, and reports the worse of the two events.
tran 10n 370u 0 10u
wrdata droop.txt v(hit) v(ph_out) v(cal) i(vcal) v(vdd) v(ph_rst) v(xchan.sh_out)
.endc
.end
