# Design failures

We keep each failure that a simulation showed, with its cause and the fix. Open ones say so. The runs named here are single benches at tt unless a corner is given.

## Inline comments
- ngspice rejected device lines that carried ` * ` as an end-of-line comment.
- We use `;` for every end-of-line comment in cells and decks.

## Preamp railed at 0 nA
- With no leakage csa_out sat at 0 V. The follower of the leakage source's voltage-to-current stage conducted about 1 nA at zero gate drive, so the source fed in more current than the transconductor can take back.
- A keep-alive current now holds the follower's source about 0.15 V up, so the stage's amplifier can drive the follower fully off.

## Leakage loop limit cycle
- At 1 nA csa_out swung between the rails with a period of about 4 ms. Whenever csa_out railed, in drifted 0.2 to 0.4 V, and bringing it back took about a millisecond while the start-up timer kept boosting the integrator. The source turned on abruptly past the end of its dead zone and overshot each time.
- The high start-up path is now a clamp. Above the in-range swing a sense NMOS turns on, its current is mirrored into in so the amplifier never rails, and a share of it charges the integrator. The share is large only while the source is still off, because near turn-on the source's gate filter is slow at a few nA.
- After the change the loop settles once without a second excursion (scratch settle runs at 1 and 150 nA, then the startup bench).

## Gate current into the integrator
- With the clamp in place the integrator still ran backwards at 1 nA. The level-shift NMOS whose gate sits on vint (W 0.15 um, L 20 um) drew about 10 pA of gate tunnelling current, twice the integrator's tail.
- It is now minimum size, which cuts the gate current about 150-fold. Every device with its gate on a pA node is kept small for the same reason.

## Clamp threshold at the slow corner
- The first clamp sensed csa_out with an NMOS referred to vbl through a PMOS follower, about 0.55 V above vbl at tt. At the slow corner the two thresholds rose past the 1.08 V rail, csa_out railed, in fell to 0.17 V and the loop never recovered (dcop and settle runs at slow).
- The clamp now compares csa_out with a reference one PMOS Vsg under vdd, so it engages within about 0.1 V of the rail at every corner and stays well clear of full scale.

## Clamp drain junction
- With the clamp PMOS in a well tied to csa_out, its drain junction to in was forward biased by about 0.4 V at baseline and pulled in down, so csa_out sat high at every leakage (startup at fast).
- The clamp devices sit in wells on vdd.

## Boost conducting backwards
- The boost PMOS that charges vint from csa_out conducted from vint into csa_out once vint rose above its gate, which held the 150 nA operating point at csa_out 0.88 V (dcop runs at tt after 20 and 40 ms).
- The voltage-to-current resistor went from 300 to 240 kohm, so vint stays under the clamp gate at 150 nA at tt. The slow corner still needs a fix.

## Voltage-to-current ceiling
- The stage's amplifier output cannot rise above its own tail, about one pair Vsg above set, and the follower needs its Vgs at 1.2 uA. At 150 nA the source stopped just short of the leakage.
- The pair devices are longer and the follower wider, which moves the ceiling above the follower's need at tt.

## Mirror leakage in the boost path
- A version that mirrored the clamp current into vint through an NMOS turn of W 0.15 um leaked 29 pA at tt, which drove vint up and the source on at 0 nA. Narrow NMOS devices leak far more at zero Vgs than their W/L suggests.
- The boost devices now take their current from csa_out on the clamp's own gate, so nothing flows while csa_out is in range.

## Operating point
- The decks used to take their operating point from a 20 ms transient (`optran 0 0 0 10u 20m 0`) and start every stimulus after it. That transient stopped now and then on a time step too small, and where it finished it ended wherever the slow leakage loop had got to, which hid the wrong DC of T3.
- Every channel deck now starts from `op` at the corner's supply and temperature with the leakage already flowing, and its stimuli start a few microseconds after time zero. benches/operating_point.sp takes the operating point first and prints csa_out, its offset from vbl, in and sh_out from it. The start-up bench includes the fixture without it.
- ngspice falls back to a transient operating point when Newton, gmin stepping and source stepping all fail. `optran 1 1 1 0 10u 0` deselects that fallback, because a step of 0 turns it off, while the three flags keep Newton and both steppings. The fixture sets it, and so does `[spice] init` in both configurations, which reaches every deck and the tester's decks. A missed operating point then prints "Error: The operating point could not be simulated successfully." and voids the run.
- Our log check fails a run on any line with "Transient op" as well, finished or not. The tester checks each of its decks, and every deck has a post that checks run.log.
- The hold latch is bistable, so the fixture puts it in reset with `.nodeset`, and every transient still sets it with a ph_rst pulse before its first event.
- Runs at tt with the first cut's preamp: `op` converged at 0 and 1 nA, but only after both gmin steppings failed and source stepping completed. At 150 nA it failed. In scratch runs at slow it failed at 0 and 1 nA and converged at 150 nA with csa_out at 0.92 V, and at fast it converged at all three with csa_out 293 mV below vbl at 0 nA.
- With the rebuilt leakage loop, `op` of the whole channel converges by dynamic gmin stepping at tt at 0, 1 and 150 nA, and every deck's transient finds the same operating point (power, chain, inl, return and baseline at tt). At slow `op` still fails from 0 to 150 nA, so every deck that starts from `op` stops there, and only the dc bench, which sweeps the leakage from a saturated point, gives slow figures (open, see Convergence at the pA level).

## Transient operating point after a good op
- At tt and 1 nA the deck's `op` converges, and the `tran` that follows fails its own operating point with the same circuit and sources (power and droop benches at tt). A second `op` in place of the `tran` converges again to the same csa_out, 0.3558 V. At 0 nA the transient's operating point converges (baseline bench at tt).
- Attempt 1 gave ph_rst a DC source in place of its PWL. Attempt 2 dropped the gear method. Attempt 3 dropped the latch nodeset. Attempt 4 used spice3 gmin stepping with 20 steps. Attempt 5 added nodesets on csa_out, in and the integrating node at the values of the converged op. Attempt 6 set csa_out to 0.39 V and in to 0.82 V. None converged (scratch copies of the power deck at tt, 1 nA), and each stopped with csa_out near 0.458 V.
- We did not trace the cause. The DC solution was reached only by source stepping, which pointed at the same ill-conditioned loop as T3 rather than at the decks. A scratch `op` of that run showed the start-up timer's node as the last to move, and after the timer was removed the fast boost's node.
- The rebuilt leakage loop cured it at tt. Its `op` converges by dynamic gmin stepping and the transient's own operating point follows (power bench at tt, 92.5 uW).

## Aids for Newton that did not help
- `.nodeset` on csa_out (0.39 V) and in (0.82 V) did not let `op` converge at slow with 0 or 1 nA, nor at tt with 150 nA (scratch op decks).
- `itl1=1000 itl2=1000` did not either, and took 31 to 40 s per `op`.
- A `dc` sweep of the leakage from 1 to 150 nA in 1 nA steps failed at its first point at tt, where a plain `op` at 1 nA had just converged, so it is no aid on the present preamp.

## Amplifier phase margin at fast
- csa_loop read −260 deg at fast. The review took it for a crossover read at the last fall of the loop gain. The loop gain at fast falls through 0 dB once only, at 3.2 MHz, so the first fall gives the same figure.
- The cause is the operating point. The bench runs at 0 nA, where csa_out sits at 0.082 V, 293 mV below vbl (T3). There the loop phase turns through a whole −360 deg below 10 kHz while the gain is still above 30 dB. At 1 nA, where csa_out rests 3.3 mV below vbl, the same deck reads 79.7 deg at 4.97 MHz (scratch copy of the deck at fast).
- The post now reads the crossover at the first fall through 0 dB after the plateau, with the phase unwrapped from the low end and referred to the plateau, and it has tests with a known two-pole response in both sweep orders. We kept the continuous phase rather than wrapping the margin into a half turn, because a wrapped figure would hide a turn of phase inside the band where the loop gain exceeds unity.

