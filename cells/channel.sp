.include bias.sp
.include preamp.sp
.include shaper.sp
.include peakhold.sp
.include comparator.sp

.subckt channel in cal ibias vref vth trim3 trim2 trim1 trim0 ph_rst hit ph_out vdd vss

* BLOCKS
xbias ibias vref vbl vrst ib_preamp ib_preamp_low ib_shaper ib_peakhold ib_comparator vdd vss bias
xpreamp in cal csa_out vbl ib_preamp ib_preamp_low vdd vss preamp
xshaper csa_out vref trim3 trim2 trim1 trim0 sh_out ib_shaper vdd vss shaper
xpeakhold sh_out hit ph_rst vrst ph_out ib_peakhold vdd vss peakhold
xcomparator sh_out vth hit ib_comparator vdd vss comparator

* ESTIMATED WIRE LOADS
cwire_in in vss 30f   ; pad to the preamp, 150 um of Metal2
cwire_csa_out csa_out vss 15f   ; preamp to shaper, 80 um
cwire_sh_out sh_out vss 25f   ; shaper to peak hold and comparator, 120 um
cwire_ph_out ph_out vss 10f   ; hold node to pin
cwire_hit hit vss 15f   ; comparator to latch and pin
cwire_vbl vbl vss 10f
cwire_vrst vrst vss 10f
cwire_bias1 ib_preamp vss 10f
cwire_bias2 ib_preamp_low vss 10f
cwire_bias3 ib_shaper vss 10f
cwire_bias4 ib_peakhold vss 10f
cwire_bias5 ib_comparator vss 10f

.ends channel
