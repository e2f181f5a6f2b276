# Stimulus generator harmonics and offset

The first-cut generator ran its resonator with 18 fraction bits, took K for the fs/256 tone as four times the fs/1024 constant, and truncated every shifted term toward minus infinity. K was therefore 3e-4 off 2 sin(pi/1024), so the tone's phase drifted by about 2e-3 rad over each 1024-clock period and jumped back at the period restart. That sawtooth put harmonics at -66 dBc into the band of the fs/1024 tone. The truncations added a DC offset of 2.3e-4 of full scale to its bitstream, which a tester would read as 0.23 mV.

The generator now keeps 19 fraction bits in the resonator, has its own K for each tone (3217 and 12868 in units of 2^-19), and rounds every product and every shifted term of the modulator half up. The NTF is unchanged: zeros at 2 cos(theta) = 2 - 2^-12 (about 6.4 kHz) and poles from 1 - 1.25 z^-1 + 0.5 z^-2, an out-of-band gain of 1.45. The idle pattern still sums to zero over each 256-clock block.

| Bitstream at LEVEL 2 (-6 dBFS) | Tone | SNR | SNDR | Harmonics | Mean |
|---|---|---|---|---|---|
| First cut | fs/1024 (2.5 kHz) | 86.3 dB | 66.3 dB | -66.4 dBc | 2.3e-4 |
| First cut | fs/256 (10 kHz) | 89.6 dB | 89.6 dB | out of band | 4e-6 |
| Rounded, resonator restart only | fs/1024 (2.5 kHz) | 86.9 dB | 86.2 dB | -94.5 dBc | 0 |
| Rounded, resonator restart only | fs/256 (10 kHz) | 87.0 dB | 87.0 dB | out of band | -4e-6 |
| Floating point, same NTF | fs/1024 (2.5 kHz) | 87.4 dB | 86.9 dB | -96.7 dBc | 0 |
| Floating point, same NTF | fs/256 (10 kHz) | 87.3 dB | 87.3 dB | out of band | 0 |

Each figure is the mean of eight 65,536-point records of STIM_A after 4,096 clocks, with a 4-term Blackman-Harris window, a 10 kHz band, nine bins for the tone and for each of harmonics 2 to 9, and DC bins left out. The RTL rows come from Icarus runs of rtl/stimgen.sv on 2026-12-22 (RTL, no circuit), and the floating-point rows from a double-precision error-feedback modulator of the same NTF driven by an exact sine, run the same day in a scratch script that is not kept in the project. A single record scatters by about ±1 dB between runs, so 1 dB comparisons need the averaged figures.

The design review's 75.7 dB for the first cut was not reproduced with this measurement, which gives 86.3 dB with harmonics left out and 66.3 dB with them in. 19 fraction bits were chosen over 22, which gave the same SNR within the scatter, because the resonator's two multipliers set most of the cell count: the flow's synthesis gave 3,344 cells with 19 bits against 5,522 with 22.

Through an ideal difference-equation loop with a1 = b1 = a2 = b2 = 0.5, DELAY 7 and 140,000 clocks without input noise, the new bitstream drives integrator 1 to a peak of 1.50 V differential at either tone, as the first cut did (same scratch script, 2026-12-22, no circuit). With input noise the same loop reaches 2.0 V in most records, beyond the ±0.8 V a side that OTA1 allows (design note "Test-mode gap and the periodic stimulus").

The figures above are for the generator that restarts only its resonator once a tone period. The generator now clears its modulator at the same restart, so its bitstream repeats exactly and its error lies on harmonics of the tone. Its SNR with harmonics left out is then above 300 dB at both tones, as is a floating-point generator's with the same restart, and its SNDR at 2.5 kHz is 79.4 dB against 86.0 dB for the floating-point one (one 262,144-point record each, scratch program, 2026-12-22, RTL, no circuit). The design note "Test-mode gap and the periodic stimulus" gives the reasons and the cost.
