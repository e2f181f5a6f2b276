Kowsig OTA2 loop gain in place, both clock phases

* supplies and references
vdda supply 0 {vdd}
rdda supply VDDA 1
vssa VSSA 0 0
vref refsrc 0 1
rref refsrc VREF 10
cref VREF VSSA 100n

* VCMI as the integrator 1 divider tap delivers it, 5 kohm and 4 pF
vcmi cmisrc 0 0.5
rcmi cmisrc VCMI 5k
ccmi VCMI VSSA 4p

* bias block, IB1 into the integrator 1 input diode
xbias VDDA VSSA IB1 IB2 VCMO bias
xib1 IB1 IB1 VDDA VDDA sg13_hv_pmos w=16u l=2u m=4

* integrator 1 outputs, held at the VCMO divider's level
vin insrc 0 {0.485*vdd}
rinp insrc INP 1k
rinn insrc INN 1k

* clock phases and DAC bit through 50 ohm, starting in PH1
* With clocked = 0 each source holds its level in PH1 (hold1 = 1) or PH2.
.param clocked=1 hold1=1
.param on1={vdd*(clocked+(1-clocked)*hold1)} off1={vdd*(1-clocked)*hold1}
.param on2={vdd*(clocked+(1-clocked)*(1-hold1))} off2={vdd*(1-clocked)*(1-hold1)}
vph1 ph1s 0 pulse({on1} {off1} 189n 1n 1n 205.625n 390.625n)
vph1b ph1bs 0 pulse({off2} {on2} 189n 1n 1n 205.625n 390.625n)
vph1e ph1es 0 pulse({on1} {off1} 186n 1n 1n 208.625n 390.625n)
vph2 ph2s 0 pulse({off2} {on2} 199.3125n 1n 1n 184n 390.625n)
vph2b ph2bs 0 pulse({on1} {off1} 199.3125n 1n 1n 184n 390.625n)
vph2e ph2es 0 pulse({off2} {on2} 199.3125n 1n 1n 181n 390.625n)
vstrobe strobes 0 pulse({on1} {off1} 187n 1n 1n 207.625n 390.625n)
vy ys 0 pulse(0 {vdd*clocked} 99n 1n 1n 389.625n 781.25n)
vyb ybs 0 pulse({vdd} {vdd*(1-clocked)} 99n 1n 1n 389.625n 781.25n)
rph1 ph1s PH1 50
rph1b ph1bs PH1B 50
rph1e ph1es PH1E 50
rph2 ph2s PH2 50
rph2b ph2bs PH2B 50
rph2e ph2es PH2E 50
rstrobe strobes STROBE 50
ry ys Y 50
ryb ybs YB 50

* integrator 2 opened between its OTA and its network
* Its parts are taken from the wired netlist, since the deck places them one by one.
.include "$ROOT/build/wired/integ2.sp"
xota VDDA VSSA IB2 gn gp OUTP OUTN cmg VBN integ2_ota
xcmfb VDDA VSSA OUTP OUTN VCMO VBN cmn PH1 PH1B PH2 PH2B integ2_cmfb
xnet VDDA VSSA INP INN VREF VCMI VCMO PH1 PH1B PH1E PH2 PH2B PH2E Y YB SUMP SUMN OUTP OUTN integ2_net

* comparator load
xcomp VDDA VSSA OUTP OUTN STROBE cy cyb comparator

* differential probe at the summing nodes
vdp gp SUMP dc 0 ac 0
vdn gn SUMN dc 0 ac 0
idp 0 gp dc 0 ac 0
idn 0 gn dc 0 ac 0

* common-mode probe at the CMFB control node
vcm cmg cmn dc 0 ac 0
icm 0 cmg dc 0 ac 0

* DC paths for the capacitor-only nodes
* Each tie runs from the OTA output through a source, so the operating point
* keeps DC feedback. A tie to a fixed source would leave the OTA open at DC and
* rail its outputs. The ties are 1 Gohm, as in the ota1 bench, and not the
* 1 Tohm of the design review, because at 105 C the off-switch leakage (tens
* of femtoamperes) moves a 1 Tohm tie by about 20 mV but a 1 Gohm tie by
* microvolts. The margins are read above 1 MHz, and with 10 Gohm ties at tt
* they agree to 0.01 degree and the gain to 0.1 dB. swing moves both
* summing-node ties in opposite directions and so sweeps the differential
* output for the gain curve.
.param tie_sp=1.15 tie_sn=1.15 tie_cp=0.85 tie_cn=0.85 tie_ohm=1e9
vswing swing 0 dc 0
btsp OUTP tsp v={tie_sp} + {tie_test} + v(swing)
rtsp tsp SUMP {tie_ohm}
btsn OUTN tsn v={tie_sn} - v(swing)
rtsn tsn SUMN {tie_ohm}
vtcp OUTP tcp dc {tie_cp}
rtcp tcp cmn {2*tie_ohm}
vtcn OUTN tcn dc {tie_cn}
rtcn tcn cmn {2*tie_ohm}

