Kowsig integrator 1 step ramp for the model parameters

* supplies and references
vdda supply 0 {vdd}
rdda supply VDDA 1
vddd supplyd 0 {vddd}
rddd supplyd VDDD 1
vssa VSSA 0 0
vref refsrc 0 1
rref refsrc VREF 10
cref VREF VSSA 100n
rreft refsrc VREFT 10
creft VREFT VSSA 100n

* input shorted at the 0.5 V common mode, 500 ohm a side
vin insrc 0 0.5
rinp insrc INP 500
rinn insrc INN 500

* clock through 50 ohm, 1 ns edges, high is PH1
.param period=390.625n
vclk clksrc 0 pulse(0 {vddd} 50n 1n 1n {period/2-1n} {period})
rclk clksrc CLK 50

* DAC bit pattern, changed in the middle of each PH1
vy ysrc 0 pwl(@YPWL@)
vyb ybsrc 0 pwl(@YBPWL@)
ry ysrc Y 50
ryb ybsrc YB 50

* normal mode, trim code 0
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

* blocks, integrator 2 and the comparator as the real load
xclock VDDA VSSA VDDD CLK PH1 PH1B PH1E PH2 PH2B PH2E STROBE clockgen
xbias VDDA VSSA IB1 IB2 VCMO bias
xdut VDDA VSSA INP INN VREF VREFT VCMI VCMO IB1 PH1 PH1B PH1E PH2 PH2B PH2E
+ Y YB TEST STA STB T0 T1 T2 T3 T4 T5 OUTP OUTN integ1
xload VDDA VSSA OUTP OUTN VREF VCMI VCMO IB2 PH1 PH1B PH1E PH2 PH2B PH2E
+ Y YB OUT2P OUT2N integ2
xcomp VDDA VSSA OUT2P OUT2N STROBE cy cyb comparator

* DC paths for the capacitor-only nodes, as in the settle deck
* The conductance is 10 nS for the first 100 ns, which the operating point
* needs, and 1 pS after that, so the ties move the ramp by far less than the
* OTA's own finite-gain error. The ties start integrator 1 at -0.5 V and
* integrator 2 at +0.5 V differential, so the ramp needs one warm-up clock
* and integrator 2 stays within 1.5 V.
.param tie_sum={vdd/2-0.5} tie_cm={vdd/2-0.8}
vt1sp OUTP t1sp dc {tie_sum-0.25}
bt1sp t1sp xdut.sump i=v(t1sp,xdut.sump)*(time < 100n ? 1e-8 : 1e-12)
vt1sn OUTN t1sn dc {tie_sum+0.25}
bt1sn t1sn xdut.sumn i=v(t1sn,xdut.sumn)*(time < 100n ? 1e-8 : 1e-12)
vt1cp OUTP t1cp dc {tie_cm}
bt1cp t1cp xdut.cmfb i=v(t1cp,xdut.cmfb)*(time < 100n ? 5e-9 : 5e-13)
vt1cn OUTN t1cn dc {tie_cm}
bt1cn t1cn xdut.cmfb i=v(t1cn,xdut.cmfb)*(time < 100n ? 5e-9 : 5e-13)
vt2sp OUT2P t2sp dc {tie_sum+0.25}
bt2sp t2sp xload.sump i=v(t2sp,xload.sump)*(time < 100n ? 1e-8 : 1e-12)
vt2sn OUT2N t2sn dc {tie_sum-0.25}
bt2sn t2sn xload.sumn i=v(t2sn,xload.sumn)*(time < 100n ? 1e-8 : 1e-12)
vt2cp OUT2P t2cp dc {tie_cm}
bt2cp t2cp xload.cmfb i=v(t2cp,xload.cmfb)*(time < 100n ? 5e-9 : 5e-13)
vt2cn OUT2N t2cn dc {tie_cm}
bt2cn t2cn xload.cmfb i=v(t2cn,xload.cmfb)*(time < 100n ? 5e-9 : 5e-13)

.nodeset v(OUTP)={vdd/2-0.25} v(OUTN)={vdd/2+0.25} v(xdut.sump)=0.5 v(xdut.sumn)=0.5 v(xdut.cmfb)=0.8
+ v(OUT2P)={vdd/2+0.25} v(OUT2N)={vdd/2-0.25} v(xload.sump)=0.5 v(xload.sumn)=0.5 v(xload.cmfb)=0.8
+ v(xbias.vn)=0.9 v(xbias.vp)={vdd-1} v(IB1)={vdd-0.87} v(xcomp.latn)={vdd} v(xcomp.latp)={vdd}
+ v(cy)={vdd} v(cyb)=0

.control
set num_threads=1
save OUTP OUTN xdut.sump xdut.sumn xdut.cmfb OUT2P OUT2N xload.sump xload.sumn PH2 PH2E
option @SOLVER@
stop when time = 100n
tran 10n @STOP@
@PROGRESS@
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata @DATA@ v(outp) v(outn) v(xdut.sump) v(xdut.sumn) v(xdut.cmfb) v(out2p) v(out2n) v(xload.sump) v(xload.sumn) v(ph2) v(ph2e)
.endc

.end
