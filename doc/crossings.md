# Crossings

We ran each block's shortest benches once at the four crossings that the three sign-off corners leave out. The cells are those of commit 05d2439 on branch cross. records/crossings.toml holds the crossings as its own corners and copies the eight benches, and `make crossings` runs them all. CI never runs it. We first ran each bench by the target's own command, `signoff sim records/crossings.toml BENCH -j 2`, one bench after the other, and then `make crossings` whole, which gave the same figures and exits non-zero for the six runs that fail.

| crossing | MOS | vdd | temp | rppd, cap_cmim | hbt |
|---|---|---|---|---|---|
| slow_high_supply (1) | ss | 1.32 V | 0 C | wcs | wcs |
| fast_low_supply (2) | ff | 1.08 V | 70 C | bcs | bcs |
| fast_slow_passives (3) | ff | 1.32 V | 70 C | wcs | bcs |
| slow_fast_passives (4) | ss | 1.08 V | 0 C | bcs | wcs |

- The channel benches run at the detector leakage of their deck. power runs at 1 nA, csa_loop and shaper_loop at 0 nA, and dc sweeps from 20 nA of reverse leakage to 200 nA and takes the worst of 0, 1 and 150 nA.
- peakhold_loop and the three block decks have no detector. They drive csa_out or sh_out from a source through 1 or 2 kohm.
- Every run was read for its operating point. No run came from the transient fallback, and every failed run below is an ngspice error on `op`, which voids it.
- For the block decks, which have no limit, we also ran them at tt, slow and fast (`signoff sim records/records.toml shaper_pulse peakhold_droop comparator_dc -j 2`) to compare.

## Results

