# Test-mode gap and the periodic stimulus

The stimulus generator clears its sigma-delta state at every tone restart, together with the resonator. STIM_A then repeats exactly once a tone period (1024 clocks at FSEL 0, 256 at FSEL 1), so the generator's shaped error lies only on multiples of the tone frequency. Inside the 10 kHz band these are harmonics 2 to 4 of the 2.5 kHz tone, and nothing at all for the 10 kHz tone. The SNR of the test_mode_gap row leaves harmonics 2 to 9 out, so the generator adds no noise to the test-mode SNR. The NTF (zeros near 6.4 kHz, poles from 1 - 1.25 z^-1 + 0.5 z^-2, out-of-band gain 1.45) and the word lengths are unchanged, and the idle pattern still restarts every 256 clocks.

## Failure

`make dtest` on the first generator gave gaps of 4.41 dB at 2.5 kHz and 4.15 dB at 10 kHz (DELAY 7, -6 dBFS, 24 uV in band, one noise seed, 65,536 points), against the 3 dB of the row. Two causes add up:

- The generator's own in-band SNR is 86.8 dB, while the ideal loop reaches 81.2 dB in normal mode with 24 uV and 83.9 dB with kT/C noise alone. Its error therefore adds about 1.1 dB and 1.8 dB to the gap.
- A single 65,536-point record scatters. The gap at 2.5 kHz over 16 noise seeds ran from 0.7 to 4.4 dB, with a mean of 2.2 dB. Seed 1, which `make dtest` uses, gave the highest figure.

## Candidates

Every candidate was run as a bit-exact copy of the generator in the model's ideal loop (a1 = b1 = a2 = b2 = 0.5, the model's own seeded noise source), with the same eight seeds, 262,144 points after 1,024 clocks, and four tones of fs/2048, fs/1024, fs/512 and fs/256 (1.25, 2.5, 5 and 10 kHz, each with its own K). "Continuous" is the first generator's restart of the resonator alone, and "periodic" clears the modulator as well. Gaps are the mean over the four tones, with the range of the tone means in parentheses. Generator SNR and SNDR are those of STIM_A alone at 2.5 kHz, fixed point against a double-precision generator of the same NTF and restart.

| NTF zeros | NTF poles | Out-of-band gain | Restart | Generator SNR / SNDR at 2.5 kHz | Floating point | Gap, 24 uV | Gap, 12.8 uV | Integrator 1 peak |
|---|---|---|---|---|---|---|---|---|
| 6.4 kHz | 1.25, 0.5 | 1.45 | continuous (first generator) | 86.8 / 86.5 dB | 87.4 / 87.1 dB | 1.84 dB (1.62 to 2.12) | 3.05 dB (2.52 to 3.36) | 2.11 V |
| 5.5 kHz | 1.375, 0.625 | 1.33 | continuous | 88.0 / 87.3 dB | 88.6 / 88.3 dB | 1.69 dB (1.60 to 1.91) | 2.84 dB (2.57 to 3.25) | 2.16 V |
| 5.5 kHz | 1.125, 0.5 | 1.52 | continuous | 88.4 / 87.6 dB | 89.7 / 89.2 dB | 1.95 dB (1.82 to 2.07) | 3.18 dB (2.92 to 3.46) | 2.16 V |
| 6.4 kHz | 1.25, 0.5 | 1.45 | periodic (chosen) | harmonics only / 79.4 dB | harmonics only / 86.0 dB | 0.66 dB (0.43 to 0.99) | 0.94 dB (0.72 to 1.37) | 2.00 V |
| DC | 1.5, 0.625 | 1.28 | periodic | harmonics only / 82.3 dB | harmonics only / 81.6 dB | 0.67 dB (0.37 to 0.95) | 1.11 dB (0.98 to 1.32) | 2.00 V |
| 5.5 kHz | 1.25, 0.375 | 1.52 | periodic | harmonics only / 71.0 dB | harmonics only / 75.9 dB | 0.47 dB (0.21 to 0.81) | 0.88 dB (0.52 to 1.41) | 2.00 V |
| 5.5 kHz | 1.375, 0.625 | 1.33 | periodic | harmonics only / 77.1 dB | harmonics only / 84.0 dB | 0.73 dB (0.63 to 0.82) | 1.31 dB (1.02 to 1.52) | 2.16 V |
| DC | 1.5, 0.75 | 1.23 | periodic | harmonics only / 80.6 dB | harmonics only / 82.6 dB | 1.76 dB (0.83 to 3.97) | 2.35 dB (1.05 to 4.44) | 2.16 V |
| 5.5 kHz | 1.5, 0.625 | 1.28 | periodic | harmonics only / 73.2 dB | harmonics only / 82.4 dB | 0.53 dB (0.34 to 0.68) | 0.90 dB (0.29 to 1.46) | 2.16 V |
| DC | 1.25, 0.5 | 1.45 | periodic | harmonics only / 84.2 dB | harmonics only / 80.7 dB | 0.78 dB (0.62 to 1.14) | 1.18 dB (0.96 to 1.32) | 2.00 V |

Poles are given as the magnitudes of the two coefficients of 1 - p1 z^-1 + p2 z^-2. The poles 1.25 and 0.375, 1.375 and 0.5, and 1.5 and 0.5625 with continuous restart fell into tonal patterns at some tones (generator SNR 75 to 81 dB), and gave gaps of 3.3 to 6.9 dB in a screen of four seeds of 1,048,576 points at 2.5 and 10 kHz. "Harmonics only" means that the bitstream holds no in-band power outside the tone and its harmonics (above 300 dB). The eight seeds turned out favourable at kT/C noise alone, and 16 seeds of 1,048,576 points give the chosen generator about 0.8 dB more there (next table).

