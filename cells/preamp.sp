* BIAS
.subckt preamp_bias ibias ibias_low nbias ncasc vgate rep vlow vdd vss
XPpin ibias ibias vdd vdd sg13_lv_pmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u                * 1 uA pin diode
XPnref nbias ibias vdd vdd sg13_lv_pmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u               * 1 uA into the sink reference
XNref nbias nbias vss vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u                * sink reference
XPcasc ncasc ibias vdd vdd sg13_lv_pmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u               * 0.5 uA for the cascode gate
XNcasc ncasc ncasc vss vss sg13_lv_nmos w=0.5u l=4u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u             * long diode lifts the fold node
XPrep rep rep vdd vdd sg13_lv_pmos w=16u l=0.7u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u                 * input device at half its current density
XRshift rep vgate vss rppd w=0.5u l=580u                              * 0.3 V below the input level
XNrep vgate nbias vss vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u                * 1 uA through the shift
XPlow ibias_low ibias_low vdd vdd sg13_lv_pmos w=20u l=1u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u       * 10 nA pin diode
XPvlow vlow ibias vdd vdd sg13_lv_pmos w=0.5u l=25u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u             * about 20 nA into the low rail
XPlowrail vss vss vlow vlow sg13_lv_pmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u              * low rail one PMOS threshold up
.ends

* CHARGE AMPLIFIER
.subckt preamp_amp in out nbias ncasc vdd vss
XPin fold in vdd vdd sg13_lv_pmos w=160u l=0.7u ng=16 ad=30.4p as=33.4p pd=166.1u ps=186.7u                * 22 uA, gate area for 1/f
XNfold fold nbias vss vss sg13_lv_nmos w=50u l=2u ng=10 ad=9.5p as=11p pd=53.8u ps=64.4u              * 25 uA
XNcas left ncasc fold vss sg13_lv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u             * 3 uA, wide for a fast fold node
XPleft left left vdd vdd sg13_lv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u                 * 3 uA mirror input
XPright stage left vdd vdd sg13_lv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u               * non-inverting first stage
XNright stage nbias vss vss sg13_lv_nmos w=6u l=2u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u              * 3 uA
XPout out stage vdd vdd sg13_lv_pmos w=40u l=0.3u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u               * 6 uA, gm for the 4 pF load
XNout out nbias vss vss sg13_lv_nmos w=12u l=2u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u                 * 6 uA
XCmiller zero stage cap_cmim w=23u l=23u                             * 0.8 pF Miller
XRzero out zero vss rppd w=1u l=20u                                   * 5 kohm moves the zero left
.ends

* DC TRANSCONDUCTOR
.subckt preamp_return in csa_out vbl ibias_low vlow vdd vss
XPtail tail ibias_low vdd vdd sg13_lv_pmos w=2u l=1u ng=4 ad=0.38p as=0.53p pd=3.52u ps=5.12u            * 1 nA tail
XPout_side drop csa_out tail vdd sg13_lv_pmos w=4u l=2u ng=4 ad=0.76p as=1.06p pd=5.52u ps=8.12u         * pair, interdigitated later
XPref_side dref vbl tail vdd sg13_lv_pmos w=4u l=2u ng=4 ad=0.76p as=1.06p pd=5.52u ps=8.12u             * pair
XNdrop drop drop vlow vlow sg13_lv_nmos w=2u l=8u ng=4 ad=0.38p as=0.53p pd=3.52u ps=5.12u               * 4 units
XNsink in drop vlow vlow sg13_lv_nmos w=0.5u l=8u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u               * 1 unit, sinks a quarter
XNref dref dref vlow vlow sg13_lv_nmos w=2u l=8u ng=4 ad=0.38p as=0.53p pd=3.52u ps=5.12u                * 4 units
XNturn turn dref vlow vlow sg13_lv_nmos w=2u l=8u ng=4 ad=0.38p as=0.53p pd=3.52u ps=5.12u               * 4 units
XPturn turn turn vdd vdd sg13_lv_pmos w=2u l=8u ng=4 ad=0.38p as=0.53p pd=3.52u ps=5.12u                 * 4 units
XPsource in turn vdd vdd sg13_lv_pmos w=0.5u l=8u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u               * 1 unit, sources a quarter
.ends

