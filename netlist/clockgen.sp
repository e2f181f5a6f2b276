* Kowsig clock generator

.subckt clockgen VDDA VSSA VDDD CLK PH1 PH1B PH1E PH2 PH2B PH2E STROBE

* CLK complement at VDDD
xmi1p clkb_d CLK VDDD VDDD sg13_hv_pmos w=3u l=0.4u      ; hv device at 1.08 V, only 0.2 V overdrive at ss_cold
xmi1n clkb_d CLK VSSA VSSA sg13_hv_nmos w=1u l=0.45u     ; pull-down

* level shift to VDDA
xmls1 lsa CLK VSSA VSSA sg13_hv_nmos w=6u l=0.45u        ; 0.3 V overdrive at ss_cold, must win over xmlp1
xmls2 lsb clkb_d VSSA VSSA sg13_hv_nmos w=6u l=0.45u     ; matched to xmls1
xmlp1 lsa lsb VDDA VDDA sg13_hv_pmos w=0.3u l=2u         ; weak cross-coupled load, loses to xmls1 at ss_cold and 3.6 V
xmlp2 lsb lsa VDDA VDDA sg13_hv_pmos w=0.3u l=2u         ; matched to xmlp1

* restore edges
xib1 lsa ck VDDA VSSA clockgen_inv wn=0.6u wp=1.2u       ; ck is CLK at VDDA
xib2 lsb ckb VDDA VSSA clockgen_inv wn=0.6u wp=1.2u      ; ckb is its complement

* non-overlap latch
xg1 ckb fb2 g1 VDDA VSSA clockgen_nor2 wn=0.6u wp=2.4u   ; phase 1 request
xg2 ck fb1 g2 VDDA VSSA clockgen_nor2 wn=0.6u wp=2.4u    ; phase 2 request

* phase 1 delay line
xd11 g1 d11 VDDA VSSA clockgen_inv wn=0.3u wp=0.6u l=4u  ; long channel for the non-overlap delay
xd12 d11 e1 VDDA VSSA clockgen_inv wn=0.3u wp=0.6u l=4u  ; early tap
xd13 e1 d13 VDDA VSSA clockgen_inv wn=0.3u wp=0.6u l=3u  ; early-to-late lead
xd14 d13 p1 VDDA VSSA clockgen_inv wn=0.3u wp=0.6u l=3u  ; late tap

* phase 2 delay line
xd21 g2 d21 VDDA VSSA clockgen_inv wn=0.3u wp=0.6u l=4u  ; long channel for the non-overlap delay
xd22 d21 e2 VDDA VSSA clockgen_inv wn=0.3u wp=0.6u l=4u  ; early tap
xd23 e2 d23 VDDA VSSA clockgen_inv wn=0.3u wp=0.6u l=3u  ; early-to-late lead
xd24 d23 p2 VDDA VSSA clockgen_inv wn=0.3u wp=0.6u l=3u  ; late tap

* phase 1 drivers
xpe1a e1 pe1a VDDA VSSA clockgen_inv wn=1u wp=2u         ; predriver, fanout 4
xpe1 pe1a PH1E VDDA VSSA clockgen_inv wn=4u wp=8u        ; about 250 fF of switch gates
xp1a p1 p1a VDDA VSSA clockgen_inv wn=1u wp=2u           ; predriver, fanout 4
xp1 p1a PH1 VDDA VSSA clockgen_inv wn=4u wp=8u           ; about 250 fF of switch gates
xp1c p1a p1c VDDA VSSA clockgen_inv wn=0.6u wp=1.2u      ; complement, one stage behind
xp1b p1c PH1B VDDA VSSA clockgen_inv wn=2u wp=4u         ; PMOS gates only, about 60 fF
xfb1 PH1B fb1 VDDA VSSA clockgen_inv wn=0.6u wp=1.2u     ; feedback from the driven phase

* phase 2 drivers
xpe2a e2 pe2a VDDA VSSA clockgen_inv wn=1u wp=2u         ; predriver, fanout 4
xpe2 pe2a PH2E VDDA VSSA clockgen_inv wn=4u wp=8u        ; about 250 fF of switch gates
xp2a p2 p2a VDDA VSSA clockgen_inv wn=1u wp=2u           ; predriver, fanout 4
xp2 p2a PH2 VDDA VSSA clockgen_inv wn=4u wp=8u           ; about 250 fF of switch gates
xp2c p2a p2c VDDA VSSA clockgen_inv wn=0.6u wp=1.2u      ; complement, one stage behind
xp2b p2c PH2B VDDA VSSA clockgen_inv wn=2u wp=4u         ; PMOS gates only, about 60 fF
xfb2 PH2B fb2 VDDA VSSA clockgen_inv wn=0.6u wp=1.2u     ; feedback from the driven phase

* comparator strobe
xs1 p1a STROBE VDDA VSSA clockgen_inv wn=1u wp=2u        ; comparator clock devices, about 30 fF

.ends clockgen

.subckt clockgen_inv in out VDDA VSSA wn=1u wp=2u l=0.45u
xmp out in VDDA VDDA sg13_hv_pmos w={wp} l={l}           ; twice the nmos for balanced edges
xmn out in VSSA VSSA sg13_hv_nmos w={wn} l={l}           ; pull-down
.ends clockgen_inv

.subckt clockgen_nor2 a b out VDDA VSSA wn=1u wp=4u
xmpa mid a VDDA VDDA sg13_hv_pmos w={wp} l=0.4u          ; series pair, twice the inverter pmos
xmpb out b mid VDDA sg13_hv_pmos w={wp} l=0.4u           ; series pair
xmna out a VSSA VSSA sg13_hv_nmos w={wn} l=0.45u         ; pull-down
xmnb out b VSSA VSSA sg13_hv_nmos w={wn} l=0.45u         ; pull-down
.ends clockgen_nor2
