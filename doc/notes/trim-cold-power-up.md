# Trim drift and the cold power-up

The trim bench measures drift at the found code from two new power-ups of the same mismatch sample, one at -40 C and one at 105 C. In the clean-clone CI run of commit 86c37de, samples 1, 5 and 6 stalled with "timestep too small" in the supply ramp of the -40 C power-up, even at reltol 1e-4, and the bench left their drift unmeasured. In that netlist the trim units of a bit were one instance with m, so each bit took one mismatch draw.

With every trim unit its own instance, the same bench measured drift on all six samples at tt (`signoff sim` of trim, schematic with estimated wire loads, 2026-12-21). The stall was not reproduced: the old netlist's sample 1, powered up at -40 C at code 0, also ran through. No single cause was found, and the stalls are taken to be the same numerical stall as in the whole-circuit records (design note "Clock edges, time steps and the KLU solver").

Two changes remove an unrealistic start and keep a stall from costing the figure at once:
- Each trim pin is now a copy of the VDDD source, so a set bit ramps with VDDD, as a tester's driver does. Before, a set bit stood at 1.2 V from the first instant while VDDD was still at 0 V.
- A power-up that stalls is run again with reltol 2e-5 on the ramp before the drift is given up. A drift that is still missing prints no figure, so the stretch row shows it as missing.

The figures of both runs are in the table below, from `signoff sim signoff/kowsig.toml trim --corner tt` on 2026-12-21 (schematic with estimated wire loads). Both ran on the same netlists. The first run used the bench as it was before these changes, with sample 6 running with the KLU solver.

| Sample | Found code | Reach up (mV) | Reach down (mV) | Residual (mV) | Drift, first run (mV) | Drift, changed bench (mV) |
|---|---|---|---|---|---|---|
| 1 | 1 | 15.547 | 15.546 | 0.093 | 0.304 | 0.307 |
| 2 | -8 | 15.476 | 15.481 | 0.219 | 0.035 | 0.036 |
| 3 | 4 | 15.466 | 15.438 | 0.230 | 0.669 | 0.673 |
| 4 | -1 | 15.425 | 15.500 | 0.132 | 0.536 | 0.529 |
| 5 | -3 | 15.501 | 15.528 | 0.209 | 0.476 | 0.477 |
| 6 | -2 | 15.564 | 15.592 | 0.059 | 0.554 | 0.562 |

Reach and residual are those of the changed bench. They differ from the first run by at most 0.006 mV, because the trim pins are now driven by other source elements. No power-up stalled in either run.
