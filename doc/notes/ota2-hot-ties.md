# OTA2 bench at ff_hot: tied nodes that leakage moves

At ff_hot the OTA2 AC bench prints no phase margin. Its capacitor-only summing nodes are tied through 1 Tohm to their values from the switching transient, as the design review asks, and off-switch leakage at 105 C pulls them 22 mV away in PH1, so the bench's 10 mV check stops the run. Nothing in the circuit fails here: in the converter these nodes are refreshed every clock, and leakage moves them by microvolts within a clock.

One fix was tried and is not in the bench (2026-12-20, ngspice on the ota2 deck at ff_hot). Each tie's source was stepped by the error it left, by secant steps, until the node landed on its transient value. In PH1 two steps brought both summing nodes from 22 mV to 0.5 mV off. In PH2 the first operating point lands 0.38 V off, and the steps do not converge: successive operating points land between -0.31 and +0.33 V off for ties a few tens of millivolts apart. In PH2 the summing nodes' common mode is held only by the two ties against picoampere leakage, so at the default abstol of 1 pA the operating point is defined to about a volt. With abstol 1e-15 one run converged in six steps, but in that run the secant slope was never updated, because its control script stopped on an error at that line; with the slope update working, the operating points were erratic again. No margin from these runs is quoted here or taken as the row's.

Open: a tie scheme that defines the PH2 common mode at 105 C while keeping the review's rule, for example one common-mode tie from VCMI that the CMFB does not see. The two OTA2 rows stay in signoff/pending with the tt and ss_cold figures.

## Since then

The bench's conditioning changed instead of the ties' sources. With a 48-clock settled transient and 1 Gohm ties, OTA2's margins print at ff_hot (design note "AC benches: settled transients and 1 Gohm ties").
