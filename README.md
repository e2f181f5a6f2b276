# Kowsig

Kowsig is a second-order, single-bit, fully differential switched-capacitor sigma-delta modulator for a microcontroller's 10 kHz measurement channel. It is a hard macro on IHP SG13G2 sg13_hv devices, clocked at 2.56 MHz (OSR 128), and runs from 3.0 to 3.6 V over -40 to 105 C. Full scale is ±1 V differential against a 1 V reference. Its sampling capacitor is split into two matched halves on each side, so an on-chip stimulus generator can drive it with two copies of one bitstream a few clocks apart. A tester can then measure the converter and trim its offset through digital pins alone. A 6-bit sign-magnitude trim adds 0.5 mV steps of offset correction.

## Block diagram

```
                 TEST_EN, STIM_A, STIM_B, TRIM[5:0]  (VDDD level)
                                 |
                            [levelup] x9
                                 |
INP, INN --> [integ1] ------> [integ2] ------> [comparator] --Y--> [leveldown] --> BS
 VREF ---->  split Cs, Ci1,    Cs2, Cd2, Ci2,   StrongARM               |
 VREFT --->  OTA1, CMFB,       OTA2, CMFB       + SR latch              +--> Y, YB to both DACs
             trim DAC, divider
                  ^                 ^                ^
 CLK --> [clockgen] -- PH1, PH1E, PH2, PH2E and complements, STROBE
         [bias] ------ IB1, IB2, VCMO            (integ1 gives VCMI = 0.5 V to integ2)
         [stimgen] --- STIM_A, STIM_B  (logic at VDDD, simulated as RTL)
```

| Block | Netlist | Contents |
|---|---|---|
| integ1 | netlist/integ1.sp | Folded-cascode OTA1 (PMOS inputs), SC CMFB, split 2 x 0.5 pF sampling capacitors, Ci1 = 2 pF, two 5-bit trim arrays of 5 fF units, rsil divider on VREFT (taps 0.1 V and VCMI), switch gating |
| integ2 | netlist/integ2.sp | Folded-cascode OTA2, SC CMFB, Cs2 = Cd2 = 0.25 pF, Ci2 = 0.5 pF |
| comparator | netlist/comparator.sp | StrongARM latch, buffered NOR SR latch |
| clockgen | netlist/clockgen.sp | CLK level shift, non-overlapping phases with early phases, strobe |
| bias | netlist/bias.sp | Constant-gm bias with rppd resistor and start-up, IB1, IB2, VCMO divider |
| levelup, leveldown | netlist/levelup.sp, netlist/leveldown.sp | VDDD to VDDA and back |
| kowsig | netlist/kowsig.sp | Top level |
| stimgen | rtl/stimgen.sv | Digital resonator and second-order 1-bit sigma-delta, cleared at every tone restart so that the bitstream repeats once a tone period, two outputs DELAY clocks apart |

## Results

Integrator 1 is drawn, and every row simulates its extraction (capacitance only) with the other blocks as schematics with estimated wire loads (build/wired/). "Extracted" in the table means a bench that contains integrator 1; benches without it are marked "schematic". "Model" means the real-number model with the parameters that the model bench derived at that corner from short runs of the extracted integrator 1. Every figure comes from the CI run of commit 01123a8: `.ci/run` on a clean clone with an empty HOME, 2026-12-22, which ended with exit code 0 in 2,592 s (section "Run time"); the trim drift comes from the CI run of commit c40d2f6, the last that measured it. Its verdicts were SIGNOFF PASS for integrator 1 (DRC, LVS, extraction, settling and the planted layout fault) and SIGNOFF OPEN for the macro, whose one failed row, test_mode_gap, is on signoff/pending. All four planted faults of the macro were caught. The [datasheet](doc/datasheet.md) gives every figure at every corner.

