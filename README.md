# nahpulsechain

nahpulsechain is a hard macro for one pulse-height channel of a CZT gamma-spectrometer chip on IHP SG13G2, built with sg13_lv MOS at 1.2 V. A charge amplifier integrates the electrons from the detector anode. A 1 nA differential transconductor discharges its feedback capacitor, so there is no reset resistor, and a separate slow loop sources the detector leakage of up to 150 nA. A trimmed CR-RC shaper peaking at 1.0 us feeds a peak hold and a continuous-time hit comparator.

```
          cal --||-- Cinj 110 fF
                  |        +------ Cf 160 fF ------+
 detector -- in --+--------| charge amplifier      |---- csa_out
 2 pF, 0-150 nA   |        +-----------------------+        |
                  +<-- DC transconductor, 1 nA tail  <------+ vbl
                  +<-- leakage loop, up to 150 nA    <------+
                  +<-- clamps beyond the swing       <------+

 csa_out -- CR, OTA gain 2.5, RC (trim[3:0]) -- sh_out --+-- peak hold -- ph_out
                                                         |     ^ ph_rst, hit
                                                         +-- comparator -- hit
                                                               ^ vth
 ibias, vref -- bias -- every block
```

## Blocks

| block | file | what it holds |
|---|---|---|
| preamp | cells/preamp.sp, drawn by layout/preamp.py | PMOS-input folded cascode with a Miller-compensated common-source output, Cf, Cinj, the DC transconductor (output mirrored 4:1), the leakage loop (pA integrator, amplifier-driven 1:1 PMOS mirror with a filtered gate into a subthreshold PMOS, standing sink at the input), the high and low clamps |
| shaper | cells/shaper.sp | passive CR (4 pF), two-stage Miller OTA at a flat gain of about 2.5, passive RC, both resistors trimmed by one 4-bit code |
| peakhold | cells/peakhold.sp | OTA driving a PMOS onto a 2.4 pF hold capacitor, reset switch to vrst, and a latch set by hit and cleared by ph_rst that keeps the hold in reset between events |
| comparator | cells/comparator.sp | continuous-time PMOS-input comparator with about 0.5 mV of hysteresis at tt (comparator_dc block deck on the cells of 05d2439, doc/crossings.md). At ff and 70 C it has none, and hit can fire more than once on a slow crossing of vth |
| bias | cells/bias.sp | mirrors from the 1 uA ibias, the 10 nA stack, vbl and vrst |
| channel | cells/channel.sp | top level with estimated wire loads between the blocks |

## Ports

| port | direction | level |
|---|---|---|
| vdd, vss | supply | 1.2 V. The start-up figures assume the startup bench's ramp from zero in 10 us, with ibias already flowing |
| in | analog in | detector anode, about 0.8 V DC |
| cal | analog in | idles at 0.8 V, a falling step injects charge through Cinj |
| ibias | current in | 1.0 uA |
| vref | analog in | 0.15 V |
| vth | analog in | hit threshold |
| trim3 to trim0 | digital in | shaper code, 6 nominal |
| ph_rst | digital in | active high, clears the hold after readout |
| hit | digital out | high while sh_out is above vth |
| ph_out | analog out | hold node, read by a high-impedance buffer |

## Layout

The preamp core (the charge amplifier, Cf, Cinj, the DC transconductor and the leakage loop with its bias) is drawn. layout/preamp.py is one klayout.db script that places the kit's PCells one at a time and draws their wiring, and `make layout` writes build/layout/preamp.gds with it. The other blocks stay schematic with estimated wire loads.

