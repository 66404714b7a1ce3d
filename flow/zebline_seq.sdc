# Zebline sequencer constraints

set period 20.0
set io_delay 4.0
set io_hold 0.5

# pixel clock
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.20 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# drive and load the ports
set inputs [delete_from_list [all_inputs] [get_ports clk]]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_load 0.02 [all_outputs]

# time the inputs
# rst_n keeps these delays, because its release must come from a synchroniser on clk and is timed by recovery and removal.
set_input_delay -clock clk -max $io_delay $inputs
set_input_delay -clock clk -min $io_hold $inputs

# time the outputs into the macro
set_output_delay -clock clk -max $io_delay [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# derate every cell and net by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05
