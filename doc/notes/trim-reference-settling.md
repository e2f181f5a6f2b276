# Trim search biased by a settling reference

The first trim runs measured code 0 about 2.7 mV away from the line through codes +31, -31 and 15. Code 0 was measured first, 4 us after power-up, while VREF was still charging its 100 nF pin capacitor through 10 ohm (1 us time constant). A rising reference made the alternating DAC steps unequal, which the offset-from-drift measurement reads as offset.

The board's reference is up before the macro is clocked, so the benches now hold it at 1 V from the start, with the pin capacitors charged. The trim search also waited 12 clocks after the supply ramp, which was enough on the schematic. On the extracted integrator it waits 30 (design note "Trim search and common-mode settling on the extracted integrator"). The reach then came out symmetric (+15.44 and -15.43 mV on the first mismatch sample).
