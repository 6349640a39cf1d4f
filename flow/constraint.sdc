current_design snipad_trim

set clk_period 20.0
set loop_period 10.0
set io_delay [expr {0.2 * $clk_period}]

# clocks
create_clock -name clk -period $clk_period [get_ports clk]
create_clock -name loop -period $loop_period [get_ports loop]
set_clock_uncertainty 0.1 [all_clocks]

# Only the prescaler msb crosses from loop to clk, and it enters the three-flop
# msb_pipe synchroniser, so the two clocks are not timed against each other.
set_clock_groups -name clock_domains -asynchronous -group [get_clocks clk] -group [get_clocks loop]

# once the tree exists the flow sources this file again, which must not make the clocks ideal
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# ports
set data_inputs [get_ports {start target[*]}]
set outputs [get_ports {trim[*] inj busy done fault}]

set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [get_ports {rst_n start target[*]}]
set_load 0.01 $outputs

set_input_delay $io_delay -clock clk $data_inputs
set_output_delay $io_delay -clock clk $outputs

# rst_n asserts asynchronously, and reset_pipe releases it in step with clk, so the
# port has no timing relation to either clock. Its delay only keeps the port constrained.
set_input_delay 0 -clock clk [get_ports rst_n]
set_false_path -from [get_ports rst_n]

# derates
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay
