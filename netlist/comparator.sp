* Kowsig comparator

.subckt comparator VDDA VSSA INP INN STROBE Y YB

* StrongARM latch
xmt tail STROBE VSSA VSSA sg13_hv_nmos w=2u l=0.45u            ; tail, evaluates while STROBE is high
xmip dp INP tail VSSA sg13_hv_nmos w=2u l=0.45u                ; input pair, small to limit kickback into OTA2
xmin dn INN tail VSSA sg13_hv_nmos w=2u l=0.45u                ; matched to xmip
xmnp latn latp dp VSSA sg13_hv_nmos w=1u l=0.45u               ; regenerative pair
xmnn latp latn dn VSSA sg13_hv_nmos w=1u l=0.45u               ; matched to xmnp
xmpp latn latp VDDA VDDA sg13_hv_pmos w=1u l=0.4u              ; regenerative pair
xmpn latp latn VDDA VDDA sg13_hv_pmos w=1u l=0.4u              ; matched to xmpp

* reset while STROBE is low
xmrp latn STROBE VDDA VDDA sg13_hv_pmos w=0.6u l=0.4u          ; output precharge
xmrn latp STROBE VDDA VDDA sg13_hv_pmos w=0.6u l=0.4u          ; output precharge
xmrdp dp STROBE VDDA VDDA sg13_hv_pmos w=0.6u l=0.4u           ; clears the residue on dp
xmrdn dn STROBE VDDA VDDA sg13_hv_pmos w=0.6u l=0.4u           ; clears the residue on dn

* buffer the latch nodes
* The SR latch must not load latn and latp directly, because its input
* capacitance depends on the held state and biases the next decision towards it.
xmbnp setp latn VDDA VDDA sg13_hv_pmos w=1u l=0.4u             ; equal load on both latch nodes
xmbnn setp latn VSSA VSSA sg13_hv_nmos w=0.5u l=0.45u          ; pull-down
xmbpp setn latp VDDA VDDA sg13_hv_pmos w=1u l=0.4u             ; matched to xmbnp
xmbpn setn latp VSSA VSSA sg13_hv_nmos w=0.5u l=0.45u          ; matched to xmbnn

* SR latch, holds Y through the reset
xsr1 setn YB Y VDDA VSSA comparator_nor2
xsr2 setp Y YB VDDA VSSA comparator_nor2
.ends comparator

.subckt comparator_nor2 a b out VDDA VSSA
xmpa mid a VDDA VDDA sg13_hv_pmos w=4u l=0.4u                  ; series pair, drives the DAC gates
xmpb out b mid VDDA sg13_hv_pmos w=4u l=0.4u                   ; series pair
xmna out a VSSA VSSA sg13_hv_nmos w=1u l=0.45u                 ; pull-down
xmnb out b VSSA VSSA sg13_hv_nmos w=1u l=0.45u                 ; pull-down
.ends comparator_nor2
