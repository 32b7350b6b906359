csa loop
.include cells/preamp.sp
V1 vdd 0 {vdd}
X1 in cal out vbl ib ibl vdd 0 preamp
.control
set num_threads=1
op
echo "x = 1"
.endc
.end