- The PMOS devices sit in one row above a routing channel and the NMOS devices in one row below it. Each device's gate, source and drain drop straight across the device to one Metal3 track of their net, on Metal4 from the PMOS row and on Metal2 from the NMOS row. The device table and the track order are written out in the script.
- The input net's track runs between two grounded tracks. Cf, Cinj and the Miller capacitor sit at the channel's left end, beside the input device and the other devices on the input.
- The input device has 16 interdigitated fingers. The DC transconductor's pair and the integrator's pair are split into halves placed A B B A, with a dummy at each end of the row, and the leakage mirror's drive and output devices sit side by side between dummies.
- The kit's deck allows 5625 um2 a MIM device, so the filter capacitors are units of up to 73 um square in parallel, in one row above and one below the channel at its right end. Each resistor is one rppd PCell folded an odd number of times, so both of its heads face the channel, and its fold length and bends are written alike in the schematic.
- PMOS with a body other than vdd (the low rail's diode and the two level-shift followers) sit in wells of their own with their own tap.
- The block measures 1605 by 211 um, as a channel of a multi-channel readout at a 211 um pitch.

doc/preamp_layout.png shows the whole block and doc/preamp_input.png its input end (`make layout-picture`, layout/picture.py).

signoff/preamp.toml signs the drawn preamp off on its own: no DRC error in the kit's KLayout deck, an LVS match by Magic and netgen, extraction of the wiring capacitance, and one row on the preamp alone, csa_alone_phase_margin, with the detector on in and the shaper's input network on csa_out. Its planted fault, tests/faults/transconductor_pair_crossed.patch, crosses the drains of the second halves of the transconductor's pair, which LVS must catch. signoff/channel.toml gives the preamp its layout key, so every channel bench simulates that extraction (flat, with the schematic's net names joined by `_`, for example xamp_fold). `make extracted` writes the same netlist to build/extracted/preamp.spice.

## Results

