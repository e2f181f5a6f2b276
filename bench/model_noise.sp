Kowsig integrator 1 noise with the switches held in the integrating phase

* supplies and references
vdda supply 0 {vdd}
rdda supply VDDA 1
vssa VSSA 0 0
vref refsrc 0 1
rref refsrc VREF 10
cref VREF VSSA 100n
rreft refsrc VREFT 10
creft VREFT VSSA 100n

* input shorted at the 0.5 V common mode, 500 ohm a side
vin insrc 0 dc 0.5 ac 1
rinp insrc INP 500
rinn insrc INN 500

* switches held in PH2 with the DAC bit high, normal mode, trim code 0
vph1 PH1 0 0
vph1b PH1B 0 {vdd}
vph1e PH1E 0 0
vph2 PH2 0 {vdd}
vph2b PH2B 0 0
vph2e PH2E 0 {vdd}
vy Y 0 {vdd}
vyb YB 0 0
vlow lowsrc 0 0
rtest lowsrc TEST 50
rsta lowsrc STA 50
rstb lowsrc STB 50
rtrim0 lowsrc T0 50
rtrim1 lowsrc T1 50
rtrim2 lowsrc T2 50
rtrim3 lowsrc T3 50
rtrim4 lowsrc T4 50
rtrim5 lowsrc T5 50

* integrator 1 with its bias, loaded by the CMFB and Ci1 alone in this phase
xbias VDDA VSSA IB1 IB2 VCMO bias
xdut VDDA VSSA INP INN VREF VREFT VCMI VCMO IB1 PH1 PH1B PH1E PH2 PH2B PH2E
+ Y YB TEST STA STB T0 T1 T2 T3 T4 T5 OUTP OUTN integ1
rib2 IB2 VSSA 1k                                    ; integrator 2 is left out: a DC path for its unused bias sink

* noiseless 1 Gohm ties of the capacitor-only nodes to their values at the
* end of PH2 in the step ramp, from each output through a source
vtsp OUTP tsp dc @TIE_SP@
rtsp tsp xdut.sump 1e9 noisy=0
vtsn OUTN tsn dc @TIE_SN@
rtsn tsn xdut.sumn 1e9 noisy=0
vtcp OUTP tcp dc @TIE_CM@
rtcp tcp xdut.cmfb 2e9 noisy=0
vtcn OUTN tcn dc @TIE_CM@
rtcn tcn xdut.cmfb 2e9 noisy=0

.nodeset v(OUTP)=@OUTP@ v(OUTN)=@OUTN@ v(xdut.sump)=@SUMP@ v(xdut.sumn)=@SUMN@ v(xdut.cmfb)=@CMFB@
+ v(xbias.vn)=0.9 v(xbias.vp)={vdd-1} v(IB1)={vdd-0.87}

.control
set num_threads=1
op
print v(xdut.sump) v(xdut.sumn) v(xdut.cmfb) v(outp) v(outn)
let sump_op = v(xdut.sump)
let sumn_op = v(xdut.sumn)
let cmfb_op = v(xdut.cmfb)
echo "tied sump $&sump_op sumn $&sumn_op cmfb $&cmfb_op"
noise v(OUTP,OUTN) vin dec 10 1 1e9
setplot noise2
print onoise_total
setplot noise1
noise v(OUTP,OUTN) vin dec 20 100 10e3
setplot noise4
print onoise_total
.endc

.end
