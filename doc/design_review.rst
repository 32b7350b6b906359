Design review of the channel plan
=================================

The plan was broken by working concrete cases through it before design work began. Each
finding below keeps its failing case, its severity, the fix taken into the design, and the
bench or test that exercises the case. Benches are the ``signoff/channel.toml`` benches unless
named as a test under ``tests/``.

Serious findings
----------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A passive CR section of a few hundred femtofarads puts about 234 e- of kT/C noise at the
       shaper output, and its resistors load a folded-cascode output that cannot drive them.
     - serious
     - C1 of about 4 pF, gain after the CR section, an RC section after the OTA that drives only
       gates, and a common-source output stage on the preamp.
     - noise (enc), csa_loop loaded with the shaper's input network
   * - R2
     - A 1 nA transconductor on 160 fF returns in about 8 us and bends small pulses by 8% inside
       the shaping time, 0.75% of full scale of INL on its own.
     - serious
     - The transconductor's output is mirrored 4:1 down (about 0.25 nA, full-scale return about
       250 us).
     - inl (ph_inl), gain, chain, return
   * - R3
     - Mismatch offsets at sh_out of several millivolts exceed the 1.5 mV threshold and the 3 mV
       linearity window, so fixed levels fail a correct channel.
     - serious
     - Levels are referred to the channel's own baseline. vth is set 2,000 e- above the idle trip
       point found by a scan, and a capacitor in the OTA's gain leg keeps its offset at unit gain.
     - chain (chain_typical, chain_corners, chain_mismatch), inl, gain
   * - R4
     - The loaded CR-RC is about 3.4 peaking times wide at half height, not 2.45, so a search for
       2.45 tau trims to about 0.72 us.
     - serious
     - The width target is read from the typical transistor pulse at 1.0 us peaking and stored
       with its run. Peaking is measured from the cal edge to the sh_out peak.
     - trim (peaking_trimmed), ``tests/test_trim_search.py`` non-ideal pulse case
   * - R5
     - rppd and cap_cmim at the fast corner need the resistors about 24% higher, outside a span
       centred on nominal.
     - serious
     - The code spans -20% to +30% with code 6 nominal and untrimmed.
     - trim at the fast corner, ``tests/test_trim_search.py`` edge codes
   * - R6
     - A rising cal step injects holes, and a small Cinj cannot reach 400,000 e- within the
       supply. Cinj moves with the corner.
     - serious
     - cal idles at 0.8 V and falls, Cinj is 110 fF, and every bench takes the charge from the
       integral of the cal source current.
     - chain, inl, gain
   * - R7
     - A 150 nA leakage step takes tens of milliseconds to settle, far beyond a CI transient.
     - serious
     - The 150 nA event runs in its own transient from its own operating point, and the baseline
       row uses operating points confirmed by short transients. Newton does not converge on the
       leakage loop, so every operating point is the end of a 20 ms transient and every stimulus
       starts after it.
     - chain, baseline, startup
   * - R8
     - The first ENC budget came to about 360 e-, over the 350 e- limit.
     - serious
     - A full quadrature budget of about 260 e- at 27 C with the input device at about 25 uA.
     - noise (enc) at every corner, model_enc
   * - R9
     - A resistor source small enough for 150 nA has the noise of about 23 nA of shot current.
     - serious
     - A subthreshold PMOS source carries the leakage with shot noise only.
     - noise, leakage_loop at 1 and 150 nA
   * - R10
     - Long transients at nanosecond steps came to about 250 CPU-minutes.
     - serious
     - Short transients from operating points, coarse steps between events, long records as make
       targets.
     - bench run times in the README, the CI run's time
   * - R11
     - A loop-gain bench with a 1 pF load hides the shaper's 4 pF and its resistor.
     - serious
     - csa_loop loads the amplifier with the detector and the shaper's real input network.
     - csa_loop (csa_phase_margin)
   * - S1
     - At the fast corner and 70 C the released hold creeps up 50 mV in 1 ms between events and
       swallows every event under about 67,000 e-.
     - serious
     - A latch set by hit and cleared by ph_rst keeps the hold in reset between events, with the
       PMOS off and the OTA clamped.
     - chain (4,000 e- event after 1 ms of idle, hold kept at its reset level until the next hit)
   * - S2
     - 1 pF shaper sections add about 234 e- of noise.
     - serious
     - Same case and fix as R1.
     - noise (enc)
   * - S3
     - The 2.45 tau width target trims to the wrong peaking time.
     - serious
     - Same case and fix as R4.
     - trim, ``tests/test_trim_search.py``
   * - S4
     - A hold reset to vref swallows a 4,000 e- event whose peak stays under vref.
     - serious
     - The hold resets to vrst, 20 mV below vref, and held values are read against the line
       through known charges.
     - chain, inl
   * - S5
     - A leakage loop whose gain follows the leakage either follows events at 150 nA or takes
       hundreds of milliseconds to start at 1 nA.
     - serious
     - A loop linear in current with a crossover of about 16 Hz and a start-up path that acts only
       while csa_out stays out of range.
     - return (return_time, return_spread), leakage_loop, startup
   * - S6
     - Droop taken as start minus end passes a node that rises 5 mV.
     - serious
     - droop_mv is the largest absolute change from the settled held value over 20 us, the worse
       of 4,000 and 400,000 e-.
     - droop, ``tests/test_bench_figures.py``

Minor findings
--------------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Case
     - Fix
     - Covered by
   * - ENC divided by the output of one electron is below ngspice's tolerances.
     - Divide by the peak of a 4,000 e- transient in the same run.
     - noise
   * - Full scale at sh_out reached 0.52 V against 0.45 V of headroom at the slow corner.
     - The shaper gain is set from the real peak factor of the loaded network.
     - inl at the slow corner
   * - A trim measurement with no pulse could return a code.
     - A measurement needs more than 100 mV held and one rise and fall of hit.
     - ``tests/test_trim_search.py``
   * - Undershoot between events.
     - Events run small to large, spaced by the return time.
     - chain
   * - The trim could move the gain.
     - The gain bench also runs at codes 0 and 15.
     - gain (trim_gain_change_pct)
   * - The leakage loop could follow an event.
     - Its response to an event is limited below what the transconductor absorbs.
     - return, leakage_loop
