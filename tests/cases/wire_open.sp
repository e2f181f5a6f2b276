* open
.subckt open VDDA VSSA a
x1 a a VSSA VSSA sg13_hv_nmos
