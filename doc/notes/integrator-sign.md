# Integrator 1 stepped the wrong way

The first integrator 1 moved its output against the input, so the loop would have had positive feedback. The OTA's non-inverting input is now driven from the N-side summing node, and Ci1 runs from the P-side summing node to OUTP. The per-clock step then equals (Cs/Ci1)(Vin_d - Vdac_d) within 0.2 % in normal and test mode, with the real clock generator and bias.
