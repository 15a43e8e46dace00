# jamrel_ctrl on clk_logic
set period 200.0
set io_fraction 0.2

create_clock -name clk_logic -period $period [get_ports clk]

# Ideal clock until the tree is built
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# Derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive and load
# clkgen's and the comparator's outputs are about as strong as an inv_1, and each output
# meets one kit buf_1 on the analog side.
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y [all_inputs]
set_load 0.005 [all_outputs]

# Reset
# clkgen's counter releases rst_logic just after a rising edge of clk_logic, so recovery and
# removal are timed like a synchronous input, with no minimum delay.
set_input_delay -max [expr {$io_fraction * $period}] -clock clk_logic [get_ports rst]
set_input_delay -min 0 -clock clk_logic [get_ports rst]

# Outputs to the analog side
set_output_delay -max [expr {$io_fraction * $period}] -clock clk_logic [all_outputs]
set_output_delay -min 0 -clock clk_logic [all_outputs]

# bitclk is asynchronous and meets only the first synchroniser flop, so we bound its wire to a
# tenth of the period and drop its hold check.
set_max_delay [expr {0.1 * $period}] -ignore_clock_latency -from [get_ports bitclk]
set_false_path -hold -from [get_ports bitclk]

# cmp settles at the bitclk rise, two or more cycles before dout samples it, and holds until
# the next rise, so one period bounds it and it has no hold check.
set_max_delay $period -ignore_clock_latency -from [get_ports cmp]
set_false_path -hold -from [get_ports cmp]
