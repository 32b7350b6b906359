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
     - The code spans -30% to +20% in steps of 3.3%, and code 6, the untrimmed code, sits at
       -10%. The first span of -20% to +30% ran out of codes at the slow corner, where the
       search stopped at code 0 (trim at slow).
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

Review of the first transistor cut
----------------------------------

The first transistor cut was read device by device and its cells were run by plain decks from the
Newton operating point. The findings below changed the preamp and the decks.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - ENC about 900 e- at tt and 1 nA. The 25 uA fold sink copied a 1 uA diode's noise 25 times.
     - serious
     - Every gate line of the input branch and the fold node leaves preamp_bias through an rppd and
       cap_cmim filter (2 kHz to 16 kHz), and the fold sink runs near gm/I 8 from its own reference.
     - noise (enc), ``make noise-breakdown``
   * - T2
     - Below its 16 kHz gate filter the leakage source's control stage put about 0.12 pA/rtHz into
       ``in``.
     - serious
     - A new voltage-to-current stage drives a 40 pF gate shared by the mirror input and the source,
       with a third of the former amplifier current.
     - noise at 1 nA, ``make noise-breakdown`` (leakage loop share)
   * - T3
     - The loop did not hold csa_out at vbl. 294 mV low at fast and 0 nA, railed at slow and 150 nA,
       36 to 40 mV low at tt.
     - serious
     - A symmetric pA integrator with a 0.3 um2 pair, a stage whose off state is its PMOS gate at vdd,
       a standing sink of about 0.1 nA at ``in``, and clamps without timer or latch.
     - dc (rest_offset) at every corner, baseline
   * - T4
     - A 20 ms transient stood in for the operating point, stopped often and hid T3.
     - serious
     - Every deck but startup starts from ``op``. ngspice's transient fallback is switched off, so a
       missed operating point is an error, and our log check fails any transient operating point.
     - every bench, ``tests/test_spice_log.py``
   * - T5
     - csa_loop read -260 deg at fast.
     - serious
     - The margin is read at the first fall of the loop gain through 0 dB in Python. At fast the
       reading was right and the operating point was wrong (csa_out 293 mV low, T3).
     - csa_loop, shaper_loop, ``tests/test_loop_reading.py``
   * - T6
     - A fresh machine with Debian's own Python could not install the test tools.
     - serious
     - The Makefile builds one virtual environment that every target and every bench command uses.
     - .ci/run on a clean clone with an empty HOME
   * - T7
     - 98.5 uW at tt against 100 uW.
     - serious
     - The amplifier's branches were resized and the loop's control stage draws less.
     - power
   * - T8
     - Block decks and sign-off decks shared a folder, and every channel deck repeated its preamble.
     - minor
     - Block decks live in ``benches/blocks`` and run from ``records/records.toml``. The pins'
       sources, options and control settings live once in ``benches/fixture.sp``, the operating
       point readout in ``benches/operating_point.sp`` and the trip scan in ``benches/threshold.sp``.
     - reading
   * - U1
     - A fast path acting only above the swing never recovers an integrator left at the rail where
       the source is fully on.
     - serious
     - A high clamp charges vint through a blocking diode and a low clamp boosts the integrator tail,
       both only near csa_out's rails. The startup bench starts vint from either rail by ``.ic`` at
       0, 1 and 150 nA.
     - startup
   * - U2
     - The integrator's numbers contradicted each other.
     - serious
     - One set: a 2.4 pA tail at tt, a crossover of 16 Hz at 1 nA, strays that enter both sides of
       the integrator cancel.
     - leakage_loop, dc, return

Covering runs
-------------

The figures below are from the ``signoff run signoff/channel.toml`` that .ci/run made on a clean
clone of commit a2106f9, on the schematic, unless a block deck, a make target or another commit is
named. Every deck reaches its operating point through the settle sweep of the README, and every
corner runs, except the production trim's search at 27 C and 1.2 V on the slow process.

