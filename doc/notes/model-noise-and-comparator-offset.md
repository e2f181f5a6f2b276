# Model noise in PH1 and the comparator's offset

The first model took its PH1 noise as kT/C computed for 1 pF a side and ran with no comparator offset. The PH1 figure was left on a formula because no net of the sampling capacitors was thought to be named in the extracted integrator 1. It is named: the extraction carries the schematic's names for the nets of integrator 1's network (xnet_lpa, xnet_lpb, xnet_rsp and their N-side twins), as the merged netlist of any model bench run shows. No deck measured the comparator's offset.

The model bench now runs two more block decks at its corner:

- bench/model_noise_ph1.sp holds integrator 1 in PH1, tied at the step ramp's values at the end of its last PH1, and integrates the noise across the sampling capacitors (each side's two halves averaged, less its right plate, P less N) from 1 Hz to 100 GHz. At tt it read 89.6 uV against 91.0 uV of kT/C for 1 pF a side, at ss_cold 75.5 against 80.2 uV, and at ff_hot 105.7 against 102.2 uV (`signoff sim` of model, extracted integrator 1, 2026-12-22). At tt the total up to 1, 10 and 100 GHz read 84.0, 88.6 and 89.6 uV. The bench finds the plates' nets by connectivity (blocks::sampling_nets, tested in tests/test_model_blocks.tcl): each side's two 18.2 um halves share a right plate, and that side's PH2 switch joins it to the labelled summing node. A layout fault's extraction keeps only the names that the top cell labels, so the schematic's names cannot be relied on there.
- bench/model_comparator.sp runs the comparator with its clock generator, its loads and the level shifter in a servo loop: after each decision the input steps 0.05 mV against it, so it toggles about the trip point, and the mean over 32 clocks gives the offset to within half a step. It read 0.0000 mV at tt, ss_cold and ff_hot with a 0.098 mV span, two steps, so the comparator decides ±0.05 mV without hysteresis at every corner (same runs). The bench fails when the span exceeds three steps, a servo that never locked.

With these the model bench read an SNDR of 80.85, 80.98 and 81.43 dB and a gap of 4.42, 3.27 and 3.13 dB at tt, ss_cold and ff_hot (same runs), against 80.60, 81.3 and 81.0 dB and 4.16, 3.50 and 2.95 dB in the CI run of commit c40d2f6. The noise changed by a few percent, and the gap of three 65,536-clock records moves by more than that with any change of the noise (design note "Test-mode gap and the periodic stimulus"), so the gap at ff_hot now misses 3 dB too.

The planted fault on Ci1 (tests/faults/integ1_ci1_size.patch) still fails the sndr row through these decks: in a scratch configuration with the model bench and that fault alone (`signoff run --only faults`, 2026-12-22, 530 s), the faulted model read 70.99, 71.23 and 72.26 dB at tt, ss_cold and ff_hot, and the clean run 80.85, 80.98 and 81.43 dB.
