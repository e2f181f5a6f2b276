# Trim DAC low by 10 % and full-scale steps low by 1.1 %

The idle trim array's set bits left their left plates floating, so the offset between VCMI and the summing nodes coupled into one side only, and the trim steps came out 10 % low. The idle array's set bits are now held at VSSA.

Cleared bits floated too. Their plates followed the summing-node kick below VSSA at the start of PH2 and leaked through the off switches, which took 1.1 % off every full-scale step. Each cleared bit now has a pull-down driven from its inverted bit (five inverters and ten NMOS). Code +31 now acts as +15.4 mV of input against the nominal 15.5 mV.
