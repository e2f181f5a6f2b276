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

Every figure below comes from the schematics with estimated wire loads (build/wired/), all simulated on 2026-12-20 and 2026-12-21. Rows that the specification judges on an extracted layout are held to the schematic until integrator 1 is drawn. "CI run" is `.ci/run` on a clean clone of commit 86c37de with an empty HOME, which ended with SIGNOFF OPEN (everything that failed is on the pending list) after 5,133 s. A second clean-clone `.ci/run`, of commit 1e4208f (comments and docs changed since 86c37de), printed the same figures for every row and ended with SIGNOFF OPEN and exit code 0 after 4,794 s. The other runs are `signoff sim` of the named bench on the netlists as committed.

| Row | Limit | Value | Corner | Source | Run |
|---|---|---|---|---|---|
| ota1_gain | at least 60 dB | 65.2 dB (70.0 at ff_hot) | ss_cold | schematic | CI run, three corners |
| ota1_phase_margin | at least 60 deg | 85.7 deg | ff_hot | schematic | CI run |
| ota1_cm_phase_margin | at least 60 deg | 86.1 deg | ss_cold | schematic | CI run |
| ota2_phase_margin | at least 60 deg | 83.3 deg (tt), 83.8 deg (ss_cold), no figure at ff_hot | tt, ss_cold | schematic | `signoff sim` of ota2; in the CI run ff_hot again printed no figure; pending |
| ota2_cm_phase_margin | at least 60 deg | 71.0 deg (tt), 70.3 deg (ss_cold), no figure at ff_hot | tt, ss_cold | schematic | same; pending |
| settling | at most 150 ns | 54.2 ns | ss_cold | schematic | CI run |
| bias_startup | at most 10 us | 0.35 us | ff_hot (worst) | schematic | CI run, three corners |
| trim_range_up | at least 15 mV | 15.41 to 15.49 mV | tt, six samples | schematic | CI run |
| trim_range_down | at least 15 mV | 15.42 to 15.47 mV | tt, six samples | schematic | CI run |
| trim_residual | at most 1 mV | 0.05 to 0.19 mV | tt, six samples | schematic | CI run |
| trim_drift (stretch) | at most 1 mV | 0.11 to 0.56 mV on samples 2 to 4; not measured on samples 1, 5 and 6, whose -40 C power-up stalled | tt | schematic | CI run |
| levelup_low_vddd (own) | 0 failures | 0 | ss_cold, VDDA 3.6 V, VDDD 1.08 V | schematic | CI run |
| clock_low_vddd (own) | at least 4 ns | 6.3 ns | ss_cold, VDDA 3.6 V, VDDD 1.08 V | schematic | CI run |
| conversion | at most 3 mV | 0.073 mV (tt), 0.147 mV (ss_cold), 0.049 mV (ff_hot) | worst of -0.7, 0.05 and 0.6 V at each corner | schematic | CI run |
| power | at most 1.6 mW | 1.20 mW (1.15 mW from VDDA, 0.05 mW from the references) | tt | schematic | CI run |
| test_mode_tone | at most 0.1 dB | 0.044 dB | tt | schematic | CI run, and the same figure from `signoff sim` of testmode |
| sndr, test_mode_gap, model_agreement | | not built | | model | pending |
| stimgen bench and flow rows | | not built | | | pending |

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

The whole circuit's operating point never converges with ngspice here (capacitor-only summing nodes and latches), so the whole-circuit benches start with `uic` and ramp the supplies over the first microsecond. Their first 16 clocks therefore include the power-up, and the 256 clocks after them fill one sinc2 window. They merge the extracted integrator's parallel fingers back into instances with `m` (these records draw no mismatch), and they run with gear integration and the KLU solver at reltol 5e-4, because the default 1e-3 stalls with "timestep too small" on clock edges (design note "Whole-circuit run time and stalled transients"). A conversion run that still stalls is run again with the sparse solver and says so in its log. ngspice would lower trtol from 7 to 1 for the whole test-mode deck because of its XSPICE devices; the deck keeps 7.

bench/comparator.sp checks the comparator alone (resolution time, and decisions at ±0.5 mV and ±1 mV at VCMO and 0.45 V on either side of it). It is a design check that no row names, so it is not in the sign-off configuration and CI does not run it; `make crossings` runs it.

The trim search runs on transistors. Integrator 1 runs with the real clock generator, bias and level shifters, its input shorted through the bench's source impedance, and its DAC bit alternating each clock. Each mismatch sample powers up once, and every trim code is then measured on the running transient over four clocks, so the sample's mismatch holds for every code. The model's cocotb tester, which will take this search over, is not built yet.

## Run time

One clock of the whole modulator costs about 9 to 11 s of CPU with the extracted integrator 1, its fingers merged and the KLU solver. The slot trial below measured 9.1 to 9.4 s for the conversion deck and 10.6 to 10.8 s for the test-mode deck, after the power-up. Each conversion record of 16 + 256 clocks therefore costs about 45 CPU-minutes and the test-mode record a little more. The device models dominate: each sg13_hv device brings seven inner nodes, and in an ngspice profile of the conversion deck 80 % of the time went into evaluating them (design note "Whole-circuit run time and stalled transients"). Without the merging step the extracted integrator costs about 1.6 times as much (design note "CI time-out with the extracted integrator in the test-mode record").

signoff starts its runs in the order of the specification's rows, and the ten whole-circuit records outnumber the eight cores, so `make test` gives signoff four slots a core and both configurations run at the same time. The choice comes from a slot trial (`tclsh scripts/slot_trial.tcl`) of the decks that `signoff sim` wrote for the conversion bench at tt, ss_cold and ff_hot (0.6 V) and for the test-mode bench at tt, cut to their power-up and 12 clocks, run side by side on 2026-12-21 while about three other ngspice runs shared the machine:

| Slots a core | Runs at once | Wall time | CPU a clock after the power-up | Clocks a second over the machine |
|---|---|---|---|---|
| one | 8 | 411 s | 11.0 s (10.5 to 11.7) | 0.23 |
| four | 32 | 1,306 s | 9.6 s (9.1 to 10.8) | 0.29 |

Four slots a core cost no more CPU a clock than one, and the machine got through about a quarter more clocks a second, because no core waited for the last run of a wave.

CI wall time: to be measured on a clean clone of this commit.

## Repository

| Folder | Contents |
|---|---|
| netlist/ | One block a file, and the top level |
| layout/ | integ1.py, the KLayout Python script that draws integrator 1 |
| bench/ | ngspice decks, and the Tcl command benches for conversion and trim |
| rtl/ | stimgen.sv |
| scripts/ | Wire-load and finger-merging steps, measurement procedures (decimation, sine fit, offset from drift, power), deck helpers, trim search, plots, crossings and the slot trial |
| signoff/ | The locked limits (copied unchanged), the configurations of the whole macro (models) and of integrator 1 (analog), and the pending list |
| tests/ | Unit tests, tests/cases/ (inputs written here), tests/faults/ (planted-fault patches) |
| doc/ | Design-review record, crossings page, design notes and the plots of this page |
