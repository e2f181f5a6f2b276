# Integrator 1 layout: CMFB sensing unbalanced by wire coupling

In the first drawing of integrator 1, the channel tracks and the spine trunks were ordered by net name. The CMFB trunk then ran beside OUTN for most of the cell's height, and the summing nodes ran beside each other. The extraction (capacitance only, `signoff run` of a scratch configuration on the first GDS, 2026-12-21) gave CMFB 61 fF to OUTN and 3 fF to OUTP, against the 100 fF sense capacitors, and 43 fF between SUMP and SUMN. With unequal weights the CMFB regulates a mix of common and differential mode. A full-scale swing of 0.75 V a side would move the output common mode by about 0.16 V, which the OTA's swing cannot spare.

Tracks and trunks now follow one order that mirrors the P and N nets about CMFB (OUTP, VSSA, SUMP, rsp, trp, CMFB, trn, rsn, SUMN, VDDA, OUTN, then the rest by name), with an empty slot beside every capacitor-only net in the channels and two in the spine. The extraction of the same drawing then gave CMFB 4.9 fF to OUTN and 1.0 fF to OUTP, and 5.1 fF between SUMP and SUMN.

With the OTA1 sizes of the current netlist (sinks of 9.6/4 um), the extraction by `signoff run signoff/integ1.toml` on 2026-12-21 gives CMFB 5.0 fF to OUTN and 1.0 fF to OUTP, and 7.2 fF between SUMP and SUMN. CMFB carries 326 fF of wiring capacitance, 247 fF of it to VSSA. Most of that sits at the 44 sink gate fingers, where Magic counts the gate poly's coupling to the grounded source strips, so only a shorter sink gate can reduce it.
