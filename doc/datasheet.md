# Kowsig datasheet

Kowsig is a second-order, single-bit, fully differential switched-capacitor sigma-delta modulator for a 10 kHz measurement channel, delivered as a hard macro on IHP SG13G2 sg13_hv devices. It runs from a 2.56 MHz clock (OSR 128) and a 3.0 to 3.6 V analog supply over -40 to 105 C, converts a ±1 V differential input against a 1 V reference, and returns one bit a clock at the 1.2 V logic level. Its sampling capacitors are split into two halves, which an on-chip bitstream generator drives in test mode, so that a production tester can measure SNR and trim offset through the digital pins alone. A 6-bit sign-magnitude trim moves the input-referred offset in 0.5 mV steps.

The macro contains two integrators (folded-cascode OTAs with switched-capacitor common-mode feedback), a StrongARM comparator with an SR latch, a constant-gm bias with start-up, a non-overlapping clock generator and level shifters.

## Pins

The pins are the ports of the kowsig subcircuit in netlist/kowsig.sp, in the order VDDA, VSSA, VDDD, INP, INN, VREF, VREFT, CLK, TEST_EN, STIM_A, STIM_B, TRIM0 to TRIM5 and BS.

| Pin | Direction | Domain | Description |
|---|---|---|---|
| VDDA, VSSA | supply | 3.0 to 3.6 V | Analog supply and ground. VSSA is also the logic ground, so there is no separate logic ground pin |
| VDDD | supply | 1.08 to 1.32 V | Logic supply |
| INP, INN | input | 0 to 1 V | Differential analog input, common mode 0.5 V, full scale ±1 V |
| VREF | input | 1.0 V | DAC and test-stimulus reference. It carries only switched charge |
| VREFT | input | 1.0 V | Feeds the trim divider (about 50 µA). Tie it to the VREF source on its own path |
| CLK | input | VDDD | 2.56 MHz master clock. High samples (PH1), low integrates (PH2), and the falling edge is the sampling instant |
| TEST_EN | input | VDDD | High selects test mode: the halves of the sampling capacitors take STIM_A and STIM_B instead of INP and INN |
| STIM_A | input | VDDD | Test stimulus for half A of each sampling capacitor, from the stimulus generator's STIM_A |
| STIM_B | input | VDDD | Test stimulus for half B of each sampling capacitor, from the stimulus generator's STIM_B |
| TRIM[5:0] | input | VDDD | Offset trim, sign and magnitude. TRIM[5] is the sign and TRIM[4:0] the magnitude in 0.5 mV steps |
| BS | output | VDDD | Bitstream, one bit a clock, valid late in PH2 |

### Stimulus generator

The stimulus generator (rtl/stimgen.sv) is a separate logic block on sg13g2_stdcell at VDDD, placed and routed on its own outside the kowsig netlist, and its two outputs drive the macro's STIM_A and STIM_B. Connect its CLK and TEST_EN to the same signals as the macro's.

| Pin | Direction | Domain | Description |
|---|---|---|---|
| CLK | input | VDDD | The macro's 2.56 MHz clock |
| RST_N | input | VDDD | Reset, active low |
| TEST_EN | input | VDDD | High runs the stimulus |
| LEVEL[2:0] | input | VDDD | Stimulus level. Code 0 is the zero-mean idle pattern, codes 1 to 7 are tones at -3 dBFS and 3 dB lower each step (code 2 is -6 dBFS) |
| FSEL | input | VDDD | Stimulus tone, 0 for fs/1024 (2.5 kHz) and 1 for fs/256 (10 kHz) |
| DELAY[3:0] | input | VDDD | Delay of STIM_B behind STIM_A, 0 to 15 clocks |
| STIM_A | output | VDDD | Stimulus bit for half A, to the macro's STIM_A |
| STIM_B | output | VDDD | STIM_A delayed by DELAY clocks, to the macro's STIM_B |

The generator's registers change on the rising edge of CLK, so its outputs settle through the whole sampling phase before the falling edge fixes the sample. A change of LEVEL or FSEL restarts the tone, and the generator's outputs stay low while TEST_EN is low.

