# Stimulus generator constraints

current_design stimgen

# Modulator clock, 2.56 MHz
set clock_period 390.625
create_clock -name clk -period $clock_period [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]
set_clock_transition 1.0 [get_clocks clk]

# Pins driven through the macro's own logic
set inputs [delete_from_list [all_inputs] [get_ports clk]]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_input_delay -clock clk -max [expr {0.2 * $clock_period}] $inputs
set_input_delay -clock clk -min 0.0 $inputs

# STIM_A and STIM_B must reach the sampling switches through the level
# shifters before the falling edge of CLK ends PH1, half a period after the
# launch, so the outputs keep that half period less a shifter delay.
set_load 0.02 [all_outputs]
set_output_delay -clock clk -max [expr {0.5 * $clock_period + 20.0}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# On-chip variation, early and late, on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05
