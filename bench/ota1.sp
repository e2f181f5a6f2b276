Kowsig OTA1 gain and loop stability in place, both clock phases

* supplies and references
vdda supply 0 {vdd}
rdda supply VDDA 1
vssa VSSA 0 0
vref refsrc 0 1
rref refsrc VREF 10
cref VREF VSSA 100n
rreft refsrc VREFT 10
creft VREFT VSSA 100n

* input at zero, common mode 0.5 V
vin insrc 0 0.5
rinp insrc INP 500
rinn insrc INN 500

* clock phases and DAC bit through 50 ohm, the dc value holds the phase chosen by hold1
* The clock starts inside PH1, so that the transient's first operating point
* has the right plates on VCMI. With every switch open at time zero that
* operating point fails to converge at tt.
.param hold1=1
vph1 ph1s 0 dc {vdd*hold1} pulse({vdd} 0 189n 1n 1n 205.625n 390.625n)
vph1b ph1bs 0 dc {vdd*(1-hold1)} pulse(0 {vdd} 189n 1n 1n 205.625n 390.625n)
vph1e ph1es 0 dc {vdd*hold1} pulse({vdd} 0 186n 1n 1n 208.625n 390.625n)
vph2 ph2s 0 dc {vdd*(1-hold1)} pulse(0 {vdd} 199.3125n 1n 1n 184n 390.625n)
vph2b ph2bs 0 dc {vdd*hold1} pulse({vdd} 0 199.3125n 1n 1n 184n 390.625n)
vph2e ph2es 0 dc {vdd*(1-hold1)} pulse(0 {vdd} 199.3125n 1n 1n 181n 390.625n)
vstrobe strobes 0 dc {vdd*hold1} pulse({vdd} 0 187n 1n 1n 207.625n 390.625n)
vy ys 0 dc {vdd} pulse(0 {vdd} 99n 1n 1n 389.625n 781.25n)
vyb ybs 0 dc 0 pulse({vdd} 0 99n 1n 1n 389.625n 781.25n)
rph1 ph1s PH1 50
rph1b ph1bs PH1B 50
rph1e ph1es PH1E 50
rph2 ph2s PH2 50
rph2b ph2bs PH2B 50
rph2e ph2es PH2E 50
rstrobe strobes STROBE 50
ry ys Y 50
ryb ybs YB 50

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

* bias block
xbias VDDA VSSA IB1 IB2 VCMO bias

* integrator 1 as extracted, opened at its input-pair and sink gates
* The pair device on SUMN is the OTA's non-inverting input, so its gate
* comes out on gn, and the sinks' gates come out on cmg.
xdut VDDA VSSA INP INN VREF VREFT VCMI VCMO IB1 PH1 PH1B PH1E PH2 PH2B PH2E Y YB TEST STA STB
+ T0 T1 T2 T3 T4 T5 OUTP OUTN SUMN SUMP cmn gn gp cmg integ1_opened

* next stages
* Integrator 2 takes the bench's alternating DAC bit, so it integrates the
* mean of integrator 1's output and ends near a rail. That only sets the
* load that OTA1 sees, which is the same in either state.
xload VDDA VSSA OUTP OUTN VREF VCMI VCMO IB2 PH1 PH1B PH1E PH2 PH2B PH2E
+ Y YB OUT2P OUT2N integ2
xcomp VDDA VSSA OUT2P OUT2N STROBE cy cyb comparator

* differential probe at the summing nodes
vdp gp SUMP dc 0 ac 0
vdn gn SUMN dc 0 ac 0
idp 0 gp dc 0 ac 0
idn 0 gn dc 0 ac 0

* common-mode probe at the CMFB control node
vcm cmg cmn dc 0 ac 0
icm 0 cmg dc 0 ac 0