## Operating conditions

| Quantity | Minimum | Typical | Maximum |
|---|---|---|---|
| VDDA | 3.0 V | 3.3 V | 3.6 V |
| VDDD | 1.08 V | 1.2 V | 1.32 V |
| Temperature | -40 C | 27 C | 105 C |
| CLK | | 2.56 MHz | |
| VREF, VREFT | | 1.0 V | |
| Input common mode | | 0.5 V | |
| Signal band | | 10 kHz | |

The corners of the tables below are tt (typical process, 3.3 V, 27 C, VDDD 1.2 V), ss_cold (slow process and worst-case passives, 3.0 V, -40 C, VDDD 1.08 V) and ff_hot (fast process and best-case passives, 3.6 V, 105 C, VDDD 1.32 V).

## Using the macro

Drive INP and INN from a source of about 500 ohm or less each, and decouple VREF and VREFT at their pins (the benches use 10 ohm and 100 nF). The first 16 clocks after the supplies come up cover the power-up of the bias, the common modes and the loop, so discard them. Decimate BS with a sinc2 or longer filter. One 256-bit sinc2 window resolves a DC input to within about 1 mV.

### Test mode

With TEST_EN high, half A of each sampling capacitor takes the generator's bit STIM_A and half B takes STIM_B, which is STIM_A delayed by DELAY clocks. The equivalent input is their mean times VREF, so the generator's shaped noise is filtered by (1 + z^-DELAY)/2 before it meets the loop. A tester measures SNR through BS alone. LEVEL code 0 gives a zero-mean pattern, which the offset trim uses.

### Offset trim

Hold TEST_EN high with LEVEL at 0, decimate BS long enough to resolve a quarter of a trim step, and search TRIM over its 63 codes. The cocotb tester in tester/ does this on the model: it averages 16 consecutive sinc2 outputs a code (2,175 bits, at most 0.06 mV of error), takes the sign from code 0, and then sets the magnitude bits one by one. It then measures the next code beyond the last one that keeps code 0's sign, and keeps whichever of the two reads nearer zero. You need this last comparison, because the trim units are not exactly binary and the steps between adjacent codes are uneven. The tester holds DELAY at 7 throughout. The code found is then held on TRIM. In CI the trim bench measures the tester's code and its neighbours on transistors and fails when the code nearest zero lies more than one code away; the drift from -40 to 105 C at that code is measured by `make trim SEED=N`, which CI no longer runs (since commit 9213c35), so the drift figure below comes from the run of c40d2f6.

## Performance

Key figures over the three corners, from the CI run of commit 01123a8 (`.ci/run` on a clean clone with an empty HOME, 2026-12-22, exit code 0 in 2,592 s); the drift comes from the CI run of commit c40d2f6, the last that measured it. Integrator 1 is its extracted layout (capacitance only) in every transistor figure, and the other blocks are schematics with estimated wire loads. Model figures come from the real-number model with the parameters that the model bench derived at that corner from short runs of the extracted integrator 1.

| Quantity | Value | Source |
|---|---|---|
| SNDR at -3 dBFS, 10 kHz band | 80.8 dB at tt, 81.0 at ss_cold, 81.4 at ff_hot, mean of three noise seeds (limit 78 dB) | model |
| Ideal-loop SQNR at -3 dBFS | 83.4 dB | model, ideal parameters |
| Noise estimate in band | 17.4 uV at tt, 14.7 at ss_cold, 20.7 at ff_hot | `.noise` in PH1 and PH2, an estimate |
| DC conversion error (one 256-bit sinc2 window) | 0.54 to 1.20 mV over -0.7 to 0.6 V (limit 3 mV) | extracted |
| Analog power at tt | 1.235 mW (limit 1.6 mW) | extracted |
| OTA1 DC gain, phase margin | 72.6 dB and 78.8 deg at worst (limits 60 dB, 60 deg) | extracted |
| Settling of integrator 1 to 0.05 % | 49.7 ns at ss_cold (limit 150 ns) | extracted |
| Trim reach | +17.13 to +17.23 mV and -16.82 to -16.90 mV (limit 15 mV) | extracted, six samples |
| Offset after trim at the tester's code | 0.05 to 0.40 mV (limit 1 mV) | extracted, six samples |
| Offset drift from -40 to 105 C at that code | 0.07 to 0.38 mV (stretch limit 1 mV), CI run of commit c40d2f6; now measured by `make trim` only | extracted, six samples |
| Test-mode tone gain error | 0.0019 dB at tt (limit 0.1 dB) | extracted |
| Test-mode gap at -6 dBFS, DELAY 7 | 4.42 dB at tt, 3.27 at ss_cold, 3.13 at ff_hot, mean of three noise seeds (limit 3 dB, missed at every corner) | model |
| Model against transistors, integrator 1 rms swing | within 0.011 to 0.151 % (limit 5 %) | model and extracted |

