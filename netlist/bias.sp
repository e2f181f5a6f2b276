* Kowsig constant-gm bias

.subckt bias VDDA VSSA IB1 IB2 VCMO

* beta-multiplier core
xmn1 vn vn VSSA VSSA sg13_hv_nmos w=5u l=4u               ; reference diode, 5 uA, long for output resistance
xmn2 vp vn vs VSSA sg13_hv_nmos w=5u l=4u m=4             ; K = 4 against xmn1
xrs vs VSSA VSSA rppd w=2u l=202u                         ; 26 kohm sets 5 uA at tt
xmp1 vn vp VDDA VDDA sg13_hv_pmos w=16u l=4u              ; mirror into the reference diode
xmp2 vp vp VDDA VDDA sg13_hv_pmos w=16u l=4u              ; mirror diode

* output sinks
xmo1 IB1 vn VSSA VSSA sg13_hv_nmos w=5u l=4u m=4          ; 20 uA, 4 units of xmn1
xmo2 IB2 vn VSSA VSSA sg13_hv_nmos w=5u l=4u m=2          ; 10 uA, 2 units of xmn1

* start-up
xms1 kick VCMO VDDA VDDA sg13_hv_pmos w=0.3u l=100u       ; weak pull-up from VDDA/2, about 50 nA at tt
xms2 kick vn VSSA VSSA sg13_hv_nmos w=1u l=2u             ; sense, pulls kick low once the core conducts
xms3 vp kick VSSA VSSA sg13_hv_nmos w=1u l=1u             ; kick, pulls the mirror gate low while kick is high

* output common mode 0.485 VDDA
* VCMO sits below VDDA/2 because the PMOS loads and cascodes need more room
* than the NMOS side at ff_hot and 3.0 V, where the outputs swing 0.8 V a side.
* The divider's 75 kohm source resistance with 4.8 pF settles in 0.36 us, so
* VCMO sheds within a few clocks the charge that the CMFB refresh capacitors
* pump into it from the high outputs at power-up. The values are the kit's
* rhigh model with 1.65 V across each resistor at 27 C.
xrc1 VDDA VCMO VSSA rhigh w=0.5u l=47.4u                  ; 154 kohm, 11 uA through the divider
xrc2 VCMO VSSA VSSA rhigh w=0.5u l=44.6u                  ; 145 kohm
xcc1 VCMO VDDA cap_cmim w=40u l=40u                       ; 2.4 pF to each rail, so VCMO follows a VDDA step
xcc2 VCMO VSSA cap_cmim w=40u l=40u                       ; 2.4 pF
.ends bias