* DC paths for the capacitor-only nodes
* Each tie runs from the OTA output through a source and rtie, so the
* operating point keeps the DC feedback that the capacitors give. A tie to a
* fixed level would leave the common mode at the open-loop gain of the sinks
* and rail the outputs. Ties of 10 Gohm and more stall Newton next to the
* 55 mohm series resistor inside every cap_cmim, so the held phases use
* 1 Gohm, and the switching transient starts from 100 Mohm, which its first
* operating point needs. The ties do not enter the gain figure, which is the
* OTA's own output over input, nor the crossovers above 1 MHz. swing moves
* both summing-node ties in opposite directions and so sweeps the
* differential output for the gain curve. The ties are noiseless, because a
* 1 Gohm resistor on a summing node would dominate the in-band noise.
.param rtie=100e6
.param tie_sp={vdd/2-0.5} tie_sn={vdd/2-0.5} tie_cm={vdd/2-0.8}
.param tie2_sp={vdd/2-0.5} tie2_sn={vdd/2-0.5} tie2_cm={vdd/2-0.8}
vswing swing 0 dc 0
btsp OUTP tsp v={tie_sp} + {tie_test} + v(swing)
rtsp tsp SUMP {rtie} noisy=0
btsn OUTN tsn v={tie_sn} - v(swing)
rtsn tsn SUMN {rtie} noisy=0
vtcp OUTP tcp dc {tie_cm}
rtcp tcp cmn {2*rtie} noisy=0
vtcn OUTN tcn dc {tie_cm}
rtcn tcn cmn {2*rtie} noisy=0
vt2sp OUT2P t2sp dc {tie2_sp}
rt2sp t2sp xload.sump {rtie} noisy=0
vt2sn OUT2N t2sn dc {tie2_sn}
rt2sn t2sn xload.sumn {rtie} noisy=0
vt2cp OUT2P t2cp dc {tie2_cm}
rt2cp t2cp xload.cmfb {2*rtie} noisy=0
vt2cn OUT2N t2cn dc {tie2_cm}
rt2cn t2cn xload.cmfb {2*rtie} noisy=0


* starting guesses for the operating point
* The probe nets gp, gn and cmg get no guess of their own, because they only
* reach the moved gates and the probe sources. On the extracted integrator a
* nodeset on cmg stopped Newton, gmin and source stepping in the first
* operating point, and one on gp and gn did the same in PH2.
.param guess_op={vdd/2} guess_on={vdd/2} guess_sp=0.5 guess_sn=0.5 guess_cm=0.8 comp_y=1
.nodeset v(OUTP)={guess_op} v(OUTN)={guess_on} v(SUMP)={guess_sp} v(SUMN)={guess_sn}
+ v(cmn)={guess_cm}
+ v(OUT2P)={vdd/2} v(OUT2N)={vdd/2} v(xload.sump)=0.5 v(xload.sumn)=0.5 v(xload.cmfb)=0.8
+ v(xbias.vn)=0.9 v(xbias.vp)={vdd-1} v(IB1)={vdd-0.95} v(xdut.vbn)=0.8
+ v(xdut.xota_foldp)=0.28 v(xdut.xota_foldn)=0.28 v(xdut.xota_tail)={vdd-1.15}
+ v(xdut.xota_loadp)={vdd-0.25} v(xdut.xota_loadn)={vdd-0.25} v(xdut.xota_nbc)=1.1
+ v(xdut.xota_pbc)={vdd-1.2}
+ v(xcomp.latn)={vdd*(1-hold1*comp_y)} v(xcomp.latp)={vdd*(1-hold1*(1-comp_y))}
+ v(cy)={vdd*comp_y} v(cyb)={vdd*(1-comp_y)}

* 50 mV offset on one tie, for the test of the tie check
.param tie_test=0

.control
save OUTP OUTN SUMP SUMN gp gn cmn cmg OUT2P OUT2N xload.sump xload.sumn xload.cmfb
+ i(vdp) i(vdn) i(vcm)

* switching transient, 48 clocks
* The output common mode and VCMO take about 20 clocks to settle from the
* first operating point, so eight clocks left them 50 to 80 mV off. After 36
* clocks the integrator 2 load still moved 6.7 mV over a DAC period at ff_hot.
echo "progress: switching transient, 48 clocks"
tran 0.5n 18740n 0 2n
set tranplot = "$curplot"
let period = 390.625e-9