Each model SNDR and gap is the mean of three noise seeds, and its standard error, from the spread of the seeds in `make model` at each corner on a fresh clone of commit 9bd5efd (2026-12-23, the same means as the CI run), is 0.22, 0.35 and 0.38 dB for SNDR and 0.07, 0.22 and 0.76 dB for the gap at tt, ss_cold and ff_hot. The miss at ff_hot therefore lies within one standard error of the limit, and the 10 kHz gap comes from one seed.

The offset after trim holds for the code that the tester finds on the model from the offset measured on transistors in normal mode with the input shorted. The model adds the same offset in both modes. On transistors, test mode reads a slightly different offset, which the model does not carry, so a part trimmed through test mode can keep more residual than these figures.

## Results at every corner

Every row of the specification and the project's own rows, from the same CI run (commit 01123a8). The trim bench in that run did not measure the drift, so its row gives the figures of the CI run of commit c40d2f6. The table is printed by `tclsh scripts/results_table.tcl` from that run's values (build/signoff/kowsig/spec/values.csv) and the limits files. Where a row runs at several points the point is given in parentheses. Trim rows run at 3.3 V and 27 C with six mismatch samples. The stimulus generator's rows have no analog corner: its bench and reset test run the RTL in Icarus, and its flow times the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners itself, routed, with the flow's extracted parasitics. The settling row also passes in integrator 1's own configuration (49.666 ns, DRC clean, LVS matched).

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| sndr | at least 78 dB | 80.849 | 80.982 | 81.426 |
| test_mode_gap | at most 3 dB | 4.417 | 3.273 | 3.133 |
| test_mode_gap_stretch | at most 1.8 dB (stretch) | 4.417 | 3.273 | 3.133 |
| model_agreement | at most 5 % | 0.151 (vin=-0.7), 0.044 (vin=0.05), 0.049 (vin=0.6) | 0.107 (vin=-0.7), 0.016 (vin=0.05), 0.024 (vin=0.6) | 0.105 (vin=-0.7), 0.011 (vin=0.05), 0.011 (vin=0.6) |
| trim_range_up | at least 15 mV | 17.2137 (sample 1), 17.2341 (sample 2), 17.2162 (sample 3), 17.1865 (sample 4), 17.1323 (sample 5), 17.2118 (sample 6) | - | - |
| trim_range_down | at least 15 mV | 16.8974 (sample 1), 16.8532 (sample 2), 16.8558 (sample 3), 16.8798 (sample 4), 16.8219 (sample 5), 16.8633 (sample 6) | - | - |
| trim_residual | at most 1 mV | 0.3548 (sample 1), 0.1256 (sample 2), 0.1991 (sample 3), 0.045 (sample 4), 0.0612 (sample 5), 0.4007 (sample 6) | - | - |
| trim_drift | at most 1 mV (stretch) | not measured in CI (signoff/pending); in the CI run of commit c40d2f6: 0.1216 (sample 1), 0.1117 (sample 2), 0.3816 (sample 3), 0.3498 (sample 4), 0.067 (sample 5), 0.1878 (sample 6) | - | - |
| ota1_gain | at least 60 dB | 73.2243 | 72.6246 | 74.17 |
| ota1_phase_margin | at least 60 deg | 79.3447 | 79.8429 | 78.7828 |
| ota1_cm_phase_margin | at least 60 deg | 89.2601 | 88.8233 | 89.775 |
| ota2_phase_margin | at least 60 deg | 83.3203 | 83.6821 | 82.7702 |
| ota2_cm_phase_margin | at least 60 deg | 70.9505 | 70.2688 | 71.6371 |
| settling | at most 150 ns | - | 49.666 | - |
| bias_startup | at most 10 us | 0.208516 | 0.336635 | 0.336458 |
| conversion | at most 3 mV | 0.9033 (vin=-0.7), 0.7812 (vin=0.05), 0.8301 (vin=0.6) | 0.6592 (vin=-0.7), 0.5371 (vin=0.05), 0.8301 (vin=0.6) | 1.0254 (vin=-0.7), 1.0254 (vin=0.05), 1.1963 (vin=0.6) |
| power | at most 1.6 mW | 1.2334 (vin=-0.7), 1.2353 (vin=0.05), 1.2336 (vin=0.6) | - | - |
| test_mode_tone | at most 0.1 dB | 0.0019 | - | - |
| stimgen_bench | at most 0 | 0.0 | - | - |
| stimgen_reset | at most 0 | 0.0 | - | - |
| stimgen_route | at most 0 | 0.0 | - | - |
| stimgen_setup_slow | at least 0 ns | 174.1806 | - | - |
| stimgen_hold_slow | at least 0 ns | 0.5485 | - | - |
| stimgen_setup_fast | at least 0 ns | 174.7173 | - | - |
| stimgen_hold_fast | at least 0 ns | 0.0986 | - | - |
| stimgen_derate | at least 5 % | 5.0 | - | - |
| levelup_low_vddd | at most 0 | - | 0.0 (vdd=3.6 vddd=1.08) | - |
| clock_low_vddd | at least 4 ns | - | 6.232 (vdd=3.6 vddd=1.08) | - |
| test_path | at most 2 % | 0.769898 | 0.852311 | 0.604586 |
| ota1_gain_swing | at least 60 dB | 69.8001 | 69.7876 | 69.71 |
| ota1_gain_swing_low_supply | at least 60 dB | - | - | 67.3225 (vdd=3.0) |
| ota2_gain_swing | at least 40 dB | 62.1834 | 59.4836 | 62.8427 |
| ota2_gain_swing_low_supply | at least 40 dB | - | - | 51.6477 (vdd=3.0) |

