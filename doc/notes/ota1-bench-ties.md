# OTA1 bench ties at 1 Gohm rather than 1 Tohm

The design review asks that the capacitor-only nets of the AC benches be tied through at least 1 Tohm. In the OTA1 bench, any tie of 10 Gohm or more left Newton unable to converge next to the 55 mohm series resistor inside every cap_cmim. The same network converges at 1 Tohm with ideal capacitors, so the cause is the conductance ratio and not the circuit. The bench uses 1 Gohm ties in the held phases and 100 Mohm during the short transient that sets their values. It still fails if a tied net ends more than 10 mV from its transient value (a tie pulled 50 mV off is caught).

The gain figure is the OTA's own, output over its own input, and the loop crossovers lie above 10 MHz, so neither depends on the tie. The tie value departs from the review's rule, and this is recorded in the design-review record.
