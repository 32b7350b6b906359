# nahpulsechain

nahpulsechain is a hard macro for one pulse-height channel of a CZT gamma-spectrometer chip on IHP SG13G2, built with sg13_lv MOS at 1.2 V. A charge amplifier integrates the electrons from the detector anode. A 1 nA differential transconductor discharges its feedback capacitor, so there is no reset resistor, and a separate slow loop sources the detector leakage of up to 150 nA. A trimmed CR-RC shaper peaking at 1.0 us feeds a peak hold and a continuous-time hit comparator.

```
          cal --||-- Cinj 110 fF
                  |        +------ Cf 160 fF ------+
 detector -- in --+--------| charge amplifier      |---- csa_out
 2 pF, 0-150 nA   |        +-----------------------+        |
                  +<-- DC transconductor, 1 nA tail  <------+ vbl
                  +<-- leakage loop, up to 150 nA    <------+
                  +<-- clamp above the swing         <------+

 csa_out -- CR, OTA gain 2.5, RC (trim[3:0]) -- sh_out --+-- peak hold -- ph_out
                                                         |     ^ ph_rst, hit
                                                         +-- comparator -- hit
                                                               ^ vth
 ibias, vref -- bias -- every block
```

## Blocks

| block | file | what it holds |
|---|---|---|
| preamp | cells/preamp.sp | PMOS-input folded cascode with a Miller-compensated common-source output, Cf, Cinj, the DC transconductor (output mirrored 4:1), the leakage loop (pA integrator, amplifier-driven 1:1 PMOS mirror with a filtered gate into a subthreshold PMOS, standing sink at the input), the high and low clamps |
| shaper | cells/shaper.sp | passive CR (4 pF), two-stage Miller OTA at a flat gain of about 2.5, passive RC, both resistors trimmed by one 4-bit code |
| peakhold | cells/peakhold.sp | OTA driving a PMOS onto a 2.4 pF hold capacitor, reset switch to vrst, and a latch set by hit and cleared by ph_rst that keeps the hold in reset between events |
| comparator | cells/comparator.sp | continuous-time PMOS-input comparator with about 0.6 mV of hysteresis |
| bias | cells/bias.sp | mirrors from the 1 uA ibias, the 10 nA stack, vbl and vrst |
| channel | cells/channel.sp | top level with estimated wire loads |

## Ports

| port | direction | level |
|---|---|---|
| vdd, vss | supply | 1.2 V |
| in | analog in | detector anode, about 0.8 V DC |
| cal | analog in | idles at 0.8 V, a falling step injects charge through Cinj |
| ibias | current in | 1.0 uA |
| vref | analog in | 0.15 V |
| vth | analog in | hit threshold |
| trim3 to trim0 | digital in | shaper code, 6 nominal |
| ph_rst | digital in | active high, clears the hold after readout |
| hit | digital out | high while sh_out is above vth |
| ph_out | analog out | hold node, read by a high-impedance buffer |

## Results

Every figure below comes from the schematic, in the `signoff run signoff/channel.toml` made on this machine on 2026-12-22 at commit 4ad7aea. Rows that the run could not measure are on signoff/pending with their reasons. Run times are single runs of each deck at tt on one thread while designing.

| row | limit | tt | slow | fast | status | deck run time at tt |
|---|---|---|---|---|---|---|
| enc | at most 350 e- rms | not measured | not measured | not measured | pending | |
| ph_inl | at most 1% | 0.61% | not measured | 1.29% | pending | 49 s |
| baseline_shift | at most 50 mV | 2.6 mV, run voided | 532 mV | 359 mV | pending | 50 s |
| peaking_trimmed | 0.90 to 1.10 us | not measured | not measured | not measured | pending | |
| droop (fast only) | at most 2 mV | | | 0.47 mV | met | 16 s |
| csa_phase_margin | at least 55 deg | 80.8 deg | 82.2 deg | misread | pending | 14 s |
| power (tt only) | at most 100 uW | 98.5 uW | | | met | 21 s |
| chain_typical (tt only) | 6 events | 6 | | | met | 50 s |
| chain_corners | 6 events | 6 | not measured | 6 | pending | 50 s |
| chain_mismatch (10 samples at tt) | 6 events | 3 of 10 samples measured | | | pending | |
| shaper_phase_margin | at least 45 deg | 53.5 deg | 55.1 deg | 52.5 deg | met | 13 s |
| peakhold_phase_margin | at least 45 deg | 69.9 deg | 63.1 deg | 68.7 deg | met | |
| leakage_loop_phase_margin | at least 45 deg | 88.9 deg | 99.1 deg, run voided | 76.4 deg | pending | 39 s |
| startup | at most 50 ms | not measured | not measured | not measured | pending | 41 s |
| return_time (project) | at most 500 us | 207 us | not measured | not measured | pending | 45 s |
| return_spread (project) | at most 10% | 8.8% | not measured | not measured | pending | 45 s |
| model_enc, fwhm | | | | | model not built | |

The trim width target, 1.993 us of hit width at 1.0 us peaking, comes from `make trim-target` at tt and is stored with its run in nahpulsechain/trim_target.toml. That run predates the clamp and voltage-to-current changes in the preamp, and the target has to be made again once the event deck reaches its operating point reliably.

Most of what is not measured stops in the same place. The leakage loop integrates a few pA on 38 pF, Newton's method does not converge on it, and the 20 ms transient that stands in for the operating point stops now and then on a time step too small. doc/failures.md keeps this and the other design failures.

## Sign-off

The project needs the `signoff` command. `signoff run signoff/channel.toml` runs every bench at the tt, slow and fast corners and holds each figure to the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing row is on signoff/pending, which CI prints.

On a fresh machine with ngspice, the IHP kit under PDK_ROOT and signoff installed:

| command | what it does |
|---|---|
| `make chain` | runs the channel at tt and prints its six events |
| `make test` | runs the pytest tests and `signoff run signoff/channel.toml` whole |
| `make BENCH-CORNER` | one bench at one corner, for example `make droop-fast` |
| `make trim` | the production trim at the three process corners |
| `make trim-target` | the width target from the tt transistor pulse, written to nahpulsechain/trim_target.toml |

.ci/run installs make, numpy, scipy and pytest and then runs `make test`.

## Operating point

Every deck takes its operating point from a 20 ms transient (`optran`), and every stimulus starts after those 20 ms, because the transient runs the sources on their own time axis. Decks that need several events run them in one transient and change codes and charges at the pins' sources, because a reset rebuilds the circuit and repeats the 20 ms.
