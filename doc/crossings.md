# Crossings

The sign-off configuration judges every row at three corners: tt (3.3 V, 27 C), ss_cold (ss, 3.0 V, -40 C, wcs passives) and ff_hot (ff, 3.6 V, 105 C, bcs passives). The specification's ranges also allow the crossings below, where a block can fail that passes at the three corners. The short block benches were run once at each of them, outside CI.

| Crossing | Process | VDDA | Temperature | Passives (res, cap, hbt) | VDDD |
|---|---|---|---|---|---|
| ss_hot | ss | 3.0 V | 105 C | wcs | 1.08 V |
| ff_hot_low | ff | 3.0 V | 105 C | bcs | 1.32 V |
| ff_cold | ff | 3.6 V | -40 C | bcs | 1.32 V |
| tt_wcs | tt | 3.3 V | 27 C | wcs | 1.2 V |
| tt_bcs | tt | 3.3 V | 27 C | bcs | 1.2 V |

## Running the crossings

`make crossings` writes build/crossings/crossings.toml from the `[spice]`, `[library]` and `[[bench]]` tables of signoff/kowsig.toml, adds these five corners and the comparator's bench, and runs the ota1, ota2, settle, bias and comparator benches once at each crossing, one run at a time. CI never runs it, because no configuration under signoff/ names these corners. The whole set takes about 90 minutes. After each run the script checks that the run's deck loads the crossing's MOS, resistor, capacitor and HBT sections and sets its temperature and supply, and it fails otherwise. To run one bench at one crossing, you give both to the script:

```
tclsh scripts/crossings.tcl ota1 -corner tt_bcs
```

## Results

Every figure comes from the schematics with estimated wire loads, in runs of `tclsh scripts/crossings.tcl` (the command of `make crossings`) on 2026-12-21, after the OTA repairs of that day (design notes "OTA1 gain at full output swing" and "OTA1 flicker noise"). A limit is given where a row of the sign-off configuration holds the same figure.

| Bench and figure | Limit | ss_hot | ff_hot_low | ff_cold | tt_wcs | tt_bcs |
|---|---|---|---|---|---|---|
| ota1 gain_db | at least 60 dB | 73.0 | 73.4 | 73.5 | 73.0 | 73.6 (1) |
| ota1 pm_deg | at least 60 deg | 82.4 | 78.6 | 74.3 | 79.3 | 77.4 (1) |
| ota1 cm_pm_deg | at least 60 deg | 90.1 | 91.7 | 91.6 | 90.0 | 91.3 (1) |
| ota1 gain_08_db | at least 60 dB | 68.2 | 67.3 | 68.7 | 69.7 | 70.0 (1) |
| ota1 noise_uv (estimate) | | 8.8 | 8.8 | 6.3 | 7.3 | 7.8 (1) |
| ota2 pm_deg | at least 60 deg | 85.2 | 83.3 | 81.8 | 83.7 | 82.9 |
| ota2 cm_pm_deg | at least 60 deg | 69.8 | 71.5 | 71.8 | 70.6 | 71.4 |
| ota2 gain_db | | 65.4 | 65.3 | 63.7 | 65.2 | 65.4 |
| ota2 gain_08_db | at least 40 dB | 55.1 | 51.7 | 60.9 | 62.4 | 61.9 |
| settle settle_ns | at most 150 ns at ss_cold | 49.4 | 31.5 | 31.1 | 48.7 | 31.3 |
| bias start_us | at most 10 us | 0.58 | 0.48 | 0.23 | 0.20 | 0.31 |
| bias ib1_ua | | 21.3 | 28.0 | 20.9 | 17.6 | 24.2 |
| bias vcmo_v | | 1.455 | 1.455 | 1.746 | 1.601 | 1.601 |
| comparator resolve_ns | | 3.03 | 2.09 | 1.05 | 1.67 | 1.67 |
| comparator decision_errors | | 0 | 0 | 0 | 0 | 0 |

(1) At tt_bcs the committed ota1 bench prints no figure: its held operating point in PH1 fails to converge. The figures in this column come from the same bench with integrator 2's DAC bit taken from the comparator, which keeps that load out of the rails. That variant failed at ss_cold instead, so it was not kept. On the extracted integrator 1 the ota1 bench, which no longer sets starting guesses on its probe nets, prints figures at tt_bcs: gain_db 73.5, pm_deg 78.9, cm_pm_deg 89.7, gain_08_db 70.1 and noise_uv 7.6 (`tclsh scripts/crossings.tcl ota1 -corner tt_bcs`, 2026-12-21).

The ff_hot_low figures of ota1 and ota2 equal those of `signoff sim` at ff_hot with `--at vdd=3.0`, which is the same point. The comparator figures include 12 decisions at ±1 and ±0.5 mV, at VCMO (0.485 VDDA) and 0.45 V on either side of it.

## Clock generator, level shifters and test path

These three benches were run with `signoff sim signoff/kowsig.toml BENCH` on 2026-12-21, on the schematics with estimated wire loads, at the three crossings that the locked corners reach through `--at` (`--corner ss_cold --at temp=105`, `--corner ff_hot --at vdd=3.0` and `--corner ff_hot --at temp=-40`). The clockgen and shifters runs also pass `--at vdd=...,vddd=...` for the VDDA and VDDD of the crossing, because those benches otherwise take the 3.6 V and 1.08 V of their own rows. They were not run at tt_wcs and tt_bcs: the clock generator and the level shifters contain no resistor or capacitor of the kit, and the test-path figure at those two points is still to be measured.

| Bench and figure | Limit | ss_hot | ff_hot_low | ff_cold |
|---|---|---|---|---|
| clockgen nonoverlap_ns | at least 4 ns (own row, at ss_cold) | 11.98 | 10.45 | 5.39 |
| clockgen early_ns | | 7.54 | 6.61 | 3.26 |
| clockgen supply_ua | | 11.05 | 13.33 | 16.06 |
| shifters shifter_failures | 0 (own row, at ss_cold) | 0 | 0 | 0 |
| shifters up_delay_ns | | 1.667 | 0.967 | 0.736 |
| shifters down_delay_ns | | 1.509 | 0.802 | 0.754 |
| testpath half_error_pct | at most 2 % (own row) | 0.0096 | 0.316 | 1.094 |

The test-path figure grows to 1.09 % at ff_cold, inside its 2 % limit. It falls to 0.035 % there when the stimulus edges come 39 ns after CLK rises instead of 5 ns, so the likely cause is the stimulus edge arriving while PH2E opens, 6.1 ns after CLK rises at that crossing.

The bias block's VCMO divider was cut to a quarter of its resistance after these runs (design note "Trim search and common-mode settling on the extracted integrator", section "Faster VCMO"); VCMO moved from 1.6007 to 1.5999 V at tt. The crossing runs were not repeated with it.