* check that the transient has settled
* Every tied node and each output common mode is compared with its value one
* DAC period (two clocks) earlier, late in both phases of the last clock. The
* run fails if a node of integrator 1 moved by more than 1 mV, or a node of
* the integrator 2 load by more than 5 mV. The load's DAC follows its own
* decisions, which repeat with no fixed period, so its nodes wander by up to a
* millivolt from clock to clock. The differential outputs are integrator
* states that a small offset ramps, so they are left out.
let ocm = (v(OUTP) + v(OUTN)) / 2
let ocm2 = (v(OUT2P) + v(OUT2N)) / 2
let moved_max = 0
let moved_load_max = 0
foreach late 180e-9 378e-9
  let tlast = 47 * period + $late
  let tearlier = 45 * period + $late
  foreach quantity v(SUMP) v(SUMN) v(cmn) ocm
    let now = 1e99
    let before = -1e99
    meas tran now find $quantity at=tlast
    meas tran before find $quantity at=tearlier
    let moved = abs(now - before)
    if moved > moved_max
      let moved_max = moved
    end
  end
  foreach quantity v(xload.sump) v(xload.sumn) v(xload.cmfb) ocm2
    let now = 1e99
    let before = -1e99
    meas tran now find $quantity at=tlast
    meas tran before find $quantity at=tearlier
    let moved = abs(now - before)
    if moved > moved_load_max
      let moved_load_max = moved
    end
  end
end
echo "progress: integrator 1 moved at most $&moved_max V and the load $&moved_load_max V over the last DAC period"
if moved_max > 1e-3 or moved_load_max > 5e-3
  echo "error: the switching transient has not settled"
  set failed
end

