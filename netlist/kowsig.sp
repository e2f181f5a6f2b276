* Kowsig modulator top level

.subckt kowsig VDDA VSSA VDDD INP INN VREF VREFT CLK TEST_EN STIM_A STIM_B
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 BS

* clocks and bias
xclock VDDA VSSA VDDD CLK PH1 PH1B PH1E PH2 PH2B PH2E STROBE clockgen
xbias VDDA VSSA IB1 IB2 VCMO bias

* logic inputs to VDDA
xup_test VDDA VDDD VSSA TEST_EN TEST TESTB levelup
xup_sta VDDA VDDD VSSA STIM_A STA STAB levelup
xup_stb VDDA VDDD VSSA STIM_B STB STBB levelup
xup_trim0 VDDA VDDD VSSA TRIM0 T0 T0B levelup
xup_trim1 VDDA VDDD VSSA TRIM1 T1 T1B levelup
xup_trim2 VDDA VDDD VSSA TRIM2 T2 T2B levelup
xup_trim3 VDDA VDDD VSSA TRIM3 T3 T3B levelup
xup_trim4 VDDA VDDD VSSA TRIM4 T4 T4B levelup
xup_trim5 VDDA VDDD VSSA TRIM5 T5 T5B levelup

* loop
xinteg1 VDDA VSSA INP INN VREF VREFT VCMI VCMO IB1 PH1 PH1B PH1E PH2 PH2B PH2E
+ Y YB TEST STA STB T0 T1 T2 T3 T4 T5 OUT1P OUT1N integ1
xinteg2 VDDA VSSA OUT1P OUT1N VREF VCMI VCMO IB2 PH1 PH1B PH1E PH2 PH2B PH2E
+ Y YB OUT2P OUT2N integ2
xcompare VDDA VSSA OUT2P OUT2N STROBE Y YB comparator

* bitstream to VDDD
xdown VDDA VDDD VSSA Y BS leveldown

.ends