Every channel figure below comes from the extracted preamp with the other blocks schematic, in the `signoff run` that .ci/run made on a clean clone of commit 3c33fe1 with nothing beside it (empty HOME, the system's paths, 8 cores, 22 minutes). signoff/preamp.toml ended SIGNOFF PASS with its layout fault caught, and signoff/channel.toml ended SIGNOFF OPEN with the Miller fault caught. Rows that it could not measure or that miss their limit are on signoff/pending with their reasons. The schematic figures of the CI run of a2106f9 are in the last column for comparison.

| row | limit | tt | slow | fast | status | schematic, tt / slow / fast |
|---|---|---|---|---|---|---|
| enc | at most 350 e- rms | 279 e- (code 6) | 264 e- (code 2) | 327 e- (code 13) | met | 258 / none / 301 e- |
| ph_inl | at most 1% | 0.77% | 0.99% | 0.86% | met | 0.53 / 0.75 / 0.57% |
| baseline_shift | at most 50 mV | 3.6 mV | no operating point at 150 nA | 3.0 mV | pending | 4.3 / 3.2 / 3.3 mV |
| peaking_trimmed | 0.90 to 1.10 us | 0.983 us | 1.012 us (1.164 us untrimmed) | 1.006 us | met | 1.004 / none / 0.991 us |
| droop (fast only) | at most 2 mV | | | 0.32 mV | met | 0.30 mV |
| csa_phase_margin | at least 55 deg | 70.0 deg | 72.2 deg | 68.0 deg | met | 72.2 / 74.4 / 70.4 deg |
| csa_alone_phase_margin (preamp alone) | at least 55 deg | 71.7 deg | 73.8 deg | 70.1 deg | met | |
| power (tt only) | at most 100 uW | 92.5 uW | | | met | 92.5 uW |
| chain_typical (tt only) | 6 events | 6 | | | met | 6 |
| chain_corners | 6 events | 6 | no operating point | 6 | pending | 6 / 6 / 6 |
| chain_mismatch (10 samples at tt) | 6 events | 6 in the 3 samples that reached their operating point | | | pending | 6 in every sample |
| shaper_phase_margin | at least 45 deg | 53.5 deg | 55.2 deg | 52.5 deg | met | 53.5 / 55.2 / 52.5 deg |
| peakhold_phase_margin | at least 45 deg | 69.9 deg | 63.1 deg | 68.7 deg | met | 69.9 / 63.1 / 68.7 deg |
| leakage_loop_phase_margin | at least 45 deg | 75.6 deg at 1 nA, no operating point at 150 nA | 77.2 / 80.0 deg | 45.7 / 81.8 deg | pending | 79.6 / 83.2 / 47.2 deg |
| startup | at most 50 ms | 70 ms, 0 nA not settled (1 nA 34.7 ms, 150 nA 16.8 ms) | fails, csa_out stays on its high clamp after power-up at 150 nA (0.995 V at 60 ms), and the 1 nA power-up stops on a time step too small at ibias (CI run of 948f8bd) | 0 nA 25.0 ms, 1 nA 14.9 ms, 150 nA 3.8 ms | pending | |
| rest_offset (project) | at most 10 mV | 3.5 mV | no figure, the sweep lost Newton (the deck printed 1.1 mV before it stopped) | 5.8 mV | pending | 4.0 / 1.6 / 6.3 mV |
| return_time, return_spread, source_step (project) | 500 us, 10%, 12 pA | no figure, csa_out not returned at 150 nA | no figure | no figure | pending | 216 / 430 / 518 us |
| model_enc, fwhm | | | | | model not built | |

The csa_alone figures come from the run of `signoff run signoff/preamp.toml` on the probes branch before the merge. The preamp's layout passes the kit's DRC and LVS and measures 1605 by 211 um (preamp.area_um2 3.38e5).

- The extracted preamp's wiring adds 67 fF to the input net, 2.9 fF of it to csa_out and 2.6 fF to cal, which is where most of the ENC rise from the schematic comes from.
- Start-up holds only for a fast supply. On a supply ramp of milliseconds the power-on preset does not lift vint, and the channel fails the startup row at tt and fast. At 0 C with 150 nA the amplifier relaxes between its high clamp and its swing during power-up, and hit fires falsely until the leakage source takes over.
- The operating point is harder to reach on the extracted preamp. At slow, a deck's second settle sweep, to 150 nA, loses its first point where the first settle of the same deck passed, and seven of the ten chain samples and nine of the twenty gain samples at tt lose the sweep. doc/failures.md keeps what we tried.

Each bench's run time at tt on the schematic, in the CI run of a2106f9, read from its run folder, was as below. On the extracted preamp the return bench at tt took over 12 minutes in a helper's run, and the bench now has 30 minutes.

| bench | time | bench | time |
|---|---|---|---|
| noise | 108 s | trim | 98 s |
| inl | 42 s | chain | 55 s |
| baseline | 34 s | return | 65 s |
| gain (one mismatch sample) | 51 s | leakage_loop | 25 s |
| dc | 12 s | power | 8 s |
| csa_loop | 3 s | shaper_loop | 4 s |
| peakhold_loop | 3 s | startup | 175 s |
| droop (fast only) | 146 s | | |

- The production trim's search at 27 C and 1.2 V now runs on the slow process too (code 2), since its decks settle with the hold in reset and approach the sweep's start from 100 nA of reverse leakage.
- On the schematic the leakage loop still followed a full-scale event at 150 nA at fast, so the return rows missed there. doc/failures.md keeps three attempts and what they showed.
- The chain's report under mismatch gives, for each sample, the idle trip point (vth_trip), the hold's reset level against the sh_out baseline (hold_reset_offset_mv) and the rest offset (op_csa_offset_mv). Over the ten samples at tt the rest offset ran from -15.2 to 4.3 mV, the trip point from 0.1432 to 0.1563 V, and the reset level sat 15.6 to 20.9 mV under the baseline (chain bench with its samples on the schematic, at 05d2439). A failing sample's values are in build/signoff/channel/spec/values.csv and its run folder.
- The dc bench also shows the leakage source's floor with the loop driving it off (17.9 pA at fast against the plan's 25 pA, on the schematic) and holds 200 nA at every corner. The width target for the trim, 1.978 us of hit width at 1.0 us peaking, comes from `make trim-target` at tt and is stored with its run in nahpulsechain/trim_target.toml.
- doc/crossings.md gives each block's shortest bench at the four crossings of the ranges that the corners leave out.