The sources are: sndr, test_mode_gap and its stretch, the model; model_agreement, the model against the extracted integrator 1; the OTA1, settling, test_path, conversion, power, test_mode_tone and trim rows, benches that contain the extracted integrator 1; the OTA2, bias, level-shifter and clock rows, schematics with estimated wire loads. OTA2's margins and gains come from its own bench around integrator 2's schematic.

## Curves

![Model spectrum at -3 dBFS](model_spectrum.png)

The model's bitstream spectra at tt from the model bench of the CI run of commit 01123a8 (`.ci/run` on a clean clone with an empty HOME, 2026-12-22): normal mode at -3 dBFS with a 2.6 kHz tone (noise seed 1), and test mode at -6 dBFS, 2.5 kHz and DELAY 7. Each record is 65,536 clocks after 1,024, with a 4-term Blackman-Harris window, so a bin is 39.06 Hz wide and a tone's power spreads over its window's main lobe, and its peak bin reads about 3 dB under its level. Drawn by scripts/model_plot.tcl from that run's spectra; `make model` draws the same plot from a new run.

![SNDR against input level](sndr_level.png)

SNDR in the 10 kHz band against the level of a 2.6 kHz tone, on the model with the parameters that the model bench of the CI run of commit 01123a8 (`.ci/run` on a clean clone with an empty HOME, 2026-12-22) derived at tt (mean of three noise seeds a level, 65,536 clocks a record). Drawn by `tclsh scripts/sndr_sweep.tcl` from that run's parameter file. SNDR peaks at 82.2 dB at -4.5 dBFS, reads 80.8 dB at -3 dBFS and 8.2 dB at -80 dBFS, so the dynamic range is about 88 dB, and falls to 71.1 dB at -1 dBFS as the loop nears overload.

