* IDLE TRIP POINT
* vth is swept down with no input until hit rises, and set 1.5 mV (about 2,000 e-) above that.
.control
dc vvth 0.22 0.10 -0.1m
let hit_share = v(hit)/v(vdd)
meas dc trip when hit_share=0.5 rise=1
let threshold = trip + 1.5m
set threshold = $&threshold
alter vvth dc = $threshold
echo "vth_set = $threshold"
.endc
