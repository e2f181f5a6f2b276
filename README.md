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
| stimgen | rtl/stimgen.sv | Digital resonator and second-order 1-bit sigma-delta, two outputs DELAY clocks apart |

## Results

Integrator 1 is drawn, and every row simulates its extraction (capacitance only) with the other blocks as schematics with estimated wire loads (build/wired/). "Extracted" in the table means a bench that contains integrator 1; benches without it are marked "schematic". All runs were made on 2026-12-21:

- "Stopped CI run" is `.ci/run` on a clean clone of commit 1859ffc with an empty HOME. The analog configuration of integrator 1 ended with SIGNOFF PASS. The run was stopped after 2,910 s, before the whole-circuit records, the trim samples and the ota1 bench had ended, because it was on course to take about two hours (section "Run time"). Its block benches had ended, and their figures are quoted.
- The other runs are `signoff sim` of the named bench on the committed netlists and the drawn integrator, with the corner and point given.

| Row | Limit | Value | Corner | Source | Run |
|---|---|---|---|---|---|
| ota1_gain | at least 60 dB | 72.6 dB (73.2 at tt, 74.2 at ff_hot) | ss_cold | extracted | `signoff sim` of ota1 at each corner |
| ota1_phase_margin | at least 60 deg | 78.8 deg (79.3 at tt, 79.9 at ss_cold) | ff_hot | extracted | same |
| ota1_cm_phase_margin | at least 60 deg | 88.8 deg (89.3 at tt, 89.8 at ff_hot) | ss_cold | extracted | same |
| ota1_gain_swing (own) | at least 60 dB | 69.7 dB (69.8 at tt, 69.9 at ss_cold) | ff_hot | extracted | same |
| ota1_gain_swing_low_supply (own) | at least 60 dB | 67.3 dB | ff_hot, 3.0 V | extracted | `signoff sim` of ota1 at ff_hot with vdd 3.0 |
| ota2_phase_margin | at least 60 deg | 82.8 deg (83.3 at tt, 83.7 at ss_cold) | ff_hot | schematic | stopped CI run |
| ota2_cm_phase_margin | at least 60 deg | 70.3 deg (71.0 at tt, 71.6 at ff_hot) | ss_cold | schematic | stopped CI run |
| ota2_gain_swing (own) | at least 40 dB | 59.5 dB (62.2 at tt, 62.8 at ff_hot) | ss_cold | schematic | stopped CI run |
| ota2_gain_swing_low_supply (own) | at least 40 dB | 51.7 dB | ff_hot, 3.0 V | schematic | stopped CI run |
| settling | at most 150 ns | 49.7 ns | ss_cold | extracted | stopped CI run, both configurations |
| bias_startup | at most 10 us | 0.35 us (0.24 at tt, 0.32 at ss_cold) | ff_hot | schematic | stopped CI run |
| levelup_low_vddd (own) | 0 failures | 0 | ss_cold, VDDA 3.6 V, VDDD 1.08 V | schematic | stopped CI run |
| clock_low_vddd (own) | at least 4 ns | 6.2 ns | ss_cold, VDDA 3.6 V, VDDD 1.08 V | schematic | stopped CI run |
| test_path (own) | at most 2 % | 0.85 % (0.77 at tt, 0.61 at ff_hot) | ss_cold | extracted | `signoff sim` of testpath at each corner |
| conversion | at most 3 mV | 0.59 mV (tt, 0.6 V), 0.66 mV (tt, 0.05 V), 0.42 mV (ss_cold, -0.7 V), 1.15 mV (ff_hot, 0.05 V) | four of the nine points | extracted | `signoff sim` of modulator at each point (tt at 0.05 V from `make sim`) |
| power | at most 1.6 mW | 1.21 mW (1.16 mW from VDDA, 0.05 mW from the references) | tt, 0.05 and 0.6 V | extracted | same |
| test_mode_tone | at most 0.1 dB | 0.043 dB | tt | extracted | `signoff sim` of testmode |
| trim_range_up, trim_range_down, trim_residual, trim_drift (stretch) | at least 15 mV, at least 15 mV, at most 1 mV, at most 1 mV | reach up 17.17 to 17.25 mV, reach down 16.77 to 16.86 mV, residual 0.01 to 0.28 mV, drift 0.09 to 0.30 mV, every sample measured | tt, six samples | extracted | `signoff sim` of trim |
| sndr, test_mode_gap, model_agreement | | not built | | model | pending |
| stimgen bench and flow rows | | not built | | | pending |

