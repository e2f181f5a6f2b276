# Clock generator phases inverted

PH1 was high while CLK was low in the first clock generator. The inverter that restores the level-shifter output took the wrong side of the cross-coupled pair. The shifter nodes were swapped, so PH1 now follows CLK high.

The complements (PH1B, PH2B) were first taken from the same predriver as their phases, so they had the same polarity. Each complement now has one more inverter stage. The clockgen bench measures the non-overlap and the early-phase lead over every phase and complement.
