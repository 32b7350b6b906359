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
- Newton, gmin stepping and source stepping all fail at 0, 1 and 150 nA, and ngspice's fallback transient of 10 us leaves csa_out railed.
- Every channel deck sets `optran 0 0 0 10u 20m 0`, so the operating point is the end of a 20 ms transient. The setting takes effect only at the next `reset`. The transient runs the sources on their own time axis, so every stimulus starts after 20 ms.
- Our log check treats a stepping failure as a failure unless a finished transient operating point follows it.
- The transient operating point still fails now and then with a time step too small at the ibias node, at the same circuit and corner, depending on the analysis that came before and on resets. Decks therefore run their events in one transient after one operating point and set codes and charges at the pins' sources instead of rebuilding the circuit. Replacing the eight-device 10 nA stack by one long device (W 0.3 um, L 60 um) removed the stop in one gain deck but doubled the nA currents. At L 120 um the currents matched the stack (return 198 us at tt), yet the trim and startup benches still stopped at tt under signoff sim, so we kept the stack.
- The supply ramp of the start-up bench can still stop on the same error at some corners. This stays open.
- On one failing trim deck at tt, removing the low timer, the clamp or the fast boost switch each let the transient operating point finish, and so did trtol=1 or a 1 us optran step. Across the benches none of these was a cure. Without the low timer the trim search still stopped in its trip scan, and with trtol=1 the gain deck ran (0.767 uV/e) while the trim and startup benches still stopped and the inl figure moved from 0.61% to 2.69%, which we have not explained. We kept the tested state.

## Loop probes under signoff
- The first loop decks redefined an amplifier subcircuit under its own name with a probe inside. signoff includes the cells ahead of the deck, so the redefinition was ignored.
- The loop decks now use benches/probed_channel.sp, a copy of the channel built from the cells' own blocks with probes added, and tests/test_probed_channel.py keeps its wiring equal to the cells'.

## Return-time spread
- The return bench gave 210, 185 and 201 us at 0, 1 and 150 nA, a spread of 12.6% against the project's 10%.
- The integrator's offset differs with leakage, so the transconductor carries a different DC current at each leakage and returns at a different rate.
- Attempt 1 shrank the integrator pair from 8 to 1 um2 of gate to cut its tunnel current. The offsets stayed within 2 mV of before (leakage_loop bench), so we went back to the larger pair.
- Attempt 2 came with the clamp and voltage-to-current changes above. The return bench at tt then gave 207, 190 and 199 us, a spread of 8.8%.

## Start-up from the top rail (open)
- The startup bench also starts the integrator at vdd with no leakage. csa_out settles in 0.3 ms at tt because the source's stage runs out of range and stays off. The integrator then winds down at a few pA, and the bench's 70 ms do not show whether the source turns on cleanly when it comes back into range.

## Power
- The preamp takes about 54 uW against its 48 uW budget, and the channel 98.5 uW at tt against 100 uW (power bench, scratch run of the deck at tt). The clamp, the keep-alive current and the level-shift followers take the difference.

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

## Keep-alive path from the ibias pin (open, leakage loop)
- After the filters, the ibias pin diode (43 e-), the ibias filter resistor (28 e-) and the bias cell's mirrors still reach in below the 2 kHz filter corner. A 1 nF test filter on the gate of the leakage source's keep-alive PMOS, on a scratch copy, removed all of them from the breakdown (309 to 303 e-). Their path is the keep-alive current through the 8:1 source mirror, and the keep-alive PMOS adds 88 e- of its own 1/f noise the same way.
- The cure belongs to the leakage source. The filtered ibias line already reaches it.

## Transient operating point after the filters (open)
- With the filters in place the 20 ms transient operating point stops with "timestep too small, trouble with node ibias" in csa_loop at slow and in power at tt. Both finished before the change.
- Returning the ibias filter capacitor to vss, or shortening its resistor to about 5 kohm, did not cure it (scratch copies of the power run). The cause is not found.
- Newton's operating point converges at tt and fast with 1 nA. At slow it converges only at 150 nA, as it did before the change. Power at tt is therefore read from the supply current of the Newton operating point (77.4 uA, 92.9 uW), not from the power bench.