| block | bench | crossing | figure | verdict | run |
|---|---|---|---|---|---|
| bias and channel | power | slow_high_supply | no figure, `op` fails at the settle sweep's first point (20 nA reverse) | not measured | `signoff sim records/crossings.toml power -j 2` |
| bias and channel | power | fast_low_supply | 77.7 uW | no limit here (row at tt) | `signoff sim records/crossings.toml power -j 2` |
| bias and channel | power | fast_slow_passives | 101.1 uW | no limit here (row at tt), over the 100 uW of tt | `signoff sim records/crossings.toml power -j 2` |
| bias and channel | power | slow_fast_passives | no figure, settle sweep loses Newton between 0.04 and 0.02 nA reverse | not measured | `signoff sim records/crossings.toml power -j 2` |
| preamp | csa_loop | slow_high_supply | 75.4 deg at 6.80 MHz | met (min 55) | `signoff sim records/crossings.toml csa_loop -j 2` |
| preamp | csa_loop | fast_low_supply | 71.1 deg at 4.75 MHz | met (min 55) | `signoff sim records/crossings.toml csa_loop -j 2` |
| preamp | csa_loop | fast_slow_passives | 72.9 deg at 5.06 MHz | met (min 55) | `signoff sim records/crossings.toml csa_loop -j 2` |
| preamp | csa_loop | slow_fast_passives | 72.5 deg at 6.25 MHz | met (min 55) | `signoff sim records/crossings.toml csa_loop -j 2` |
| preamp | dc | slow_high_supply | no figure, sweep loses Newton between 0.3 and 0.2 nA reverse | not measured | `signoff sim records/crossings.toml dc -j 2` |
| preamp | dc | fast_low_supply | rest offset 4.35 mV, floor 17.9 pA, 200.1 nA at 200 nA | met (max 10 mV) | `signoff sim records/crossings.toml dc -j 2` |
| preamp | dc | fast_slow_passives | rest offset 5.35 mV, floor 17.9 pA, 200.3 nA at 200 nA | met (max 10 mV) | `signoff sim records/crossings.toml dc -j 2` |
| preamp | dc | slow_fast_passives | no figure, sweep loses Newton between 0.2 and 0.1 nA reverse | not measured | `signoff sim records/crossings.toml dc -j 2` |
| shaper | shaper_loop | slow_high_supply | 54.4 deg at 2.65 MHz | met (min 45) | `signoff sim records/crossings.toml shaper_loop -j 2` |
| shaper | shaper_loop | fast_low_supply | 53.1 deg at 2.69 MHz | met (min 45) | `signoff sim records/crossings.toml shaper_loop -j 2` |
| shaper | shaper_loop | fast_slow_passives | 55.6 deg at 2.33 MHz | met (min 45) | `signoff sim records/crossings.toml shaper_loop -j 2` |
| shaper | shaper_loop | slow_fast_passives | 52.0 deg at 3.03 MHz | met (min 45) | `signoff sim records/crossings.toml shaper_loop -j 2` |
| shaper | shaper_pulse | slow_high_supply | peaking 1.053 us at code 6, 0.828 to 1.391 us over codes 0 to 15, 0.769 uV/e | works, no limit | `signoff sim records/crossings.toml shaper_pulse -j 2` |
| shaper | shaper_pulse | fast_low_supply | peaking 0.735 us at code 6, 0.581 to 0.969 us over codes 0 to 15, 0.764 uV/e | works, no limit | `signoff sim records/crossings.toml shaper_pulse -j 2` |
| shaper | shaper_pulse | fast_slow_passives | peaking 1.072 us at code 6, 0.841 to 1.413 us over codes 0 to 15, 0.769 uV/e | works, no limit | `signoff sim records/crossings.toml shaper_pulse -j 2` |
| shaper | shaper_pulse | slow_fast_passives | peaking 0.724 us at code 6, 0.570 to 0.953 us over codes 0 to 15, 0.763 uV/e | works, no limit | `signoff sim records/crossings.toml shaper_pulse -j 2` |
| peakhold | peakhold_loop | slow_high_supply | 70.0 deg (10%) and 76.7 deg (100%) | met (min 45) | `signoff sim records/crossings.toml peakhold_loop -j 2` |
| peakhold | peakhold_loop | fast_low_supply | 70.1 deg (10%) and 74.9 deg (100%) | met (min 45) | `signoff sim records/crossings.toml peakhold_loop -j 2` |
| peakhold | peakhold_loop | fast_slow_passives | 72.0 deg (10%) and 76.5 deg (100%) | met (min 45) | `signoff sim records/crossings.toml peakhold_loop -j 2` |
| peakhold | peakhold_loop | slow_fast_passives | 68.4 deg (10%) and 58.6 deg (100%) | met (min 45) | `signoff sim records/crossings.toml peakhold_loop -j 2` |
| peakhold | peakhold_droop | slow_high_supply | no figure, `op` of the first trip scan fails | not measured | `signoff sim records/crossings.toml peakhold_droop -j 2` |
| peakhold | peakhold_droop | fast_low_supply | 0.27 mV over 20 us | met (max 2 mV at 70 C) | `signoff sim records/crossings.toml peakhold_droop -j 2` |
| peakhold | peakhold_droop | fast_slow_passives | 0.21 mV over 20 us | met (max 2 mV at 70 C) | `signoff sim records/crossings.toml peakhold_droop -j 2` |
| peakhold | peakhold_droop | slow_fast_passives | 0.004 mV over 20 us | no limit at 0 C | `signoff sim records/crossings.toml peakhold_droop -j 2` |
| comparator | comparator_dc | slow_high_supply | no figure, `op` fails | not measured | `signoff sim records/crossings.toml comparator_dc -j 2` |
| comparator | comparator_dc | fast_low_supply | hysteresis 0.11 mV, offset 3.39 mV, delay 41.6 ns | works, hysteresis below the design's 0.6 mV | `signoff sim records/crossings.toml comparator_dc -j 2` |
| comparator | comparator_dc | fast_slow_passives | hysteresis -0.30 mV, offset 5.29 mV, delay 42.8 ns, hit chatters | miss of the design, no limit | `signoff sim records/crossings.toml comparator_dc -j 2` |
| comparator | comparator_dc | slow_fast_passives | hysteresis 0.69 mV, offset -0.01 mV, delay 39.6 ns | works | `signoff sim records/crossings.toml comparator_dc -j 2` |

