channel gain at three trim codes
.include cells/channel.sp
.param leakage=1n vth=0.3 code=6 q1=58.26m q2=582.6m
xchan in cal ibias vref vth trim3 trim2 trim1 trim0 ph_rst hit ph_out vdd 0 channel
.include benches/fixture.sp
.include benches/operating_point.sp

* EVENTS
* 40,000 and 400,000 e- on the nominal 110 fF, 300 us apart, each read and cleared by ph_rst 12 us
* after it. ph_rst sets the hold's latch before the first. The post takes each charge from the
* cal current.
vcal cal_source 0 pwl(0 0.8 20u 0.8 20.005u {0.8-q1} 320u {0.8-q1} 320.005u {0.8-q1-q2})
vph_rst ph_rst_source 0 pwl(0 {vdd} 5.105u {vdd} 5.11u 0
+ 32u 0 32.005u {vdd} 32.105u {vdd} 32.11u 0
+ 332u 0 332.005u {vdd} 332.105u {vdd} 332.11u 0)
.include benches/threshold.sp

.control
* CODES
* The gain is the slope between the two events, so the offsets of the shaper, the hold and its
* reset level drop out. Each transient starts from the operating point at its own code, because
* nodesets taken at one code led Newton astray at another.
foreach code 6 0 15
  alterparam code = $code
  source benches/settle.spiceinit
  tran 10n 350u 0 10u
  wrdata gain_{$code}.txt v(hit) v(ph_out) v(cal) i(vcal) v(vdd) v(ph_rst) v(trim3) v(trim0)
end
.endc
.end
