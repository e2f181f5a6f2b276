# Clock edges, time steps and the KLU solver

Most of the whole circuit's time points fall in the 30 ns after each CLK edge. Each CLK edge starts five bursts of time steps, 20 to 60 accepted points each: the CLK level shift, the early phase turning off, the late phase turning off, the early phase of the other phase turning on, and that late phase turning on with the strobe and the comparator's decision. The quiet part of the clock takes about 40 points. The clock generator was reshaped to merge these bursts, and the KLU solver was tried, on a short copy of the conversion deck.

## Measurement

The copy runs 16 + 24 clocks at tt with a 0.05 V input, powering up at reltol 1e-4 for 2 us and running on at 5e-4 with gear integration, as the conversion bench does. All runs are schematic with estimated wire loads, made on 2026-12-21 with ngspice 45. The points a clock count the accepted time points of clocks 6 onward in the written record. The CPU figures in the table were taken while about four other runs shared the eight cores. The same deck took 509 s of CPU then and 310 s later with about two runs beside it, so only figures taken under the same load can be compared.

| Clock generator | Solver | Outcome | Accepted points a clock | CPU |
|---|---|---|---|---|
| As committed | SPARSE | ran 40 clocks | 410 (and 154 rejected) | 509 s, 12.7 s a clock (11.9 s after the power-up) |
| As committed | KLU | stalled at 0.537 us, in the power-up at reltol 1e-4 | | |
| Skewed delay stages: each phase turns off within a few gate delays of CLK and turns its early phase on with its late phase | SPARSE | stalled at 9.05 us | 348 | |
| The same | KLU | stalled at 5.53 us | 351 | |
| Skewed stages for the turn-off only, early phase still turning on 4 ns ahead | KLU | ran 40 clocks | 388 (150 rejected) | 499 s, 12.5 s a clock (11.9 s after the power-up) |
| One slow stage a delay, early and late phases turning on together | KLU | stalled at 3.19 us | | |
| The same with the strobe taken from PH2's complement | KLU | stalled at 2.41 us | | |
| Final drivers of 1.5/3 um, edges near 1 ns | SPARSE | stalled at 13.54 us | 387 | |
| The same with abstol 1e-10 | SPARSE | ran 40 clocks | 386 | 472 s, 11.8 s a clock |

Every stall reported "timestep too small" at node VDDA with the step cut to 1.25e-20 s. The three designs that turn the early phase on together with its late phase stalled at exactly that edge, 10 to 14 ns after a rising CLK edge. Bottom-plate switching also expects the right plates (PH1E) to be held before the left plates (PH1) move, so the early phase keeps turning on first.

With the machine at the lighter load, the deck as committed took 310 s (7.7 s a clock, 7.4 s after the power-up), and the conversion bench as it now stands, which stops every 16 clocks to report its progress and saves integrator 2's outputs, Y, YB and the comparator's latch nodes, took 316 s (7.9 s a clock) for the same 40 clocks, with 406 accepted points a clock.

## Result

The clock generator stays as committed. Under its own timing rules (non-overlap 4 to 15 ns, early-phase lead of at least 2 ns, early phase on before the late phase) it can lose at most one burst for each CLK edge, which saved about 5 % of the time points, within the noise of the CPU figures, while every faster variant stalled within 40 clocks.

KLU is not used. With the committed clock generator it stalled in the supply ramp of the short deck, at reltol 1e-4, where the conversion bench has no fallback. The same deck with the default solver has run every record.

The stall itself is numerical rather than a circuit event. Changing only abstol (1e-10), pivrel (1e-2) or chgtol (1e-16) let the KLU power-up through its stall, and abstol 1e-10 let the 1 ns driver variant through 40 clocks. None of these was tried on a full record, so none is adopted.