.. list-table::
   :header-rows: 1
   :widths: 12 48 40

   * - Finding
     - Run
     - Result
   * - R1, S2, R8, T1
     - noise at tt and fast, ``make noise-breakdown`` at tt
     - ENC 258 e- at tt (code 7) and 301 e- at fast (code 13). Slow has no figure, because the
       trim search stops. doc/noise_breakdown.md gives the share of each block at code 6.
   * - R2
     - inl, gain, chain, return at tt, slow and fast
     - INL 0.53%, 0.75% and 0.57%, six chain events correct at each corner, return 216 us at tt.
   * - R3, S4
     - chain at tt, slow and fast and its ten mismatch samples at tt, in the CI run of a2106f9
     - vth from the idle trip scan, six events correct at every corner and in every sample. The
       hold's reset level sits 18.4, 19.8 and 17.3 mV under the sh_out baseline at tt, slow and
       fast, and 15.6 to 20.9 mV under it over the mismatch samples (chain bench at 05d2439).
   * - R4, S3
     - ``make trim-target`` at tt, trim at tt, slow and fast, ``tests/test_trim_search.py``
     - The width target is 1.978 us at 1.0 us peaking. Trimmed peaking 1.004 us at tt (code 7,
       untrimmed 0.974 us) and 0.991 us at fast (code 13, untrimmed 0.814 us). Slow has no figure.
   * - R5
     - trim at tt, slow and fast in the CI run of a2106f9
     - Code 7 at tt and 13 at fast, both inside the range of 0 to 15. At slow the search at 27 C
       and 1.2 V stops on an operating point, so slow has no code. Before the span moved down,
       slow ran out of codes at code 0.
   * - R6
     - chain, inl, gain
     - Charges from the integral of the cal current.
   * - R7
     - chain, baseline at tt, slow and fast
     - The 150 nA event is correct at every corner. Baseline shift 4.3, 3.2 and 3.3 mV.
   * - R9, S5, U2
     - leakage_loop, return at tt, slow and fast
     - Margin 79.6, 83.2 and 47.2 deg. Return 216 and 430 us at tt and slow with spreads of 4.6%
       and 3.3%, and the source keeps 10.0 and 4.4 pA of a full-scale event. At fast 518 us and
       170% at 150 nA, with 37.7 pA kept, because the integrator's tail and the low clamp's boost
       mirror carry several times more there (doc/failures.md, Loop speed over the corners).
   * - R10
     - the CI run's time
     - See the README.
   * - R11
     - csa_loop at tt, slow and fast
     - 72.2, 74.4 and 70.4 deg with the detector and the real shaper on csa_out.
   * - S1
     - block deck peakhold_idle at fast, chain at tt, slow and fast and under mismatch at tt in the
       CI run of a2106f9
     - The chain's 4,000 e- event after 1 ms of idle is correct at every corner and in each of
       the ten mismatch samples.
   * - S6
     - droop at fast
     - 0.30 mV, the worse of 4,000 and 400,000 e-.
   * - T2
     - scratch ``.noise`` at tt and 1 nA with a 1 uF test capacitor on the source's gate
     - The control stage adds 26 e- against 40 e-.
   * - T3
     - dc at tt, slow and fast
     - Rest offset 4.0, 1.6 and 6.3 mV. Floor 17.9 pA at fast, and 200 nA held within 2.4 mV of
       vbl at every corner.
   * - T4
     - every bench, ``tests/test_spice_log.py``
     - No log of the run shows a transient operating point. A missed operating point ends the run
       with an ngspice error.
   * - T5
     - csa_loop, ``tests/test_loop_reading.py``
     - Read at the first fall through 0 dB at every corner.
   * - T6
     - .ci/run with the system's paths, Debian's python3 and an empty HOME
     - Passes on a clean clone.
   * - T7
     - power at tt
     - 92.5 uW.
   * - U1
     - startup at tt, slow and fast
     - Fast settles within 22.2 ms from power-up and from the top rail. At tt 1 and 150 nA settle
       within 32.4 ms and 0 nA does not. Slow does not settle from power-up, and its top-rail run
       stopped at signoff's 30 minute time-out.
