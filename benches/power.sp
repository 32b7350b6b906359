idle power of the channel
.include cells/channel.sp
.param leakage=1n vth=0.3 code=6
xchan in cal ibias vref vth trim3 trim2 trim1 trim0 ph_rst hit ph_out vdd 0 channel
.include benches/fixture.sp
vcal cal_source 0 0.8
rcal cal_source cal 1k
vph_rst ph_rst_source 0 pwl(0 0 {settle+2u} 0 {settle+2.005u} {vdd} {settle+2.105u} {vdd} {settle+2.11u} 0)
rph_rst ph_rst_source ph_rst 1k
.options method=gear reltol=1e-4 abstol=1e-12 itl4=100 chgtol=1e-16

.control
set num_threads=1

* OPERATING POINT
* The leakage loop integrates pA on 38 pF, which defeats Newton at any leakage, so the operating
* point is the end of a 20 ms transient. The setting takes effect at the reset.
optran 0 0 0 10u 20m 0
reset
tran 100n 20.06m 19.999m 10u
* vsupply also feeds the 1 uA ibias source, as the chip's bias generator draws it from vdd.
meas tran supply_current avg i(vsupply) from=20.02m to=20.06m
meas tran supply_voltage avg v(vdd) from=20.02m to=20.06m
let power_uw = -supply_current*supply_voltage*1e6
echo "power_uw = $&power_uw"
.endc
.end