## Noise

`make noise-breakdown` runs `.noise` at sh_out at tt, 1 nA and code 6 and writes the share of each block to doc/noise_breakdown.md. The table below is from the schematic. The breakdown groups devices by their path in the schematic, which the extracted preamp's renumbered devices no longer carry, and on the extraction it stops with an error rather than give a wrong table. Its run at commit 53ce9f6 gives 267 e- at code 6, which since the trim span moved sets the shaper 10% below nominal, and the noise bench gives 258 e- at the trimmed code 7 (CI run of a2106f9). The per-device densities of the noise plot add up to onoise_total, so the tool integrates them itself.

| block | ENC share at tt, code 6 (e- rms) | plan's budget (e- rms) |
|---|---|---|
| input device | 127 | 144 (series white and 1/f) |
| input-branch and fold sources with their bias | 79 | 85 |
| leakage loop (source and control stage) | 145 | 114 (source and control stage) |
| DC transconductor | 89 | 60 |
| shaper | 104 | 103 (network and OTA) |
| detector leakage, 1 nA | 96 | 107 |
| total | 267 | 260 |

The leakage source's PMOS alone gives 138 e-, more than the shot noise of the current it carries at rest, and the transconductor's output devices more than the plan allowed. The total still meets the specification's 350 e- at tt.

## Sign-off

The project needs the `signoff` command. `signoff run signoff/channel.toml` runs every bench at the tt, slow and fast corners and holds each figure to the specification, and `signoff run signoff/preamp.toml` signs off the drawn preamp. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing row is on signoff/pending, which CI prints.

### Set-up

On a fresh machine with ngspice, the IHP kit under PDK_ROOT, signoff, make and python3-venv installed, two commands set up and check the project. Both make build/venv first, a virtual environment with numpy, scipy, pytest and klayout from requirements.txt. Every bench command and deck post in signoff/channel.toml and records/records.toml runs build/venv/bin/python, so the system's Python is used only to make the environment.

| command | what it does |
|---|---|
| `make chain` | makes build/venv, runs the channel at tt and prints its six events |
| `make test` | makes build/venv, runs the pytest tests, draws the preamp and then runs `signoff run` whole on signoff/preamp.toml and signoff/channel.toml |

.ci/run installs make, python3 and python3-venv with apt and calls `make test`. It needs neither HOME nor a Python on the path other than the system's.

### Other targets

| command | what it does |
|---|---|
| `make BENCH-CORNER` | one bench at one corner, for example `make droop-fast` |
| `make block-NAME` | one block deck of benches/blocks at tt, for example `make block-shaper_pulse` |
| `make trim` | the production trim at the three process corners |
| `make trim-target` | the width target from the tt transistor pulse, written to nahpulsechain/trim_target.toml |
| `make noise-breakdown` | ENC by block at tt, 1 nA and code 6, written to doc/noise_breakdown.md; the schematic only |
| `make nodesets` | the channel's nodesets, the settle script and the leakage source's name in the extracted preamp (benches/probes.spiceinit), from the cells and a tt operating point, written to benches/ |

## Benches

The sign-off decks sit in benches/. Each channel deck instantiates the channel, includes benches/fixture.sp for the pins' sources, the detector and the simulator settings, and benches/operating_point.sp for the operating point, and keeps only its own stimuli and analyses. The start-up bench takes the fixture alone, because it starts from a supply ramp. inl, gain, droop and chain share the idle trip scan of benches/threshold.sp, and the tester runs the same scan. The shaper's loop deck uses benches/probed_channel.sp, a copy of the channel with a probe in the shaper's amplifier. Block decks that no row needs live in benches/blocks/ and run from records/records.toml.