| Row | Limit | Value | Corner | Source |
|---|---|---|---|---|
| ota1_gain | at least 60 dB | 72.6 dB (73.2 at tt, 74.2 at ff_hot) | ss_cold | extracted |
| ota1_phase_margin | at least 60 deg | 78.8 deg (79.3 at tt, 79.8 at ss_cold) | ff_hot | extracted |
| ota1_cm_phase_margin | at least 60 deg | 88.8 deg (89.3 at tt, 89.8 at ff_hot) | ss_cold | extracted |
| ota1_gain_swing (own) | at least 60 dB | 69.7 dB (69.9 at tt and ss_cold) | ff_hot | extracted |
| ota1_gain_swing_low_supply (own) | at least 60 dB | 67.3 dB | ff_hot, 3.0 V | extracted |
| ota2_phase_margin | at least 60 deg | 82.8 deg (83.3 at tt, 83.7 at ss_cold) | ff_hot | schematic |
| ota2_cm_phase_margin | at least 60 deg | 70.3 deg (71.0 at tt, 71.6 at ff_hot) | ss_cold | schematic |
| ota2_gain_swing (own) | at least 40 dB | 59.5 dB (62.2 at tt, 62.8 at ff_hot) | ss_cold | schematic |
| ota2_gain_swing_low_supply (own) | at least 40 dB | 51.6 dB | ff_hot, 3.0 V | schematic |
| settling | at most 150 ns | 49.7 ns | ss_cold | extracted (both configurations) |
| bias_startup | at most 10 us | 0.34 us (0.21 at tt, 0.34 at ff_hot) | ss_cold | schematic |
| levelup_low_vddd (own) | 0 failures | 0 | ss_cold, VDDA 3.6 V, VDDD 1.08 V | schematic |
| clock_low_vddd (own) | at least 4 ns | 6.2 ns | ss_cold, VDDA 3.6 V, VDDD 1.08 V | schematic |
| test_path (own) | at most 2 % | 0.85 % (0.77 at tt, 0.60 at ff_hot) | ss_cold | extracted |
| conversion | at most 3 mV | 1.20 mV at ff_hot and 0.6 V; at tt 0.90, 0.78 and 0.83 mV, at ss_cold 0.66, 0.54 and 0.83 mV, at ff_hot 1.03, 1.03 and 1.20 mV (-0.7, 0.05 and 0.6 V) | all nine points | extracted |
| power | at most 1.6 mW | 1.235 mW (1.183 mW from VDDA, 0.052 mW from the references) | tt, 0.05 V | extracted |
| test_mode_tone | at most 0.1 dB | 0.0019 dB | tt | extracted |
| trim_range_up, trim_range_down, trim_residual, trim_drift (stretch) | at least 15 mV, at least 15 mV, at most 1 mV, at most 1 mV | reach up 17.13 to 17.23 mV, reach down 16.82 to 16.90 mV, residual 0.05 to 0.40 mV at the cocotb tester's code, every sample measured; drift 0.07 to 0.38 mV in the CI run of commit c40d2f6, and since commit 9213c35 the drift runs in `make trim` only (signoff/pending) | tt, six samples | extracted, tester on the model |
| sndr | at least 78 dB | 80.8 dB (81.0 at ss_cold, 81.4 at ff_hot), mean of three noise seeds, standard error 0.22 to 0.38 dB (`make model` at each corner, commit 9bd5efd); ideal-loop SQNR 83.4 dB | tt | model |
| test_mode_gap, test_mode_gap_stretch | at most 3 dB, at most 1.8 dB | 4.42 dB (3.27 at ss_cold, 3.13 at ff_hot), mean of three noise seeds, standard error 0.07, 0.22 and 0.76 dB (`make model` at each corner, commit 9bd5efd), missed at every corner and listed in signoff/pending | tt | model |
| model_agreement | at most 5 % | 0.151 % at tt and -0.7 V; 0.011 to 0.107 % at the other eight points | tt, -0.7 V | model against extracted |
| stimgen_bench, stimgen_reset | 0 failures, 0 unknown outputs | 0 and 0 (82,290 clocks against the reference model, five reset runs) | none | RTL, Icarus |
| stimgen_route | 0 | 0 | slow and fast Liberty | routed layout |
| stimgen_setup_slow, stimgen_setup_fast | at least 0 ns | 174.18 and 174.72 ns | slow, fast | routed layout, flow's parasitics |
| stimgen_hold_slow, stimgen_hold_fast | at least 0 ns | 0.549 and 0.099 ns | slow, fast | routed layout, flow's parasitics |
| stimgen_derate | at least 5 % | 5 % early and late | | flow's final SDC |