## Block deck of the hold's linearity
- Moved under benches/blocks and run through records/records.toml, peakhold_inl stopped on "vector failed is not available". Its failure flag was made in the dc plot of the trip scan and read in the const plot.
- The flag is now made in the const plot. The deck then gave 0.24% of INL over the held peaks at tt (make block-peakhold_inl).

## Loop probes under signoff
- The first loop decks redefined an amplifier subcircuit under its own name with a probe inside. signoff includes the cells ahead of the deck, so the redefinition was ignored.
- The loop decks now use benches/probed_channel.sp, a copy of the channel built from the cells' own blocks with probes added, and tests/test_probed_channel.py keeps its wiring equal to the cells'.

## Return-time spread
- The return bench gave 210, 185 and 201 us at 0, 1 and 150 nA, a spread of 12.6% against the project's 10%.
- The integrator's offset differs with leakage, so the transconductor carries a different DC current at each leakage and returns at a different rate.
- Attempt 1 shrank the integrator pair from 8 to 1 um2 of gate to cut its tunnel current. The offsets stayed within 2 mV of before (leakage_loop bench), so we went back to the larger pair.
- Attempt 2 came with the clamp and voltage-to-current changes above. The return bench at tt then gave 207, 190 and 199 us, a spread of 8.8%.

## Start-up from the top rail
- The first cut's startup bench also started the integrator at vdd with no leakage. csa_out settled in 0.3 ms at tt because the source's stage ran out of range and stayed off, while the integrator wound down at a few pA, so the 70 ms run did not show the recovery.
- The rebuilt bench counts a run as settled only once vint has stopped moving as well (see Start-up from the low rail at low leakage).
- The startup bench used to start the integrator at vdd by `.ic` and ramp the supply. The drain junctions of the integrator's PMOS mirror discharged vint into the unpowered supply within 20 us, so both rails started near ground and the top rail was never tested.
- That is also what a real power-up does. An unpowered chip cannot hold vint at the top rail, so power-up always starts at the low rail. The top rail is reached with the supply up, after a leakage that falls from above the source's range.
- The bench now runs the power-up with every node at zero, and the top rail with the supply up, vint held at vdd by `.ic` for the operating point and released by the transient. Attempt 2 below started the same case with `uic` and stopped at its first point. From `op` Newton converges at tt, where the held vint breaks the loop.
- With the cells of c72054a the new bench at tt gave 32.0 ms at 1 nA and 22.5 ms at 150 nA from the top rail, and 0 nA did not settle (see the loop at 0 nA below). Power-up gave 38.1 ms at 150 nA and did not settle at 0 and 1 nA.

## Power
- The first cut's preamp took about 54 uW against its 48 uW budget, and the channel 98.5 uW at tt against 100 uW (power bench, scratch run of the deck at tt). The clamp, the keep-alive current and the level-shift followers took the difference.
- The amplifier's branches were resized with the bias filters, and the rebuilt loop draws 0.41 uA where the old one drew 0.94 uA. The power bench at tt reads 92.5 uW (`signoff sim signoff/channel.toml power --corner tt`).

## Fold sink noise
- The fold sink took its gate unfiltered from the 1 uA diode and ran 40 uA in the Newton operating point, 34 times the diode. Scratch `.noise` at tt and 1 nA gave 690 uV at sh_out and 0.757 uV/e, so 911 e-.
- A 2 Mohm and 20 pF filter on the gate of the three amplifier sinks alone gave 376 e-. Its per-device densities then showed the cascode gate's PMOS source at 110 e-, the ibias pin diode at 108 e- and the fold sink itself at 84 e-.
- Every gate line that the amplifier takes from preamp_bias now leaves through an RC filter (ibias 2 Mohm and 40 pF, the sinks 2 Mohm and 20 pF, the cascode gate 2 Mohm and 5 pF). The sinks run at gm/I 7.5 with L 8 um and the cascode branch at 2.6 uA. `make noise-breakdown` gives 307 e- at tt.

## Sink reference shared with the leakage loop
- The first filtered version made the common sink reference long (W 1 um, L 8 um) for gm/I near 8. That raised nbias from 0.29 to 0.40 V, and the leakage loop's 20 nA sinks share nbias. Newton, gmin and source stepping then all failed at tt, even with node sets from the earlier operating point.
- The loop keeps its own W 2 um, L 2 um reference on nbias. The amplifier's sinks take a separate line, nfold, from the lower device of the cascode stack, so no current is added.

