* Kowsig integrator 2

.subckt integ2 VDDA VSSA INP INN VREF VCMI VCMO IB2 PH1 PH1B PH1E PH2 PH2B PH2E
+ Y YB OUTP OUTN
xota VDDA VSSA IB2 SUMN SUMP OUTP OUTN CMFB VBN integ2_ota
xcmfb VDDA VSSA OUTP OUTN VCMO VBN CMFB PH1 PH1B PH2 PH2B integ2_cmfb
xnet VDDA VSSA INP INN VREF VCMI VCMO PH1 PH1B PH1E PH2 PH2B PH2E Y YB SUMP SUMN OUTP OUTN integ2_net
.ends integ2

* folded-cascode OTA
.subckt integ2_ota VDDA VSSA IB INP INN OUTP OUTN CMFB VBN

* bias from IB2
xmpd IB IB VDDA VDDA sg13_hv_pmos w=3u l=1u m=4                ; receives 10 uA, 2.5 uA a unit
xmpn VBN IB VDDA VDDA sg13_hv_pmos w=3u l=1u                    ; one unit into the sink replica
xmnd VBN VBN VSSA VSSA sg13_hv_nmos w=2.4u l=2u                 ; sink replica, density of xmsp
xmpc nbc IB VDDA VDDA sg13_hv_pmos w=3u l=1u                    ; one unit into the nmos cascode bias
xmnct nbc nbc nbs VSSA sg13_hv_nmos w=1.2u l=1u                 ; cascode replica, density of xmcp
xmncb nbs nbc VSSA VSSA sg13_hv_nmos w=0.3u l=2u                ; triode, holds the sinks 0.35 V above VSSA
xmnp pbc VBN VSSA VSSA sg13_hv_nmos w=2.4u l=2u                 ; one unit out of the pmos cascode bias
xmpct pbc pbc pbs VDDA sg13_hv_pmos w=1.1u l=0.5u               ; cascode replica, density of xmlcp
xmpcb pbs pbc VDDA VDDA sg13_hv_pmos w=0.5u l=1.1u              ; triode, holds the loads 0.35 V below VDDA

* input pair
xmt tail IB VDDA VDDA sg13_hv_pmos w=3u l=1u m=8                ; tail 20 uA, slews the 0.5 pF Ci2 in 40 ns at ss_cold
xmip foldn INP tail VDDA sg13_hv_pmos w=8u l=1u ng=2            ; small, keeps the folding-node pole above the PH1 crossover
xmin foldp INN tail VDDA sg13_hv_pmos w=8u l=1u ng=2            ; matched to xmip

* folding sinks, gate on the common-mode control
xmsp foldp CMFB VSSA VSSA sg13_hv_nmos w=2.4u l=2u m=8          ; 20 uA, long for output resistance
xmsn foldn CMFB VSSA VSSA sg13_hv_nmos w=2.4u l=2u m=8          ; matched to xmsp

* output branches
xmcp OUTP nbc foldp VSSA sg13_hv_nmos w=4.8u l=1u               ; 10 uA at 0.2 V overdrive
xmcn OUTN nbc foldn VSSA sg13_hv_nmos w=4.8u l=1u               ; matched to xmcp
xmlcp OUTP pbc loadp VDDA sg13_hv_pmos w=4.4u l=0.5u            ; 10 uA, short for the upper swing
xmlcn OUTN pbc loadn VDDA sg13_hv_pmos w=4.4u l=0.5u            ; matched to xmlcp
xmlp loadp IB VDDA VDDA sg13_hv_pmos w=3u l=1u m=4              ; 10 uA, half the tail for equal slew
xmln loadn IB VDDA VDDA sg13_hv_pmos w=3u l=1u m=4              ; matched to xmlp
.ends integ2_ota

* switched-capacitor common-mode feedback
.subckt integ2_cmfb VDDA VSSA OUTP OUTN VCMO VBN CMFB PH1 PH1B PH2 PH2B

* sense
xcsp CMFB OUTP cap_cmim w=5.77u l=5.77u                         ; 50 fF, a tenth of Ci2, top plate on the control node
xcsn CMFB OUTN cap_cmim w=5.77u l=5.77u                         ; 50 fF

* refresh to VCMO and VBN in PH2
xcrp rbp rtp cap_cmim w=5.77u l=5.77u                           ; 50 fF, halves the error each clock
xcrn rbn rtn cap_cmim w=5.77u l=5.77u                           ; 50 fF
xrtp rtp VCMO PH2 PH2B VDDA VSSA integ2_tgate
xrtn rtn VCMO PH2 PH2B VDDA VSSA integ2_tgate
xrbp rbp PH2 VBN VSSA sg13_hv_nmos w=0.6u l=0.45u               ; VBN near 0.8 V
xrbn rbn PH2 VBN VSSA sg13_hv_nmos w=0.6u l=0.45u               ; VBN