* the comparator tail, which only leakage defines while STROBE is low
* This tie only keeps the matrix solvable. Leakage through it moves the tail by
* tens of millivolts, so the tail is reported and not held to 10 mV.
.param tie_tail=0
vttl ttl 0 dc {tie_tail}
rttl ttl xcomp.tail {tie_ohm}

* 50 mV offset on one tie, for the test of the tie check
.param tie_test=0

* starting guesses, in the order of the node list in .control
* The held operating point converges only when every inner node starts at
* its transient value.
.param guess1={vdd/2} guess2={vdd/2} guess3=0.5 guess4=0.5 guess5=0.5 guess6=0.5 guess7=0.8 guess8=0.8 guess9={vdd/2} guess10={vdd/2}
+ guess11={vdd/2} guess12={vdd/2} guess13={vdd/2} guess14={vdd/2} guess15={vdd/2} guess16={vdd/2} guess17={vdd/2} guess18={vdd/2} guess19={vdd/2}
+ guess20={vdd/2} guess21={vdd/2} guess22={vdd/2} guess23={vdd/2} guess24={vdd/2} guess25={vdd/2} guess26={vdd/2} guess27={vdd/2} guess28={vdd/2}
+ guess29={vdd/2} guess30={vdd/2} guess31={vdd/2} guess32={vdd/2} guess33={vdd/2} guess34={vdd/2}
.nodeset v(OUTP)={guess1} v(OUTN)={guess2} v(SUMP)={guess3} v(SUMN)={guess4} v(gp)={guess5}
+ v(gn)={guess6} v(cmn)={guess7} v(cmg)={guess8} v(cy)={guess9} v(cyb)={guess10}
+ v(xota.foldp)={guess11} v(xota.foldn)={guess12} v(xota.loadp)={guess13}
+ v(xota.loadn)={guess14} v(xota.nbc)={guess15} v(xota.pbc)={guess16} v(xota.tail)={guess17}
+ v(xcmfb.rbp)={guess18} v(xcmfb.rbn)={guess19} v(xcmfb.rtp)={guess20}
+ v(xcmfb.rtn)={guess21} v(xnet.rsp)={guess22} v(xnet.rsn)={guess23} v(xnet.lsp)={guess24}
+ v(xnet.lsn)={guess25} v(xnet.ldp)={guess26} v(xnet.ldn)={guess27} v(xnet.gy)={guess28}
+ v(xnet.gyb)={guess29} v(xcomp.dp)={guess30} v(xcomp.dn)={guess31} v(xcomp.latp)={guess32}
+ v(xcomp.latn)={guess33} v(xcomp.tail)={guess34}

.control
save OUTP OUTN SUMP SUMN gp gn cmn cmg cy cyb xota.foldp xota.foldn xota.loadp xota.loadn xota.nbc xota.pbc xota.tail xcmfb.rbp xcmfb.rbn xcmfb.rtp xcmfb.rtn xnet.rsp xnet.rsn xnet.lsp xnet.lsn xnet.ldp xnet.ldn xnet.gy xnet.gyb xcomp.dp xcomp.dn xcomp.latp xcomp.latn xcomp.tail i(vdp) i(vdn) i(vcm)

* switching transient, 48 clocks
echo "progress: switching transient, 48 clocks"
tran 0.5n 18740n
set tranplot = "$curplot"
let period = 390.625e-9

* check that the transient has settled
* Every tied node and the output common mode is compared with its value one
* DAC period (two clocks) earlier, late in both phases of the last clock. The
* run fails if any of them moved by more than 1 mV. The differential output is
* an integrator state that a small offset ramps, so it is left out.
let ocm = (v(OUTP) + v(OUTN)) / 2
let moved_max = 0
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
end
echo "progress: tied nodes and the output common mode moved at most $&moved_max V over the last DAC period"
if moved_max > 1e-3
  echo "error: the switching transient has not settled"
  set failed
end

