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

## Operating point
- Newton, gmin stepping and source stepping all fail at 0, 1 and 150 nA, and ngspice's fallback transient of 10 us leaves csa_out railed.
- Every channel deck sets `optran 0 0 0 10u 20m 0`, so the operating point is the end of a 20 ms transient. The setting takes effect only at the next `reset`. The transient runs the sources on their own time axis, so every stimulus starts after 20 ms.
- Our log check treats a stepping failure as a failure unless a finished transient operating point follows it.

## Loop probes under signoff
- The first loop decks redefined an amplifier subcircuit under its own name with a probe inside. signoff includes the cells ahead of the deck, so the redefinition was ignored.
- The loop decks now use benches/probed_channel.sp, a copy of the channel built from the cells' own blocks with probes added, and tests/test_probed_channel.py keeps its wiring equal to the cells'.

## Return-time spread (open)
- The return bench gives 210, 185 and 201 us at 0, 1 and 150 nA, a spread of 12.6% against the project's 10%.
- The integrator's offset differs with leakage (csa_out 23 mV below vbl at 1 nA, 0.3 mV at 150 nA, and at 0 nA the integrator rests on its bottom rail), so the transconductor carries a different DC current at each leakage and returns at a different rate.
- Attempt 1 shrank the integrator pair from 8 to 1 um² of gate to cut its tunnel current. The offsets stayed within 2 mV of before (leakage_loop bench), so we went back to the larger pair.

## Start-up from the top rail (open)
- With the integrator starting at vdd and no leakage, the voltage-to-current stage's PMOS input pair is out of its range and the source stays off, so csa_out settles in 0.3 ms. The integrator then winds down at a few pA and turns the source on seconds later. The startup bench runs 70 ms and does not reach that moment.

## Power
- The preamp takes about 54 uW against its 48 uW budget, and the channel 98.5 uW at tt against 100 uW (power bench). The clamp, the keep-alive current and the level-shift followers take the difference.
