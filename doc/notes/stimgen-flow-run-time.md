# Stimulus generator flow run time

The stimulus generator goes through the stock OpenROAD flow on one thread, so its wall time adds to CI. Two things made the first runs slow.

The flow guesses the synthesis period from a line `set clk_period` in the SDC, and flow/stimgen.sdc names its period otherwise, so ABC mapped for a period of zero. With 22 resonator fraction bits that gave 7,499 cells against 5,859 with the real period. flow/config.mk now sets ABC_CLOCK_PERIOD_IN_PS to the 390,625 ps of the modulator clock and asks for area mapping. With 19 fraction bits the netlist has 3,344 cells.

Detailed routing then takes most of the time. Its first pass leaves several hundred spacing and short violations on Metal2, and each pass costs 1 to 4 minutes, while pin access costs about 2 minutes each in global and detailed routing. These runs were made on 2026-12-22 with the RTL of rtl/stimgen.sv as it is now, beside about six other single-thread runs on the eight cores:

| Floorplan | Wall time | Global routing | Detailed routing | Outcome |
|---|---|---|---|---|
| CORE_UTILIZATION 40, PLACE_DENSITY 0.60 (kept) | 1,038 s | 148 s | 765 s, four passes (744, 295, 261, 0 violations) | clean |
| CORE_UTILIZATION 30, PLACE_DENSITY 0.45 | 967 s | 117 s | 710 s, one violation left from pass 3 to pass 26 | clean at pass 27 |
| CORE_UTILIZATION 55, PLACE_DENSITY 0.70 | stopped at 988 s | 146 s | 281 violations after pass 2 | not finished |
| Platform tracks and layer adjustment, floorplan kept | stopped | over 200 s | | not finished |

The kept floorplan converges in the fewest passes. The sparser one is hardly faster and hangs on one violation, which makes its time less predictable. Through its bench (`signoff sim` of stimgen_flow at tt on 2026-12-22, on the same busy machine) the kept flow took 1,089 s of wall time, 859 s of it in detailed routing, and gave the same routed database as the first run.
