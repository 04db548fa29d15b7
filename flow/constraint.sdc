# ----------------------------------------------------------------------------
# constraint.sdc : 1 MHz clock and port budgets of telvane_ctrl
# ----------------------------------------------------------------------------
current_design telvane_ctrl

# clock
set period 1000.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold  0.10 [get_clocks clk]
set_clock_transition 0.15 [get_clocks clk]

# inputs from the chip's logic on the same clock
set inputs [get_ports {rst_n en range sel[*] trim[*]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports clk]
set_input_delay -clock clk -max [expr {0.5 * $period}] $inputs
set_input_delay -clock clk -min 0.0 $inputs

# outputs to the level shifters of the bias block, supply switches, decoder
# and trim DAC
# 25 fF of wire to the DAC switches plus an inverter and a switch gate.
set outputs [all_outputs]
set_load 0.030 $outputs
set_output_delay -clock clk -max [expr {0.5 * $period}] $outputs
set_output_delay -clock clk -min 0.0 $outputs

# derate
set_timing_derate -early 0.95
set_timing_derate -late  1.05