foreach phase 1 2
  if $?failed
    break
  end

  * sample every tied node late in the phase
  setplot $tranplot
  if $phase = 1
    let tsample = 47 * period + 180e-9
  else
    let tsample = 47 * period + 378e-9
  end
  let sp = 1e99
  let sn = 1e99
  let cm = 1e99
  let op_ = 1e99
  let on_ = 1e99
  let sp2 = 1e99
  let sn2 = 1e99
  let cm2 = 1e99
  let op2 = 1e99
  let on2 = 1e99
  meas tran sp find v(SUMP) at=tsample
  meas tran sn find v(SUMN) at=tsample
  meas tran cm find v(cmn) at=tsample
  meas tran op_ find v(OUTP) at=tsample
  meas tran on_ find v(OUTN) at=tsample
  meas tran sp2 find v(xload.sump) at=tsample
  meas tran sn2 find v(xload.sumn) at=tsample
  meas tran cm2 find v(xload.cmfb) at=tsample
  meas tran op2 find v(OUT2P) at=tsample
  meas tran on2 find v(OUT2N) at=tsample
  if sp > 1e90 or sn > 1e90 or cm > 1e90 or op_ > 1e90 or on_ > 1e90
    echo "error: transient sample failed"
    set failed
    break
  end
  if sp2 > 1e90 or sn2 > 1e90 or cm2 > 1e90 or op2 > 1e90 or on2 > 1e90
    echo "error: transient sample of the load failed"
    set failed
    break
  end
  echo "progress: phase $phase summing nodes $&sp $&sn V, control $&cm V, outputs $&op_ $&on_ V"
  let tsp_value = op_ - sp
  let tsn_value = on_ - sn
  let tcm_value = (op_ + on_) / 2 - cm
  let tsp2_value = op2 - sp2
  let tsn2_value = on2 - sn2
  let tcm2_value = (op2 + on2) / 2 - cm2
  set sp_value = "$&sp"
  set sn_value = "$&sn"
  set cm_value = "$&cm"
  set sp2_value = "$&sp2"
  set sn2_value = "$&sn2"
  set cm2_value = "$&cm2"

  * hold the switches in this phase and tie to the sampled values
  if $phase = 1
    alterparam hold1 = 1
  else
    alterparam hold1 = 0
  end
  alterparam rtie = 1e9
  alterparam tie_sp = $&tsp_value
  alterparam tie_sn = $&tsn_value
  alterparam tie_cm = $&tcm_value
  alterparam tie2_sp = $&tsp2_value
  alterparam tie2_sn = $&tsn2_value
  alterparam tie2_cm = $&tcm2_value

  alterparam guess_op = $&op_
  alterparam guess_on = $&on_
  alterparam guess_sp = $&sp
  alterparam guess_sn = $&sn
  alterparam guess_cm = $&cm
  if op2 > on2
    alterparam comp_y = 1
  else
    alterparam comp_y = 0
  end
  reset

  * operating point must land on the sampled values
  op
  let dmax = 1e99
  let dmax = max(abs(v(SUMP) - $sp_value), abs(v(SUMN) - $sn_value))
  let dmax = max(dmax, abs(v(cmn) - $cm_value))
  let dmax = max(dmax, abs(v(xload.sump) - $sp2_value))
  let dmax = max(dmax, abs(v(xload.sumn) - $sn2_value))
  let dmax = max(dmax, abs(v(xload.cmfb) - $cm2_value))
  echo "progress: phase $phase tied nodes off by at most $&dmax V"
  if dmax > 0.01
    echo "Error: tie, a tied node ended more than 10 mV from its sampled value in phase $phase"
    set failed
    break
  end

  * differential voltage injection
  alter vdp ac = 0.5
  alter vdn ac = -0.5
  ac dec 20 10 10g
  let tv = -(v(SUMP) - v(SUMN)) / (v(gp) - v(gn))
  let aota = mag((v(OUTP) - v(OUTN)) / (v(gn) - v(gp)))
  set dvplot = "$curplot"
  alter vdp ac = 0
  alter vdn ac = 0

  * differential current injection
  alter idp ac = 0.5
  alter idn ac = -0.5
  ac dec 20 10 10g
  let iy = i(vdp) - i(vdn)
  let ti = iy / (1 - iy)
  let loop = ({$dvplot}.tv * ti - 1) / ({$dvplot}.tv + ti + 2)
  let loop_db = db(loop)
  let loop_deg = 180 / pi * cph(loop)
  let aota_db = db({$dvplot}.aota)
  alter idp ac = 0
  alter idn ac = 0
  let fu = 1e99
  let ph = 1e99
  let g100 = 1e99
  meas ac fu when loop_db=0 fall=1
  meas ac ph find loop_deg at=fu
  meas ac g100 find aota_db at=100
  if fu > 1e90 or ph > 1e90 or g100 > 1e90
    echo "error: no differential crossover in phase $phase"
    set failed
    break
  end
  let pm_value = 180 + ph
  set pm_dm_$phase = "$&pm_value"
  set gain_$phase = "$&g100"
  echo "progress: phase $phase gain $&g100 dB, crossover $&fu Hz, margin $&pm_value deg"

  * common-mode voltage injection
  alter vcm ac = 1
  ac dec 20 10 10g
  let tv = -v(cmn) / v(cmg)
  set cvplot = "$curplot"
  alter vcm ac = 0

  * common-mode current injection
  alter icm ac = 1
  ac dec 20 10 10g
  let iy = i(vcm)
  let ti = iy / (1 - iy)
  let loop = ({$cvplot}.tv * ti - 1) / ({$cvplot}.tv + ti + 2)
  let loop_db = db(loop)
  let loop_deg = 180 / pi * cph(loop)
  alter icm ac = 0
  let fu = 1e99
  let ph = 1e99
  meas ac fu when loop_db=0 fall=1
  meas ac ph find loop_deg at=fu
  if fu > 1e90 or ph > 1e90
    echo "error: no common-mode crossover in phase $phase"
    set failed
    break
  end
  let pm_value = 180 + ph
  set pm_cm_$phase = "$&pm_value"
  echo "progress: phase $phase common-mode crossover $&fu Hz, margin $&pm_value deg"

  * in-band input-referred noise, switches held in the integrating phase
  * This is an estimate: ngspice has no periodic noise analysis, so the held
  * phase stands in for the clocked circuit. KLU refuses .noise, so the sparse
  * solver is chosen here whatever the configuration sets.
  if $phase = 2
    echo "progress: noise from 100 Hz to 10 kHz"
    option sparse
    noise v(OUTP,OUTN) vdp dec 20 100 10k
    set noiseplot = "$curplot"
    setplot previous
    let psd_min = vecmin(inoise_spectrum)
    set psd_min = "$&psd_min"
    setplot $noiseplot
    let noise_value = inoise_total * 1e6
    if $psd_min > 0 and noise_value > 0 and noise_value < 1e3
      set noise_uv = "$&noise_value"
    else
      echo "error: the noise analysis gave no sane figure"
      set failed
      break
    end
  end
