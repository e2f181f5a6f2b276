# Trim search and common-mode settling on the extracted integrator

With the extracted integrator 1, the first trim runs gave a reach that depended on the order of the codes. In `signoff sim` of trim at tt without mismatch (extracted, 2026-12-21), code 0 read -1.99 mV at the start of the search, code +31 read 16.97 mV and code -31 read -16.44 mV, so the reach came out 18.96 mV up and 14.45 mV down. Code 1 read 1.32 mV at the end of the same search, far above code 0, and the drift came out 3.1 mV.

## Cause

After the supply ramp, the output common modes of both integrators sit at VDDA for the first clocks, and every clock their CMFB refresh capacitors carry charge from the outputs into VCMO. VCMO comes from the bias block's 250 kohm divider with 4.8 pF of decoupling, so it is pumped up to about 2.0 V and then takes about 30 clocks to come down to 1.61 V. The output common mode follows it down. The CMFB control node itself settles within 10 clocks (0.792 V from clock 10 on). The schematic shows the same common-mode path, but its offset stays between -0.02 and 0.02 mV from clock 12 on. The drawn integrator turns the falling common mode into offset, about 2.7 mV over the 0.37 V fall between clocks 12 and 30, so a warm-up of 12 clocks measured code 0 while it was still moving.

The figures below come from scratch runs of a deck written from the trim bench that holds code 0 from power-up for 100 clocks (60 at -40 C and 105 C) at tt without mismatch, on 2026-12-21. The offset is taken over the four clocks that start at the given clock, as the bench takes it.

| Clock | Output common mode (V), extracted, 27 C | VCMO (V), extracted, 27 C | Offset (mV), extracted, 27 C | Offset (mV), extracted, -40 C | Offset (mV), extracted, 105 C | Offset (mV), schematic, 27 C |
|---|---|---|---|---|---|---|
| 12 | 2.014 | 1.859 | -1.990 | -1.486 | -2.417 | 0.012 |
| 16 | 1.788 | 1.712 | -0.444 | -0.238 | -0.536 | 0.002 |
| 20 | 1.699 | 1.650 | 0.270 | 0.334 | 0.269 | 0.000 |
| 24 | 1.663 | 1.625 | 0.542 | 0.606 | 0.578 | -0.014 |
| 28 | 1.649 | 1.615 | 0.710 | 0.726 | 0.698 | 0.000 |
| 30 | 1.646 | 1.613 | 0.713 | 0.769 | 0.714 | -0.004 |
| 40 | 1.641 | 1.609 | 0.752 | 0.811 | 0.738 | -0.009 |
| 56 | 1.642 | 1.609 | 0.736 | 0.807 | 0.738 | -0.008 |

## Fix

The bench then waited 30 clocks after the supply ramp (24 since the faster VCMO, below), at the first power-up and at each power-up of the drift measurement. At clock 30, code 0 is within 0.05 mV of its settled value at all three temperatures, which is a tenth of a trim step. It measures code 0 again after the search and fails when it has moved by more than a quarter step (0.125 mV), so a warm-up that is too short cannot pass unseen.

A production tester must also wait about 30 clocks (12 us) after power-up before it measures the first code (24 clocks since the faster VCMO divider, section "Faster VCMO" below).

## Results

The figures below come from `signoff sim signoff/kowsig.toml trim --corner tt` with the changed bench on the extracted integrator 1, on 2026-12-21. Samples 2 to 6 come from one run. The bench took the KLU solver for its first attempt while these runs went on, so samples 2 and 3 ran with the sparse solver and samples 1 and 6 with KLU. In the first run, sample 1 stalled with "timestep too small" in its supply ramp at both attempts of the bench as it then was (sparse solver, ramp at reltol 1e-4), within 40 s of its start. The second run took KLU first and ran through, and a third run of the same bench gave the same figures for it. The sparse stall was not tried again. The bench now retries with the ramp at reltol 2e-5, as the drift power-ups already did. Sample 2, run again with KLU, gave offsets within 0.011 mV of its sparse run (17.224, 16.850, 0.022 and 0.152 mV, 2649 s of CPU). The schematic figures are those of the trim bench with the 12-clock warm-up (design note "Trim drift and the cold power-up").

| Sample | Found code | Reach up (mV) | Reach down (mV) | Residual (mV) | Drift (mV) | Code 0 change over the search (mV) | CPU (s) | Schematic reach up, down, residual, drift (mV) |
|---|---|---|---|---|---|---|---|---|
| 1 | -3 | 17.189 | 16.843 | 0.198 | 0.075 | 0.047 | 2598 | 15.547, 15.546, 0.093, 0.307 |
| 2 | -2 | 17.234 | 16.851 | 0.028 | 0.146 | 0.043 | 2530 | 15.476, 15.481, 0.219, 0.036 |
| 3 | -3 | 17.194 | 16.772 | 0.178 | 0.111 | 0.052 | 2540 | 15.466, 15.438, 0.230, 0.673 |
| 4 | -2 | 17.313 | 16.926 | 0.300 | 0.117 | 0.061 | 3199 | 15.425, 15.500, 0.132, 0.529 |
| 5 | 1 | 17.215 | 16.795 | 0.217 | 0.103 | 0.052 | 3092 | 15.501, 15.528, 0.209, 0.477 |
| 6 | -1 | 17.223 | 16.811 | 0.101 | 0.081 | 0.053 | 2722 | 15.564, 15.592, 0.059, 0.562 |

