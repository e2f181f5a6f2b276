# Model step ramp: run time and the gain it reads

The model bench takes OTA1's gain against swing, the integrator gain, the leak and the offset from one transient of integrator 1 (bench/model_step.sp), with its real clock generator, bias, integrator 2 and comparator, and the DAC bit walking integrator 1's output across its range. Two things went wrong on the way.

## Run time

The first ramp had 18 clocks (four warm-up clocks, then 0 to -1.5 V, up to +1.5 V and back) with the time step held to 1 ns. It had used 3.4 CPU-minutes at tt before reaching clock 4, on a machine shared with four other ngspice runs (`signoff sim` of the model bench, 2026-12-22, extracted integrator 1 with merged fingers, other blocks schematic with estimated wire loads). Runs of the first 400 ns of that deck in ngspice showed where the time went:

| Deck, first 400 ns at tt | Accepted points | Newton iterations | CPU |
|---|---|---|---|
| Step ramp, normal mode | 964 | 19,789 | 49 s |
| The same deck with TEST high | 679 | 4,167 | 15 s |
| The same, 800 ns, normal mode | 1,775 | 24,614 | 103 s |

The extra cost of normal mode lies in the first clock after the operating point, where the input switches close onto the 500 ohm sources. After it, a clock costs about as much in either mode (about 800 points and 7 iterations a point).

The ramp now starts integrator 1 at -0.5 V and integrator 2 at +0.5 V through the offsets of the operating-point ties, so it needs one warm-up clock and nine clocks in all, and it runs with ngspice's own time step. Integrator 2 then stays within 1.5 V differential over the ramp.

## Incremental against large-signal gain

The first fit took the gain of each step as the output step over the summing-node step, read at the step's mean swing. That is the incremental gain, while the model's charge equation places the summing nodes at -V/A(V), the large-signal gain. On a synthetic ramp whose large-signal gain falls from 73.5 dB to 69.8 dB at 0.8 V a side, the incremental fit read 73.3 dB at balance, and a parabola in 1/A read 73.76 dB (tests/test_model_blocks.tcl). The fit now takes the summing-node voltage at the end of every PH2 against V, V s^2 and V s^4, with the offset as a free term, and reads that curve within 0.05 dB.

## Operating point under KLU

At ff_hot the first ramp's operating point failed (gmin and source stepping both failed), ngspice fell back to a transient operating point, and both outputs of integrator 1 sat at VDDA for the first two clocks, so the ramp spanned only -0.08 to +1.30 V and the gain fit stopped (`signoff sim` of the model bench at ff_hot, 2026-12-22). The same deck's operating point alone converged with the sparse solver and failed with KLU, with and without the tie offsets. With the sparse solver the ramp's transient took 173 s at tt, 368 s at ss_cold and 189 s at ff_hot, against 174 s with KLU at tt and at ss_cold, on the same shared machine. The bench therefore finds the operating point alone under KLU first (a few seconds), runs the ramp with KLU where that converges and with the sparse solver where it does not, and fails if ngspice still falls back to a transient operating point.