* LEAKAGE INTEGRATOR
.subckt preamp_integrator csa_out vbl ibias_low itail vint vlow vdd vss
XPtail itail ibias_low vdd vdd sg13_lv_pmos w=0.15u l=20u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u       * a few pA sets the 16 Hz crossover
XPout_side dout csa_out itail vdd sg13_lv_pmos w=4u l=2u ng=4 ad=0.76p as=1.06p pd=5.52u ps=8.12u        * pair, common-centroid later
XPref_side dref vbl itail vdd sg13_lv_pmos w=4u l=2u ng=4 ad=0.76p as=1.06p pd=5.52u ps=8.12u            * pair
XNout dout dout vlow vlow sg13_lv_nmos w=1u l=4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNout_turn turn dout vlow vlow sg13_lv_nmos w=1u l=4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPturn turn turn vdd vdd sg13_lv_pmos w=1u l=4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPup vint turn vdd vdd sg13_lv_pmos w=1u l=4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u                   * raises vint while csa_out is low
XNref dref dref vlow vlow sg13_lv_nmos w=1u l=4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNdown vint dref vlow vlow sg13_lv_nmos w=1u l=4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u               * lowers vint while csa_out is high
XCint vdd vint cap_cmim w=160u l=160u                                * 38 pF integrator
.ends

* LEAKAGE SOURCE
.subckt preamp_source in vint nbias vlow vdd vss
XNtail otail nbias vss vss sg13_lv_nmos w=0.5u l=25u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u            * about 20 nA
XNshift_int vdd vint vint_low vss sg13_lv_nmos w=4u l=1u ng=4 ad=0.76p as=1.06p pd=5.52u ps=8.12u       * wider, so the source turns off 50 mV below vdd
XNshift_int_sink vint_low nbias vss vss sg13_lv_nmos w=0.5u l=25u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XNshift_set vdd set set_low vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNshift_set_sink set_low nbias vss vss sg13_lv_nmos w=0.5u l=25u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XNminus omirror vint_low otail vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XNplus ogate set_low otail vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XPload omirror omirror vdd vdd sg13_lv_pmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPload_out ogate omirror vdd vdd sg13_lv_pmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XRset vdd set vss rppd w=0.5u l=960u                                  * 500 kohm, 1.2 uA at 150 nA
XPfollow drain ogate set vdd sg13_lv_pmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XCcomp ogate vdd cap_cmim w=7u l=7u                                  * local loop
XNdiode drain drain vlow vlow sg13_lv_nmos w=8u l=2u ng=8 ad=1.52p as=1.82p pd=11.04u ps=13.64u            * 8 units
XNcopy mirror drain vlow vlow sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u            * 1 unit, 8:1 down
XPmirror mirror mirror vdd vdd sg13_lv_pmos w=4u l=1u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u           * subthreshold at 150 nA
XRfilter mirror gate vss rppd w=0.5u l=385u                           * 200 kohm
XCfilter vdd gate cap_cmim w=82u l=82u                               * 10 pF, corner between 16 Hz and 100 kHz
XPsource in gate vdd vdd sg13_lv_pmos w=4u l=1u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u                 * shot noise only
.ends

* START-UP CLAMPS
.subckt preamp_clamp in vgate rep itail vdd vss
XNlow clamp vgate in vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u                 * sources into in once it falls 0.3 V
XPclamp clamp clamp vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XPboost itail clamp vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u              * excess current speeds the integrator
XPhigh itail rep in vdd sg13_lv_pmos w=0.5u l=1u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u                * sinks from in once it rises
.ends

* PREAMP
.subckt preamp in cal csa_out vbl ibias ibias_low vdd vss
Xbias ibias ibias_low nbias ncasc vgate rep vlow vdd vss preamp_bias
Xamp in csa_out nbias ncasc vdd vss preamp_amp
XCf in csa_out cap_cmim w=10.3u l=10.3u                              * 160 fF
XCinj cal in cap_cmim w=8.6u l=8.6u                                  * 110 fF
Xreturn in csa_out vbl ibias_low vlow vdd vss preamp_return
Xintegrator csa_out vbl ibias_low itail vint vlow vdd vss preamp_integrator
Xsource in vint nbias vlow vdd vss preamp_source
Xclamp in vgate rep itail vdd vss preamp_clamp
.ends