Every row is met on every sample. A sample now runs about 145 clocks (42 to 53 CPU-minutes on a shared machine), where the bench with the 12-clock warm-up ran about 86.

Code 0 still rises by 0.04 to 0.06 mV over the search, the rest of the settling seen in the table above. The drawn trim steps are larger than the schematic's, about 0.555 mV a step up and 0.543 mV down against 0.5 mV, so the reach is 17.2 mV up and 16.8 mV down. The two arrays differ by about 2.4 %, which no settling explains, because code 0 holds through the search. The residual is still at most 0.30 mV.

With the fingers merged, one mismatch draw a device (design note "CI time-out with the extracted integrator in the test-mode record"), all six samples met every trim row in `signoff sim signoff/kowsig.toml trim --corner tt` on the same day (extracted). The draws differ from the unmerged runs above, so the samples' offsets differ too.

| Sample | Found code | Reach up (mV) | Reach down (mV) | Residual (mV) | Drift (mV) | Code 0 change over the search (mV) | CPU (s) |
|---|---|---|---|---|---|---|---|
| 1 | -3 | 17.251 | 16.845 | 0.184 | 0.109 | 0.049 | 2022 |
| 2 | -1 | 17.248 | 16.839 | 0.130 | 0.122 | 0.051 | 2058 |
| 3 | -2 | 17.237 | 16.833 | 0.199 | 0.299 | 0.057 | 2035 |
| 4 | 3 | 17.199 | 16.857 | 0.043 | 0.293 | 0.048 | 2043 |
| 5 | 0 | 17.173 | 16.774 | 0.014 | 0.088 | 0.070 | 2038 |
| 6 | -5 | 17.223 | 16.831 | 0.276 | 0.210 | 0.034 | 2033 |

The reach is about 11 % above the 15.5 mV of the plan on the drawn integrator, against 15.4 to 15.6 mV on the schematic, so one code moves the offset by about 0.55 mV and the residual can reach 0.28 mV.

## Faster VCMO

The 30-clock warm-up at each of the three power-ups made a trim sample cost about as much as a conversion record, and the CI run did not fit its time (design note "CI time-out with the extracted integrator in the test-mode record"). The table above shows VCMO as the slowest node: it sheds the pumped charge through the divider's source resistance, about 300 kohm in the kit's rhigh model (the netlist's comment said 250 kohm), with 4.8 pF and more, about 4.5 clocks a time constant. The bias block's divider resistors are now a quarter of their length (154 and 145 kohm in the kit's model with 1.65 V across each, 75 kohm seen from VCMO, 11 uA instead of 2.8 uA through the divider, 27 uW more at 3.3 V), with the same 4.8 pF, so its time constant is 0.36 us. VCMO moved from 1.6007 V to 1.5999 V at tt (operating point of the bias block alone), and the bias start-up row still reads 0.21, 0.34 and 0.34 us at tt, ss_cold and ff_hot (`signoff sim` of bias, schematic, 2026-12-21).

The same scratch deck as above, with the new divider (extracted integrator 1, tt without mismatch, 40 clocks at each temperature, 2026-12-21):

| Clock | Output common mode (V), 27 C | Summing-node common mode (V), 27 C | VCMO (V), 27 C | Offset (mV), 27 C | Offset (mV), -40 C | Offset (mV), 105 C |
|---|---|---|---|---|---|---|
| 12 | 1.708 | 0.045 | 1.612 | -1.431 | -1.016 | -1.833 |
| 16 | 1.636 | 0.346 | 1.601 | 0.239 | 0.394 | 0.149 |
| 20 | 1.634 | 0.430 | 1.602 | 0.666 | 0.730 | 0.638 |
| 24 | 1.634 | 0.447 | 1.602 | 0.729 | 0.812 | 0.725 |
| 28 | 1.634 | 0.450 | 1.602 | 0.756 | 0.800 | 0.755 |
| 36 | 1.635 | 0.451 | 1.602 | 0.737 | 0.826 | 0.746 |

VCMO now settles by clock 16. What remains is the common mode of the summing nodes, which only the sampling capacitors' charge exchange sets, about 2.5 clocks a time constant. At clock 24 code 0 is within 0.03 mV of its value over clocks 28 to 36 at all three temperatures, so the bench now waits 24 clocks at each power-up, 18 fewer a sample, and keeps its 0.125 mV check of code 0 after the search.

Sample 3 of the trim bench with the new divider and the 24-clock warm-up (the bench run by hand with the header and extracted netlist that signoff had written for that sample, 2026-12-21, while other runs shared the machine): reach 17.216 mV up and 16.856 mV down, residual 0.187 mV at code -2, drift 0.382 mV, code 0 moved by 0.021 mV over the search, and 1,646 s of CPU, against 17.237 mV, 16.833 mV, 0.199 mV at code -2, 0.299 mV and 2,003 s with the old divider and 30 clocks (CI run of commit 7721edf, stopped before its end).
