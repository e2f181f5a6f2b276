# Trim tester one code off the transistor bisection

The trim tester runs on the model with the sample's offset at code 0 and one mean step for each sign, taken from codes +31 and -31 on transistors. On sample 1 the tester chose code -4 and the transistor bisection code -3. The bench allows one code between them, so the run passed, but the tester's code left 0.350 mV where code -3 left 0.185 mV.

The figures come from `signoff sim` of trim at tt on a scratch copy of signoff/kowsig.toml, 2026-12-22, extracted integrator 1 with merged fingers.

| Code | Transistors (mV) | Model with the mean steps (mV) |
|---|---|---|
| 0 | 2.001 | 2.001 |
| -2 | 0.761 | 0.911 |
| -3 | 0.185 | 0.366 |
| -4 | -0.350 | -0.179 |
| -8 | -2.206 | -2.360 |
| -16 | -6.417 | -6.720 |
| -31 | -14.896 | -14.896 |

## Cause

The trim array is not linear at the scale of a step. From the same run, the weight of each negative bit is 0.58 mV a unit for bit 0, 0.62 for bit 1, 0.59 for bit 2 and 0.53 for bits 3 and 4, against a mean of 0.545 mV over code -31. The small bits weigh more a unit than the large ones, so the model's straight line leaves codes -2 to -4 0.15 to 0.18 mV above the transistors, and codes -8 and -16 0.15 and 0.30 mV below them. What sets the per-bit difference (wiring or the units' own edges) was not separated.

## Fix

None in the circuit yet. The bench measures the tester's code on transistors, so residual_mv is the true offset at that code, and it fails when the tester and the bisection are more than one code apart. A model that takes each bit's weight from transistor runs would remove the error, but it needs five more transistor points a side for every sample.
