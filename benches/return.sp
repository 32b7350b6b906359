return of csa_out after a full-scale event
.include cells/channel.sp
.param leakage=0 vth=0.3 code=6
xchan in cal ibias vref vth trim3 trim2 trim1 trim0 ph_rst hit ph_out vdd 0 channel
.include benches/fixture.sp
.include benches/operating_point.sp

* EVENT
* 400,000 e- on the nominal 110 fF at 20 us, after ph_rst has set the hold's latch.
vcal cal_source 0 pwl(0 0.8 20u 0.8 20.005u 0.2174)
vph_rst ph_rst_source 0 pwl(0 {vdd} 5.105u {vdd} 5.11u 0)

.control
* LEAKAGES
* Each transient starts from the operating point at its own leakage. The leakage source's drain
* current shows how far the event moved the loop.
* benches/probes.spiceinit names its device, which the extraction renumbers, and the tables carry
* the current as source_current.
source benches/probes.spiceinit
foreach leakage 0 1e-9 150e-9
  alterparam leakage = $leakage
  source benches/settle.spiceinit
  source benches/source_check.spiceinit
  save v(xchan.csa_out) v(cal) $source_current
  tran 1u 720u 0 10u
  let source_current = $source_current
  wrdata return_{$leakage}.txt v(xchan.csa_out) v(cal) source_current
end
.endc
.end