The test-mode tone error read 0.043 dB in `signoff sim` of testmode before the VCMO divider was cut to a quarter of its resistance (commit 7a9096f), 0.0025 dB in the CI run after it, and 0.0019 dB with the stimulus generator of commit c40d2f6. The faster common-mode start-up is a likely cause, because the measured window starts at clock 16 of the record, right after the power-up, but no run was made to separate it from the other changes.

![Integrator 1 output and bitstream](doc/modulator_tt.png)

The figure shows integrator 1's differential output and the bitstream BS over the whole conversion record at tt with a 0.05 V input, drawn by `make sim` on a fresh clone of commit 5dff410 with an empty HOME on 2026-12-21 (extracted integrator 1, the other blocks schematic). That run printed dc_error_mv = 0.659 and power_mw = 1.208. It predates the quarter-resistance VCMO divider of commit 7a9096f, and was not drawn again after it. The first microsecond is the supply ramp. `make sim` draws the same plot for any corner.

OTA1's gain falls from 73.5 dB at the balanced point to 69.8 dB with the outputs 0.8 V off VCMO at tt, and to 67.3 dB at ff_hot and 3.0 V (ota1 bench on the extracted integrator, gain_0_db and gain_08_db). The model follows OTA1's gain against swing, but reads it from its own step ramp at each corner as the ratio of output to summing-node voltage, because that large-signal ratio is what sets the summing node's charge in the model's integrator equation. The ramp takes integrator 1 to ±1.5 V differential, so its figure at 0.8 V a side comes from a fit that reaches slightly past its last point. At tt the ramp reads 73.4, 73.3 and 72.5 dB at 0, 0.4 and 0.8 V a side, where the ota1 bench's small-signal gains are 73.5, 73.0 and 69.9 dB. A scratch model run at tt with the ota1 bench's curve in place of the ramp's gave an SNDR of 81.1 to 81.5 dB over three noise seeds, against 80.2 to 81.3 dB with the ramp's (2026-12-22, model with the parameters of a `signoff sim` model run at tt).

## Integrator 1 layout

![Integrator 1 layout](doc/integ1_layout.png)

layout/integ1.py draws integrator 1 from the kit's PCells, one call a device, and `make layout` writes build/layout/integ1.gds and the picture above. OTA1's input pair is a common-centroid array with dummies, the four sampling-capacitor halves (A and B of both sides) sit in a common-centroid array with a dummy ring, every trim unit is placed on its own, and the rsil divider is ten matched segments. Every port is labelled on metal in the top cell, and so are the summing nodes, the outputs and CMFB. signoff/integ1.toml (kind analog) checks it: DRC clean, LVS matched, capacitance extracted, and the settling row simulated on the extraction. The cell measures 279.2 by 327.1 um (91,329 um2). The planted layout fault (tests/faults/integ1_drain_via.patch, a drain bar that reaches only the first finger of each multi-finger device) fails LVS.

## Setting up

You need these tools on the path:

