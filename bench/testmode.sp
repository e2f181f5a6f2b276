Kowsig in test mode with the stimulus generator acting

* supplies through 1 ohm, ramped from zero because the transient starts with uic
vsupply supply 0 pwl(0 0 1u {vdd})
rsupply supply vdda 1
cvdda vdda 0 100n
vdigital digital 0 pwl(0 0 1u {vddd})
rdigital digital vddd 1
cvddd vddd 0 100n

* references from one 1 V source on two paths, up before the macro
vreference reference 0 1.0
rvref reference vref 10
cvref vref 0 100n ic=1.0
rvreft reference vreft 10
cvreft vreft 0 100n ic=1.0

* clock through 50 ohm, 1 ns edges, high is PH1
vclock clock_source 0 pulse(0 {vddd} 50n 1n 1n 194.3125n 390.625n)
rclock clock_source clk 50

* analog input idle at its common mode
vinput input 0 pwl(0 0 1u 0.5)
rinp input inp 500
rinn input inn 500

* control pins: test mode, -6 dBFS (level 2), fs/256 tone, delay 7
vhigh high 0 pwl(0 0 1u {vddd})
vlow low 0 0
rtest high test_en 50
rtrim0 low trim0 50
rtrim1 low trim1 50
rtrim2 low trim2 50
rtrim3 low trim3 50
rtrim4 low trim4 50
rtrim5 low trim5 50
vreset reset_n 0 pulse(0 {vddd} 900n 1n 1n 1 2)

* stimulus generator RTL under Icarus
abridge_in [clk reset_n high low high low high low high high high] [clk_d reset_d test_d level2_d level1_d level0_d fsel_d delay3_d delay2_d delay1_d delay0_d] logic_in
.model logic_in adc_bridge in_low=0.54 in_high=0.54 rise_delay=10p fall_delay=10p
astimgen [clk_d reset_d test_d level2_d level1_d level0_d fsel_d delay3_d delay2_d delay1_d delay0_d] [sta_d stb_d] stimgen_rtl
.model stimgen_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/stimgen.vvp"]
abridge_out [sta_d stb_d] [sta_logic stb_logic] logic_out
.model logic_out dac_bridge out_low=0 out_high={vddd} t_rise=100p t_fall=100p input_load=1f

* stimulus through real VDDD drivers
xdrive_a stim_a sta_logic vddd 0 sg13g2_buf_2
xdrive_b stim_b stb_logic vddd 0 sg13g2_buf_2
.include "$ROOT/build/kit/sg13g2_buf_2.sp"

xdut vdda 0 vddd inp inn vref vreft clk test_en stim_a stim_b trim0 trim1 trim2 trim3 trim4 trim5 bs kowsig
.include "$ROOT/build/wired/kowsig.sp"
cbs bs 0 10f

* The record, its solver and its output are set by bench/testmode.tcl.
.end
