# OTA1 flicker noise

The first OTA1 had 15.6 µV rms of input-referred noise from 100 Hz to 10 kHz at tt, with the switches held in the integrating phase, against a budget of 10 µV at the modulator input. Flicker noise dominated, and the sinks gave 48 % of the noise power, the input pair 27 % and the PMOS loads 26 %. A sink's or load's flicker current at a given current grows with its transconductance and falls with its gate area, so at a fixed saturation voltage it falls as 1/L².

The sinks went from 4.8u/2u to 9.6u/4u and the PMOS current unit from 6u/1u to 16u/2u, both with the width-to-length ratio that their headroom allows (design note "OTA1 gain at full output swing"). The input pair was then the largest source, so it went from 64u to 128u wide at 1 µm. The currents are unchanged. The gain and the settling improved, and the lower differential margin fell from 87 to 78 degrees at tt.

| Step (tt) | Noise (µV rms) | Sinks | Input pair | Loads |
|---|---|---|---|---|
| First OTA1 | 15.6 | 48 % | 27 % | 26 % |
| Loads at 2 µm, sinks at 3 µm | 11.4 | 40 % | 50 % | 10 % |
| Sinks at 4 µm | 10.4 | 28 % | 60 % | 12 % |
| Input pair at 128 µm (as built) | 7.5 | 33 % | 52 % | 15 % |

These come from ngspice runs of the ota1 deck with the design's candidate netlists at tt (schematic with estimated wire loads, 2026-12-21). The ota1 bench now prints the same figure as noise_uv at every corner: 7.5 µV at tt, 6.4 µV at ss_cold and 8.8 µV at ff_hot.

The figure is an estimate. ngspice has no periodic noise analysis, so `.noise` runs on the circuit held in the integrating phase. Referred to the modulator input it grows by (Cs + Cp)/Cs, where Cp is the rest of the summing node's capacitance (input pair, trim array and switches). The bench ties are noiseless, because a 1 Gohm tie on a summing node would otherwise give 19 µV on its own. KLU refuses `.noise` in ngspice 45, so the bench selects the sparse solver before it. An rsil resistor of 2 kohm and the on-state sg13_hv switches gave thermal noise within 0.5 % of 4kTR in a separate check, so the kit's switch and resistor models make sane noise.
