# Comparator biased towards its last decision

The first comparator drove its NAND SR latch straight from the StrongARM latch nodes. The latch's input capacitance depends on the state that it holds, so the StrongARM saw unequal loads, and a -1 mV input was decided wrongly after a positive decision.

Inverter buffers of equal size now sit between the StrongARM nodes and a NOR SR latch, so both latch nodes carry the same load whatever Y holds. The comparator bench decides ±1 mV and ±0.5 mV at common modes of 1.2 V and 2.1 V with no error.
