* Kowsig level shifter, VDDD to VDDA

.subckt levelup VDDA VDDD VSSA IN OUT OUTB

* input complement at VDDD
xmip inb IN VDDD VDDD sg13_lv_pmos w=1u l=0.13u           ; thin oxide, sees VDDD only
xmin inb IN VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u         ; thin oxide, sees VDDD only

* pull-down pair
xmna nodea IN VSSA VSSA sg13_hv_nmos w=7u l=0.45u         ; must overpower xmpa with 0.3 V overdrive at ss, -40 C, 1.08 V
xmnb nodeb inb VSSA VSSA sg13_hv_nmos w=7u l=0.45u        ; mirror of xmna

* cross-coupled loads
xmpa nodea nodeb VDDA VDDA sg13_hv_pmos w=0.3u l=0.4u     ; narrowest device, loses to xmna by 3x at 3.6 V
xmpb nodeb nodea VDDA VDDA sg13_hv_pmos w=0.3u l=0.4u     ; mirror of xmpa

* output buffers
xmop OUT nodea VDDA VDDA sg13_hv_pmos w=2u l=0.4u         ; drives switch gates, edges near 1 ns
xmon OUT nodea VSSA VSSA sg13_hv_nmos w=1u l=0.45u
xmobp OUTB nodeb VDDA VDDA sg13_hv_pmos w=2u l=0.4u
xmobn OUTB nodeb VSSA VSSA sg13_hv_nmos w=1u l=0.45u
.ends levelup
