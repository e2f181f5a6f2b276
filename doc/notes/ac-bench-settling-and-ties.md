# AC benches: settled transients and 1 Gohm ties

The ota1 and ota2 benches hold the switches in one phase and tie every capacitor-only node to the value that a switching transient gave it. These faults of the two benches were fixed together with the OTA repairs.

## Unsettled transient

After eight clocks the output common mode of OTA1 was still 50 to 80 mV from its settled value and the summing nodes up to 45 mV, because VCMO and the SC CMFB need about 20 clocks to settle from the first operating point. Both benches now run 48 clocks and compare every tied node and output common mode late in each phase of the last clock with its value one DAC period (two clocks) earlier. The run fails if a node of the measured integrator moved by more than 1 mV, or, in the ota1 bench, a node of the integrator 2 load by more than 5 mV. The differential outputs are left out, because they are integrator states that a small offset ramps. In the runs of 2026-12-21 at tt, ss_cold, ff_hot and the crossings, the nodes of the measured integrator moved by at most 0.23 mV and those of the load by at most 0.4 mV.

## Integrator 2 load and the held operating points

In the ota1 bench integrator 2 takes the bench's alternating DAC bit, so it integrates the mean of integrator 1's output and ends near a rail. That sets the same load for OTA1, but at tt with bcs passives the held operating point in PH1 then fails to converge (crossing run of 2026-12-21). Two variants were tried on 2026-12-21 and neither is in the bench. With the load's DAC bit taken from the comparator, as in the modulator, integrator 2 stays in range and tt with bcs passives converges, but at ss_cold the held operating point in PH1 landed on a wrong state (a summing node at 2.0 V) from fixed guesses, and did not converge with 41 nodes started at their transient values. With ties of 100 to 500 Mohm that operating point converged to the right state, and at 1 Gohm it jumped to a state with both summing nodes near 1.9 V, where the PMOS input pair is off. The ties from the outputs carry the common mode too, so the tied network has a second operating point. On the extracted integrator 1 the bench, with no starting guesses on its probe nets, converges at tt with bcs passives as well, and the miss is closed (design note "OTA1 bench on the extracted integrator: guesses on the probe nets").

## First operating point of the ota1 transient

With the sizes of the current OTA1, the transient's first operating point failed at tt with "timestep too small". The clock sources started low, so every switch was open at time zero and the summing and right-plate nodes were held only by the ties. The clock now starts inside PH1, with the right plates on VCMI.

## Ties of the ota2 bench

The ota2 bench tied its summing nodes through 1 Tohm, and at ff_hot the off-switch leakage (about 22 fA) moved them 22 mV in PH1 and up to 0.38 V in PH2, so its 10 mV tie check stopped the run and the OTA2 margins had no figure there. To let those 1 Tohm ties converge at all, Cs2, Cd2 and the CMFB capacitors of integrator 2 had been turned with their bottom plates on the summing and control nodes. That put the bottom-plate parasitic on the summing node on silicon, where no run here would show it.

The capacitors now have their top plates on the summing and control nodes, as in integrator 1. The ota2 bench ties through 1 Gohm in the transient and in the held phases, as the ota1 bench does (design note "OTA1 bench ties at 1 Gohm rather than 1 Tohm"), and the leakage moves a 1 Gohm tie by microvolts. The margins are read above 1 MHz. A run with 10 Gohm ties at tt (2026-12-21) gave the same margins to 0.01 degree and a gain 0.1 dB higher. The 10 mV tie check is unchanged, and in the runs of 2026-12-21 the tied nodes landed within 30 µV of their transient values.

| OTA2 (ota2 bench, schematic) | tt | ss_cold | ff_hot | ff_hot at 3.0 V |
|---|---|---|---|---|
| Phase margin (deg) | 83.3 | 83.7 | 82.8 | 83.3 |
| Common-mode phase margin (deg) | 71.0 | 70.3 | 71.6 | 71.5 |
| Gain (dB) | 65.3 | 62.4 | 66.6 | 65.3 |
| Gain at 0.8 V a side (dB) | 62.2 | 59.5 | 62.8 | 51.7 |

These figures come from `signoff sim` of the ota2 bench on 2026-12-21, schematic with estimated wire loads.

## A shorter transient tried

To save CI time, the ota1 bench's switching transient was cut from 48 to 24 clocks after the VCMO divider was made faster (design note "Trim search and common-mode settling on the extracted integrator", section "Faster VCMO"). In `signoff sim` of ota1 on the extracted integrator 1 on 2026-12-21, integrator 1's own nodes then met their 1 mV bound (0.36 mV at ff_hot and 3.0 V, 0.48 mV at ss_cold), but the integrator 2 load moved 16 mV at ff_hot and 3.0 V and 21 mV at ss_cold over the last DAC period, against its 5 mV bound, so the check failed both runs. The load's DAC follows its own decisions, and a 48-clock scratch run at ff_hot and 3.0 V showed its movement over two clocks wandering from 3 to 16 mV up to clock 27, 2.9 mV at clock 31 and under 0.8 mV from clock 35 on. The bench keeps its 48 clocks. A 36-clock transient would meet the bound at that corner but has not been run at the others.

The 36-clock transient was then run with the fingers merged (`signoff sim` of ota1, extracted integrator 1, 2026-12-22). The load moved 0.70 mV at ss_cold and 0.57 mV at ff_hot and 3.0 V, but 6.7 mV at ff_hot and 3.6 V, so the check failed that corner and the bench keeps 48 clocks. The merged fingers stay: at 48 clocks and ff_hot the merged bench read 74.17 dB, 78.8 and 89.8 degrees, the figures of the unmerged bench in the CI run of commit 7a9096f, with 116 MOS instances in place of 250.
