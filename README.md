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
| preamp | cells/preamp.sp | PMOS-input folded cascode with a Miller-compensated common-source output, Cf, Cinj, the DC transconductor (output mirrored 4:1), the leakage loop (integrator, voltage-to-current stage, filtered 8:1 mirror into a subthreshold PMOS), the clamp and start-up paths |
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

RESULTS_TABLE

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

The leakage loop integrates a few pA on 38 pF, and Newton's method does not converge on it at any leakage. Every deck therefore takes its operating point from a 20 ms transient (`optran`), and every stimulus starts after those 20 ms. doc/failures.md keeps this and the other design failures.
