Kowsig comparator offset by a servo loop

* supplies
vdda supply 0 {vdd}
rdda supply VDDA 1
vddd supplyd 0 {vddd}
rddd supplyd VDDD 1
vssa VSSA 0 0

* 2.56 MHz clock with 1 ns edges, rising at 100 ns + k * 390.625 ns; the
* strobe follows each rising edge
.param period=390.625n
vclk clksrc 0 pulse(0 {vddd} 99.5n 1n 1n 194.3125n {period})
rclk clksrc CLK 50
xclock VDDA VSSA VDDD CLK PH1 PH1B PH1E PH2 PH2B PH2E STROBE clockgen

* Servo: after each decision the differential input x steps about
* 0.05 mV against it (1 uA into 1 nF for a 48 ns gate with 1 ns edges,
* 0.049 mV, starting 150 ns after the clock edge, long after the decision
* and before the next strobe). x then toggles about the trip point, and its
* mean over whole clocks is the input that the comparator decides as zero,
* the offset with its sign reversed. A servo of the wrong sign runs away,
* and the bench's span check fails it.
vgate gate 0 pulse(0 1 {100n+150n} 1n 1n 48n {period})
bservo VSSA x i=v(gate)*(v(Y) > v(VDDA)/2 ? -1u : 1u)
cx x VSSA 1n                                        ; 1 uA for 49 ns gives 0.049 mV
rx x VSSA 1e12                                      ; DC path for the operating point, 1000 s time constant

* inputs at the common mode that OTA2 drives, 0.485 VDDA, through the
* source impedance of the comparator bench
.param cmo={0.485*vdd}
bvinp psrc 0 v={cmo}+v(x)/2
bvinn nsrc 0 v={cmo}-v(x)/2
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
set num_threads=1
save x Y STROBE VDDA
* 40 clocks: at 0.049 mV a clock the servo reaches any offset within
* 0.39 mV in 8 clocks, and clocks 8 to 39 give the mean
tran 10n 15.725u
let t1 = 100e-9 + 8 * 390.625e-9
let t2 = 100e-9 + 40 * 390.625e-9
meas tran xmean avg v(x) from=$&t1 to=$&t2
meas tran xmax max v(x) from=$&t1 to=$&t2
meas tran xmin min v(x) from=$&t1 to=$&t2
let offset_mv = -1e3 * xmean
let span_mv = 1e3 * (xmax - xmin)
echo "comparator_offset_mv = $&offset_mv"
echo "servo_span_mv = $&span_mv"
.endc

.end
