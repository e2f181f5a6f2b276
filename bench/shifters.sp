* Level shifters toggled at 2.56 MHz

* supplies
vsupa supa 0 {vdd}
rsupa supa vdda 1
vsupd supd 0 {vddd}
rsupd supd vddd 1
viddau vdda vddau 0
viddad vdda vddad 0
vidddu vddd vdddu 0
vidddd vddd vdddd 0

* levelup driven at VDDD level, 50 % duty
vinu srcu 0 pulse(0 {vddd} 100n 1n 1n 194.3125n 390.625n)
rinu srcu inu 50
xup vddau vdddu 0 inu outu outbu levelup

* levelup load: 20 fF and an hv switch gate on each output
xclu outu 0 cap_cmim w=3.65u l=3.65u
xclub outbu 0 cap_cmim w=3.65u l=3.65u
xswu swd outu swd 0 sg13_hv_nmos w=4u l=0.45u
xswub swdb outbu swdb 0 sg13_hv_nmos w=4u l=0.45u
rswu swd 0 10k
rswub swdb 0 10k

* leveldown driven at VDDA level, in phase with the levelup input
vind srcd 0 pulse(0 {vdd} 100n 1n 1n 194.3125n 390.625n)
rind srcd ind 50
xdown vddad vdddd 0 ind outd leveldown

* leveldown load: a standard-cell-sized inverter and 5 fF
xlp loadd outd vddd vddd sg13_lv_pmos w=1u l=0.13u
xln loadd outd 0 0 sg13_lv_nmos w=0.5u l=0.13u
xcld outd 0 cap_cmim w=1.8u l=1.8u

.control
save v(inu) v(outu) v(outbu) v(ind) v(outd) v(vdda) v(vddd) i(viddau) i(viddad) i(vidddu) i(vidddd)
tran 0.1n 2.1u 0 0.2n

* rail levels
let va = -1
let vd = -1
meas tran va avg v(vdda) from=50n to=90n
meas tran vd avg v(vddd) from=50n to=90n
let ha = va / 2
let hd = vd / 2

* levelup delays, second rising and falling edges
let ur = -1
let uf = -1
let ubr = -1
let ubf = -1
meas tran ur trig v(inu) val=$&hd rise=2 targ v(outu) val=$&ha rise=2
meas tran uf trig v(inu) val=$&hd fall=2 targ v(outu) val=$&ha fall=2
meas tran ubr trig v(inu) val=$&hd fall=2 targ v(outbu) val=$&ha rise=2
meas tran ubf trig v(inu) val=$&hd rise=2 targ v(outbu) val=$&ha fall=2

* leveldown delays
let dr = -1
let df = -1
meas tran dr trig v(ind) val=$&ha rise=2 targ v(outd) val=$&hd rise=2
meas tran df trig v(ind) val=$&ha fall=2 targ v(outd) val=$&hd fall=2

* level checks late in every half period
let failures = 0
let k = 0
while k < 10
  let t = 250n + k * 195.3125n
  let high = 1 - (k - 2 * floor(k / 2))
  let su = -1
  let sub = -1
  let sd = -1
  meas tran su find v(outu) at=$&t
  meas tran sub find v(outbu) at=$&t
  meas tran sd find v(outd) at=$&t
  if high = 1
    if su < 0.9 * va
      let failures = failures + 1
    end
    if sub > 0.1 * va | sub < -0.1 * va
      let failures = failures + 1
    end
    if sd < 0.9 * vd
      let failures = failures + 1
    end
  else
    if su > 0.1 * va | su < -0.1 * va
      let failures = failures + 1
    end
    if sub < 0.9 * va
      let failures = failures + 1
    end
    if sd > 0.1 * vd | sd < -0.1 * vd
      let failures = failures + 1
    end
  end
  let k = k + 1
end

* average supply currents over whole cycles
let iua = 0
let iud = 0
let ida = 0
let idd = 0
meas tran iua avg i(viddau) from=490.625n to=1662.5n
meas tran iud avg i(vidddu) from=490.625n to=1662.5n
meas tran ida avg i(viddad) from=490.625n to=1662.5n
meas tran idd avg i(vidddd) from=490.625n to=1662.5n

* report
if va < 0 | vd < 0
  echo "shifters: supply levels not measured, no figures"
else
  let shifter_failures = failures
  print shifter_failures
  if ur > 0 & uf > 0 & ubr > 0 & ubf > 0
    let up_delay_ns = ur
    if uf > up_delay_ns
      let up_delay_ns = uf
    end
    if ubr > up_delay_ns
      let up_delay_ns = ubr
    end
    if ubf > up_delay_ns
      let up_delay_ns = ubf
    end
    let up_delay_ns = up_delay_ns * 1e9
    let up_duty_error_ns = abs(ur - uf) * 1e9
    if abs(ubr - ubf) * 1e9 > up_duty_error_ns
      let up_duty_error_ns = abs(ubr - ubf) * 1e9
    end
    print up_delay_ns
    print up_duty_error_ns
  else
    echo "shifters: levelup edge missing"
  end
  if dr > 0 & df > 0
    let down_delay_ns = dr
    if df > dr
      let down_delay_ns = df
    end
    let down_delay_ns = down_delay_ns * 1e9
    print down_delay_ns
  else
    echo "shifters: leveldown edge missing"
  end
  let up_vdda_ua = iua * 1e6
  let up_vddd_ua = iud * 1e6
  let down_vdda_ua = ida * 1e6
  let down_vddd_ua = idd * 1e6
  print up_vdda_ua up_vddd_ua down_vdda_ua down_vddd_ua
end
.endc

.end
