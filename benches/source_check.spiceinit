* ngspice runs a sourced file as bare commands only when its name holds .spiceinit.
* The extraction renumbers the preamp's devices, and benches/probes.spiceinit names the leakage
* source by its number. After an op or a sweep this compares that device's drain and gate voltages
* with in and xsource_ogate at the last point solved, so a stale number stops the run with an error.
* ngspice gives nothing for an index into the one-point vectors of an op, hence the two cases.
let source_check_in = v(in)
let source_check_ogate = v(xchan.xpreamp.xsource_ogate)
let source_check_vdd = v(vdd)
if length(v(in)) > 1
  let source_check_last = length(v(in)) - 1
  let source_check_in = v(in)[source_check_last]
  let source_check_ogate = v(xchan.xpreamp.xsource_ogate)[source_check_last]
  let source_check_vdd = v(vdd)[source_check_last]
end
* The PSP model gives a PMOS's vds and vgs with the signs of an NMOS.
let source_check_drain = $source_vds + source_check_in - source_check_vdd
let source_check_gate = $source_vgs + source_check_ogate - source_check_vdd
if abs(source_check_drain) > 1e-3 | abs(source_check_gate) > 1e-3
  echo "Error: $source_device is not the leakage source (drain off by $&source_check_drain V, gate by $&source_check_gate V); run make nodesets"
end
