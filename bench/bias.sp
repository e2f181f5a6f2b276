* Bias start-up from a supply ramp

* healthy reference, supply on from the start
vsupr supr 0 {vdd}
rsupr supr vddr 1
vidd vddr vddar 0
rloadr supr vddlr 1
xref vddar 0 ib1r ib2r vcmor bias
vib1r nib1r ib1r 0
vib2r nib2r ib2r 0
xld1r nib1r nib1r vddlr vddlr sg13_hv_pmos w=20u l=2u     ; integrator-style diode, 20 uA
xld2r nib2r nib2r vddlr vddlr sg13_hv_pmos w=10u l=2u     ; integrator-style diode, 10 uA
.nodeset v(xref.vn)=0.9 v(xref.vp)={vdd-1}

* fast ramp, 1 us
vsupf supf 0 pwl(0 0 1u {vdd})
rsupf supf vddaf 1
rloadf supf vddlf 1
xfast vddaf 0 ib1f ib2f vcmof bias
vib1f nib1f ib1f 0
vib2f nib2f ib2f 0
xld1f nib1f nib1f vddlf vddlf sg13_hv_pmos w=20u l=2u
xld2f nib2f nib2f vddlf vddlf sg13_hv_pmos w=10u l=2u

* slow ramp, 5 ms
vsups sups 0 pwl(0 0 5m {vdd})
rsups sups vddas 1
rloads sups vddls 1
xslow vddas 0 ib1s ib2s vcmos bias
vib1s nib1s ib1s 0
vib2s nib2s ib2s 0
xld1s nib1s nib1s vddls vddls sg13_hv_pmos w=20u l=2u
xld2s nib2s nib2s vddls vddls sg13_hv_pmos w=10u l=2u

.control
save i(vidd) i(vib1r) i(vib2r) v(vcmor) i(vib1f) i(vib2f) v(vcmof) i(vib1s) i(vib2s) v(vcmos)
tran 20n 5.03m 0 200n

* healthy point
let ib1ref = -1
let ib2ref = -1
let vcmoref = -1
let iddref = -1
meas tran ib1ref avg i(vib1r) from=5m to=5.03m
meas tran ib2ref avg i(vib2r) from=5m to=5.03m
meas tran vcmoref avg v(vcmor) from=5m to=5.03m
meas tran iddref avg i(vidd) from=5m to=5.03m
let healthy = 1
if ib1ref < 5e-6
  let healthy = 0
end
if ib2ref < 2.5e-6
  let healthy = 0
end
if vcmoref < 1
  let healthy = 0
end
if iddref < 1e-6
  let healthy = 0
end

* relative errors against the healthy point
let e1f = abs(i(vib1f) / ib1ref - 1)
let e2f = abs(i(vib2f) / ib2ref - 1)
let e3f = abs(v(vcmof) / vcmoref - 1)
let e1s = abs(i(vib1s) / ib1ref - 1)
let e2s = abs(i(vib2s) / ib2ref - 1)
let e3s = abs(v(vcmos) / vcmoref - 1)

* ramped copies must end at the healthy point
let f1 = 1
let f2 = 1
let f3 = 1
let s1 = 1
let s2 = 1
let s3 = 1
meas tran f1 max e1f from=5m to=5.03m
meas tran f2 max e2f from=5m to=5.03m
meas tran f3 max e3f from=5m to=5.03m
meas tran s1 max e1s from=5.02m to=5.03m
meas tran s2 max e2s from=5.02m to=5.03m
meas tran s3 max e3s from=5.02m to=5.03m
let settled = 1
if f1 > 0.05 | f2 > 0.05 | f3 > 0.05 | s1 > 0.05 | s2 > 0.05 | s3 > 0.05
  let settled = 0
end

* last entry into the 5 % band
let t1f = -1
let t2f = -1
let t3f = -1
let t1s = -1
let t2s = -1
let t3s = -1
meas tran t1f when e1f=0.05 cross=last
meas tran t2f when e2f=0.05 cross=last
meas tran t3f when e3f=0.05 cross=last
meas tran t1s when e1s=0.05 cross=last
meas tran t2s when e2s=0.05 cross=last
meas tran t3s when e3s=0.05 cross=last
let crossed = 1
if t1f < 0 | t2f < 0 | t3f < 0 | t1s < 0 | t2s < 0 | t3s < 0
  let crossed = 0
end

* worse of the two ramps, from each ramp's end
let fast = t1f
if t2f > fast
  let fast = t2f
end
if t3f > fast
  let fast = t3f
end
let slow = t1s
if t2s > slow
  let slow = t2s
end
if t3s > slow
  let slow = t3s
end
let fast = fast - 1e-6
let slow = slow - 5e-3
if fast < 0
  let fast = 0
end
if slow < 0
  let slow = 0
end
let start_us = fast * 1e6
if slow > fast
  let start_us = slow * 1e6
end

* report
if healthy = 0
  echo "bias: healthy reference is not running, no figures"
else
  let ib1_ua = ib1ref * 1e6
  let ib2_ua = ib2ref * 1e6
  let vcmo_v = vcmoref
  let idd_ua = iddref * 1e6
  print ib1_ua
  print ib2_ua
  print vcmo_v
  print idd_ua
  if settled = 0
    echo "bias: a ramped copy ended more than 5 % from the healthy point"
    print f1 f2 f3 s1 s2 s3
  else
    if crossed = 0
      echo "bias: no band crossing found"
    else
      echo "fast ramp settles $&fast s after its end, slow ramp $&slow s"
      print start_us
    end
  end
end
.endc

.end