### Probes in the drawn preamp

The preamp is simulated from its extracted layout, a flat subcircuit whose devices Magic renumbers, so no deck can name a device inside it. The preamp's loop benches, csa_loop and leakage_loop, and the preamp-alone bench csa_alone of signoff/preamp.toml are therefore commands. nahpulsechain/probes.py reads the preamp from the netlist that signoff hands over, extracted or schematic, and places each probe by the nets of the devices it cuts.

| probe | between | devices found by |
|---|---|---|
| Vamp_probe, Iamp_inject | csa_out and amp_out | PMOS with gate xamp_stage and channel from vdd to csa_out, NMOS with gate nfold and channel from vss to csa_out, and the rppd segment on csa_out whose chain ends at xamp_zero |
| Vint_probe | vint and source_vint | NMOS with gate vint and channel from xsource_ogate to xsource_vtail |

The finger counts must equal the schematic's, or the bench stops with an error. The deck of each bench stays in benches/ with its analyses, and the command adds the cells and the channel with the probed preamp. On the schematic (`--schematic`) the same rewrite gives the CI run's 72.2 deg at tt.

The dc and return decks read the leakage source's drain current. `make nodesets` writes the source's device name in the extraction to benches/probes.spiceinit, and benches/source_check.spiceinit stops the run with an error when that device's drain and gate voltages are not those of in and xsource_ogate, as after a new layout without `make nodesets`.

## Operating point

Every deck except the start-up bench starts from `op` at the corner's supply and temperature, with the detector's leakage already flowing, and its stimuli start a few microseconds after time zero. A plain `op` of the channel misses the leakage loop's solution at the slow corner and in some mismatch samples, so benches/operating_point.sp reaches it in three steps:

- benches/settle.spiceinit sweeps the detector's leakage from 20 nA of reverse leakage, where the loop is saturated and Newton converges alone, up to the deck's leakage in steps of 0.02 nA at reltol 1e-3.
- It copies the sweep's last point into a `.nodeset` on every net of the channel (benches/nodesets.sp, parameters settle_*), and puts the deck's reltol of 1e-4 back.
- It resets the circuit and runs `op` from those nodesets. operating_point.sp then prints csa_out, its offset from vbl, in and sh_out.

The two files are generated by `make nodesets` (nahpulsechain/nodesets.py) from the cells, and a test fails when they no longer list the channel's nets. The drawn preamp's nets carry the extraction's flat names (xchan.xpreamp.xamp_fold). The inner plates of its MIM units get no nodeset, because the extraction numbers the units anew with any change of the layout. The tester's decks, whose ph_rst idles low, set the control variable settle_hold_reset, and their sweep then runs with the hold in reset by its pin. Decks that change the leakage set it with `alterparam leakage` and source the settle script again. ngspice's transient fallback is switched off by `optran 1 1 1 0 10u 0`, both in the fixture and in the `[spice] init` of both configurations, so an operating point that Newton, gmin and source stepping all miss is an ngspice error that voids the run. Our own log check also fails any run whose log shows a transient operating point, in the tester's decks and in the post of every deck.

The leakage loop integrates a few picoamperes, so the fixture sets gmin to 1e-18 and abstol to 1e-15. With ngspice's 1e-12 for both, the operating point moved by millivolts and the inl transient stopped on a time step too small. The relative tolerance is the fixture's parameter relative_tolerance, and the configurations give none, because a reltol in signoff's header overrode the parameter at every reset.

The hold latch is bistable, so the fixture takes it in reset by `.nodeset`, and every deck with events holds ph_rst high from time zero until its first clear. The idle trip point comes from a transient in which vth ramps down at 0.1 mV/us with the hold idle until hit rises (benches/threshold.sp), as a tester would find it. The dc bench keeps its own sweep from 20 nA of reverse leakage up to 200 nA.
