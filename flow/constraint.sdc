current_design cdc_logic

# product clock, 1 MHz
set period 1000
create_clock -name clk -period $period [get_ports clk]

# en comes from a timer and bitstream from the comparator, both on clk
set inputs [all_inputs -no_clocks]
set_input_delay -max [expr {0.2 * $period}] -clock clk $inputs
set_input_delay -min 0 -clock clk $inputs
set_output_delay -max [expr {0.2 * $period}] -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 $inputs
# a kit buffer at each output with its wire, 10 fF
set_load 0.01 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