## Cascode headroom at the slow corner
- With the cascode gate set by a diode (W 1 um, L 4 um) above the L 8 um sink reference, slow at 150 nA left the cascode 18 mV of Vds against a saturation voltage of 109 mV. Newton converges at slow only at 150 nA, where csa_out rails high (the leakage source's ceiling), but the fold node does not depend on csa_out.
- The upper diode is now a resistor, so the cascode gate sits a fixed drop above the sink's own gate. At 430 kohm the cascode kept only 27 mV of margin. At 330 kohm the sink has 0.10 V and the cascode 0.08 V beyond saturation at slow.

## Mirror pole of the folded cascode
- With the cascode-branch mirror at W 8 um, L 4 um, csa_loop at tt read 51.8 deg. The mirror's gate capacitance put its pole near the 5 MHz crossover.
- At W 4 um, L 2 um the bench reads 72.4 deg at tt.

## Keep-alive path from the ibias pin
- After the filters, the ibias pin diode (43 e-), the ibias filter resistor (28 e-) and the bias cell's mirrors still reach in below the 2 kHz filter corner. A 1 nF test filter on the gate of the leakage source's keep-alive PMOS, on a scratch copy, removed all of them from the breakdown (309 to 303 e-). Their path is the keep-alive current through the 8:1 source mirror, and the keep-alive PMOS adds 88 e- of its own 1/f noise the same way.
- The cure belonged to the leakage source. The rebuilt source has no keep-alive current through its mirror, and `make noise-breakdown` at tt now gives 78 e- for the input-branch and fold sources with their bias, against 85 e- in the plan's table.

## Time step too small at the ibias pin
- With the filters in place the 20 ms transient operating point stops with "timestep too small, trouble with node ibias" in csa_loop at slow and in power at tt. Both finished before the change.
- Returning the ibias filter capacitor to vss, or shortening its resistor to about 5 kohm, did not cure it (scratch copies of the power run). The cause is not found.
- Newton's operating point converged at tt and fast with 1 nA. At slow it converged only at 150 nA, as it did before the change. Power at tt was therefore read from the supply current of the Newton operating point (77.4 uA, 92.9 uW), not from the power bench.
- From `op`, the inl and droop transients at tt still stopped with the same message at 22.9 us, as hit fell after the 4,000 e- event. With gmin 1e-15 or 1e-18 in place of ngspice's 1e-12 both run (scratch copies of the inl run). The fixture now sets gmin 1e-18 and abstol 1e-15, the tolerances the leakage loop's decks already needed, and the inl bench at tt gives 0.42%.

## Source floor at the fast corner
- In `op` at fast with no leakage csa_out sat 294 mV below vbl. The follower of the voltage-to-current stage conducted 5.2 nA at -70 mV of gate drive, so the source could not go below 0.74 nA.
- The stage is now an amplifier that drives the gate shared by a PMOS mirror input and the source, with the set resistor below the mirror input. Off means that gate at vdd, where a PMOS leaks far less than an NMOS. The source is W 1 um, L 6 um, which leaks 19 pA at zero gate drive at ff and 70 C where W 1.5 um, L 3 um leaked 50 pA.
- The dc bench at fast now reads 17.9 pA with the loop driving the source off (10 nA of leakage of the other sign).

## Ceiling at the slow corner
- At slow and 150 nA csa_out railed, because the level shift in front of the old stage took 0.43 V and the boost device held vint at csa_out.
- The new stage compares vint with vbl directly, so the integrator's output swing reaches the full range. The dc bench at slow holds csa_out within 1.3 mV of vbl at 200 nA.

## Integrator offset and stray current
- The old integrator alone (scratch deck, csa_out and vbl from sources) balanced 38 mV below vbl at tt and never balanced at fast, where its 8 um2 pair drew about 10 pA of gate current each against a 10 pA tail.
- The pair is now 0.3 um2, and the output is symmetric: each side has its own lifted diode, and the reference side reaches vint through a PMOS mirror. A stray that enters both diodes cancels.
- The NMOS devices of the lifted mirrors tunnel 0.3 to 1.3 pA from drain to gate at ff and 70 C, rising with drain-gate voltage. The copy that feeds the PMOS mirror sits about 0.6 V higher than the one on vint, which leaves about 1 pA of unbalance at fast. This is the largest part of the 6 mV rest offset at fast.
- A Miller integrator that pinned both drains at one voltage did not converge in `op` at any corner and was dropped.

## Convergence at the pA level
- With the default gmin and abstol of 1 pA, a dc sweep and an `op` at the same point disagreed by several mV on the integrator's nodes. The loop decks now use gmin 1e-18 and abstol 1e-15.
- Newton fails at the slow corner from 0 to 150 nA, whichever aid we tried (gmin and source stepping options, KLU, itl1, reltol from 1e-5 to 3e-3, nodesets on up to seven loop nodes). A full set of nodesets taken from a converged run worked, but no short set did.
- Newton converges at every corner where the loop is saturated (10 nA of leakage of the other sign, or 300 nA). The dc bench starts there and sweeps the leakage up in 0.1 nA steps. Coarser steps of 0.25 nA lost the solution at slow where the integrator leaves its rail.
- From the saturated point the sweep also converges on the whole channel at every corner, so the dc bench runs the channel with the common fixture. A plain `op` of the channel at slow still fails from 0 to 150 nA, so the leakage_loop bench, which needs that `op` before `ac`, does not converge at slow (open).
- ngspice falls back on a transient operating point unless told otherwise. `optran 1 1 1 0 0 0` switches that fallback off, and a failed `op` then ends in an error that voids the run.

## Rest offset with no leakage
- Without leakage the source was off, and csa_out sat where the transconductor alone carried the input device's gate current (about 33 pA at tt): 7.5 mV below vbl at tt and 12.5 mV below at slow.
- A standing sink of about 70 pA (tt) at the input, a lifted NMOS copy of a PMOS unit on ibias_low, keeps the source on at no leakage, so the loop stays in control. The dc bench then reads 4.3 mV at tt, 1.8 mV at slow and 6.4 mV at fast.

## Control stage noise
- With a 20 pF mirror gate filter, `.noise` at sh_out at tt and 1 nA gave 676.6 uV, and 673.4 uV with a 1 uF test capacitor on that gate (scratch copy of the cells, no detector shot element). At 0.769 uV per electron that is 87 e- for the control stage against 40.
- More amplifier tail current made it worse (170 e-), because it widens the stage's own loop. A 40 pF filter gave 50 e-, and 40 pF with a third of the tail current gave 26 e-.
- The slower stage cost phase margin at fast and 1 nA (44.8 deg). A longer integrator tail brought it back to 47.1 deg.

## Start-up from the low rail at low leakage
- The startup bench starts vint at 0 V. At 0 and 1 nA the source stays off until vint reaches the stage's turn-on near vbl plus 0.1 V. At 1 nA the high clamp carries the leakage and its copy charges vint with about a thirtieth of it, and with no leakage only the integrator's few pA charge it. Either takes far longer than 50 ms.
- Attempt 1 raised the clamp copy to a third of the clamp current. The copy's drain junction then leaked about 20 pA into vint at fast through the blocking diode, and the rest offset went to 20 mV at fast. We went back to the small copy.
- Attempt 2 tried to start the top-rail runs with the supply already up, because with the ramp the integrator's PMOS drain junctions discharge vint into the unpowered supply within 20 us. The transient then stopped at its first point on the ibias node, so both rails start from near ground.
- Best figures (startup bench, scratch runs of the deck): 37.9 ms at tt and 9.5 ms at fast with 150 nA; 0 and 1 nA stand at 70 ms (not settled) at tt, slow and fast, and so does 150 nA at slow.
- The bench's 70 ms figure is a floor, not a measured settling time.
- What is missing is a fast path through the stage's dead zone at low leakage. With the standing sink the loop needs the source on at no leakage, about 0.1 V of vint above the integrator's low rail, which the integrator's 1 to 6 pA crosses in seconds.
- At no leakage csa_out stays within about 20 mV of vbl while the source is still off, so a path keyed to csa_out cannot see this case. A path keyed to vint below the turn-on would have to hand over within about 4 mV of the final vint (what 3 pA moves 38 pF in 50 ms), and one keyed to the source being off is slowed by the stage itself, whose 1 nA amplifier slews its 40 pF gate at about 25 V/s. We have not built either.
- The signoff run of the startup bench at tt (this commit) gives 37.9 ms at 150 nA from both rails and 70 ms, not settled, at 0 and 1 nA.
- Attempt 3 boosted the integrator's tail by about 3 nA while the source was off. A copy of the source (same unit, gate on the filtered gate) against a third of the standing sink made the key, and two PMOS in series switched the boost. The dc sweep of the channel at tt then failed in 0.1 nA steps where the key switched, and converged in 0.01 nA steps (scratch dc decks). At fast the switches leaked 7.4 pA into the 7.6 pA tail at W 0.15 um, L 2 um and 0.8 pA at L 20 um, which raises the integrator's gm and costs margin at fast. A 70 ms power-up at 1 nA had not finished after 30 minutes of simulation at tt, so we stopped it and dropped the boost. The key also lags the source by the stage's slew, about 25 V/s on the 40 pF gate, so the boost overshoots by that lag however it is keyed.
- Attempt 4 is a power-on preset. A long PMOS from vdd lifts vint for the first ms after power-up, and the loop then recovers as from the top rail. Its gate sat on 10 pF charged by a long PMOS on ibias.
  - Three PMOS of W 0.15 um, L 40 um in series, gate charged through W 0.15 um, L 40 um: a scratch power-up at 1 nA and tt settled in about 32 ms. At L 80 um the stack leaked 0.15 pA into vint at fast, but its floating middle nodes are a hazard for Newton.
  - One PMOS of W 0.15 um, L 400 um, gate charged through L 80 um: the preset ended before vint reached the turn-on, and vint stood at 0.38 V after 70 ms at 1 nA (scratch run at tt).
  - One PMOS of W 0.15 um, L 200 um, gate charged through L 200 um: a scratch power-up at 1 nA and tt settled in about 35 ms, but `op` of the probed channel failed at tt (leakage_loop bench). The gate's only pull-up was a PMOS biased from ibias. We did not trace the failure further.
- Attempt 5 pulled the preset gate up with a 2 Mohm rppd onto 2.5 pF, so that it sat at vdd at any supply in `op`. `op` converged again and the dc and leakage_loop benches held at tt and fast, but the time constant is 5 us, not the few ms we wanted, and the startup bench gave the old figures at power-up (tt and fast).
- Attempt 6 charged the gate through four PMOS of W 0.15 um, L 200 um with their gates on vss. The preset PMOS's 30 um2 of thin gate oxide tunnels about a nA, which that stack cannot supply, so the gate stopped at 1.04 V, the PMOS kept charging vint, and `op` failed at tt (scratch run and leakage_loop bench). This also explains attempt 4: a large thin-oxide gate is no switch at a nA-weak node.
- Attempt 7 lifts vint with an NMOS follower of W 0.3 um, L 1 um from vdd, whose gate, preset, is coupled up by the supply ramp through 10 pF. At rest preset sits at ground and vint at least 0.18 V above it, so the follower is held off with a negative gate drive, and its gate is small. In a scratch power-up at 1 nA and tt it lifted vint to 0.86 V within 0.1 ms.
  - Four NMOS of W 0.15 um, L 200 um in series with their gates on vdd discharged preset. Their gates tunnel into the channel, and the stack held preset at 0.3 V at tt and high enough at fast to leave 45 nA in the follower (dc bench at fast). At L 80 um and L 120 um the dc bench at fast read 25 and 221 mV of rest offset, so the tunnelling grows with the gate area faster than the stack's conductance falls.
  - At L 40 um the dc bench read 4.1 mV at tt and 6.4 mV at fast, but `op` of the probed channel failed at tt (leakage_loop bench). The startup bench at tt and fast ran with this version (next section).
  - One NMOS of W 0.15 um, L 40 um with its gate on nbias now discharges preset. Its low gate drive tunnels nothing into preset. The dc bench reads 4.0 mV at tt and 6.3 mV at fast, with the floor at 17.9 pA and the ceiling at 200.3 nA at fast, and leakage_loop reads 79.6 deg at tt.
- The preset acts only at power-up. With the supply up vint cannot stay at its low rail, because with the source off the standing sink holds csa_out above vbl and the integrator charges vint.

## Start-up figures with the preset (open)
The startup bench gives these settling times in ms, where 70 means not settled in the 70 ms run. The tt column ran with the L 40 um discharge stack of attempt 7, the fast and slow columns with the nbias sink. With the nbias sink the power bench reads 92.5 uW at tt, the return bench 209, 206 and 214 us at 0, 1 and 150 nA (spread 4.1%) at tt, and leakage_loop 47.2 deg at fast. The rest of the preamp is the same in both.

| start | leakage | tt | fast | slow |
|---|---|---|---|---|
| power-up | 0 nA | 70 | 22.2 | 70 |
| power-up | 1 nA | 31.9 | 14.4 | 70 |
| power-up | 150 nA | 21.4 | 3.4 | 70 |
| top rail | 0 nA | 70 | 21.8 | not finished |
| top rail | 1 nA | 32.0 | 13.9 | not run |
| top rail | 150 nA | 22.6 | 3.3 | not run |

- Before the preset the power-up gave 38.1 ms at 150 nA at tt and did not settle at 0 and 1 nA (startup bench at tt, cells of c72054a).
- At slow the bench stopped on signoff's 30 minute limit inside the top-rail run at 0 nA, so the top rail at slow has no figure. No power-up settled at slow. We did not look at its waveforms, so we do not know yet whether the follower lifts vint above the turn-on at 1.08 V and 0 C, or whether the loop is too slow there. Slow did not settle at 150 nA before the preset either.

## Start-up at the slow corner
- The startup bench at slow hit signoff's 30 minute limit in the top-rail run at 0 nA. A scratch copy of that run covered 3.0 ms in 16 s and the next 0.2 ms in 140 s with 30,000 time points. From about 3 ms the amplifier's fold, stage and csa_out nodes and the integrator's reference-side lifted diode rang at about 3 MHz, with csa_out between 0 and 55 mV.
- The cause is the low clamp. From the top rail the source carries about 340 nA at slow, and the clamp passes the excess into csa_out. Its source transconductance, about 9 uS, closes a second loop around the amplifier through the input node, and it puts that loop's zero (g over Cf) near the amplifier's 5 MHz crossover. Once the input node falls into the amplifier's active range, the amplifier rings.
- Feeding the clamp copy straight into vint through an NMOS mirror, in place of the integrator's tail, did not cure it (scratch run). The amplifier rang from 0.3 ms, and `op` of the top rail at 0 nA failed once the clamp was also degenerated.
- The clamp and its copy now share a source node, 500 kohm above csa_out. At 1 Mohm the top-rail `op` at 150 nA and slow did not converge. The whole startup bench at slow now takes 2.5 minutes and gives 70 ms, not settled, in all six runs (`signoff sim signoff/channel.toml startup --corner slow`, this branch at 5c2ba63).
- With the degenerated clamp the other corners hold (this branch at a26c349): startup at tt gives 33.1, 22.8 ms at power-up and 33.8, 23.2 ms from the top rail at 1 and 150 nA, and 0 nA still does not settle. dc at fast reads 6.26 mV of rest offset, a 17.9 pA floor and 200.3 nA at 200 nA. return at tt gives 206.8, 205.7 and 216.5 us at 0, 1 and 150 nA (spread 5.2%) and a source step of 10.0 pA at 150 nA, against 8.3 pA in the note on loop speed. We did not run return at a29f3b3, so we do not know whether the clamp moved it.
- The slow runs are now slow for reasons of the circuit, not of the simulator. From the top rail vint falls at about 30 mV per ms while the clamp holds csa_out, and the stage's 40 pF gate then slews at about 5 V/s for 15 to 20 ms (scratch runs). With the power-on preset, power-up at 150 nA lifts vint only to 0.75 V, below its final 0.85 V. The high clamp's copy then has no headroom, because its blocking diode needs about 0.4 V between csa_out, at the rail, and vint. vint rose by 0.25 mV per ms and stood at 0.77 V after 70 ms (scratch run with the cells of a29f3b3).

## Leakage loop at no leakage (open)
- From the top rail at 0 nA and tt, csa_out comes within a few mV of vbl in about 10 ms, but vint then stands about 1.6 mV under its DC value and creeps up at about 13 uV per ms. After 70 ms csa_out sat 3.3 mV above vbl, where the DC solution is 4.3 mV below it (scratch run of the top-rail deck with the cells of c72054a). The startup bench counts this as not settled, and power-up with the preset ends the same way.
- At 0 nA the source carries only about 80 pA for the standing sink. The stage's own loop through the 2 Mohm set resistor then has a gain of about I R / (n kT/q), 0.005 at 80 pA, so the stage is no resistor-defined transconductor there. We take this to be why the loop is slow at 0 nA, with the stage's 40 pF gate acting as a second integrator. We did not measure the loop gain at 0 nA, because the leakage_loop bench runs at 1 and 150 nA.
- At fast the standing sink carries about 360 pA and the integrator's tail about 7.6 pA, and 0 nA settles from both rails (startup bench at fast).
- Raising the stage's bandwidth at low current costs noise, because the stage's noise reaches the input up to that bandwidth (see the control stage noise above), and a larger standing sink adds its shot noise twice. We have no fix inside the stray and noise budgets yet.

- Attempt 1 at 0 nA (this branch, 9a9fcb2, reverted in a26c349) raised the standing sink to about 0.64 nA at tt: a 4-unit copy of the lifted diode instead of a quarter, and a reference PMOS twice as wide. The stage's loop gain at 0 nA rises from about 0.005 to about 0.04. Figures with it:

| bench | corner | leakage | result |
|---|---|---|---|
| startup | tt | 0, 1, 150 nA | 37.8, 29.1, 22.9 ms at power-up, 38.5, 29.8, 23.3 ms from the top rail |
| noise (scratch run of the bench's trip and noise steps, code 7) | tt | 1 nA | 284 e- |
| dc | fast | 0 to 200 nA | rest offset 6.16 mV, floor 17.9 pA, 201.3 nA at 200 nA |
| dc | slow | 0 to 200 nA | rest offset 1.58 mV, 200.4 nA at 200 nA |
| leakage_loop | fast | 1 and 150 nA | 52.1 deg |
| startup | slow | all | no figure |

- With that sink the startup bench at slow stopped on "timestep too small, trouble with node ibias" at 1.75 ms of the power-up at 0 and 1 nA, as csa_out reached the low clamp, and the top-rail `op` at 150 nA did not converge. A 0.5 pF capacitor on the clamp's source node let the power-ups run, but then the top-rail `op` at 0 nA failed. We reverted the sink so that the slow corner keeps a figure. The noise bench itself ran out of its 10 minutes on the loaded machine, so the 284 e- comes from the same steps run by hand. The return and csa_loop benches were not run with it.
- A sink of 0.32 nA at tt (scratch runs) overshot csa_out by 43 mV and came back within 5 mV only after about 49 ms from the top rail at 0 nA.
- Boosting the stage's tail with a copy of the low clamp current changed nothing at tt and 0 nA (scratch run). The clamp has let go before the stage falls behind. The slow part is a vint about 2 mV below its final value, which only the integrator's pA tail can correct, while the stage's gate integrates that error.
- The startup bench at fast on this branch (a26c349) gave 22.4 ms at 0 nA and 14.8 ms at 1 nA at power-up, and was then still inside the power-up at 150 nA after 20 minutes, so we stopped it. The fast corner now risks the time-out that slow had. With the raised sink the same run was still in that case after 19 minutes of simulation.
- The power-up at 150 nA and fast took more than 150 s for its first 3 ms in scratch runs, with the cells of a29f3b3 as well as with this branch's, on a machine loaded by three helpers. We did not find where it crawls.

## Leakage loop margin
- The leakage_loop bench now starts from `op` and reads the first fall of the loop gain through 0 dB. It gives 79.6 deg at tt (crossover 16 Hz at 1 nA) and 47.1 deg at fast (121 Hz at 1 nA). The margin is lowest at 1 nA, where the mirror gate's pole is lowest.
- At slow `op` of the probed channel does not converge, also with nodesets on all 41 preamp nodes taken from the dc bench's solution at 1 and 150 nA (open).

## Bench faults met while moving the decks to op
- The gain deck read the supply as `@vsupply[dc]` to set the trim pins, which gave no value after the trip scan, so every `alter` of a trim source failed. It now keeps the supply in a control variable taken from v(vdd).
- The noise bench and the noise breakdown selected their result plots by name (noise1, noise2). With the operating point printed first, ngspice numbered the noise plots 2 and 3, and the run stopped on "no such vector onoise_total". Both now take the integrated plot as the current one after the analysis and the densities as the one before it.

## Trip scan at the slow corner
- The decks found the comparator's idle trip point with a dc scan of vth. At slow that scan stopped where hit rose, because hit flips the hold's latch and the hold starts tracking, and Newton did not find the tracking solution. A scan upward from a low vth failed at its first point for the same reason.
- With ph_rst held high during the scan the dc scan ran, but it read the trip about 1.8 mV low. With ph_rst high both the dump stack and the reset switch conduct, and the current they draw from vrst flows back through the bias block and pulls vref through its 1 kohm source. sh_out then sat at 0.1479 V against 0.1498 V with the hold idle (scratch `op` at slow), and in the inl transient hit stayed high from the end of the first reset.
- The decks and the tester now ramp vth down at 0.1 mV/us in a transient with the hold idle, as a tester would, and read the trip where hit rises (benches/threshold.sp). A closing `reset` restores the deck's own sources, and the threshold reaches the deck's vth by `alterparam`.
- Every deck with events now holds ph_rst high from time zero until its first clear, so its operating point sees the hold in reset. Their first event comes at least 15 us after the clear.
- The tester's event deck did the same for a while, with its event only 2.9 us after the clear. sh_out's baseline was then still rising from the reset state at about 0.6 mV/us, and the noise bench read the gain from a 4,000 e- event as 0.905 uV/e where the gain bench reads 0.775, so ENC came out at 230 e- at tt (CI run of 53ce9f6). The tester's event deck starts with ph_rst low again and clears the hold with a pulse, as when the trim target was made, and the noise bench gives 258 e- at tt (CI run of a2106f9).

## Peaking at the untrimmed code
- The width target run (`make trim-target` at tt) shows 1.073 us of peaking at code 6, where the plan puts 1.0 us, and 1.0 us between codes 3 and 4. Block deck shaper_pulse read 0.984 us at code 6 with the first cut's preamp.
- At tt the trim absorbs this. At slow, where the plan expects about 20% more peaking before trim, 1.07 us times 1.2 needs about two codes below 0. We have not traced which part of the new preamp or the shaper moves the peaking.
- The production trim at slow confirmed it: the search ran out of codes at code 0, with a hit width of 2.064 us against the 1.978 us target (trim bench at slow).
- We moved the trim range down by three codes. The fixed part of each resistor ladder and of the gain network's capacitor is now 0.7 of nominal instead of 0.8, so the total is rnom times (0.7 + code/30), and code 6 gives 0.9 of nominal.

## Slow corner with the new amplifier
- The loop's dc bench converged at slow on its own branch, which still had the first cut's amplifier. After the amplifier's resizing was merged, `op` at 10 nA of reverse leakage failed at slow, and the sweep gave no figure.
- Putting the first cut's amplifier body back (scratch copy) let it converge again, and so did the first cut's fold sink alone, which with the new sink reference is no working amplifier. The new amplifier itself converges at slow with 3, 20 and 50 nA of reverse leakage and with 400 nA (scratch `op` decks), so we moved the sweep's start to 20 nA of reverse leakage. The dc bench then gives 4.24 mV at tt, 1.75 mV at slow and 6.37 mV at fast.
- The fixture's reltol of 1e-4 also lost the sweep at slow where the integrator leaves its rail. The dc bench sets reltol back to ngspice's 1e-3.
- A plain `op` of the channel at slow still fails from 0 to 150 nA, so every deck that starts from `op` stops at slow (open). The loop branch found that a complete set of nodesets from a converged run lets Newton through where no short set does.
- A scratch check of that path at slow: the dc bench's sweep from 20 nA of reverse leakage up to 1 nA, with every node voltage of its last point written as `.nodeset` into a copy of the power deck, let both the deck's `op` and its transient converge by plain Newton (csa_out 1.68 mV below vbl, 83.2 uW at 1.08 V and 0 C).

## Operating point from a settle sweep
Every channel deck now reaches its operating point this way (benches/operating_point.sp, benches/settle.spiceinit, both generated parts made by `make nodesets`).
- Each of the channel's 127 nets has a `.nodeset` on a parameter. The settle script sweeps the leakage from 20 nA of reverse leakage to the deck's own, copies the sweep's last point into those parameters with `alterparam`, resets and runs `op` at the deck's reltol of 1e-4. A deck that changes the leakage sets it by `alterparam` and sources the script again (benches/return.sp).
- `op` does not reuse a previous analysis's solution, and `reset` drops every `alter` and `option` given before it, so the leakage and the relative tolerance both move by `alterparam`. The configurations carry no reltol, because a reltol in signoff's header overrode the fixture's parameter at every reset. An `option` line inside a sourced command file did not reach the circuit.
- ngspice runs a sourced file as bare commands only when its name holds `.spiceinit`. Any other name loaded it as a new circuit with no elements.
- At reltol 1e-4 the sweep failed at the slow corner near 0.27 nA of reverse leakage, whatever the step (0.1, 0.05 and 0.02 nA tried), where csa_out moves 30 mV per 0.01 nA as the integrator leaves its rail. At reltol 1e-3 and 0.1 nA it passed there, but failed in a tester deck at ss, 27 C and 1.2 V between -0.1 and 0 nA, where the source turns on and its gate moves 16 V per nA. Steps of 0.02 nA pass both (scratch copies of that deck), and the sweep now uses them.
- A sweep in legs, coarse where the loop is saturated and fine across the turn-on, failed where each new leg started from nodesets at -1 nA. One continuous sweep went through.
- Nodesets on the 41 nets of the preamp alone failed at 0 nA at slow. The kit's MIM capacitor hides its plate behind a 55 mohm resistor, and with that inner node added (51 nets) the `op` converged. Even then the final `op` failed now and then at ss, 27 C and 1.2 V, and moving one nodeset default in its sixth digit changed the outcome. Small changes of gmin (1e-14 to 1e-17), pivrel, KLU, abstol and vntol passed or failed without a pattern. Nodesets on every net of the channel let it converge, and the generator now covers all of them.
- From the nodesets Newton needs a few hundred steps at slow, so the fixture sets itl1=1000. itl2=1000 made the sweep five times slower and was dropped.
- With every nodeset default at half the supply, the sweep's first point failed in a tester deck. The defaults are now the generated operating point at 20 nA of reverse leakage at tt.
- reltol 1e-3 for the whole deck is no way out: the inl bench at tt read 0.84% at reltol 1e-3 and 0.71% with trtol 1 added, against 0.53% at 1e-4, and the charge taken from the cal current moved by up to 1.3%.
- With this, op converged in all 30 cases of a scratch matrix (tt, slow and fast, 0, 1 and 150 nA, hold in reset or idle, and the search's 27 C and 1.2 V on slow and fast), and the ten chain mismatch samples at tt all gave six correct events.

## Loop speed over the corners (open)
- The return bench at fast gives 104 us at 0 and 1 nA and 507 us at 150 nA, a spread of 169%, and the leakage source keeps 7, 24 and 119 pA of an event where tt keeps 0.1, 1.6 and 8.3 pA (return bench at tt and fast).
- The integrator's tail is a W 0.15 um, L 40 um copy of a W 20 um, L 1 um diode at 10 nA. Its ratio moves with the corner far more than its W/L says, so the loop crossover goes from 16 Hz at tt to 121 Hz at fast (leakage_loop bench), and the loop follows events at fast. The tail wants a reference of the same unit device.
- The tail's own spread was the smaller part. At 1 nA `op` gives the tail 2.6 pA at tt, 1.1 pA at slow and 7.6 pA at fast, but the low clamp's boost mirror (W 0.5 um, L 1 um, gate at vdd when idle) added its off current to it, 1.35 pA at tt and 59 pA at fast, so the integrator's pair carried 4, 1.2 and 68 pA (scratch `op` decks). With the boost taken out the leakage_loop deck at fast gave 15.4 Hz and 84.6 deg at 1 nA (scratch run).
- That leak had also hidden the integrator's own errors at fast. Its lifted NMOS diodes keep only 13 to 22 mV of drain voltage at ff and 70 C, so each copies about 2.4 to 2.9 times its current, differently on the two sides. The flip copy's drain sat at 1.2 V against vint's 0.5 V, and the high copy's junction leaked 1.6 pA into vint through the blocking diode. With a small tail these errors need a large pair imbalance, and csa_out moves.
- Attempt 1 made the tail a MOS ladder of the transconductor's tail unit (W 0.5 um, L 1 um, gates on ibias_low) at 1/384 of the transconductor's tail, made the boost mirror W 0.15 um, L 80 um, drained the high copy with an off NMOS and cascoded the flip copy from csa_shift. The tail read 3.5, 2.5 and 6.0 pA at tt, slow and fast. leakage_loop gave 80.5 deg (14.4 Hz) at tt and 82.4 deg (17.8 Hz) at fast. return at fast gave 148 us, 38% and 11.2 pA, but dc at fast read 20.8 mV of rest offset at 150 nA (limit 10).
  - A cascode gate on vbl_shift lost the dc sweep at slow where the integrator leaves its rail, csa_shift did not (scratch dc decks).
  - A cascode on XNdown from csa_shift latched the loop at slow with csa_out 378 mV low, because it turns the down copy off exactly when csa_out is low. From vbl_shift it changed the offset at fast by under 1 mV.
  - Longer lifted diodes and copies (L 80 and 160 um) brought little, because their gate current grows with the area (about 5 pA at L 160 um at fast). A stronger follower sink (W 1 and 2 um) and a longer follower did nothing or lost the sweep at slow.
- Attempt 2 doubled the ladder's ratio to 1/192 and made the blocking diode L 10 um, so that its off current no longer pulls vint down at 150 nA. With L 40 um integrator diodes dc at fast read 7.0 mV, but return at fast did not settle at 150 nA, because the event kicked the flip node to 0.63 V and the source lost 0.5 nA (return bench at fast and a scratch transient). With L 20 um diodes the kick is gone.
- Attempt 2 with L 20 um diodes gave these figures. Its cells stay on a side branch and are not in the design:

| bench, corner | figure | before | now |
|---|---|---|---|
| leakage_loop, tt | margin, crossover at 1 nA | 79.6 deg, 16 Hz | 72.9 deg, 27.7 Hz |
| leakage_loop, slow | margin, crossover at 1 nA | 83.2 deg | 68.0 deg, 28.0 Hz |
| leakage_loop, fast | margin, crossover at 1 nA | 47.2 deg, 121 Hz | 78.0 deg, 28.3 Hz |
| return, tt | return, spread, source step | 214 us, 4.1%, 8.3 pA | 217 us, 1.5%, 17.0 pA |
| return, fast | return, spread, source step | 506 us, 168%, 35.6 pA | 113 us, 9.3%, 15.8 pA |
| return, slow | return, spread, source step | 428.5 us, 3.9%, 3.1 pA | no figure, `op` failed at 0 nA |
| dc, tt | rest offset | 4.0 mV | 1.7 mV |
| dc, slow | rest offset | 1.6 mV | 1.5 mV |
| dc, fast | rest offset | 6.3 mV | 7.9 mV |

- The crossover now holds within 2% over the corners, but the source step misses 12 pA at tt and fast, and the second `op` of the return deck at slow and 0 nA failed after its settle sweep where the first `op` of the same deck converged. A tail of 1/384 meets the source step and misses the rest offset at fast. Both need the integrator's mirrors to copy within well under 1 pA at ff and 70 C, which means more drain voltage for the lifted diodes at fast without losing the pair's headroom at slow (dout 0.81 V under a tail at 0.9 V). That is the next step.
- The boost mirror at L 80 um copies the clamp as before once its current is well above a few pA, but the startup bench has not been run with it.
- The noise bench at tt did not finish within signoff's 10 minutes with these cells on a loaded machine. It had run six trim events and was in its second trip scan, so enc has no figure for attempt 2.
- Attempt 3 kept the old tail and took only the boost mirror at W 0.15 um, L 80 um, the off NMOS that drains the high copy and the blocking diode at L 10 um. return at fast then met all three rows (102 us, 9.0%, 11.4 pA) and leakage_loop at fast gave 81.0 deg at 21.8 Hz, but dc at fast read 24.1 mV of rest offset at 0 nA, and the return deck at tt lost its `op` (scratch branch, return, leakage_loop and dc at the corners named). So the boost leak had been covering the integrator's mirror errors at fast, as above. Attempt 3 is not in the design either.
- The design keeps the cells of the first cut of this loop, and return_time, return_spread and source_step stay open at fast with the figures of the CI run. The next step is the integrator's lifted diodes, as above.

## Operating point under mismatch
- In the CI run's mismatch samples at tt, `op` of the channel did not converge in three of ten chain samples and in five of twenty gain samples, at 1 nA in the trip scan or at 150 nA. One more gain sample stopped on a time step too small at the ibias pin.
- With the settle sweep and the ramped trip scan, all ten chain samples at tt gave six correct events (chain bench at tt with its samples). Over them the rest offset ran from -15.2 to 4.3 mV (sigma 6.3 mV), the idle trip point from 0.1432 to 0.1563 V, and the hold's reset level sat 15.6 to 20.9 mV under the sh_out baseline.

## Comparator hysteresis at ff and 1.32 V (open)
- At ff, 1.32 V and 70 C the comparator_dc deck reads -0.30 mV of hysteresis with wcs passives and -0.36 mV at the fast corner, where tt gives 0.53 mV (crossings run, doc/crossings.md). At ff and 1.08 V it keeps 0.11 mV.
- A scratch copy that writes the waveforms shows sh_out flat and hit crossing half the supply three times within 0.3 us as vth falls through the trip point. The comparator has no working hysteresis there and chatters. With ph_rst high throughout, so that the hold never tracks, the copy still reads -0.28 mV and chatters.
- The hysteresis current itself holds up. With hit high at `op` it is 18.6 nA at tt, 20.3 nA at ff and 1.08 V and 21.4 nA at ff and 1.32 V with wcs passives (scratch copies of comparator_dc). We have not traced the cause further.

## Block decks and the dc bench at the slow crossings (open)
- comparator_dc and peakhold_droop fail on `op` at ss, 1.32 V and 0 C, as they do at the slow corner. vth starts below sh_out, so hit is high at DC and the hold tracks with no current out of its capacitor. Scratch copies converged with rshunt=1e12 or with ph_rst high for the first 0.5 us, not with rshunt=1e15.
- The dc bench's sweep in 0.1 nA steps loses Newton near where the source turns on at ss, 1.32 V and 0 C (between 0.3 and 0.2 nA of reverse leakage). A copy in 0.02 nA steps ran through, with a rest offset of 2.79 mV.
- At ss, 1.08 V and 0 C with bcs passives the sweep loses Newton between 0.04 and 0.02 nA of reverse leakage even in 0.02 nA steps, in the dc bench and in the settle sweep of the power bench. The csa_loop and shaper_loop decks, which sweep the probed channel to 0 nA the same way, went through there. A copy of the dc bench in 0.01 nA steps passed 0 nA and lost Newton between 0.04 and 0.05 nA.
- The power bench at ss, 1.32 V and 0 C fails at the settle sweep's first point with ph_rst high at time zero. Copies without the peak hold's nodesets, or without any settle nodesets, failed there too. A copy with ph_rst low converged.

## Preamp layout, first DRC and LVS
- The first layout drew each filter capacitor as one MIM device of up to 164 um square. The kit's deck allows 5625 um2 a MIM device (MIM.g), so the 40, 38, 20 and 10 pF capacitors are now units of 73.35, 72.9, 71.55, 66.97 and 57.98 um square in parallel, in the schematic and the layout alike. The units add about 0.1% of perimeter capacitance.
- LVS found Cinj's top plate open. The kit's cmim PCell draws its TopMetal1 short of the MIM edge at some sizes (8.6 um), and our tab started 0.5 um inside the edge, 0.02 um from the PCell's metal. Each top-plate tab now starts at the capacitor's middle.
- Two landings of one net on a track 0.41 um apart left a 0.03 um notch in Metal3 (M3.b). Landings closer than a pad are now joined by a pad-wide strip.
- The vss tracks' join and the substrate tap's drop sat 0.5 um apart at the channel's left end, and their landings broke M3.b. The join moved right by 0.5 um.

## Operating point on the extracted preamp
- The nodesets of the preamp's inner nets name the schematic's hierarchy (xchan.xpreamp.xamp.fold), which the flat extraction does not have (xchan.xpreamp.xamp_fold), and ngspice stops on a nodeset of a missing node. With nodesets on the preamp's own top-level nets only, `op` after the settle sweep failed at tt and slow in the power bench and passed at fast. The generator now writes the inner nets in the extraction's names and leaves out the inner node of the kit's MIM, whose instance the extraction renumbers. The power bench then converges at all three corners (92.5, 83.2 and 101.0 uW at tt, slow and fast).
- A channel run with the schematic preamp (`--schematic`) now fails on these nodesets, so every channel deck and record runs on the extracted preamp.
- We drew the long resistors first as chains of straight rppd segments, 40 for each 2 Mohm. The extraction then held some 200 more devices, a net between each pair of segments and a floating poly piece at each segment's end. The production trim's decks lost the settle sweep's first point or the final `op` at tt and at ff, 27 C and 1.2 V (noise bench at tt and fast). Nodesets on every node of the extraction, with the MIM's inner plates, did not cure the ff deck, whose sweep lost Newton near where the source turns on. Each resistor is now one PCell folded an odd number of times, with its fold length, bends and spacing written alike in the schematic and the layout, and the noise bench then ran at tt and fast.
- Nodesets on the names that only the extraction has (the MIM instances' inner plates, the floating pieces) would move with any change of the layout. A copy with the Miller capacitor resized, as the planted fault does, renumbered the MIM instances, so a nodeset would have named a missing node and stopped the run. The nodesets keep to the schematic's nets.

## Production trim at the slow process
- On the extracted preamp the trim's first deck, the trip scan with ph_rst high at time zero, goes through its settle sweep at ss, 27 C and 1.2 V. The search then stopped in its second deck, the event at code 6, at the sweep's first point at 20 nA of reverse leakage: dynamic gmin, true gmin and source stepping all failed (trim bench at slow on a helper's branch). That deck idles ph_rst low, as the event and noise decks must, so the hold latch is bistable at DC.
- Scratch `op` copies of the event deck at that first point failed with ph_rst low at ss, 27 C and 1.2 V and at ss, 0 C and 1.08 V, and converged with ph_rst high. With ph_rst low and vth at 0.3 V one converged with the latch released against its nodeset. We did not trace it further.
- Attempt 1: the settle script takes a control variable, settle_hold_reset, that the tester's decks set. The sweep then runs with the ph_rst source at the supply, and the `reset` before the final `op` drops that value again, so the `op` starts from the sweep's last point with the deck's own ph_rst. With the segmented resistors the event at code 6 then ran and the one at code 7 failed at the first point (trim bench at slow on the helper's branch).
- Read through the sweep, vint crosses the leakage source stage's dead band in one 0.02 nA step where the source turns on: 152 mV between -0.06 and -0.04 nA at ss, 27 C and 1.2 V, against 109 mV at 0 C and 1.08 V (scratch sweeps of the event deck). That larger jump is where the schematic's sweep lost Newton.
- Attempt 2, with the folded resistors and attempt 1: the trip deck and the events at codes 6 and 7 ran at slow, and the event at code 3 lost the sweep's first point (noise bench at slow). The noise bench at tt then gave 279 e- at code 6.
- Attempt 3 also ran each tester sweep at code 6, where the nodesets' defaults were taken, by setting the trim sources' DC in the settle script and letting the `reset` before the final `op` restore the deck's code. At slow the trip deck, which runs at code 6 anyway, then lost the sweep's first point, where attempt 2 had passed it (noise bench at slow). We did not find why a change of the sources' DC to their own values did that, and attempt 3 is not in the design. enc and peaking_trimmed keep no slow figure.

## Loop probes on the extracted preamp
- Once the channel simulated the extracted preamp, csa_loop stopped on a nodeset syntax error at tt. Its preamp_probed was rebuilt from the schematic's sub-blocks, while the extraction is one flat subcircuit with renumbered devices and split fingers, so the probed copy no longer matched what signoff simulates.
- csa_loop and leakage_loop are now command benches. nahpulsechain/probes.py cuts the probes into the preamp of the netlist that signoff hands over, finding the devices by their nets and checking their finger counts against the schematic. With `--schematic` it gives 72.2 deg at tt, the CI run's figure, and 70.2 deg on the extraction (csa_loop at tt).
- A first version refused the whole netlist, because the shaper's ladder takes a parameter. Only the subcircuits that the preamp holds are flattened now.

## Leakage source current on the extracted preamp
- dc and return read the source's current as @n.xchan.xpreamp.xsource.xpsource.nsg13_lv_pmos[ids], a device that the extraction renumbers.
- `make nodesets` now writes the extracted device's name to benches/probes.spiceinit, and benches/source_check.spiceinit compares its vds and vgs with in and xsource_ogate after the op or sweep.
- The check's first form indexed the op's vectors as v(in)[0], which ngspice answers with nothing for a one-point vector, so it passed a wrong device (x240, the mirror input) without a word (scratch copy of the power deck at tt). It now reads the op's vectors whole and indexes only a sweep's. The PSP model gives a PMOS's vds and vgs with an NMOS's signs, which the check allows for.

## Loop decks at the slow corner with the extracted preamp
- csa_loop at slow stopped on `op`. The settle sweep's first point at -20 nA failed in dynamic gmin, true gmin and source stepping. A scratch copy with the plain extracted channel in place of the probed one failed the same way, so the probes were not the cause. The power bench, whose ph_rst is high at time zero, converged there.
- With ph_rst held high, the copies with the plain and the probed channel both converged (csa_out 0.3999 V, 1.14 and 1.20 mV under vbl). The csa_loop and leakage_loop decks now hold the hold in reset, as between events, which does not touch either loop.

## Return at 150 nA on the extracted preamp (open)
- The return bench at tt on the extracted preamp gave 209.8 us at 0 nA and 210.0 us at 1 nA, with source steps of 0.53 and 6.2 pA. At 150 nA csa_out still sat 7.3 mV under its baseline at the end of the 720 us run, with a source step of 48.0 pA, so the post gave no figure. The schematic gave 216 us and 10.0 pA at tt in the CI run of a2106f9.
- We have not looked for the cause. The leakage loop follows the event at 150 nA, as it does at fast on the schematic (Loop speed over the corners).

## Operating point of the preamp alone
- A plain `op` of the csa_alone bench at tt and 1 nA failed in every stepping, and so did the first point of a leakage sweep from -20 nA with ideal current sources sinking the bias pins. A scratch `op` at -20 nA needed source stepping with those sources and converged by dynamic gmin stepping with copies of the bias block's output devices on the pins.
- The bench now sinks the pin currents through those copies, sweeps the leakage from -20 nA to 1 nA at reltol 1e-3 and starts `op` from nodesets on every net at the sweep's last point. `signoff run signoff/preamp.toml` then passed, with 71.7, 73.8 and 70.1 deg at tt, slow and fast.

## Settle sweep's first point at the slow corner on the extracted preamp
- In the first CI run on the extracted preamp, with the resistors folded, the settle sweep's first point at 20 nA of reverse leakage lost Newton at the slow corner in csa_loop, leakage_loop, inl and baseline. A scratch `op` of the csa_loop deck at that point failed with and without the nodesets, with gmin at 1e-12 and at 5 nA of reverse leakage, and converged at 100 nA.
- The settle script now approaches the fine sweep's start from 100 nA of reverse leakage in 1 nA steps, takes that sweep's last point as nodesets and resets. csa_loop at slow then gave 72.2 deg. The baseline deck at slow still lost the fine sweep's first point in its second settle, at 150 nA, after its first settle and transient had passed (baseline at slow, scratch run). We have not found why the same start fails the second time.

## Edge-gated leakage integrator, design check (open)
We built the edge-gated integrator of the plan's integrator section in a scratch copy of the preamp and ran it in the schematic channel with plain ngspice decks at the corner headers that signoff writes (tt, slow, fast). These are the figures and faults of that check. Its cells stay on the side branch edge-gate and are not in the design, so every pending row keeps the figures of the CI run of b215a4a.

The candidate has a CR of 1 us on csa_out (0.5 pF, 2 Mohm) into two comparators with 4:3 input pairs that trip about 10 mV either side, a timer of 3.7 pF discharged by 2.5 nA that holds the gate closed for about 0.5 ms, a 0.2 nA tail steered by a PMOS pair, lifted NMOS diodes with cascoded copies into 145 pF (18 MIM units), a degenerated NMOS voltage-to-current stage with a 330 nA keep-alive into an eight-unit drive diode, and the clamps' recovery copies.

| check (scratch runs, schematic) | tt | slow | fast |
|---|---|---|---|
| plain `op`, 0 to 200 nA in ten steps, nodeset on vint only | 10 of 10 | 10 of 10 | 9 of 10 (100 nA failed) |
| rest offset at 0, 1 and 150 nA | -1.6, -1.5, +0.4 mV | -1.0, -1.0, +0.3 mV | -6.8, -5.9, -0.7 mV |
| offset change from 0 to 150 nA | 2.0 mV | 1.3 mV | 6.1 mV |
| loop crossover at 0, 1 and 150 nA | 130, 225, 397 Hz | 190, 293, 477 Hz | 42, 128, 378 Hz |
| loop margin at 0, 1 and 150 nA | 85, 84, 81 deg | 81, 79, 76 deg | 90, 88, 84 deg |
| integrator pair current per side | not read | 0.135 nA | 0.14 nA |
| power from `op` at 1 nA | 93.5 uW | | |
| source move after 400,000 e- at 150 nA | 42 pA (return 215 us) | not run | not run |

The loop figures come from an AC run with the probe between vint and the stage's gate, all with the larger standing sink named below. Noise at csa_out, enc, start-up, the stray test, the return edge and mismatch were not run.

What the check showed:
- The kit's MIM device carries a 55 mohm resistor in series with its top plate. With eighteen top plates on vint, a reduced loop that converged with one unit failed `op` at slow at four of six leakages. Every MIM whose other plate is a supply now has its top plate on the supply, which cured most of it.
- The low rail made by a PMOS diode (0.33 V at slow) took the lifted diodes' headroom at slow, and with it `op` failed at slow at most leakages. A 1 Mohm rppd carrying 200 nA holds the rail near 0.2 V at every corner, and a reduced integrator then converged at slow at all five leakages from 0 to 200 nA.
- With the gate's outputs tied off, `op` at slow failed at three of ten leakages at the fixture's reltol of 1e-4, and all thirty points of the three corners converged at ngspice's default of 1e-3. The scratch return deck at tt stopped on a time step too small at both tolerances, each time where the gate reopened.
- A recovery boost keyed to csa_out's level by comparators and a NOR gate made `op` fail at all four leakages tried at slow and at tt. With only the boost tied off `op` converged at seven of those eight points, so we dropped it and kept the clamps' analog copies for recovery from either rail.
- Long NMOS devices conduct about 15 nA per square at zero gate drive at ff and 70 C (W 1 um, L 25 um: 0.62 nA), so the integrator's diodes stay lifted. With a 1 um long follower the diodes kept 73 mV of drain voltage at ff and copied 5 to 13% high. A 3 um follower and cascodes of L 4 um brought the copies within 4%.
- The stage's input device (W 2 um, L 8 um) drew 55 pA of gate current from vint at ff and 150 nA, which moved the rest offset by 22 mV from 0 to 150 nA. A device of 1 um2 cut that to a few pA.
- The keep-alive did not keep the crossover at 0 nA. With the drive diode at 0.8 nA (43 Mohm) the keep-alive's and the stage's output resistance took most of the signal, and the crossover at 0 nA was 14 Hz at tt and 13 Hz at fast. Self-cascodes on both did not change it. A standing sink four times larger (about 0.4 nA at tt) put it at 130 and 42 Hz. Its cost in enc has not been measured.
- The timer's first sink, a W 0.5 um, L 25 um copy of the 1 uA reference, drew 45 nA and closed the gate for only 60 us. A 2.5 nA copy of the 10 nA line holds it for 665 us at tt.
- With the gate closed the integrator still moves vint. At 150 nA and tt vint rose 110 uV while the gate was closed (about 26 pA into 145 pF while csa_out was high, 9 pA after it had returned), and the source kept 42 pA of the event against the row's 12 pA. The drift is the same with the high clamp's copy taken out. We suspect the low clamp's boost copy, which feeds the steered pair's common node ungated, so that its off current passes to vint while csa_out is away from balance, but we have not measured it. Moving the boost ahead of the steering pair made `op` fail again at fast and at tt 150 nA, so it is not in the candidate.
- In one variant with bleed currents on the integrator's diodes the transient stopped on a time step too small at `in` where the gate reopened.

On the side branch the benches were then moved to a plain `op` (the settle sweeps and generated nodesets gone, dc and return probed by net, leakage_loop at 0 nA, a csa_noise bench) and the preamp was drawn with the new devices, DRC clean and LVS matched at 2122 by 210 um (`signoff run signoff/preamp.toml --only drc,lvs` on the branch). With the fixture at ngspice's default reltol and one nodeset on vint, single benches on the branch gave:

| bench on the branch | tt | slow | fast |
|---|---|---|---|
| dc, extracted preamp: rest offset, its change from 0 to 150 nA, move with 2 pA into vint | 1.55, 1.97, 0.47 mV | 1.03, 1.34, 0.50 mV | 6.19, 5.81, 0.37 mV |
| dc, extracted preamp: source floor, source at 200 nA | 0.49 pA, 200.4 nA | 0.03 pA, 200.3 nA | 46 pA, 200.6 nA |
| leakage_loop: margin at 0, 1 and 150 nA | 85.5, 83.5, 81.1 deg (schematic) | 79.8, 77.1, 72.4 deg (extracted) | 90.1, 87.1, 82.1 deg (extracted) |
| leakage_loop: crossover at 0, 1 and 150 nA | 130, 225, 397 Hz (schematic) | 189, 291, 471 Hz (extracted) | 39, 125, 375 Hz (extracted) |
| csa_noise, schematic: csa_out below 600 Hz and 3.5 kHz | 2.23 and 3.31 mV at 1 nA, 3.46 and 7.30 mV at 150 nA | not run | not run |

The tt figures of leakage_loop and csa_noise and the dc run at slow with the fixture's reltol of 1e-4, where `op` failed, come from the same branch before the fixture changed. The return bench at tt on the schematic stopped on a time step too small at `ibias` at 0.68 and 1.37 ms, where the gate reopens after each edge, and gave no figure. startup, noise, chain and the mismatch samples were not run on the branch.

The next steps are the integrator's behaviour while gated, the time step where the gate reopens, the robustness of `op` at fast and under mismatch, and the enc cost of the larger standing sink. Then the branch's cells, benches and layout can run the channel's rows at every corner.