![Test-mode gap against DELAY](dtest_gap.png)

Normal-mode and test-mode SNR at -6 dBFS with the 2.5 kHz tone, and their gap, against DELAY, from `make dtest LEVEL=-6 DELAY=7` at commit c40d2f6 (2026-12-22). This is the ideal loop with 24 uV of input noise in band and one noise seed, so each point scatters by about 1 dB. At DELAY 7 it read 81.25 dB, 77.68 dB and a 3.58 dB gap at 2.5 kHz, and a 3.27 dB gap at 10 kHz. DELAY 0 gives 8.4 dB, because the two halves then carry the same bit and the generator's shaped noise reaches the loop unfiltered. A longer study on the ideal loop (16 seeds of 1,048,576 points, four tones) gave a mean gap of 0.9 to 1.0 dB at 24 uV and 1.5 to 1.9 dB with kT/C noise alone (design note "Test-mode gap and the periodic stimulus"). The generator's own in-band SNR, harmonics left out, prints as above 300 dB, because its bitstream repeats once a tone period and all its error lies on harmonics of the tone.

![Trim transfer on transistors](trim_transfer.png)

Input-referred offset against the trim code for the six mismatch samples of the trim bench in the CI run of commit 01123a8 (`.ci/run` on a clean clone with an empty HOME, 2026-12-22), extracted integrator 1 at 3.3 V and 27 C. Each sample shows codes 0, +31 and -31, the tester's code and the neighbours that the bench measured beside it. The step is 0.54 to 0.56 mV. Drawn by `tclsh scripts/trim_plot.tcl` from the samples' logs.

![Integrator 1 layout](integ1_layout.png)

Integrator 1 is drawn from the kit's PCells by layout/integ1.py (`make layout`). It measures 279.2 by 327.1 um. Its input pair is a common-centroid array with dummies, the four sampling-capacitor halves sit in a common-centroid array with a dummy ring, and the trim units and the ten rsil divider segments are placed one by one. The other blocks are not drawn yet, so the macro's area is not known.

## Limitations

- The test-mode gap misses its 3 dB limit on the model at tt (4.42 dB), ss_cold (3.27 dB) and ff_hot (3.13 dB), with standard errors of 0.07, 0.22 and 0.76 dB. In test mode the three-level input steps integrator 1 by up to 1 V a clock and takes it to 1.9 to 2.3 V differential, beyond the 1.6 V that OTA1's ±0.8 V a side allows. No generator NTF tried moves that peak, so a fix needs a change of the test-mode input network or of the loop's scaling. Use test mode for SNR screening and offset trim with this in mind.
- The stimulus generator's error lies on harmonics of its tone. Test mode therefore measures SNR, not the modulator's distortion: at 2.5 kHz the generator's harmonics set the test-mode SNDR about 6 dB under normal mode.
- The model's noise is an estimate. It comes from `.noise` of integrator 1 with its switches held in PH1 and in PH2, because ngspice has no periodic noise analysis.
- The model extrapolates OTA1's gain beyond 0.8 V a side along its fall from 0.4 to 0.8 V, because no bench measures it there. Its comparator offset comes from a servo deck without mismatch, so it is the systematic offset only (0.0000 mV at each corner in the model bench of the CI run of commit 01123a8, resolved to half a servo step, 0.025 mV, on the schematic comparator).
- The tester's code can be one LSB off the best code, because the trim units are not exactly binary (bits 0 to 2 weigh 0.58 to 0.62 mV a unit, bits 3 and 4 0.53 mV) and the tester models the trim as a straight line through codes ±31. The residual stays under 0.4 mV at the code found from the normal-mode offset. On transistors, test mode reads a slightly different offset, which the model does not carry, so a part trimmed through test mode can keep more residual than this.
- Only integrator 1 is drawn. The other blocks are simulated as schematics with estimated wire loads.
