* four fingers of one device, three of another, one longer device, a capacitor
.subckt pair OUTP OUTN SUMP SUMN VDDA
X0 OUTP SUMP tail VDDA sg13_hv_pmos w=8u l=1u as=2.72p ad=1.52p ps=17.36u pd=8.38u
X1 tail SUMP OUTP VDDA sg13_hv_pmos w=8u l=1u as=1.52p ad=1.52p ps=8.38u pd=8.38u
X2 OUTP SUMP tail VDDA sg13_hv_pmos w=8u l=1u as=1.52p ad=1.52p ps=8.38u pd=8.38u
X3 tail SUMP OUTP VDDA sg13_hv_pmos w=8u l=1u as=1.52p ad=2.72p ps=8.38u pd=17.36u
X4 OUTN SUMN tail VDDA sg13_hv_pmos w=8u l=1u as=2.72p ad=2.72p ps=17.36u pd=17.36u m=2
X5 OUTN SUMN tail VDDA sg13_hv_pmos w=8u
+ l=1u as=2.72p ad=2.72p ps=17.36u pd=17.36u
X6 OUTN SUMN tail VDDA sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=17.36u pd=17.36u
C0 SUMP OUTP 2.1f
.ends
.subckt dummies VDDA VSSA OUT
X0 VDDA VDDA VDDA VDDA sg13_hv_pmos w=8u l=1u as=250p ad=2.72p ps=1m pd=16u
X1 OUT VSSA VSSA VSSA sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends
