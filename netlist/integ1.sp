* Kowsig integrator 1

.subckt integ1 VDDA VSSA INP INN VREF VREFT VCMI VCMO IB1 PH1 PH1B PH1E PH2 PH2B PH2E
+ Y YB TEST STA STB TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 OUTP OUTN
xota VDDA VSSA IB1 SUMN SUMP OUTP OUTN CMFB VBN integ1_ota
xcmfb VDDA VSSA OUTP OUTN VCMO VBN CMFB PH1 PH1B PH2 PH2B integ1_cmfb
xnet VDDA VSSA INP INN VREF VREFT VCMI PH1 PH1B PH1E PH2 PH2B PH2E Y YB TEST STA STB
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 SUMP SUMN OUTP OUTN integ1_net
.ends integ1

* folded-cascode OTA
.subckt integ1_ota VDDA VSSA IB INP INN OUTP OUTN CMFB VBN

* bias from IB1
xmpd IB IB VDDA VDDA sg13_hv_pmos w=16u l=2u m=4              ; receives 20 uA, 5 uA a unit
xmpn VBN IB VDDA VDDA sg13_hv_pmos w=16u l=2u                  ; one unit into the sink replica
xmnd VBN VBN VSSA VSSA sg13_hv_nmos w=9.6u l=4u                ; sink replica, one unit of xmsp
xmpc nbc IB VDDA VDDA sg13_hv_pmos w=16u l=2u                  ; one unit into the nmos cascode bias
xmnct nbc nbc nbs VSSA sg13_hv_nmos w=5u l=1u                  ; cascode replica, density of xmcp
xmncb nbs nbc VSSA VSSA sg13_hv_nmos w=1.5u l=3u               ; triode, sinks 0.05 to 0.1 V past saturation from ss_cold to ff_hot
xmnp pbc VBN VSSA VSSA sg13_hv_nmos w=9.6u l=4u                ; one unit out of the pmos cascode bias
xmpct pbc pbc pbs VDDA sg13_hv_pmos w=4.4u l=0.5u              ; cascode replica, density of xmlcp
xmpcb pbs pbc VDDA VDDA sg13_hv_pmos w=1.5u l=1.1u             ; triode, loads 0.07 to 0.12 V past saturation

* input pair
xmt tail IB VDDA VDDA sg13_hv_pmos w=16u l=2u m=22             ; tail 110 uA, slew at ss_cold
xmip foldn INP tail VDDA sg13_hv_pmos w=128u l=1u ng=16        ; flicker area, about a quarter of the in-band noise
xmin foldp INN tail VDDA sg13_hv_pmos w=128u l=1u ng=16        ; matched to xmip

* folding sinks, gate on the common-mode control
xmsp foldp CMFB VSSA VSSA sg13_hv_nmos w=9.6u l=4u m=22        ; 110 uA, long against flicker
xmsn foldn CMFB VSSA VSSA sg13_hv_nmos w=9.6u l=4u m=22        ; matched to xmsp

* output branches
xmcp OUTP nbc foldp VSSA sg13_hv_nmos w=54u l=1u ng=4          ; 55 uA, wide for the lower swing at ff_hot
xmcn OUTN nbc foldn VSSA sg13_hv_nmos w=54u l=1u ng=4          ; matched to xmcp
xmlcp OUTP pbc loadp VDDA sg13_hv_pmos w=48u l=0.5u ng=4       ; 55 uA, short and wide for the upper swing
xmlcn OUTN pbc loadn VDDA sg13_hv_pmos w=48u l=0.5u ng=4       ; matched to xmlcp
xmlp loadp IB VDDA VDDA sg13_hv_pmos w=16u l=2u m=11           ; 55 uA, half the tail for equal slew, 2 um against flicker
xmln loadn IB VDDA VDDA sg13_hv_pmos w=16u l=2u m=11           ; matched to xmlp
.ends integ1_ota

* switched-capacitor common-mode feedback
.subckt integ1_cmfb VDDA VSSA OUTP OUTN VCMO VBN CMFB PH1 PH1B PH2 PH2B

* sense
xcsp CMFB OUTP cap_cmim w=8.11u l=8.11u                        ; 100 fF, a tenth of the output load
xcsn CMFB OUTN cap_cmim w=8.11u l=8.11u                        ; 100 fF

* refresh to VCMO and VBN in PH2
xcrp rbp rtp cap_cmim w=8.11u l=8.11u                          ; 100 fF, halves the error each clock
xcrn rbn rtn cap_cmim w=8.11u l=8.11u                          ; 100 fF
xrtp rtp VCMO PH2 PH2B VDDA VSSA integ1_tgate
xrtn rtn VCMO PH2 PH2B VDDA VSSA integ1_tgate
xrbp rbp PH2 VBN VSSA sg13_hv_nmos w=1u l=0.45u                ; VBN near 0.8 V
xrbn rbn PH2 VBN VSSA sg13_hv_nmos w=1u l=0.45u                ; VBN

* share with the sense pair in PH1
xstp rtp OUTP PH1 PH1B VDDA VSSA integ1_tgate
xstn rtn OUTN PH1 PH1B VDDA VSSA integ1_tgate
xsbp rbp PH1 CMFB VSSA sg13_hv_nmos w=1u l=0.45u               ; control node near 0.8 V
xsbn rbn PH1 CMFB VSSA sg13_hv_nmos w=1u l=0.45u               ; control node
.ends integ1_cmfb

* sampling network, integrating capacitors, trim DAC and divider
.subckt integ1_net VDDA VSSA INP INN VREF VREFT VCMI PH1 PH1B PH1E PH2 PH2B PH2E Y YB TEST STA STB
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 SUMP SUMN OUTP OUTN

* divider on VREFT, taps at 0.1 V and 0.5 V
xr0 tap VSSA VSSA rsil w=0.5u l=147u                           ; 2 kohm, ten equal segments
xr1 d2 tap VSSA rsil w=0.5u l=147u                             ; 2 kohm
xr2 d3 d2 VSSA rsil w=0.5u l=147u                              ; 2 kohm
xr3 d4 d3 VSSA rsil w=0.5u l=147u                              ; 2 kohm
xr4 VCMI d4 VSSA rsil w=0.5u l=147u                            ; 2 kohm
xr5 d6 VCMI VSSA rsil w=0.5u l=147u                            ; 2 kohm
xr6 d7 d6 VSSA rsil w=0.5u l=147u                              ; 2 kohm
xr7 d8 d7 VSSA rsil w=0.5u l=147u                              ; 2 kohm
xr8 d9 d8 VSSA rsil w=0.5u l=147u                              ; 2 kohm
xr9 VREFT d9 VSSA rsil w=0.5u l=147u                           ; 2 kohm
xcm VCMI VSSA cap_cmim w=51.59u l=51.59u                       ; 4 pF, holds VCMI against the PH1 kick

* switch gates
xtb TEST testb VDDA VSSA integ1_inv
xsab STA stab VDDA VSSA integ1_inv
xsbb STB stbb VDDA VSSA integ1_inv
xgin PH1B TEST gin VDDA VSSA integ1_nor2
xgt PH1B testb pht VDDA VSSA integ1_nor2

* DAC levels, steady through PH2
xmdrp dacp Y VREF VSSA sg13_hv_nmos w=8u l=0.45u               ; carries both halves, 1 pF
xmdgp dacp YB VSSA VSSA sg13_hv_nmos w=8u l=0.45u              ; VSSA
xmdrn dacn YB VREF VSSA sg13_hv_nmos w=8u l=0.45u              ; N side to VREF when Y is low
xmdgn dacn Y VSSA VSSA sg13_hv_nmos w=8u l=0.45u               ; VSSA

* stimulus levels, steady through PH1
xmarp stap STA VREF VSSA sg13_hv_nmos w=4u l=0.45u             ; half A, 0.5 pF
xmagp stap stab VSSA VSSA sg13_hv_nmos w=4u l=0.45u            ; VSSA
xmarn stan stab VREF VSSA sg13_hv_nmos w=4u l=0.45u            ; complement on the N side
xmagn stan STA VSSA VSSA sg13_hv_nmos w=4u l=0.45u             ; VSSA
xmbrp stbp STB VREF VSSA sg13_hv_nmos w=4u l=0.45u             ; half B, 0.5 pF
xmbgp stbp stbb VSSA VSSA sg13_hv_nmos w=4u l=0.45u            ; VSSA
xmbrn stbn stbb VREF VSSA sg13_hv_nmos w=4u l=0.45u            ; complement on the N side
xmbgn stbn STB VSSA VSSA sg13_hv_nmos w=4u l=0.45u             ; VSSA

* sampling capacitors, P side
xcap rsp lpa cap_cmim w=18.2u l=18.2u                          ; Cs half A, 0.5 pF
xcbp rsp lpb cap_cmim w=18.2u l=18.2u                          ; Cs half B, 0.5 pF
xmiap lpa gin INP VSSA sg13_hv_nmos w=4u l=0.45u               ; 0 to 1 V input, 0.25 ns with 0.5 pF
xmibp lpb gin INP VSSA sg13_hv_nmos w=4u l=0.45u               ; input
xmtap lpa pht stap VSSA sg13_hv_nmos w=4u l=0.45u              ; stimulus A
xmtbp lpb pht stbp VSSA sg13_hv_nmos w=4u l=0.45u              ; stimulus B
xmdap lpa PH2 dacp VSSA sg13_hv_nmos w=4u l=0.45u              ; DAC level
xmdbp lpb PH2 dacp VSSA sg13_hv_nmos w=4u l=0.45u              ; DAC level
xmcp rsp PH1E VCMI VSSA sg13_hv_nmos w=4u l=0.45u              ; right plates to VCMI, 0.6 ns with 1 pF
xmsp rsp PH2E SUMP VSSA sg13_hv_nmos w=4u l=0.45u              ; right plates to the summing node

* sampling capacitors, N side
xcan rsn lna cap_cmim w=18.2u l=18.2u                          ; Cs half A, 0.5 pF
xcbn rsn lnb cap_cmim w=18.2u l=18.2u                          ; Cs half B, 0.5 pF
xmian lna gin INN VSSA sg13_hv_nmos w=4u l=0.45u               ; input
xmibn lnb gin INN VSSA sg13_hv_nmos w=4u l=0.45u               ; input
xmtan lna pht stan VSSA sg13_hv_nmos w=4u l=0.45u              ; stimulus A
xmtbn lnb pht stbn VSSA sg13_hv_nmos w=4u l=0.45u              ; stimulus B
xmdan lna PH2 dacn VSSA sg13_hv_nmos w=4u l=0.45u              ; DAC level
xmdbn lnb PH2 dacn VSSA sg13_hv_nmos w=4u l=0.45u              ; DAC level
xmcn rsn PH1E VCMI VSSA sg13_hv_nmos w=4u l=0.45u              ; right plates to VCMI
xmsn rsn PH2E SUMN VSSA sg13_hv_nmos w=4u l=0.45u              ; right plates to the summing node

* integrating capacitors
xcip SUMP OUTP cap_cmim w=36.46u l=36.46u                      ; Ci1 2 pF, top plate on the summing node
xcin SUMN OUTN cap_cmim w=36.46u l=36.46u                      ; Ci1 2 pF

* trim DAC, tap charge steered by PH2 and the sign
xsgn TRIM5 trim5b VDDA VSSA integ1_inv
xmtph ttap PH2 tap VSSA sg13_hv_nmos w=2u l=0.45u              ; tap in PH2, up to 155 fF
xmtz ttap PH1 VSSA VSSA sg13_hv_nmos w=2u l=0.45u              ; VSSA in PH1
xmtsp tsp TRIM5 ttap VSSA sg13_hv_nmos w=2u l=0.45u            ; negative code, P array
xmtsn tsn trim5b ttap VSSA sg13_hv_nmos w=2u l=0.45u           ; positive code, N array

* The idle array holds its set bits at VSSA and every cleared bit sits at
* VSSA too, so both arrays take the same charge from any offset between VCMI
* and the summing nodes. A floating plate would follow the summing-node kick
* below VSSA and leak through its off switch.
xmtzp tsp trim5b VSSA VSSA sg13_hv_nmos w=1u l=0.45u           ; idle P array
xmtzn tsn TRIM5 VSSA VSSA sg13_hv_nmos w=1u l=0.45u            ; idle N array
xtb0 TRIM0 trim0b VDDA VSSA integ1_inv
xtb1 TRIM1 trim1b VDDA VSSA integ1_inv
xtb2 TRIM2 trim2b VDDA VSSA integ1_inv
xtb3 TRIM3 trim3b VDDA VSSA integ1_inv
xtb4 TRIM4 trim4b VDDA VSSA integ1_inv

