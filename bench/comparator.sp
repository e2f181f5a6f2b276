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
* A first strobe at -1 mV sets Y low. Decisions 1 to 4 then sit at 1.2 V common
* mode and 5 to 8 at 2.1 V, with +1, -1, +0.5 and -0.5 mV in each group, so
* every 1 mV decision flips Y.
vinp psrc 0 pwl(0 1.1995
+ 392.6n 1.1995 393.6n 1.2005
+ 783.2n 1.2005 784.2n 1.1995
+ 1173.8n 1.1995 1174.8n 1.20025
+ 1564.5n 1.20025 1565.5n 1.19975
+ 1955.1n 1.19975 1956.1n 2.1005
+ 2345.7n 2.1005 2346.7n 2.0995
+ 2736.3n 2.0995 2737.3n 2.10025
+ 3127.0n 2.10025 3128.0n 2.09975)
vinn nsrc 0 pwl(0 1.2005
+ 392.6n 1.2005 393.6n 1.1995
+ 783.2n 1.1995 784.2n 1.2005
+ 1173.8n 1.2005 1174.8n 1.19975
+ 1564.5n 1.19975 1565.5n 1.20025
+ 1955.1n 1.20025 1956.1n 2.0995
+ 2345.7n 2.0995 2346.7n 2.1005
+ 2736.3n 2.1005 2737.3n 2.09975
+ 3127.0n 2.09975 3128.0n 2.10025)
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
tran 1n 3400n
let level = v(VDDA)[0] / 2
let high = 0.9 * v(VDDA)[0]
let low = 0.1 * v(VDDA)[0]
let period = 390.625e-9

* expected Y for decisions 1 to 8
let expect = vector(8)
let expect[0] = 1
let expect[1] = 0
let expect[2] = 1
let expect[3] = 0
let expect[4] = 1
let expect[5] = 0
let expect[6] = 1
let expect[7] = 0

let errors = 0
let slowest = 0
let index = 0
let bad = 0
while index < 8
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
  if index = 0 or index = 1 or index = 4 or index = 5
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
  echo "progress: 8 decisions, slowest 1 mV decision $&resolve_ns ns"
  echo "resolve_ns = $&resolve_ns"
  echo "decision_errors = $&decision_errors"
else
  echo "error: a strobe or a decision was not found"
end
.endc

.end
