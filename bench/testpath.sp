Kowsig integrator 1 test path, charge of each stimulus half
* bench/testpath.tcl runs this deck: it puts the models and the merged cells
* in front, and runs the line "tran 10n 5.0u" with KLU in steps of four clocks.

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

* input idle at its common mode
vin insrc 0 0.5
rinp insrc INP 500
rinn insrc INN 500

* clock, 1 ns edges, high is PH1, first rise at 50 ns
.param period=390.625n
vclk clksrc 0 pulse(0 {vddd} 50n 1n 1n {period/2-1n} {period})
rclk clksrc CLK 50

* stimulus bits 5 ns after CLK rises, as the generator launches them, and the
* DAC bit a quarter clock later
* Over every four clocks the patterns are orthogonal and sum to zero:
* STIM_A is low, low, high, high, STIM_B is STIM_A one clock later, and Y
* alternates. Each step of integrator 1 then separates into the charge of
* half A, half B and the DAC, and the output returns every four clocks.
vsta stasrc 0 pulse(0 {vddd} {50n+2*period+5n} 1n 1n {2*period-1n} {4*period})
rsta stasrc STIM_A 50
vstb stbsrc 0 pulse(0 {vddd} {50n+3*period+5n} 1n 1n {2*period-1n} {4*period})
rstb stbsrc STIM_B 50
vy ysrc 0 pulse(0 {vdd} {50n+1.25*period} 1n 1n {period-1n} {2*period})
ry ysrc Y 50
vyb ybsrc 0 pulse({vdd} 0 {50n+1.25*period} 1n 1n {period-1n} {2*period})
ryb ybsrc YB 50

* test mode on, trim code 0
vtest testsrc 0 {vddd}
rtest testsrc TEST_EN 50
vlow lowsrc 0 0
rtrim0 lowsrc T0 50
rtrim1 lowsrc T1 50
rtrim2 lowsrc T2 50
rtrim3 lowsrc T3 50
rtrim4 lowsrc T4 50
rtrim5 lowsrc T5 50

* blocks
* The other blocks' built netlists are included here for a configuration that
* lists integrator 1 alone; where they are cells of their own, signoff's copies
* are simulated instead.
.include "$ROOT/build/wired/clockgen.sp"
.include "$ROOT/build/wired/bias.sp"
.include "$ROOT/build/wired/levelup.sp"
.include "$ROOT/build/wired/integ2.sp"
xclock VDDA VSSA VDDD CLK PH1 PH1B PH1E PH2 PH2B PH2E STROBE clockgen
xbias VDDA VSSA IB1 IB2 VCMO bias
xup_test VDDA VDDD VSSA TEST_EN TEST TESTB levelup
xup_sta VDDA VDDD VSSA STIM_A STA STAB levelup
xup_stb VDDA VDDD VSSA STIM_B STB STBB levelup
xdut VDDA VSSA INP INN VREF VREFT VCMI VCMO IB1 PH1 PH1B PH1E PH2 PH2B PH2E
+ Y YB TEST STA STB T0 T1 T2 T3 T4 T5 OUTP OUTN integ1
xload VDDA VSSA OUTP OUTN VREF VCMI VCMO IB2 PH1 PH1B PH1E PH2 PH2B PH2E
+ Y YB OUT2P OUT2N integ2

* DC paths for the capacitor-only nodes of both integrators
* The ties are 10 nS for the operating point and the first 100 ns, then
* 1 pS, which moves a summing node by microvolts within a clock.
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
+ v(xbias.vn)=0.9 v(xbias.vp)={vdd-1} v(IB1)={vdd-0.87}

.control
save OUTP OUTN
tran 10n 5.0u

* integrator 1 held at the end of each PH1, clocks 4 to 12
let vod = v(OUTP) - v(OUTN)
let period = 390.625e-9
let first = 4
let count = 8
let ka = 0
let kb = 0
let kd = 0
let drift = 0
let previous = 0
let k = 0
while k <= count
  let t = 50e-9 + (first + k + 0.45) * period
  let held = 1e99
  meas tran held find vod at=$&t
  if held > 1e90
    echo "error: output sample at $&t s failed"
    quit 1
  end

  * project the step of the clock before on the patterns of half A, half B and the DAC
  if k > 0
    let clock = first + k - 1
    let phase = clock - 4 * floor(clock / 4)
    let a = -1
    if phase >= 2
      let a = 1
    end
    let b = -1
    if phase = 0 | phase = 3
      let b = 1
    end
    let d = -1
    if phase = 1 | phase = 3
      let d = 1
    end
    let step = held - previous
    let ka = ka + step * a / count
    let kb = kb + step * b / count
    let kd = kd + step * d / count
    let drift = drift + step / count
  end
  let previous = held
  let k = k + 1
end
echo "progress: step per clock from half A $&ka V, half B $&kb V, DAC $&kd V, mean $&drift V"

* each half against half the DAC charge, sign included
if abs(kd) < 0.05
  echo "error: the DAC moves integrator 1 by $&kd V a clock, no reference for the halves"
  quit 1
end
let share_a = -ka / kd
let share_b = -kb / kd
let error_a = 200 * abs(share_a - 0.5)
let error_b = 200 * abs(share_b - 0.5)
let half_error_pct = error_a
if error_b > error_a
  let half_error_pct = error_b
end
let half_a_share = share_a
let half_b_share = share_b
let dac_step_v = -kd
echo "half_a_share = $&half_a_share"
echo "half_b_share = $&half_b_share"
echo "dac_step_v = $&dac_step_v"
echo "half_error_pct = $&half_error_pct"
.endc

.end