The conversion row has figures at four of its nine points here: the other five come only from a whole CI run, and none has run to its end with the drawn integrator (signoff/pending). On the schematic all nine points met the row, with 0.15 mV at most (clean-clone CI run of commit 86c37de).

![Integrator 1 output and bitstream](doc/modulator_tt.png)

The figure shows integrator 1's differential output and the bitstream BS over the whole conversion record at tt with a 0.05 V input, drawn by `make sim` on a fresh clone of commit 5dff410 with an empty HOME on 2026-12-21 (extracted integrator 1, the other blocks schematic). That run printed dc_error_mv = 0.659 and power_mw = 1.208. The first microsecond is the supply ramp. `make sim` draws the same plot for any corner.

OTA1's gain falls from 73.5 dB at the balanced point to 69.8 dB with the outputs 0.8 V off VCMO at tt, and to 67.3 dB at ff_hot and 3.0 V (ota1 bench on the extracted integrator, gain_0_db and gain_08_db). The model must follow that curve when it is built.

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
| Icarus Verilog | The stimulus generator under ngspice's d_cosim |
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
| `make dtest`, `make trim`, `make model` | Not built yet: each stops with a message, and each is listed in signoff/pending |

## Simulation conventions

Integrator 1 is drawn, and every row of both configurations simulates its extraction (capacitance only, one device per gate finger). The other blocks are schematics from build/wired/, where scripts/wire.tcl adds an estimated grounded capacitor to every signal net (1 fF plus 0.5 fF a pin inside blocks, 10 fF plus 0.5 fF a pin between blocks). The kit's sg13_hv subcircuits compute junction areas from the widths.

Benches drive INP and INN through 500 ohm each, VREF and VREFT through 10 ohm each from one 1 V source with 100 nF at each pin, CLK and the logic pins through 50 ohm with 1 ns edges, and the supplies through 1 ohm. The whole-circuit benches also decouple each supply pin with 100 nF, as the board does.

The ota1 bench opens integrator 1's loops on the extracted netlist itself. It moves the gates of the input pair off SUMP and SUMN and the gates of the CMFB sinks off CMFB onto its own probe nets, and it stops unless the moved gate widths equal the schematic's pair and sinks exactly. The settle deck includes the netlists of the blocks around integrator 1 itself, so one deck serves both configurations.

The whole circuit's operating point never converges with ngspice here (capacitor-only summing nodes and latches), so the whole-circuit benches start with `uic` and ramp the supplies over the first microsecond. Their first 16 clocks therefore include the power-up, and the 256 clocks after them fill one sinc2 window. They merge the extracted integrator's parallel fingers back into instances with `m`, and they run with gear integration and the KLU solver at reltol 5e-4, because the default 1e-3 stalls with "timestep too small" on clock edges (design note "Whole-circuit run time and stalled transients"). A conversion run that still stalls is run again with the sparse solver and says so in its log. ngspice would lower trtol from 7 to 1 for the whole test-mode deck because of its XSPICE devices; the deck keeps 7.

bench/comparator.sp checks the comparator alone (resolution time, and decisions at ±0.5 mV and ±1 mV at VCMO and 0.45 V on either side of it). It is a design check that no row names, so it is not in the sign-off configuration and CI does not run it; `make crossings` runs it.

The trim search runs on transistors. Its bench merges the extracted fingers as well, although it draws mismatch: the kit scales each device's threshold and mobility draw with 1/sqrt(m w l), so a merged device of N fingers (m = N) takes the same spread as the schematic's single instance of N fingers, and its length draw is the schematic's too. Its width draw (3 nm) applies to one finger's width rather than the whole device's, at most 0.04 % of a finger here. The unmerged extraction gives every finger its own draw, with the same spread in threshold over the whole device. Integrator 1 runs with the real clock generator, bias and level shifters, its input shorted through the bench's source impedance, and its DAC bit alternating each clock. Each mismatch sample powers up once, and every trim code is then measured on the running transient over four clocks, so the sample's mismatch holds for every code. Each power-up is followed by 24 clocks, because the output common modes and the summing nodes settle after the supply ramp, and the run fails if code 0 moves by more than 0.125 mV over the search. The model's cocotb tester, which will take this search over, is not built yet.

