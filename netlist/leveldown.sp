* Kowsig level shifter, VDDA to VDDD

.subckt leveldown VDDA VDDD VSSA IN OUT

* input stage at VDDD
xm1p inb IN VDDD VDDD sg13_hv_pmos w=2u l=0.4u            ; thick gate takes the VDDA-level input, off with Vgs up to +2.5 V
xm1n inb IN VSSA VSSA sg13_hv_nmos w=0.5u l=0.45u         ; full VDDA drive, small is enough

* output stage
xm2p OUT inb VDDD VDDD sg13_hv_pmos w=3u l=0.4u           ; weak at 1.08 V, sized up
xm2n OUT inb VSSA VSSA sg13_hv_nmos w=1u l=0.45u
.ends leveldown