For comparison, the block decks at the sign-off corners gave a peaking at code 6 of 0.886 us at tt, 1.058 us at slow and 0.733 us at fast. Droop was 0.018 mV at tt and 0.29 mV at fast. The comparator's hysteresis was 0.53 mV at tt and -0.36 mV at fast. peakhold_droop and comparator_dc fail on `op` at slow too.

## Misses

- Comparator at ff, 1.32 V and 70 C (fast_slow_passives, and the fast corner as well). The deck reads -0.30 mV of hysteresis. A copy of the deck that writes the waveforms shows sh_out flat at 0.15015 V, hit falling once as vth rises through 0.15528 V, and hit crossing half the supply three times within 0.3 us as vth falls through 0.15558 to 0.15535 V. The comparator has no working hysteresis there and chatters. A copy with ph_rst high throughout, so that the hold never tracks, still reads -0.28 mV and chatters, so the cause points to the comparator and not to the hold switching with hit. The hysteresis current is not what fails. With hit high at `op` it is 21.4 nA here against 18.6 nA at tt. At fast_low_supply it keeps 0.11 mV with one clean edge each way. No specification row holds the hysteresis, so this is the design's 0.6 mV missed, not a limit.
- No operating point, so no figure, in six runs. At slow_high_supply scratch copies show the cause in the deck's DC and the blocks working. At slow_fast_passives no copy has yet carried the dc bench through.
  - comparator_dc and peakhold_droop at slow_high_supply (and at slow). vth starts below sh_out, so hit is high at DC and the hold tracks. Newton, gmin and source stepping all fail, and the last iterate leaves the hold capacitor's node and the peak-hold OTA's input side unsettled. With rshunt=1e12 (1 pS on every node) or with ph_rst held high for the first 0.5 us, both copies converge. comparator_dc then gives 0.55 and 0.67 mV of hysteresis, 2.13 and 2.14 mV of offset, and 41.2 and 43.1 ns of delay. peakhold_droop with rshunt=1e12 gives 0.010 mV of droop. rshunt=1e15 did not converge.
  - dc at slow_high_supply. The bench's 0.1 nA steps lose Newton between 0.3 and 0.2 nA of reverse leakage, where the source turns on. A copy in steps of 0.02 nA runs through to 200 nA, with a rest offset of 2.79 mV, a floor of 0.014 pA and 200.0 nA at 200 nA.
  - dc and power at slow_fast_passives. The sweep loses Newton between 0.04 and 0.02 nA of reverse leakage in 0.02 nA steps (between 0.2 and 0.1 nA in the dc bench's own 0.1 nA steps), both in a copy of the dc bench and in the power bench's settle sweep. A copy in 0.01 nA steps passes 0 nA, with csa_out 2.56 mV under vbl there, and then loses Newton between 0.04 and 0.05 nA. The point of failure moves with the step, so we take it for Newton's trouble where the source turns on rather than a fold in the loop's DC curve, but no copy has shown it. In the power run, `op` from the sweep's last point and the transient both converged afterwards and printed 82.9 uW, but the aborted sweep voids that run.
  - power at slow_high_supply. The settle sweep's first point fails with ph_rst high at time zero. Copies without the peak hold's nodesets, or without any of the settle nodesets, fail there too. A copy with ph_rst held low converges from the sweep to `op` and gives 109.7 uW. That copy never clears the hold, so its figure is not the bench's.
- Power is above 100 uW at both 1.32 V crossings (101.1 uW at fast_slow_passives, 109.7 uW in the scratch copy at slow_high_supply). The specification sets power at tt, so this is no miss, but the lead may want it in the datasheet.
- The scratch figures above come from edited copies in /tmp/cross/ and stand only as evidence of the cause. They are not bench figures.
