idle power of the channel
.include cells/channel.sp
.param leakage=1n vth=0.3 code=6
xchan in cal ibias vref vth trim3 trim2 trim1 trim0 ph_rst hit ph_out vdd 0 channel
.include benches/fixture.sp
.include benches/operating_point.sp
vcal cal_source 0 0.8
vph_rst ph_rst_source 0 pwl(0 {vdd} 2.105u {vdd} 2.11u 0)

.control
* IDLE CURRENT
* Taken from a transient after ph_rst has set the hold's latch. vsupply also feeds the 1 uA ibias
* source, as the chip's bias generator draws it from vdd.
tran 100n 60u 0 10u
meas tran supply_current avg i(vsupply) from=20u to=60u
meas tran supply_voltage avg v(vdd) from=20u to=60u
let power_uw = -supply_current*supply_voltage*1e6
echo "power_uw = $&power_uw"
.endc
.end