* trim array, P side
xct0p trp tp0 cap_cmim w=1.78u l=1.77u                         ; 5 fF unit, 0.5 mV on 1 pF at 0.1 V
xct1p_0 trp tp1 cap_cmim w=1.78u l=1.77u                       ; 5 fF unit 1 of 2, own mismatch draw
xct1p_1 trp tp1 cap_cmim w=1.78u l=1.77u                       ; 5 fF unit 2 of 2, own mismatch draw
xct2p_0 trp tp2 cap_cmim w=1.78u l=1.77u                       ; 5 fF unit 1 of 4, own mismatch draw
xct2p_1 trp tp2 cap_cmim w=1.78u l=1.77u                       ; 5 fF unit 2 of 4, own mismatch draw
xct2p_2 trp tp2 cap_cmim w=1.78u l=1.77u                       ; 5 fF unit 3 of 4, own mismatch draw
xct2p_3 trp tp2 cap_cmim w=1.78u l=1.77u                       ; 5 fF unit 4 of 4, own mismatch draw
xct3p_0 trp tp3 cap_cmim w=1.78u l=1.77u                       ; 5 fF unit 1 of 8, own mismatch draw
xct3p_1 trp tp3 cap_cmim w=1.78u l=1.77u                       ; 5 fF unit 2 of 8, own mismatch draw
xct3p_2 trp tp3 cap_cmim w=1.78u l=1.77u                       ; 5 fF unit 3 of 8, own mismatch draw
xct3p_3 trp tp3 cap_cmim w=1.78u l=1.77u                       ; 5 fF unit 4 of 8, own mismatch draw
xct3p_4 trp tp3 cap_cmim w=1.78u l=1.77u                       ; 5 fF unit 5 of 8, own mismatch draw
xct3p_5 trp tp3 cap_cmim w=1.78u l=1.77u                       ; 5 fF unit 6 of 8, own mismatch draw
xct3p_6 trp tp3 cap_cmim w=1.78u l=1.77u                       ; 5 fF unit 7 of 8, own mismatch draw
xct3p_7 trp tp3 cap_cmim w=1.78u l=1.77u                       ; 5 fF unit 8 of 8, own mismatch draw
xct4p_0 trp tp4 cap_cmim w=1.78u l=1.77u                       ; 5 fF unit 1 of 16, own mismatch draw
xct4p_1 trp tp4 cap_cmim w=1.78u l=1.77u                       ; 5 fF unit 2 of 16, own mismatch draw
xct4p_2 trp tp4 cap_cmim w=1.78u l=1.77u                       ; 5 fF unit 3 of 16, own mismatch draw
xct4p_3 trp tp4 cap_cmim w=1.78u l=1.77u                       ; 5 fF unit 4 of 16, own mismatch draw
xct4p_4 trp tp4 cap_cmim w=1.78u l=1.77u                       ; 5 fF unit 5 of 16, own mismatch draw
xct4p_5 trp tp4 cap_cmim w=1.78u l=1.77u                       ; 5 fF unit 6 of 16, own mismatch draw
xct4p_6 trp tp4 cap_cmim w=1.78u l=1.77u                       ; 5 fF unit 7 of 16, own mismatch draw
xct4p_7 trp tp4 cap_cmim w=1.78u l=1.77u                       ; 5 fF unit 8 of 16, own mismatch draw
xct4p_8 trp tp4 cap_cmim w=1.78u l=1.77u                       ; 5 fF unit 9 of 16, own mismatch draw
xct4p_9 trp tp4 cap_cmim w=1.78u l=1.77u                       ; 5 fF unit 10 of 16, own mismatch draw
xct4p_10 trp tp4 cap_cmim w=1.78u l=1.77u                      ; 5 fF unit 11 of 16, own mismatch draw
xct4p_11 trp tp4 cap_cmim w=1.78u l=1.77u                      ; 5 fF unit 12 of 16, own mismatch draw
xct4p_12 trp tp4 cap_cmim w=1.78u l=1.77u                      ; 5 fF unit 13 of 16, own mismatch draw
xct4p_13 trp tp4 cap_cmim w=1.78u l=1.77u                      ; 5 fF unit 14 of 16, own mismatch draw
xct4p_14 trp tp4 cap_cmim w=1.78u l=1.77u                      ; 5 fF unit 15 of 16, own mismatch draw
xct4p_15 trp tp4 cap_cmim w=1.78u l=1.77u                      ; 5 fF unit 16 of 16, own mismatch draw
xmb0p tp0 TRIM0 tsp VSSA sg13_hv_nmos w=1u l=0.45u             ; bit select, passes 0.1 V
xmb1p tp1 TRIM1 tsp VSSA sg13_hv_nmos w=1u l=0.45u             ; bit select
xmb2p tp2 TRIM2 tsp VSSA sg13_hv_nmos w=1u l=0.45u             ; bit select
xmb3p tp3 TRIM3 tsp VSSA sg13_hv_nmos w=1u l=0.45u             ; bit select
xmb4p tp4 TRIM4 tsp VSSA sg13_hv_nmos w=1u l=0.45u             ; bit select
xmc0p tp0 trim0b VSSA VSSA sg13_hv_nmos w=1u l=0.45u           ; cleared bit to VSSA
xmc1p tp1 trim1b VSSA VSSA sg13_hv_nmos w=1u l=0.45u           ; cleared bit to VSSA
xmc2p tp2 trim2b VSSA VSSA sg13_hv_nmos w=1u l=0.45u           ; cleared bit to VSSA
xmc3p tp3 trim3b VSSA VSSA sg13_hv_nmos w=1u l=0.45u           ; cleared bit to VSSA
xmc4p tp4 trim4b VSSA VSSA sg13_hv_nmos w=1u l=0.45u           ; cleared bit to VSSA
xmtcp trp PH1E VCMI VSSA sg13_hv_nmos w=1u l=0.45u             ; right plate to VCMI
xmtip trp PH2E SUMP VSSA sg13_hv_nmos w=1u l=0.45u             ; right plate to the summing node