foreach phase 1 2
  if $?failed
    break
  end

  * sample the tied nodes late in the phase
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
  let tl = 1e99
  meas tran sp find v(SUMP) at=tsample
  meas tran sn find v(SUMN) at=tsample
  meas tran cm find v(cmn) at=tsample
  meas tran op_ find v(OUTP) at=tsample
  meas tran on_ find v(OUTN) at=tsample
  meas tran tl find v(xcomp.tail) at=tsample
  if sp > 1e90 or sn > 1e90 or cm > 1e90 or op_ > 1e90 or on_ > 1e90 or tl > 1e90
    echo "error: transient sample failed"
    set failed
    break
  end
  echo "progress: phase $phase summing nodes $&sp $&sn V, control $&cm V, outputs $&op_ $&on_ V"
  let tsp_value = op_ - sp
  let tsn_value = on_ - sn
  let tcp_value = op_ - cm
  let tcn_value = on_ - cm
  set sp_value = "$&sp"
  set sn_value = "$&sn"
  set cm_value = "$&cm"
  set tl_value = "$&tl"

  * hold the switches in this phase
  alterparam clocked = 0
  if $phase = 1
    alterparam hold1 = 1
  else
    alterparam hold1 = 0
  end
  alterparam tie_sp = $&tsp_value
  alterparam tie_sn = $&tsn_value
  alterparam tie_cp = $&tcp_value
  alterparam tie_cn = $&tcn_value
  alterparam tie_tail = $&tl

  * start every inner node at its transient value
  let index = 0
  foreach node OUTP OUTN SUMP SUMN gp gn cmn cmg cy cyb xota.foldp xota.foldn xota.loadp xota.loadn xota.nbc xota.pbc xota.tail xcmfb.rbp xcmfb.rbn xcmfb.rtp xcmfb.rtn xnet.rsp xnet.rsn xnet.lsp xnet.lsn xnet.ldp xnet.ldn xnet.gy xnet.gyb xcomp.dp xcomp.dn xcomp.latp xcomp.latn xcomp.tail
    let index = index + 1
    let value = 1e99
    meas tran value find v($node) at=tsample
    if value > 1e90
      set failed
    end
    alterparam guess$&index = $&value
  end
  if $?failed
    echo "error: transient sample failed"
    break
  end
  reset

  * operating point must land on the transient values
  op
  let dsp = 1e99
  let dsn = 1e99
  let dcm = 1e99
  let dtl = 1e99
  let dsp = abs(v(SUMP) - $sp_value)
  let dsn = abs(v(SUMN) - $sn_value)
  let dcm = abs(v(cmn) - $cm_value)
  let dtl = abs(v(xcomp.tail) - $tl_value)
  echo "progress: phase $phase ties off by $&dsp $&dsn $&dcm V, comparator tail $&dtl V"
  if dsp > 0.01 or dsn > 0.01 or dcm > 0.01
    echo "error: a tied node moved more than 10 mV in phase $phase"
    set failed
    break
  end

  * differential voltage injection
  alter vdp ac = 1
  alter vdn ac = -1
  ac dec 20 10 10g
  let tv = -(v(SUMP) - v(SUMN)) / (v(gp) - v(gn))
  let aota = mag((v(OUTP) - v(OUTN)) / (v(gp) - v(gn)))
  set dvplot = "$curplot"
  alter vdp ac = 0
  alter vdn ac = 0

  * differential current injection
  alter idp ac = 1
  alter idn ac = -1
  ac dec 20 10 10g
  let iy = (i(vdp) - i(vdn)) / 2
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
  echo "progress: phase $phase differential crossover $&fu Hz"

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
  echo "progress: phase $phase common-mode crossover $&fu Hz"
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
    let vid = v(gp) - v(gn)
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
  echo "progress: phase margins $pm_dm_1 $pm_dm_2, common mode $pm_cm_1 $pm_cm_2, gain $gain_1 $gain_2 dB"
  let pm_deg = min($pm_dm_1, $pm_dm_2)
  let cm_pm_deg = min($pm_cm_1, $pm_cm_2)
  let gain_db = min($gain_1, $gain_2)
  let gain_swing_db = min(gmin, min({$upplot}.g08p, {$downplot}.g08n))
  let gain_0_db = {$upplot}.g0
  let gain_04_db = min({$upplot}.g04p, {$downplot}.g04n)
  let gain_08_db = min({$upplot}.g08p, {$downplot}.g08n)
  echo "pm_deg = $&pm_deg"
  echo "cm_pm_deg = $&cm_pm_deg"
  echo "gain_db = $&gain_db"
  echo "gain_swing_db = $&gain_swing_db"
  echo "gain_0_db = $&gain_0_db"
  echo "gain_04_db = $&gain_04_db"
  echo "gain_08_db = $&gain_08_db"
else
  quit 1
end
.endc

.end
