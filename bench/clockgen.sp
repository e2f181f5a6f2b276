Kowsig clock generator phase timing

* supplies
vdda supply 0 {vdd}
rdda supply VDDA 1
vddd supplyd 0 {vddd}
rddd supplyd VDDD 1
vssa VSSA 0 0

* 2.56 MHz clock with 1 ns edges
vclk clksrc 0 pulse(0 {vddd} 100n 1n 1n 194.3125n 390.625n)
rclk clksrc CLK 50

xdut VDDA VSSA VDDD CLK PH1 PH1B PH1E PH2 PH2B PH2E STROBE clockgen

* switch gate loads of both integrators
* NMOS switch channels sit at the 0.5 V plate level, PMOS ones are tied to VDDA.
vplate plate 0 0.5
xl_ph1 plate PH1 plate VSSA sg13_hv_nmos w=3u l=0.45u m=20    ; sampling, trim and CMFB switches
xl_ph2 plate PH2 plate VSSA sg13_hv_nmos w=3u l=0.45u m=20    ; DAC, trim and CMFB switches
xl_ph1e plate PH1E plate VSSA sg13_hv_nmos w=3u l=0.45u m=10  ; right-plate reset switches
xl_ph2e plate PH2E plate VSSA sg13_hv_nmos w=3u l=0.45u m=10  ; right-plate summing switches
xl_ph1b VDDA PH1B VDDA VDDA sg13_hv_pmos w=6u l=0.4u m=4     ; transmission-gate pmos
xl_ph2b VDDA PH2B VDDA VDDA sg13_hv_pmos w=6u l=0.4u m=4     ; transmission-gate pmos
xl_strobe VSSA STROBE VSSA VSSA sg13_hv_nmos w=2u l=0.45u m=3 ; comparator tail and reset devices

.control
save VDDA PH1 PH1B PH1E PH2 PH2B PH2E STROBE i(vdda)
tran 0.5n 1700n

* crossing level
let half = v(VDDA)[0] / 2
let level = half
echo "progress: level $&level V"

* phase 1 ends and phase 2 begins after the CLK fall at 1077 ns
let t1f = 1e99
let t1ef = 1e99
let t1br = 1e99
let t2r = 1e99
let t2er = 1e99
let t2bf = 1e99
let tsf = 1e99
meas tran t1f when v(PH1)=level fall=1 td=1000n
meas tran t1ef when v(PH1E)=level fall=1 td=1000n
meas tran t1br when v(PH1B)=level rise=1 td=1000n
meas tran t2r when v(PH2)=level rise=1 td=1000n
meas tran t2er when v(PH2E)=level rise=1 td=1000n
meas tran t2bf when v(PH2B)=level fall=1 td=1000n
meas tran tsf when v(STROBE)=level fall=1 td=1000n

* phase 2 ends and phase 1 begins after the CLK rise at 1273 ns
let t2f = 1e99
let t2ef = 1e99
let t2br = 1e99
let t1r = 1e99
let t1er = 1e99
let t1bf = 1e99
let tsr = 1e99
meas tran t2f when v(PH2)=level fall=1 td=1200n
meas tran t2ef when v(PH2E)=level fall=1 td=1200n
meas tran t2br when v(PH2B)=level rise=1 td=1200n
meas tran t1r when v(PH1)=level rise=1 td=1200n
meas tran t1er when v(PH1E)=level rise=1 td=1200n
meas tran t1bf when v(PH1B)=level fall=1 td=1200n
meas tran tsr when v(STROBE)=level rise=1 td=1200n

* average supply current over two clocks
let idd = 1e99
meas tran idd avg i(vdda) from=900n to=1681.25n

* reject any failed crossing
let times = vector(15)
let times[0] = t1f
let times[1] = t1ef
let times[2] = t1br
let times[3] = t2r
let times[4] = t2er
let times[5] = t2bf
let times[6] = t2f
let times[7] = t2ef
let times[8] = t2br
let times[9] = t1r
let times[10] = t1er
let times[11] = t1bf
let times[12] = tsr
let times[13] = tsf
let times[14] = idd
if vecmax(abs(times)) > 1e90
  echo "error: a phase edge was not found"
  quit 1
end

* phase 1 off to phase 2 on
let edges = vector(3)
let edges[0] = t1f
let edges[1] = t1ef
let edges[2] = t1br
let off1 = vecmax(edges)
let edges[0] = t2r
let edges[1] = t2er
let edges[2] = t2bf
let on2 = vecmin(edges)
let gap12 = on2 - off1

* phase 2 off to phase 1 on
let edges[0] = t2f
let edges[1] = t2ef
let edges[2] = t2br
let off2 = vecmax(edges)
let edges[0] = t1r
let edges[1] = t1er
let edges[2] = t1bf
let on1 = vecmin(edges)
let gap21 = on1 - off2
echo "progress: gap after phase 1 $&gap12 s, after phase 2 $&gap21 s"

* early phase leads over the late phases and their complements
let leads = vector(4)
let leads[0] = t1f - t1ef
let leads[1] = t1br - t1ef
let leads[2] = t2f - t2ef
let leads[3] = t2br - t2ef
let lead = vecmin(leads)

* strobe window
let strobe_after = tsr - off2
let strobe_gap = on2 - tsf

let nonoverlap_ns = 1e9 * gap12
if gap21 < gap12
  let nonoverlap_ns = 1e9 * gap21
end
let early_ns = 1e9 * lead
let strobe_delay_ns = 1e9 * strobe_after
let strobe_gap_ns = 1e9 * strobe_gap
let supply_ua = -1e6 * idd
echo "nonoverlap_ns = $&nonoverlap_ns"
echo "early_ns = $&early_ns"
echo "strobe_delay_ns = $&strobe_delay_ns"
echo "strobe_gap_ns = $&strobe_gap_ns"
echo "supply_ua = $&supply_ua"
.endc

.end
