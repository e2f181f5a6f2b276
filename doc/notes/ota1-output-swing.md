# OTA1 gain at full output swing

At ff, 105 C and 3.0 V the first OTA1 kept only 54.1 dB with its outputs 0.8 V a side of their common mode, against 69.2 dB at balance. With OUTP near 2.38 V the PMOS output cascode (xmlcp) had 0.25 V across it against 0.29 V of saturation voltage. Three things took the room: VCMO sat at VDDA/2 while the output common mode settles about 50 mV above VCMO, the triode biases held the loads and sinks about 0.15 and 0.18 V past saturation there, and the cascodes were sized for typical currents, not for the 1.4 times typical that the constant-gm bias delivers there.

The fix gives every device of the upper and lower stacks its room at ff_hot and 3.0 V:

| Change | Before | After |
|---|---|---|
| PMOS cascodes xmlcp, xmlcn | 24u/0.5u | 48u/0.5u |
| NMOS cascodes xmcp, xmcn | 27u/1u | 54u/1u |
| PMOS current unit (loads, tail, bias) | 6u/1u | 16u/2u |
| Load triode bias xmpcb | 1u/1.1u | 1.5u/1.1u |
| Sink triode bias xmncb | 0.5u/1.7u | 1.5u/3u |
| VCMO | VDDA/2 | 0.485 VDDA |

The triode biases now hold the loads 0.07 to 0.12 V and the sinks 0.05 to 0.1 V past saturation from ss_cold to ff_hot. Lowering VCMO by 1.5 % of VDDA leaves the PMOS and NMOS cascodes about the same margin at full swing. The sinks and the input pair also changed, for flicker noise (design note "OTA1 flicker noise").

These are the ota1 bench's figures (schematic with estimated wire loads, `signoff sim` on 2026-12-21), with gain_08_db the lower of the two 0.8 V sides:

| Corner | gain_db before | gain_08_db before | gain_db after | gain_08_db after |
|---|---|---|---|---|
| tt | 68.5 | 64.6 | 73.3 | 69.9 |
| ss_cold | 65.2 | 61.7 | 72.7 | 69.9 |
| ff_hot | not run | not run | 74.2 | 69.8 |
| ff_hot at 3.0 V | 68.7 | 54.1 | 73.4 | 67.3 |

On the way, wider cascodes with the old triode biases gave 60.9 dB at ff_hot and 3.0 V, and retuned biases 63.6 dB, with VCMO at VDDA/2 or at 0.485 VDDA alike. The longer sinks (64.9 dB) and the wider input pair (67.3 dB) raised the gain further. OTA2 was not resized, because it keeps 51.7 dB at 0.8 V a side at ff_hot and 3.0 V against its 40 dB row.
