peak-hold linearity over eight charges
.include cells/channel.sp
.param leakage=1n vth=0.3 code=6 q1=5.826m q2=14.56m q3=36.41m q4=72.83m q5=145.65m q6=291.3m
xchan in cal ibias vref vth trim3 trim2 trim1 trim0 ph_rst hit ph_out vdd 0 channel
.include benches/fixture.sp
.include benches/operating_point.sp

* EVENTS
* 4,000 to 200,000 e- on the nominal 110 fF, 300 us apart, each read and cleared by ph_rst 12 us
* after it. ph_rst sets the hold's latch before the first. The post takes each charge from the
* cal current.
vcal cal_source 0 pwl(0 0.8 20u 0.8 20.005u {0.8-q1} 320u {0.8-q1}
+ 320.005u {0.8-q1-q2} 620u {0.8-q1-q2} 620.005u {0.8-q1-q2-q3}
+ 920u {0.8-q1-q2-q3} 920.005u {0.8-q1-q2-q3-q4}
+ 1220u {0.8-q1-q2-q3-q4} 1220.005u {0.8-q1-q2-q3-q4-q5}
+ 1520u {0.8-q1-q2-q3-q4-q5} 1520.005u {0.8-q1-q2-q3-q4-q5-q6})
vph_rst ph_rst_source 0 pwl(0 {vdd} 5.105u {vdd} 5.11u 0
+ 32u 0 32.005u {vdd} 32.105u {vdd} 32.11u 0
+ 332u 0 332.005u {vdd} 332.105u {vdd} 332.11u 0
+ 632u 0 632.005u {vdd} 632.105u {vdd} 632.11u 0
+ 932u 0 932.005u {vdd} 932.105u {vdd} 932.11u 0
+ 1232u 0 1232.005u {vdd} 1232.105u {vdd} 1232.11u 0
+ 1532u 0 1532.005u {vdd} 1532.105u {vdd} 1532.11u 0)
.include benches/threshold.sp

.control
* CHARGES
* The six smaller charges share a run. The two largest would take cal below vss together, so
* each has a run of its own from the operating point, with its step at 20 us.
tran 10n 1.55m 0 10u
wrdata inl_1.txt v(hit) v(ph_out) v(cal) i(vcal) v(vdd) v(ph_rst)
foreach step 436.9e-3 582.6e-3
  let low = 0.8 - $step
  alter vcal pwl = [ 0 0.8 20e-6 0.8 20.005e-6 $&low ]
  tran 10n 40u 0 10u
  wrdata inl_{$step}.txt v(hit) v(ph_out) v(cal) i(vcal) v(vdd) v(ph_rst)
end
.endc
.end