## Run time

One clock of the whole modulator costs about 9 to 11 s of CPU with the extracted integrator 1, its fingers merged and the KLU solver. The slot trial below measured 9.1 to 9.4 s for the conversion deck and 10.6 to 10.8 s for the test-mode deck, after the power-up. Each conversion record of 16 + 256 clocks therefore costs about 45 CPU-minutes and the test-mode record a little more. The device models dominate: each sg13_hv device brings seven inner nodes, and in an ngspice profile of the conversion deck 80 % of the time went into evaluating them (design note "Whole-circuit run time and stalled transients"). Without the merging step the extracted integrator costs about 1.6 times as much (design note "CI time-out with the extracted integrator in the test-mode record").

signoff starts its runs in the order of the specification's rows, and the ten whole-circuit records outnumber the eight cores, so `make test` gives signoff four slots a core and both configurations run at the same time. The choice comes from a slot trial (`tclsh scripts/slot_trial.tcl`) of the decks that `signoff sim` wrote for the conversion bench at tt, ss_cold and ff_hot (0.6 V) and for the test-mode bench at tt, cut to their power-up and 12 clocks, run side by side on 2026-12-21 while about three other ngspice runs shared the machine:

| Slots a core | Runs at once | Wall time | CPU a clock after the power-up | Clocks a second over the machine |
|---|---|---|---|---|
| one | 8 | 411 s | 11.0 s (10.5 to 11.7) | 0.23 |
| four | 32 | 1,306 s | 9.6 s (9.1 to 10.8) | 0.29 |

Four slots a core cost no more CPU a clock than one, and the machine got through about a quarter more clocks a second, because no core waited for the last run of a wave.

No whole CI run with the drawn integrator has ended yet, so there is no CI wall time to record for it. The first, of commit 5dff410, met CI's two-hour limit (design note "CI time-out with the extracted integrator in the test-mode record"). The second ran `.ci/run` on a clean clone of commit 1859ffc with an empty HOME on eight cores and was stopped after 2,910 s. By then the analog configuration of integrator 1 had ended with SIGNOFF PASS, every block bench of the macro had ended, and each of the 20 long runs still going (nine conversion records, the test-mode record, six trim samples and four ota1 runs) had used about 11.5 CPU-minutes, about a quarter of a core each, while one other ngspice run shared the machine. A conversion record had then done 48 of its 272 clocks. At those rates the run was on course for about two hours, set by the trim samples on the extracted integrator (42 CPU-minutes each with one device a finger) on top of the records.

The trim bench now merges the extracted fingers too, one mismatch draw a device (section "Simulation conventions"). With it a whole CI run needs about 800 CPU-minutes: ten whole-circuit records of about 45 each, six trim samples of about 34 (2,022 to 2,058 s in `signoff sim` of trim) each, the ota1 bench at 10 to 19 a corner, and about 60 for the rest. That is about 100 minutes on eight cores, above the 90 minutes that CI should take, and the miss is listed in signoff/pending. One clock of the conversion record costs 9.1 to 9.4 s of CPU (slot trial above, on the decks of the benches as committed in 419ba96).

## Repository

| Folder | Contents |
|---|---|
| netlist/ | One block a file, and the top level |
| layout/ | integ1.py, the KLayout Python script that draws integrator 1 |
| bench/ | ngspice decks, and the Tcl command benches for conversion, test mode, the test path, trim and OTA1 |
| rtl/ | stimgen.sv |
| scripts/ | Wire-load and finger-merging steps, measurement procedures (decimation, sine fit, offset from drift, power), deck helpers, trim search, plots, crossings and the slot trial |
| signoff/ | The locked limits (copied unchanged), the configurations of the whole macro (models) and of integrator 1 (analog), and the pending list |
| tests/ | Unit tests, tests/cases/ (inputs written here), tests/faults/ (planted-fault patches) |
| doc/ | Design-review record, crossings page, design notes and the plots of this page |
