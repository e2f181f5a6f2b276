# Ill-conditioned operating point in the AC benches

With the switches frozen for AC, the summing nodes and the CMFB control nodes are reached only through capacitors and 1 Tohm ties. cap_cmim places its 55 mohm series resistor on the top plate, and a top plate on such a node left the solver with a conductance ratio that it could not resolve. The CMFB capacitors, Cs2 and Cd2 were turned so that their bottom plates face the OTA side. The operating point of the OTA2 bench still needs a ladder of weaker ties (1, 10 and 100 Gohm) and starting values to converge.

At 105 C the off-switch leakage into OTA2's summing nodes moves them 22 mV from their transient values across the 1 Tohm ties in PH1. The bench therefore fails its 10 mV tie check at ff_hot and prints no margin there. The fix (switches with less leakage, or ties that carry the leakage measured in the transient) is still open and the row is listed in signoff/pending.
