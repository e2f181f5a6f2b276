* hierarchical block whose pair and sinks are counted by gate net
.subckt amp INP INN OUT CMFB VDDA VSSA
xmip foldn INP tail VDDA sg13_hv_pmos w=64u l=1u ng=8
xmin foldp INN tail VDDA sg13_hv_pmos w=64u l=1u ng=8
xmsp foldp CMFB VSSA VSSA sg13_hv_nmos w=4.8u l=2u m=22
xmsn foldn CMFB VSSA VSSA sg13_hv_nmos w=4.8u l=2u m=22
xcs CMFB OUT cap_cmim w=8u l=8u
.ends amp