The periodic candidates sit within the scatter of one another, so the chosen one keeps the NTF and the RTL's own rounding and changes only the restart. Its SNDR at 2.5 kHz is below the floating-point generator's because its 1024-bit pattern happens to put more of its error on harmonics 2 to 4, not because of its precision. Two other candidates (DC zeros with poles 1.5 and 0.625, and DC zeros with poles 1.25 and 0.5) come out above their floating-point generators.

With 16 seeds of 1,048,576 points the chosen generator gives these gaps, against the first generator's:

| Tone | Chosen, 24 uV | First generator, 24 uV | Chosen, 12.8 uV | First generator, 12.8 uV |
|---|---|---|---|---|
| 1.25 kHz | 0.93 dB | 2.13 dB | 1.70 dB | 3.44 dB |
| 2.5 kHz (FSEL 0) | 1.02 dB | 1.98 dB | 1.78 dB | 3.18 dB |
| 5 kHz | 1.04 dB | 2.29 dB | 1.52 dB | 3.36 dB |
| 10 kHz (FSEL 1) | 0.92 dB | 2.17 dB | 1.85 dB | 3.66 dB |

## Cost of the periodic stimulus

The generator's error is not removed, only moved onto the tone's harmonics. At LEVEL 2 the 2.5 kHz stimulus carries in-band harmonics at -79.4 dBc, so the test-mode SNDR at 2.5 kHz is 5.7 to 5.9 dB below the normal-mode SNDR at 24 uV (7.2 to 7.7 dB at kT/C noise alone), against 2.3 to 2.8 dB with the first generator. You therefore cannot measure the modulator's own harmonic distortion with the 2.5 kHz tone in test mode. The 10 kHz tone has no in-band harmonics, so its SNDR gap equals its SNR gap.

## Record length

The gap of one record scatters far more than the length of its spectrum explains. At 24 uV the standard deviation over seeds was 1.2 dB at 65,536 points, 0.9 dB at 262,144 and 0.6 dB at 1,048,576 (chosen generator, 2.5 kHz), and at kT/C noise alone 2.1, 1.8 and 1.2 dB. The scatter falls more slowly than the square root of the length because the ideal loop drifts. Integrator 1 sums the input noise with no leak, so its output wanders off the half-volt steps that the three-level test input (-1, 0 and +1) leaves it on, and the test-mode noise changes with that offset. In one run at 24 uV the number of clocks a record spent above 1.6 V rose tenfold over the first 300,000 clocks.

The test-mode records also fall into two kinds, which is what makes the scatter so large. In some, integrator 1 stays on states within ±1.5 V for long stretches, and in others it keeps returning to 2.0 V. With the chosen generator over 16 seeds of 1,048,576 points, the three records at 24 uV that spent about 10,000 clocks above 1.6 V gave gaps of 1.7 to 2.5 dB, and the others 0.4 to 1.0 dB but one at 1.95 dB. At kT/C noise alone the two records with about 9,500 such clocks gave 3.5 and 3.7 dB, and 9 of the 12 records with under 1,000 gave 0.2 to 1.4 dB. A leak of 1.2e-4 a clock in integrator 1 and 5.3e-4 in integrator 2 (the gains of OTA1 and OTA2 at ss_cold) did not change this, so the swing limit of the next section and the gap share one cause.

A gap figure stable to about 0.3 dB needs the mean over 16 seeds of 1,048,576 points (standard error 0.16 dB at 24 uV and 0.3 dB at kT/C noise alone). The mean over 16 seeds of 65,536 points still has a standard error near 0.3 dB at 24 uV and 0.53 dB at kT/C noise alone, and it runs about 0.4 dB (24 uV) and 0.9 dB (kT/C noise alone) above the mean of the long records.

## Integrator 1 swing

No candidate keeps integrator 1 at or under 1.6 V differential. In test mode the loop steps integrator 1 by multiples of 0.5 V, and a state at 2.0 V is reached in most records whatever the NTF: 13 of 16 records of 65,536 points at 2.5 kHz with the chosen generator and 14 of 16 with the first one, and every candidate above within 262,144 points. Normal mode at the same level peaks at 1.37 V. The peak is therefore set by the three-level input into this loop, and the generator's NTF within an out-of-band gain of 1.23 to 1.52 does not move it.

## Runs

The candidate figures come from a scratch C program of 2026-12-22 that copies the model's ideal loop, noise source and spectrum measurement, run on the model alone (no circuit). Its generator is bit-exact with rtl/stimgen.sv, checked against 66,560 clocks of STIM_A from the Verilator model's trace and from Icarus at both tones, and its test-mode SNR matched `make dtest` within 0.04 dB. scripts/dtest.tcl on a Verilator build of the model with the chosen generator, the same day, gave at DELAY 7 and seed 1:

| Noise in band | Tone | Normal | Test | Gap | Integrator 1 peak |
|---|---|---|---|---|---|
| 24 uV | 2.5 kHz | 81.25 dB | 77.68 dB | 3.58 dB | 1.518 V |
| 24 uV | 10 kHz | 81.31 dB | 78.04 dB | 3.27 dB | 1.992 V |
| 12.8 uV | 2.5 kHz | 83.55 dB | 79.60 dB | 3.95 dB | 1.998 V |
| 12.8 uV | 10 kHz | 84.10 dB | 79.50 dB | 4.59 dB | 1.510 V |

These single records sit at the top of the scatter above (the first generator gave 4.41 and 4.15 dB with the same seed at 24 uV). A single seed of 65,536 points can therefore miss the 3 dB row with a generator whose mean gap is under 2 dB.
