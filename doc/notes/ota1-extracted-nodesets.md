# OTA1 bench on the extracted integrator: guesses on the probe nets

The ota1 bench runs on integrator 1's extraction, opened at its gates (the input pair's gates moved onto gn and gp, the 44 sink fingers' gates onto cmg). In its first runs every operating point that the extraction needed failed. Gmin stepping, source stepping and the transient operating point all gave up with "timestep too small", and every node came out as NaN. The transient's first operating point sometimes reached a solution through the transient fallback, but the held operating points did not. At tt the held PH1 point failed in the first run and the held PH2 point in the second, each time after the whole 48-clock transient.

The cause was the bench's `.nodeset` on the probe nets. Each of gn, gp and cmg reaches only MOS gates and its probe sources (vdn or vdp, idn or idp, vcm and icm). On the schematic, where the gates on each probe net belonged to one or two instances, a guess there was harmless. On the extraction a guess on cmg alone stopped the first operating point at tt, and a guess on gp and gn alone stopped the held PH2 point, while the same guesses on SUMP, SUMN and cmn, one probe source away, converged. This was found by operating-point runs of the bench's own deck with one group of guesses at a time, at tt.

The fix is in the bench. The probe nets get no guess, and the summing nodes and cmn keep theirs, which reach the probe nets through the 0 V probe sources. Every operating point of the bench then converges, directly or with gmin stepping, at every corner that was run.

With that fix the bench gives every figure on the extraction. The transient settled to within 0.28 mV on integrator 1 and 0.82 mV on the load over the last DAC period at every point, and the tied nodes landed within 0.13 mV of their transient values.

| ota1 figure | tt | ss_cold | ff_hot | ff_hot at 3.0 V | tt, bcs passives |
|---|---|---|---|---|---|
| gain_db | 73.23 (73.25) | 72.63 (72.68) | 74.17 (74.18) | 73.30 (73.35) | 73.53 |
| pm_deg | 79.35 (78.38) | 79.86 (79.25) | 78.78 (77.37) | 80.31 (78.57) | 78.90 |
| cm_pm_deg | 89.26 (90.60) | 88.82 (89.87) | 89.77 (91.59) | 89.77 (91.74) | 89.71 |
| gain_0_db | 73.52 (73.50) | 72.91 (72.91) | 74.50 (74.46) | 73.70 (73.69) | 73.83 |
| gain_04_db | 72.99 (72.98) | 72.48 (72.48) | 73.72 (73.78) | 73.08 (73.06) | 73.30 |
| gain_08_db and gain_swing_db | 69.84 (69.88) | 69.88 (69.88) | 69.73 (69.81) | 67.33 (67.27) | 70.06 |
| noise_uv (estimate) | 7.37 (7.46) | 6.30 (6.37) | 8.74 (8.84) | 8.67 (8.77) | 7.60 |

The extracted figures come from `signoff sim` of ota1 with `--at vdd=` the corner's supply, and at tt with bcs passives from `tclsh scripts/crossings.tcl ota1 -corner tt_bcs`, all on 2026-12-21. The figures in parentheses come from `signoff sim` of the bench's schematic form (integrator 1 opened between its OTA, CMFB and network subcircuits) with estimated wire loads, earlier that day and with the same sizes, which the extraction matches in LVS. The schematic bench printed no figure at tt with bcs passives (document "Crossings", section "Results"). The extraction moves the differential margin up by 0.6 to 1.7 degrees and the common-mode margin down by 1.0 to 2.0 degrees. It leaves the gains within 0.1 dB.

One run costs 10 CPU-minutes at tt, 12 at ff_hot, 14 at ff_hot at 3.0 V and at tt with bcs passives, and 19 at ss_cold. These times were measured while other simulations shared the machine.
