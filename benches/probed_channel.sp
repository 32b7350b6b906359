* PROBED SHAPER
* The shaper of cells/shaper.sp with a probe at its amplifier output.
.subckt shaper_probed csa_out vref trim3 trim2 trim1 trim0 sh_out ibias vdd vss
Xdecoder trim3 trim2 trim1 trim0 short3 short2 short1 short0 select3 select2 select1 select0 vdd vss shaper_decoder
Xinput csa_out x vref short3 short2 short1 short0 vss shaper_input
Xota x inn ota_out ibias vdd vss shaper_ota
Vota_probe out ota_out dc 0 ac 0
Iota_inject 0 out dc 0 ac 0
Xfeedback out inn vref select3 select2 select1 select0 vss shaper_feedback
Xoutput out sh_out short3 short2 short1 short0 vss shaper_output
.ends

* CHANNEL WITH THE PROBED SHAPER
* cells/channel.sp with the probed shaper and the preamp that signoff hands over, extracted when it is
* drawn. The preamp's own probes are built by nahpulsechain/probes.py for the command benches.
.subckt channel_shaper_probed in cal ibias vref vth trim3 trim2 trim1 trim0 ph_rst hit ph_out vdd vss
xbias ibias vref vbl vrst ib_preamp ib_preamp_low ib_shaper ib_peakhold ib_comparator vdd vss bias
xpreamp in cal csa_out vbl ib_preamp ib_preamp_low vdd vss preamp
xshaper csa_out vref trim3 trim2 trim1 trim0 sh_out ib_shaper vdd vss shaper_probed
xpeakhold sh_out hit ph_rst vrst ph_out ib_peakhold vdd vss peakhold
xcomparator sh_out vth hit ib_comparator vdd vss comparator
cwire_in in vss 30f
cwire_csa_out csa_out vss 15f
cwire_sh_out sh_out vss 25f
cwire_ph_out ph_out vss 10f
cwire_hit hit vss 15f
cwire_vbl vbl vss 10f
cwire_vrst vrst vss 10f
cwire_bias1 ib_preamp vss 10f
cwire_bias2 ib_preamp_low vss 10f
cwire_bias3 ib_shaper vss 10f
cwire_bias4 ib_peakhold vss 10f
cwire_bias5 ib_comparator vss 10f
.ends channel_shaper_probed
