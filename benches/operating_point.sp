* OPERATING POINT
* Every deck but the start-up bench starts here, and its DC is printed before any transient.
.include benches/nodesets.sp
.control
source benches/settle.spiceinit
let op_csa_out = v(xchan.csa_out)
let op_offset = 1e3*(v(xchan.csa_out) - v(xchan.vbl))
let op_in = v(in)
let op_sh_out = v(xchan.sh_out)
echo "op_csa_out_v = $&op_csa_out"
echo "op_csa_offset_mv = $&op_offset"
echo "op_in_v = $&op_in"
echo "op_sh_out_v = $&op_sh_out"
.endc
