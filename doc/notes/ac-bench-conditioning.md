# Ill-conditioned operating point in the AC benches

With the switches frozen for AC, the summing nodes and the CMFB control nodes are reached only through capacitors and 1 Tohm ties. cap_cmim places its 55 mohm series resistor on the top plate, and a top plate on such a node left the solver with a conductance ratio that it could not resolve. The CMFB capacitors, Cs2 and Cd2 were turned so that their bottom plates face the OTA side. The operating point of the OTA2 bench still needs a ladder of weaker ties (1, 10 and 100 Gohm) and starting values to converge.

At 105 C the off-switch leakage into OTA2's summing nodes moves them 22 mV from their transient values across the 1 Tohm ties in PH1. The bench therefore fails its 10 mV tie check at ff_hot and prints no margin there. The fix (switches with less leakage, or ties that carry the leakage measured in the transient) is still open and the row is listed in signoff/pending.

## Since then

Turning the capacitors to suit the bench was a circuit change made for a bench, and it was undone: Cs2, Cd2 and the CMFB sense capacitors of integrator 2 again have their top plates on the summing and control nodes. The ota2 bench now runs a settled transient and ties through 1 Gohm, and its margins print at ff_hot too (design note "AC benches: settled transients and 1 Gohm ties").