end

* gain against output swing, switches held in PH2
* The gain is the slope of the output over the summing-node difference.
* Each sweep starts from the held operating point and walks outwards in
* steps of 0.1 V differential. It reaches 2.4 V differential, so that 1.6 V
* is inside it whatever the integrator state at the start.
if $?failed = 0
  echo "progress: gain sweeps over the output swing"
  dc vswing 0 1.2 0.05
  set upplot = "$curplot"
  dc vswing 0 -1.2 -0.05
  set downplot = "$curplot"
  foreach sweep $upplot $downplot
    setplot $sweep
    let vod = v(OUTP) - v(OUTN)
    let vid = v(gn) - v(gp)
    let slope = deriv(vod) / deriv(vid)
    let gsw_db = db(abs(slope))
    let inside = abs(vod) le 1.6
    let gsw_in = gsw_db * inside + 1e3 * (1 - inside)
    let glow = vecmin(gsw_in)
    let span = vecmax(abs(vod))
    if span < 1.6
      echo "error: a gain sweep stops short of 0.8 V a side"
      set failed
    end
  end
  setplot $upplot
  let g0 = 1e99
  let g04p = 1e99
  let g08p = 1e99
  meas dc g0 find gsw_db at=0
  meas dc g04p find gsw_db when vod=0.8
  meas dc g08p find gsw_db when vod=1.6
  if g0 > 1e90 or g04p > 1e90 or g08p > 1e90
    echo "error: gain sweep points not found"
    set failed
  end
  setplot $downplot
  let g04n = 1e99
  let g08n = 1e99
  meas dc g04n find gsw_db when vod=-0.8
  meas dc g08n find gsw_db when vod=-1.6
  let gmin = min({$upplot}.glow, {$downplot}.glow)
  if g04n > 1e90 or g08n > 1e90 or gmin > 500
    echo "error: gain sweep points not found"
    set failed
  end
end

* lower of the two phases
if $?failed = 0
  echo "progress: margins $pm_dm_1 $pm_dm_2 deg, common mode $pm_cm_1 $pm_cm_2 deg, gain $gain_1 $gain_2 dB"
  let gain_db = min($gain_1, $gain_2)
  let pm_deg = min($pm_dm_1, $pm_dm_2)
  let cm_pm_deg = min($pm_cm_1, $pm_cm_2)
  let gain_swing_db = min(gmin, min({$upplot}.g08p, {$downplot}.g08n))
  let gain_0_db = {$upplot}.g0
  let gain_04_db = min({$upplot}.g04p, {$downplot}.g04n)
  let gain_08_db = min({$upplot}.g08p, {$downplot}.g08n)
  echo "gain_db = $&gain_db"
  echo "pm_deg = $&pm_deg"
  echo "cm_pm_deg = $&cm_pm_deg"
  echo "gain_swing_db = $&gain_swing_db"
  echo "gain_0_db = $&gain_0_db"
  echo "gain_04_db = $&gain_04_db"
  echo "gain_08_db = $&gain_08_db"
  echo "noise_uv = $noise_uv"
else
  quit 1
end
.endc

.end