* trim array, N side
xct0n trn tn0 cap_cmim w=1.78u l=1.77u                         ; 5 fF unit
xct1n_0 trn tn1 cap_cmim w=1.78u l=1.77u                       ; 5 fF unit 1 of 2, own mismatch draw
xct1n_1 trn tn1 cap_cmim w=1.78u l=1.77u                       ; 5 fF unit 2 of 2, own mismatch draw
xct2n_0 trn tn2 cap_cmim w=1.78u l=1.77u                       ; 5 fF unit 1 of 4, own mismatch draw
xct2n_1 trn tn2 cap_cmim w=1.78u l=1.77u                       ; 5 fF unit 2 of 4, own mismatch draw
xct2n_2 trn tn2 cap_cmim w=1.78u l=1.77u                       ; 5 fF unit 3 of 4, own mismatch draw
xct2n_3 trn tn2 cap_cmim w=1.78u l=1.77u                       ; 5 fF unit 4 of 4, own mismatch draw
xct3n_0 trn tn3 cap_cmim w=1.78u l=1.77u                       ; 5 fF unit 1 of 8, own mismatch draw
xct3n_1 trn tn3 cap_cmim w=1.78u l=1.77u                       ; 5 fF unit 2 of 8, own mismatch draw
xct3n_2 trn tn3 cap_cmim w=1.78u l=1.77u                       ; 5 fF unit 3 of 8, own mismatch draw
xct3n_3 trn tn3 cap_cmim w=1.78u l=1.77u                       ; 5 fF unit 4 of 8, own mismatch draw
xct3n_4 trn tn3 cap_cmim w=1.78u l=1.77u                       ; 5 fF unit 5 of 8, own mismatch draw
xct3n_5 trn tn3 cap_cmim w=1.78u l=1.77u                       ; 5 fF unit 6 of 8, own mismatch draw
xct3n_6 trn tn3 cap_cmim w=1.78u l=1.77u                       ; 5 fF unit 7 of 8, own mismatch draw
xct3n_7 trn tn3 cap_cmim w=1.78u l=1.77u                       ; 5 fF unit 8 of 8, own mismatch draw
xct4n_0 trn tn4 cap_cmim w=1.78u l=1.77u                       ; 5 fF unit 1 of 16, own mismatch draw
xct4n_1 trn tn4 cap_cmim w=1.78u l=1.77u                       ; 5 fF unit 2 of 16, own mismatch draw
xct4n_2 trn tn4 cap_cmim w=1.78u l=1.77u                       ; 5 fF unit 3 of 16, own mismatch draw
xct4n_3 trn tn4 cap_cmim w=1.78u l=1.77u                       ; 5 fF unit 4 of 16, own mismatch draw
xct4n_4 trn tn4 cap_cmim w=1.78u l=1.77u                       ; 5 fF unit 5 of 16, own mismatch draw
xct4n_5 trn tn4 cap_cmim w=1.78u l=1.77u                       ; 5 fF unit 6 of 16, own mismatch draw
xct4n_6 trn tn4 cap_cmim w=1.78u l=1.77u                       ; 5 fF unit 7 of 16, own mismatch draw
xct4n_7 trn tn4 cap_cmim w=1.78u l=1.77u                       ; 5 fF unit 8 of 16, own mismatch draw
xct4n_8 trn tn4 cap_cmim w=1.78u l=1.77u                       ; 5 fF unit 9 of 16, own mismatch draw
xct4n_9 trn tn4 cap_cmim w=1.78u l=1.77u                       ; 5 fF unit 10 of 16, own mismatch draw
xct4n_10 trn tn4 cap_cmim w=1.78u l=1.77u                      ; 5 fF unit 11 of 16, own mismatch draw
xct4n_11 trn tn4 cap_cmim w=1.78u l=1.77u                      ; 5 fF unit 12 of 16, own mismatch draw
xct4n_12 trn tn4 cap_cmim w=1.78u l=1.77u                      ; 5 fF unit 13 of 16, own mismatch draw
xct4n_13 trn tn4 cap_cmim w=1.78u l=1.77u                      ; 5 fF unit 14 of 16, own mismatch draw
xct4n_14 trn tn4 cap_cmim w=1.78u l=1.77u                      ; 5 fF unit 15 of 16, own mismatch draw
xct4n_15 trn tn4 cap_cmim w=1.78u l=1.77u                      ; 5 fF unit 16 of 16, own mismatch draw
xmb0n tn0 TRIM0 tsn VSSA sg13_hv_nmos w=1u l=0.45u             ; bit select
xmb1n tn1 TRIM1 tsn VSSA sg13_hv_nmos w=1u l=0.45u             ; bit select
xmb2n tn2 TRIM2 tsn VSSA sg13_hv_nmos w=1u l=0.45u             ; bit select
xmb3n tn3 TRIM3 tsn VSSA sg13_hv_nmos w=1u l=0.45u             ; bit select
xmb4n tn4 TRIM4 tsn VSSA sg13_hv_nmos w=1u l=0.45u             ; bit select
xmc0n tn0 trim0b VSSA VSSA sg13_hv_nmos w=1u l=0.45u           ; cleared bit to VSSA
xmc1n tn1 trim1b VSSA VSSA sg13_hv_nmos w=1u l=0.45u           ; cleared bit to VSSA
xmc2n tn2 trim2b VSSA VSSA sg13_hv_nmos w=1u l=0.45u           ; cleared bit to VSSA
xmc3n tn3 trim3b VSSA VSSA sg13_hv_nmos w=1u l=0.45u           ; cleared bit to VSSA
xmc4n tn4 trim4b VSSA VSSA sg13_hv_nmos w=1u l=0.45u           ; cleared bit to VSSA
xmtcn trn PH1E VCMI VSSA sg13_hv_nmos w=1u l=0.45u             ; right plate to VCMI
xmtin trn PH2E SUMN VSSA sg13_hv_nmos w=1u l=0.45u             ; right plate to the summing node
.ends integ1_net

.subckt integ1_tgate a b en enb VDDA VSSA
xmn a en b VSSA sg13_hv_nmos w=1u l=0.45u                      ; low half of the range
xmp a enb b VDDA sg13_hv_pmos w=2u l=0.4u                      ; high half of the range
.ends integ1_tgate

.subckt integ1_inv in out VDDA VSSA
xmp out in VDDA VDDA sg13_hv_pmos w=2u l=0.4u                  ; twice the nmos for balanced edges
xmn out in VSSA VSSA sg13_hv_nmos w=1u l=0.45u                 ; pull-down
.ends integ1_inv


.subckt integ1_nor2 a b out VDDA VSSA
xmpa mid a VDDA VDDA sg13_hv_pmos w=4u l=0.4u                  ; series pair, twice the inverter pmos
xmpb out b mid VDDA sg13_hv_pmos w=4u l=0.4u                   ; series pair
xmna out a VSSA VSSA sg13_hv_nmos w=1u l=0.45u                 ; pull-down
xmnb out b VSSA VSSA sg13_hv_nmos w=1u l=0.45u                 ; pull-down
.ends integ1_nor2
