Kowsig integrator 1 full-scale settling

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

* +1 V differential input against the low DAC level, 2 V across Cs
vinp inpsrc 0 1
rinp inpsrc INP 500
vinn innsrc 0 0
rinn innsrc INN 500

* four plain clocks, then a 1.5 us low phase from 1757 ns
.param period=390.625n
vclk clksrc 0 pwl(0 {vddd} 194.3n {vddd} 195.3n 0 390.1n 0 391.1n {vddd}
+ 584.9n {vddd} 585.9n 0 780.7n 0 781.7n {vddd} 975.5n {vddd} 976.5n 0
+ 1171.4n 0 1172.4n {vddd} 1366.2n {vddd} 1367.2n 0 1562.0n 0 1563.0n {vddd}
+ 1756.8n {vddd} 1757.8n 0 3256.8n 0 3257.8n {vddd})
rclk clksrc CLK 50

* DAC bit high until the middle of the last PH1, then low
vy ysrc 0 pwl(0 {vdd} 1662n {vdd} 1663n 0)
vyb ybsrc 0 pwl(0 0 1662n 0 1663n {vdd})
ry ysrc Y 50
ryb ybsrc YB 50

* logic pins low: normal mode, trim code 0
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

* blocks
* The deck includes the other blocks itself, so that it also runs where
* integrator 1 is the only cell. Where they are cells too, signoff drops these
* copies of them, and ngspice ignores their repeated helper subcircuits.
.include "$ROOT/build/wired/clockgen.sp"
.include "$ROOT/build/wired/bias.sp"
.include "$ROOT/build/wired/integ2.sp"
.include "$ROOT/build/wired/comparator.sp"
xclock VDDA VSSA VDDD CLK PH1 PH1B PH1E PH2 PH2B PH2E STROBE clockgen
xbias VDDA VSSA IB1 IB2 VCMO bias
xdut VDDA VSSA INP INN VREF VREFT VCMI VCMO IB1 PH1 PH1B PH1E PH2 PH2B PH2E
+ Y YB TEST STA STB T0 T1 T2 T3 T4 T5 OUTP OUTN integ1
xload VDDA VSSA OUTP OUTN VREF VCMI VCMO IB2 PH1 PH1B PH1E PH2 PH2B PH2E
+ Y YB OUT2P OUT2N integ2
xcomp VDDA VSSA OUT2P OUT2N STROBE cy cyb comparator

* DC paths for the capacitor-only nodes of both integrators
* Each tie runs from an OTA output through a source and a conductance, so the
* operating point has DC feedback. The conductance is 10 nS for the first
* 100 ns, which the operating point needs, and 1 pS after that, because a
* stronger tie would leak enough charge in the long phase to move the output
* by a fraction of the band.
.param tie_sum={vdd/2-0.5} tie_cm={vdd/2-0.8}
vt1sp OUTP t1sp dc {tie_sum}
bt1sp t1sp xdut.sump i=v(t1sp,xdut.sump)*(time < 100n ? 1e-8 : 1e-12)
vt1sn OUTN t1sn dc {tie_sum}
bt1sn t1sn xdut.sumn i=v(t1sn,xdut.sumn)*(time < 100n ? 1e-8 : 1e-12)
vt1cp OUTP t1cp dc {tie_cm}
bt1cp t1cp xdut.cmfb i=v(t1cp,xdut.cmfb)*(time < 100n ? 5e-9 : 5e-13)
vt1cn OUTN t1cn dc {tie_cm}
bt1cn t1cn xdut.cmfb i=v(t1cn,xdut.cmfb)*(time < 100n ? 5e-9 : 5e-13)
vt2sp OUT2P t2sp dc {tie_sum}
bt2sp t2sp xload.sump i=v(t2sp,xload.sump)*(time < 100n ? 1e-8 : 1e-12)
vt2sn OUT2N t2sn dc {tie_sum}
bt2sn t2sn xload.sumn i=v(t2sn,xload.sumn)*(time < 100n ? 1e-8 : 1e-12)
vt2cp OUT2P t2cp dc {tie_cm}
bt2cp t2cp xload.cmfb i=v(t2cp,xload.cmfb)*(time < 100n ? 5e-9 : 5e-13)
vt2cn OUT2N t2cn dc {tie_cm}
bt2cn t2cn xload.cmfb i=v(t2cn,xload.cmfb)*(time < 100n ? 5e-9 : 5e-13)

* starting guesses for the operating point
.nodeset v(OUTP)={vdd/2} v(OUTN)={vdd/2} v(xdut.sump)=0.5 v(xdut.sumn)=0.5 v(xdut.cmfb)=0.8
+ v(OUT2P)={vdd/2} v(OUT2N)={vdd/2} v(xload.sump)=0.5 v(xload.sumn)=0.5 v(xload.cmfb)=0.8
+ v(xbias.vn)=0.9 v(xbias.vp)={vdd-1} v(IB1)={vdd-0.87} v(xcomp.latn)={vdd} v(xcomp.latp)={vdd}
+ v(cy)={vdd} v(cyb)=0

.control
save OUTP OUTN PH2 PH2E
echo "progress: transient, four clocks and a 1.5 us integrating phase"
tran 0.5n 3300n 0 2n

* edges of the long PH2
let half = vecmax(v(PH2)) / 2
let trise = 1e99
let tfall = 1e99
meas tran trise when v(PH2)=half rise=1 td=1700n
meas tran tfall when v(PH2E)=half fall=1 td=1700n
if trise > 1e90 or tfall > 1e90
  echo "error: PH2 edges of the long phase not found"
  quit 1
end
echo "progress: PH2 rises at $&trise s, PH2E falls at $&tfall s"

* step from the held value to the end of the phase
let vod = v(OUTP) - v(OUTN)
let tstart = trise - 5n
let tend = tfall - 2n
let before = 1e99
let final = 1e99
meas tran before find vod at=tstart
meas tran final find vod at=tend
if before > 1e90 or final > 1e90
  echo "error: output samples failed"
  quit 1
end
let step = final - before
echo "progress: differential output $&before V to $&final V"
if abs(step) < 0.5
  echo "error: output step $&step V is not a full-scale step"
  quit 1
end

* last exit from the 0.05 % band
let band = 5e-4 * abs(step)
let error = abs(vod - final)
let tleave = 1e99
meas tran tleave when error=band cross=last from=trise to=tend
if tleave > 1e90
  echo "error: settling band never crossed"
  quit 1
end
let settle_ns = (tleave - trise) * 1e9
let step_v = step
echo "step_v = $&step_v"
echo "settle_ns = $&settle_ns"
.endc

.end
