# Extracted integrator 1 costs 1.8 times the schematic's CPU

Magic extracts one device per gate finger, so the drawn integrator 1 has 250 PSP instances (244 fingers and 6 dummies) where the schematic has 116 instances, and it adds 2,227 coupling capacitors. The extracted integrator also brings 79 cap_cmim (6 of them dummies) against 73, and 12 rsil (2 dummies) against 10.

The first three clocks of the settle deck (1,172 ns, operating point included) at ss_cold took 165 s of CPU with the extracted integrator and 93 s with the schematic (ngspice 45 on the decks that `signoff sim` of settle wrote for each configuration, run on 2026-12-21 while one other ngspice run shared the machine). The whole settle deck took 333 s and 178 s in `signoff sim` of settle at ss_cold on the same day. With the first OTA1 sizes the three clocks took 142 s extracted and 78 s schematic, and 112 s extracted with every coupling capacitor removed, so the extra devices cost about twice as much as the coupling capacitors.

The whole-circuit records will pay a similar share when they take the extracted integrator, unless their decks merge the parallel fingers back into one instance with `m` where no mismatch is drawn. No such merging step exists yet.
