Kowsig comparator decisions on small inputs

* supplies
vdda supply 0 {vdd}
rdda supply VDDA 1
vddd supplyd 0 {vddd}
rddd supplyd VDDD 1
vssa VSSA 0 0

* 2.56 MHz clock with 1 ns edges, rising at 100 ns + k * 390.625 ns
vclk clksrc 0 pulse(0 {vddd} 99.5n 1n 1n 194.3125n 390.625n)
rclk clksrc CLK 50
xclock VDDA VSSA VDDD CLK PH1 PH1B PH1E PH2 PH2B PH2E STROBE clockgen

* inputs as OTA2 drives them, changed in mid PH2 before each decision
* A first strobe at -1 mV sets Y low. Decisions 1 to 4 then sit at the VCMO
* level (0.485 VDDA), 5 to 8 at 0.45 V below it and 9 to 12 at 0.45 V above
* it, with +1, -1, +0.5 and -0.5 mV in each group, so every 1 mV decision
* flips Y.
.param cmo={0.485*vdd}
vinp psrc 0 pwl(0 {cmo-0.5m}
+ 392.6n {cmo-0.5m} 393.6n {cmo+0.5m}
+ 783.2n {cmo+0.5m} 784.2n {cmo-0.5m}
+ 1173.8n {cmo-0.5m} 1174.8n {cmo+0.25m}
+ 1564.5n {cmo+0.25m} 1565.5n {cmo-0.25m}
+ 1955.1n {cmo-0.25m} 1956.1n {cmo-0.45+0.5m}
+ 2345.7n {cmo-0.45+0.5m} 2346.7n {cmo-0.45-0.5m}
+ 2736.3n {cmo-0.45-0.5m} 2737.3n {cmo-0.45+0.25m}
+ 3127.0n {cmo-0.45+0.25m} 3128.0n {cmo-0.45-0.25m}
+ 3517.6n {cmo-0.45-0.25m} 3518.6n {cmo+0.45+0.5m}
+ 3908.2n {cmo+0.45+0.5m} 3909.2n {cmo+0.45-0.5m}
+ 4298.9n {cmo+0.45-0.5m} 4299.9n {cmo+0.45+0.25m}
+ 4689.5n {cmo+0.45+0.25m} 4690.5n {cmo+0.45-0.25m})
vinn nsrc 0 pwl(0 {cmo+0.5m}
+ 392.6n {cmo+0.5m} 393.6n {cmo-0.5m}
+ 783.2n {cmo-0.5m} 784.2n {cmo+0.5m}
+ 1173.8n {cmo+0.5m} 1174.8n {cmo-0.25m}
+ 1564.5n {cmo-0.25m} 1565.5n {cmo+0.25m}
+ 1955.1n {cmo+0.25m} 1956.1n {cmo-0.45-0.5m}
+ 2345.7n {cmo-0.45-0.5m} 2346.7n {cmo-0.45+0.5m}
+ 2736.3n {cmo-0.45+0.5m} 2737.3n {cmo-0.45-0.25m}
+ 3127.0n {cmo-0.45-0.25m} 3128.0n {cmo-0.45+0.25m}
+ 3517.6n {cmo-0.45+0.25m} 3518.6n {cmo+0.45-0.5m}
+ 3908.2n {cmo+0.45-0.5m} 3909.2n {cmo+0.45+0.5m}
+ 4298.9n {cmo+0.45+0.5m} 4299.9n {cmo+0.45-0.25m}
+ 4689.5n {cmo+0.45-0.25m} 4690.5n {cmo+0.45+0.25m})
rinp psrc INP 5k
rinn nsrc INN 5k
cinp INP VSSA 0.5p
cinn INN VSSA 0.5p

xdut VDDA VSSA INP INN STROBE Y YB comparator

* DAC gate loads of both integrators and the bitstream shifter
xdown VDDA VDDD VSSA Y BS leveldown
xlyn VSSA Y VSSA VSSA sg13_hv_nmos w=3u l=0.45u     ; integrator DAC gate nmos
xlyp VDDA Y VDDA VDDA sg13_hv_pmos w=6u l=0.4u      ; integrator DAC gate pmos
xlybn VSSA YB VSSA VSSA sg13_hv_nmos w=3u l=0.45u   ; integrator DAC gate nmos
xlybp VDDA YB VDDA VDDA sg13_hv_pmos w=6u l=0.4u    ; integrator DAC gate pmos
cbs BS VSSA 20f

.control
save STROBE Y YB VDDA
tran 1n 4950n
let level = v(VDDA)[0] / 2
let high = 0.9 * v(VDDA)[0]
let low = 0.1 * v(VDDA)[0]
let period = 390.625e-9

* expected Y for decisions 1 to 12, alternating from high
let expect = vector(12)
let expect = 1 - (expect - 2 * floor(expect / 2))

let errors = 0
let slowest = 0
let index = 0
let bad = 0
while index < 12
  * strobe edge of this decision
  let window = 100e-9 + (index + 1) * period - 20e-9
  let ts = 1e99
  meas tran ts when v(STROBE)=level rise=1 td=window
  if ts > 1e90
    let bad = 1
    break
  end

  * decision 100 ns after the strobe
  let tcheck = ts + 100e-9
  let yval = 1e99
  meas tran yval find v(Y) at=tcheck
  if yval > 1e90
    let bad = 1
    break
  end
  let decided = 0
  if yval > level
    let decided = 1
  end
  if decided ne expect[index]
    let errors = errors + 1
  end

  * resolve time of the 1 mV decisions
  let within = index - 4 * floor(index / 4)
  if within < 2
    let ty = 1e99
    if expect[index] = 1
      meas tran ty when v(Y)=high rise=1 td=ts
    else
      meas tran ty when v(Y)=low fall=1 td=ts
    end
    if ty > 1e90
      let bad = 1
      break
    end
    if ty - ts > slowest
      let slowest = ty - ts
    end
  end
  let index = index + 1
end

if bad = 0
  let resolve_ns = 1e9 * slowest
  let decision_errors = errors
  echo "progress: 12 decisions, slowest 1 mV decision $&resolve_ns ns"
  echo "resolve_ns = $&resolve_ns"
  echo "decision_errors = $&decision_errors"
else
  echo "error: a strobe or a decision was not found"
end
.endc

.end
