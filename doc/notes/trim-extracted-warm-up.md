# Trim search on the extracted integrator: common-mode settling after power-up

With the extracted integrator 1, the first trim runs gave a reach that depended on the order of the codes. In `signoff sim` of trim at tt without mismatch (extracted, 2026-12-21), code 0 read -1.99 mV at the start of the search, code +31 read 16.97 mV and code -31 read -16.44 mV, so the reach came out 18.96 mV up and 14.45 mV down. Code 1 read 1.32 mV at the end of the same search, far above code 0, and the drift came out 3.1 mV.

## Cause

After the supply ramp, the output common mode of integrator 1 sits at VDDA for the first clocks, and every clock the CMFB refresh capacitors carry charge from it into VCMO. VCMO comes from the bias block's 250 kohm divider with 4.8 pF of decoupling, so it is pumped up to about 2.0 V and then takes about 30 clocks to come down to 1.61 V. The output common mode follows it down. The CMFB control node itself settles within 10 clocks (0.792 V from clock 10 on). The schematic shows the same common-mode path, but its offset stays within 0.02 mV from clock 10 on. The drawn integrator turns the falling common mode into offset, about 2.7 mV over the 0.37 V fall between clocks 12 and 30, so a warm-up of 12 clocks measured code 0 while it was still moving.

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

The bench now waits 30 clocks after the supply ramp, at the first power-up and at each power-up of the drift measurement. At clock 30, code 0 is within 0.05 mV of its settled value at all three temperatures, which is a tenth of a trim step. The bench measures code 0 again after the search and fails when it has moved by more than a quarter step (0.125 mV), so a warm-up that is too short cannot pass unseen.

A production tester must also wait about 30 clocks (12 us) after power-up before it measures the first code.

## Results

`signoff sim signoff/kowsig.toml trim --corner tt` with the changed bench, six mismatch samples, extracted integrator 1, 2026-12-21.

| Sample | Found code | Reach up (mV) | Reach down (mV) | Residual (mV) | Drift (mV) | Code 0 change over the search (mV) | CPU (s) |
|---|---|---|---|---|---|---|---|
| 2 | -2 | 17.234 | 16.851 | 0.028 | 0.146 | 0.043 | 2530 |
| 3 | -3 | 17.194 | 16.772 | 0.178 | 0.111 | 0.052 | 2540 |