| Tool | Use |
|---|---|
| `signoff` | The project's sign-off command. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list. |
| ngspice 45 with OSDI | Every circuit simulation |
| IHP SG13G2 kit under `$PDK_ROOT` | Device models (sg13_hv, cap_cmim, rsil, rppd, rhigh), the PCells and rule decks of integrator 1's layout, and the sg13g2_stdcell driver of the test-mode bench |
| KLayout with its Python module (`$PYTHON_EXE`) | The layout script of integrator 1 |
| Magic and Netgen | Extraction and LVS, run by `signoff` |
| Icarus Verilog | The stimulus generator under ngspice's d_cosim, its self-checking bench and its reset test |
| Verilator 5.046 | The real-number model, and the trim tester's own build of it under build/tester/ |
| tcllib | Spectra of the model (math::fourier); `.ci/run` installs it from Debian |
| Python 3 with venv, and cocotb 2.1.0 from PyPI | The trim tester (make installs cocotb into build/venv, so it needs no HOME) |
| OpenROAD flow scripts under /opt/orfs, with OpenROAD and Yosys (read_slang) | The stimulus generator's place and route |
| tclsh 8.6, GNU make, patch | Benches, measurements and tests (`.ci/run` installs these from Debian when they are missing) |
| gnuplot | The plot of `make sim` (installed from Debian's gnuplot-nox when it is missing) |

Three commands get you going:

```
make layout         # integrator 1 drawn into build/layout/integ1.gds, with doc/integ1_layout.png
make sim            # whole modulator at tt (CORNER=ss TEMP=-40 VIN=0.6 to change it)
make test           # what CI runs: build, unit tests, signoff run, pending list
```

`make sim` runs the conversion bench through `signoff sim`, reports every 16 clocks, and plots integrator 1's output and the bitstream to build/sim/modulator.png whatever the verdict, and then returns the verdict. `.ci/run` installs the Debian packages the tests need and calls `make test`.

| Target | Action |
|---|---|
| `make build` | Writes build/wired/ (schematics with estimated wire loads), the layout of integrator 1, the stimulus driver taken from the kit, and the compiled stimulus generator |
| `make layout` | Integrator 1 from the kit's PCells, with a PNG of the drawing for doc/ |
| `make sim` | Whole modulator at one corner in ngspice, with its waveforms plotted |
| `make crossings` | The short block benches once at each crossing of the specification's ranges (see [Crossings](doc/crossings.md)); CI does not run it |
| `make unit` | Tests of the measurement code, the trim search, the netlist steps and the deck helpers |
| `make test` | Build, unit tests, `signoff run` on both configurations at the same time, then signoff/pending |
| `make model` | The model bench at one corner (CORNER=tt by default) through signoff sim: a step ramp and .noise runs of integrator 1 held in each phase, and the comparator's offset from a servo deck, then SNDR and the test-mode gap on the model, with spectra in build/model/spectrum.png. It draws the plot whatever the verdict and then fails with signoff's exit status, so make reports an error (exit status 2) while test_mode_gap misses (fresh clone of commit 01123a8 at tt, 2026-12-22, nothing else on the machine: 159 s) |
| `make dtest LEVEL=-6 DELAY=7` | Test-mode against normal-mode SNR on the ideal model with input noise (NOISE_UV=24 in band by default), swept over DELAY 0 to 15, with the generator's own SNR and build/dtest/dtest.png |
| `make trim SEED=4` | Codes 0 and ±31 of that mismatch sample on transistors, the cocotb tester on the model with that offset and those steps, and the tester's code checked on transistors at 3.3 V and 27 C. signoff runs samples 1 to SEED (at least two), about 9 CPU-minutes each |
| `make flow` | The stimulus generator through the stock OpenROAD flow into build/flow/, printing route violations, slack at slow and fast and the derate (about 18 minutes on one thread) |

## Simulation conventions

Integrator 1 is drawn, and every row of both configurations simulates its extraction (capacitance only, one device per gate finger). The other blocks are schematics from build/wired/, where scripts/wire.tcl adds an estimated grounded capacitor to every signal net (1 fF plus 0.5 fF a pin inside blocks, 10 fF plus 0.5 fF a pin between blocks). The kit's sg13_hv subcircuits compute junction areas from the widths.

Benches drive INP and INN through 500 ohm each, VREF and VREFT through 10 ohm each from one 1 V source with 100 nF at each pin, CLK and the logic pins through 50 ohm with 1 ns edges, and the supplies through 1 ohm. The whole-circuit benches also decouple each supply pin with 100 nF, as the board does.

The ota1 bench opens integrator 1's loops on the extracted netlist itself. It moves the gates of the input pair off SUMP and SUMN and the gates of the CMFB sinks off CMFB onto its own probe nets, and it stops unless the moved gate widths equal the schematic's pair and sinks exactly. The settle deck includes the netlists of the blocks around integrator 1 itself, so one deck serves both configurations.

The whole circuit's operating point never converges with ngspice here (capacitor-only summing nodes and latches), so the whole-circuit benches start with `uic` and ramp the supplies over the first microsecond. Their first 16 clocks therefore include the power-up, and the 256 clocks after them fill one sinc2 window. They merge the extracted integrator's parallel fingers back into instances with `m`, and they run with gear integration and the KLU solver at reltol 5e-4, because the default 1e-3 stalls with "timestep too small" on clock edges (design note "Whole-circuit run time and stalled transients"). A conversion run that still stalls is run again with the sparse solver and says so in its log. ngspice would lower trtol from 7 to 1 for the whole test-mode deck because of its XSPICE devices; the deck keeps 7.

bench/comparator.sp checks the comparator alone (resolution time, and decisions at ±0.5 mV and ±1 mV at VCMO and 0.45 V on either side of it). It is a design check that no row names, so it is not in the sign-off configuration and CI does not run it; `make crossings` runs it.

The trim search runs on transistors. Its bench merges the extracted fingers as well, although it draws mismatch: the kit scales each device's threshold and mobility draw with 1/sqrt(m w l), so a merged device of N fingers (m = N) takes the same spread as the schematic's single instance of N fingers, and its length draw is the schematic's too. Its width draw (3 nm) applies to one finger's width rather than the whole device's, at most 0.04 % of a finger here. The unmerged extraction gives every finger its own draw, with the same spread in threshold over the whole device. Integrator 1 runs with the real clock generator, bias and level shifters, its input shorted through the bench's source impedance, and its DAC bit alternating each clock. Each mismatch sample powers up once, and every trim code is then measured on the running transient over four clocks, so the sample's mismatch holds for every code. Each power-up is followed by 24 clocks, because the output common modes and the summing nodes settle after the supply ramp, and the run fails if code 0 moves by more than 0.125 mV over the search.

The cocotb tester (tester/) chooses the code. After codes 0, +31 and -31 are measured on transistors, it runs on the real-number model with that offset and the mean step of each sign, in test mode with the idle stimulus, and finds the sign-magnitude code from code 0 by successive approximation. It averages 16 consecutive sinc2 outputs (2,175 bits) a code, so its error is at most 0.06 mV, under a quarter step, where one 256-bit window errs by up to 0.94 mV. The bench then measures the tester's code on transistors in the same session, so residual_mv and drift_mv belong to that code. As a cross-check the bench measures the codes on either side of the tester's code on transistors, and one code further where the offset has not yet changed sign, and fails when the code nearest zero on transistors lies more than one code from the tester's. That takes two or three codes where the transistor bisection before it took about six. The drift at the tester's code needs two more power-ups, at -40 and 105 C, and only `make trim` runs them (KOWSIG_TRIM_DRIFT=1): in CI they took about half of each sample's CPU.

## Run time

One clock of the whole modulator costs about 12.5 s of CPU with the extracted integrator 1, its fingers merged and the KLU solver, while the CI run's ten to thirty runs share the eight cores (conversion record at tt and 0.05 V in the CI run of commit 7a9096f: 200 s of CPU for each 16 clocks from clock 16 to clock 128). The short decks of the slot trial below, which stop 12 clocks after the power-up, measured 9.1 to 10.8 s a clock. Each conversion record of 16 + 256 clocks costs about 57 CPU-minutes in CI, and took 6,139 to 6,287 s of wall time there; the test-mode record took 6,610 s. The device models dominate: each sg13_hv device brings seven inner nodes, and in an ngspice profile of the conversion deck 80 % of the time went into evaluating them (design note "Whole-circuit run time and stalled transients"). Without the merging step the extracted integrator costs about 1.6 times as much (design note "CI time-out with the extracted integrator in the test-mode record").

signoff starts its runs in the order of the specification's rows, and the ten whole-circuit records outnumber the eight cores, so `make test` gives signoff four slots a core and both configurations run at the same time. The choice comes from a slot trial (`tclsh scripts/slot_trial.tcl`) of the decks that `signoff sim` wrote for the conversion bench at tt, ss_cold and ff_hot (0.6 V) and for the test-mode bench at tt, cut to their power-up and 12 clocks, run side by side on 2026-12-21 while about three other ngspice runs shared the machine:

| Slots a core | Runs at once | Wall time | CPU a clock after the power-up | Clocks a second over the machine |
|---|---|---|---|---|
| one | 8 | 411 s | 11.0 s (10.5 to 11.7) | 0.23 |
| four | 32 | 1,306 s | 9.6 s (9.1 to 10.8) | 0.29 |

Four slots a core cost no more CPU a clock than one, and the machine got through about a quarter more clocks a second, because no core waited for the last run of a wave.

The CI run of commit 7a9096f, `.ci/run` on a clean clone with an empty HOME on the eight cores of this machine on 2026-12-21, with no other run on it, ended with exit code 0 in 6,820 s (114 minutes). signoff reported 6,622 s for the macro's rows and 193 s for its two planted circuit faults, while integrator 1's configuration ran beside them (its DRC took 107 s and its rows 1,284 s). That is within CI's two hours but above the 90 minutes that CI should take, and the miss stays in signoff/pending.

Where the time went, from the run's own logs: the nine conversion records and the test-mode record set the end, The record at tt and 0.05 V had used 1,961 s of CPU after 80 minutes, about 0.4 of a core, while the trim samples and the ota1 bench still ran, and about 0.8 of a core after that. The six trim samples took 1,799 to 1,821 s of CPU each, and the test-path bench 919 to 958 s of wall time a corner. The ten records alone need about 590 CPU-minutes at 12.5 s a clock, 74 minutes of the eight cores, so CI cannot come within 90 minutes while they run at that cost, whatever the other rows take.

The CI run of commit c40d2f6, `.ci/run` on a clean clone with an empty HOME on 2026-12-22, ended with exit code 0 in 7,464 s (124 minutes). It added the model bench at three corners (698 to 940 s of block runs each under CI's load), the model agreement inside each conversion record (a step ramp of 132 to 317 s of ngspice), the stimulus generator's bench and flow, and the planted model fault, whose three model bench runs took most of the 731 s that the macro's faults needed. The conversion records took 6,112 to 6,423 s of ngspice and the test-mode record 6,651 s, and the six trim samples 1,733 to 1,764 s of CPU each. `make dtest` and a model sweep of SNDR against level also ran on one core beside it for about 40 minutes, so the run is a few minutes longer than CI alone. The ota1 bench now merges the extracted fingers (116 MOS instances in place of 250) and keeps its 48-clock transient, because 36 clocks left the integrator 2 load moving 6.7 mV at ff_hot against its 5 mV bound (design note on settled transients and 1 Gohm ties).

The runs that led here, each recorded in the design note "CI time-out with the extracted integrator in the test-mode record":

| Commit | Change | Outcome |
|---|---|---|
| 5dff410 | Conversion records merge the extracted fingers and take KLU | CI's two-hour limit met it: the test-mode record still ran unmerged |
| 1859ffc | The test-mode record merges too | Clean-clone run stopped by hand after 2,910 s, on course for about two hours: the trim samples ran unmerged with 30-clock warm-ups |
| 71245db | The trim bench merges with one mismatch draw a device | CI failed after 7,028 s: the test-path bench, a plain unmerged deck, did not end at ss_cold within its 45 minutes |
| 7721edf | The test-path bench merges and takes KLU (149 s at ss_cold alone) | Clean-clone run stopped by hand after about 88 minutes to free the machine for the next change; its records were at 160 of 272 clocks |
| 7a9096f | VCMO divider at a quarter of its resistance, trim warm-up 24 clocks instead of 30 | Green in 6,820 s |
| c40d2f6 | The ota1 bench merges its fingers; the model, the tester, the generator's flow and the model fault are added | Green in 7,464 s |
| 9213c35 | The trim bench checks the tester's code against its neighbours in place of a bisection and leaves the drift to `make trim`; layout builds take a lock | Green but for a stale pending row in 2,634 s on a faster host (below); commit 38f2bf9 fixed the row |
| 38f2bf9 | The drift's pending row becomes a project row | The project's CI passed it in 2,898 s |
| 01123a8 | The model bench measures PH1 noise with .noise and the comparator's offset with a servo deck | Green in 2,592 s (below) |
| 9bd5efd | Datasheet changes only | Green in 5,362 s on a slower host (below) |

The project's CI did not finish commit c40d2f6 within its 7,200 s, so the host it ran on was no faster than the one that ran the clean-clone run of that commit. Commit 9213c35 then cut the trim samples: the six samples took 281 to 308 s of ngspice CPU each, against 1,733 to 1,764 s in the run of c40d2f6, and the planted faults took 230 s, against 731 s. Its clean-clone run (`.ci/run` with an empty HOME, 2026-12-22, nothing else on the machine) ended in 2,634 s (44 minutes), with 18,289 s of user CPU; the conversion records took 2,022 to 2,115 s of ngspice and the test-mode record 2,361 s, 7.4 to 8.7 s of wall time a clock, against 22 to 24 s in the run of c40d2f6. That run failed only on the pending row for the drift, because signoff fails no stretch row that gives no figure; the row became a project row (commit 38f2bf9), and the project's CI passed that commit in 2,898 s (48 minutes). The records took about a third of their wall time of the run before, with the same decks and fewer CPU-minutes of trim beside them, so the host was faster that day, and the run time depends on the host more than on these changes. Scaling the run of c40d2f6 by the CPU that the trim change removes gives about 105 minutes on a host as slow as the one that ran it. A shorter conversion record is no way out: on the ideal loop (`tclsh scripts/sinc2_resolution.tcl`, 181 DC inputs from -0.9 to 0.9 V, model, 2026-12-22) one sinc2 output of ratio 64, from a 128-clock record, errs by up to 5.96 mV (rms 0.89 mV), beyond the 3 mV limit, where the ratio-128 window of 255 bits errs by up to 0.96 mV (rms 0.18 mV).

The clean-clone run of commit 01123a8 (`.ci/run` with an empty HOME, 2026-12-22, nothing else on the machine) ended with exit code 0 in 2,592 s (43 minutes), with 17,538 s of user CPU; signoff reported 2,205 s for the macro's rows and 346 s for its four planted faults. The conversion records took 1,898 to 2,006 s of ngspice and the test-mode record 2,202 s, and the trim samples 249 to 271 s of ngspice CPU each. The model bench's two new decks add little: under CI's load the comparator's servo deck took 198 to 277 s of wall time and the PH1 noise deck 9 to 17 s, and the whole model bench 587 to 676 s a corner. The planted faults take longer than the 230 s of the run of 9213c35 because the Ci1 fault reruns the model bench at three corners. The same change ran once before as commit f24c22e, whose machine was shut down before it landed, so that commit is not in the history: its clean-clone run ended green in 3,580 s with the same figures, its conversion records taking 2,749 to 2,903 s of ngspice, so the host's speed moved the run time by about 40 % between two runs of the same decks.

The clean-clone run of commit 9bd5efd, which changed only the datasheet (`.ci/run` with an empty HOME, 2026-12-23, nothing else on the machine), ended with exit code 0 in 5,362 s (89 minutes), with 37,493 s of user CPU against 17,538 s for the same decks in the run of 01123a8. signoff reported 4,597 s for the macro's rows and 707 s for its four planted faults, and 967 s for integrator 1's rows. `tclsh scripts/results_table.tcl` on that run's values printed the same table as the datasheet's, which comes from the run of 01123a8, but for the hand-written drift row, and the verdicts were the same, so the doubled CPU points to a slower host. That run met the 90 minutes by under a minute.

Next steps: a faster solver setting for the records (reltol 1e-3 or trtol 14 halve the time points but stalled on clock edges; the stall was reproduced at the same instant in two runs, and the kit's PSP 103 source has no `$limit` for ngspice to limit Newton steps with, but the failing device was not found), the settle bench with merged fingers, and a shorter model bench block run in the conversion records.

## Repository

| Folder | Contents |
|---|---|
| netlist/ | One block a file, and the top level |
| layout/ | integ1.py, the KLayout Python script that draws integrator 1 |
| bench/ | ngspice decks, and the Tcl command benches for conversion, test mode, the test path, trim and OTA1 |
| rtl/ | stimgen.sv |
| model/ | The real-number model of the loop (SystemVerilog) and its Verilator harness |
| tester/ | The cocotb trim tester and its make_trim.tcl driver |
| flow/ | ORFS configuration, SDC, corner reports and report readers of the stimulus generator |
| scripts/ | Wire-load and finger-merging steps, measurement procedures (decimation, sine fit, offset from drift, power), deck helpers, trim search, plots, crossings and the slot trial |
| signoff/ | The locked limits (copied unchanged), the configurations of the whole macro (models) and of integrator 1 (analog), and the pending list. The locked limits of the drawn comparator and integrator 2 are copied too, but no configuration includes them until those blocks are drawn |
| tests/ | Unit tests, tests/cases/ (inputs written here), tests/faults/ (planted-fault patches) |
| doc/ | Datasheet with its curves, design-review record, crossings page, design notes and the plots of this page |
