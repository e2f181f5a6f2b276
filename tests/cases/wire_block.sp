* two inverters
.subckt pair VDDA VSSA in out
xp1 mid in VDDA VDDA sg13_hv_pmos w=2u l=0.4u
xn1 mid in VSSA VSSA sg13_hv_nmos w=1u l=0.45u
xp2 out mid VDDA VDDA sg13_hv_pmos
xn2 out mid VSSA VSSA sg13_hv_nmos   ; drives the next stage
.ends
