current_design eq_sequencer

set clock_period 33.333
set io_delay [expr {0.2 * $clock_period}]

create_clock -name clk -period $clock_period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]
set_clock_transition 0.2 [get_clocks clk]

# inputs and outputs
set data_inputs [list [get_ports rst_n] [get_ports en] [get_ports range_req] [get_ports {done[*]}]]
set_input_delay $io_delay -clock clk $data_inputs
set_driving_cell -lib_cell sg13g2_buf_1 -pin X $data_inputs
set_output_delay $io_delay -clock clk [all_outputs]
set_load 0.01 [all_outputs]
