* PROBED PREAMP
* The preamp of cells/preamp.sp built from the cell's own blocks, with a probe at the amplifier
* output and one between the integrator and the leakage source. tests/test_probed_channel.py keeps
* this wiring equal to the cell's.
.subckt preamp_probed in cal csa_out vbl ibias_pin ibias_low vdd vss
Xbias ibias_pin ibias ibias_low nbias nfold ncasc vlow vdd vss preamp_bias
Xamp in amp_out nfold ncasc vdd vss preamp_amp
Vamp_probe csa_out amp_out dc 0 ac 0
Iamp_inject 0 csa_out dc 0 ac 0
XCf in csa_out cap_cmim w=10.3u l=10.3u
XCinj cal in cap_cmim w=8.6u l=8.6u
Xshift csa_out vbl csa_shift vbl_shift ibias vdd vss preamp_shift
Xreturn in csa_shift vbl_shift ibias_low nbias vlow vdd vss preamp_return
Xintegrator csa_shift vbl_shift ibias_low nbias itail vint vlow vdd vss preamp_integrator
Vint_probe source_vint vint dc 0 ac 0
Xsource in source_vint vbl ibias ibias_low nbias vlow vdd vss preamp_source
Xstartup in csa_out vint itail nbias ibias vdd vss preamp_startup
.ends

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

* PROBED CHANNEL
* cells/channel.sp with the probed preamp and shaper.
.subckt channel_probed in cal ibias vref vth trim3 trim2 trim1 trim0 ph_rst hit ph_out vdd vss
xbias ibias vref vbl vrst ib_preamp ib_preamp_low ib_shaper ib_peakhold ib_comparator vdd vss bias
xpreamp in cal csa_out vbl ib_preamp ib_preamp_low vdd vss preamp_probed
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
.ends channel_probed
