# Integrator 1 layout: a port label beside its metal

The first LVS of the drawn integrator 1 found VREFT open. Each label was placed 0.2 um along its net's first track, and VREFT has a single pin, so its track is only the 0.39 um via pad and the label fell outside the metal. Magic then attached the name to nothing. Labels now sit at the start of the track, on the pad itself, and LVS matches all 28 ports.