* share with the sense pair in PH1
xstp rtp OUTP PH1 PH1B VDDA VSSA integ2_tgate
xstn rtn OUTN PH1 PH1B VDDA VSSA integ2_tgate
xsbp rbp PH1 CMFB VSSA sg13_hv_nmos w=0.6u l=0.45u              ; control node near 0.8 V
xsbn rbn PH1 CMFB VSSA sg13_hv_nmos w=0.6u l=0.45u              ; control node
.ends integ2_cmfb

* sampling and DAC capacitors, integrating capacitors
.subckt integ2_net VDDA VSSA INP INN VREF VCMI VCMO PH1 PH1B PH1E PH2 PH2B PH2E Y YB
+ SUMP SUMN OUTP OUTN

* DAC switch gates, PH2 and Y
xgy PH2B YB gy VDDA VSSA integ2_nor2
xgyb PH2B Y gyb VDDA VSSA integ2_nor2

* P side
* Cs2 and Cd2 have their top plates on the OTA side, so that the bottom
* plate's parasitic to the substrate loads the driven plates and not the
* summing node.
xcsp rsp lsp cap_cmim w=12.91u l=12.91u                         ; Cs2 0.25 pF
xcdp rsp ldp cap_cmim w=12.91u l=12.91u                         ; Cd2 0.25 pF
xtip lsp INP PH1 PH1B VDDA VSSA integ2_tgate
xtcp lsp VCMO PH2 PH2B VDDA VSSA integ2_tgate
xmdcp ldp PH1 VCMI VSSA sg13_hv_nmos w=1u l=0.45u               ; Cd2 rests at VCMI
xmdrp ldp gy VREF VSSA sg13_hv_nmos w=1u l=0.45u                ; VREF when Y is high
xmdgp ldp gyb VSSA VSSA sg13_hv_nmos w=1u l=0.45u               ; VSSA when Y is low
xmrcp rsp PH1E VCMI VSSA sg13_hv_nmos w=2u l=0.45u              ; right plates to VCMI, carries 0.5 pF
xmrsp rsp PH2E SUMP VSSA sg13_hv_nmos w=2u l=0.45u              ; right plates to the summing node
xcip SUMP OUTP cap_cmim w=18.26u l=18.26u                       ; Ci2 0.5 pF, top plate on the summing node

* N side
xcsn rsn lsn cap_cmim w=12.91u l=12.91u                         ; Cs2 0.25 pF
xcdn rsn ldn cap_cmim w=12.91u l=12.91u                         ; Cd2 0.25 pF
xtin lsn INN PH1 PH1B VDDA VSSA integ2_tgate
xtcn lsn VCMO PH2 PH2B VDDA VSSA integ2_tgate
xmdcn ldn PH1 VCMI VSSA sg13_hv_nmos w=1u l=0.45u               ; Cd2 rests at VCMI
xmdrn ldn gyb VREF VSSA sg13_hv_nmos w=1u l=0.45u               ; VREF when Y is low, complement of the P side
xmdgn ldn gy VSSA VSSA sg13_hv_nmos w=1u l=0.45u                ; VSSA when Y is high
xmrcn rsn PH1E VCMI VSSA sg13_hv_nmos w=2u l=0.45u              ; right plates to VCMI
xmrsn rsn PH2E SUMN VSSA sg13_hv_nmos w=2u l=0.45u              ; right plates to the summing node
xcin SUMN OUTN cap_cmim w=18.26u l=18.26u                       ; Ci2 0.5 pF
.ends integ2_net

.subckt integ2_tgate a b en enb VDDA VSSA
xmn a en b VSSA sg13_hv_nmos w=1u l=0.45u                       ; low half of the 0.7 to 2.5 V range
xmp a enb b VDDA sg13_hv_pmos w=2u l=0.4u                       ; high half of the range
.ends integ2_tgate

.subckt integ2_nor2 a b out VDDA VSSA
xmpa mid a VDDA VDDA sg13_hv_pmos w=4u l=0.4u                   ; series pair, twice the inverter pmos
xmpb out b mid VDDA sg13_hv_pmos w=4u l=0.4u                    ; series pair
xmna out a VSSA VSSA sg13_hv_nmos w=1u l=0.45u                  ; pull-down
xmnb out b VSSA VSSA sg13_hv_nmos w=1u l=0.45u                  ; pull-down
.ends integ2_nor2
