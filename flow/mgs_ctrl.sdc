# mgs_ctrl: 160 MHz (6.25 ns), both clock edges used (falling-edge SAR register, both-edge
# outputs as the XOR of a rising- and a falling-edge flop).  Read by the flow before and after
# the clock tree (::clock_tree_built) and by flow/report.tcl on the routed block, one corner a session.
current_design mgs_ctrl

set period 6.25
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.20 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# 5% on-chip variation, early and late, on cells and nets
set_timing_derate -early 0.95 -cell_delay -net_delay
set_timing_derate -late  1.05 -cell_delay -net_delay

# Ports: driven by a buf_4, outputs into 10 fF (the switch drivers of the core sit beside the block)
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# Port budgets from the mean clock arrival at the registers
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# cal_start and tc_code come from the digital host on the rising edge
set host_in [get_ports {cal_start tc_code[*]}]
set_input_delay {*}$outside -max 2.0 $host_in
set_input_delay {*}$outside -min 0.1 $host_in

# cmp_p/cmp_n: the comparator's decision, read at the falling edge half a cycle after the
# rising edge that raises cmp_clk.  In the flow: 2.0 ns after the mean clock arrival for
# cmp_clk's own output delay and the comparator together.  With ::mgs_cmp_loop_ns set (the
# loop session of flow/report.tcl), the loop itself: cmp_clk is a forwarded clock on its port,
# the decision comes mgs_cmp_loop_ns after its rise and holds until its fall (the comparator
# resets in the low phase).
set cmp_in [get_ports {cmp_p cmp_n}]
if {[info exists ::mgs_cmp_loop_ns]} {
    # generated clock on the output port cmp_clk (dclk AND the comparator's enable): clk's
    # edges, through the gates and the tree
    create_generated_clock -name cmp_clk -source [get_ports clk] -edges {1 2 3} [get_ports cmp_clk]
    set_propagated_clock [get_clocks cmp_clk]
    set_input_delay -clock cmp_clk -max $::mgs_cmp_loop_ns $cmp_in
    set_input_delay -clock cmp_clk -clock_fall -min 0.1 -add_delay $cmp_in
} else {
    set_input_delay {*}$outside -max 2.0 $cmp_in
    set_input_delay {*}$outside -min 0.1 $cmp_in
}

# Outputs change on both edges: each must settle within half a cycle less 1.0 ns of its edge
set_output_delay {*}$outside -max 1.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]
set_output_delay {*}$outside -clock_fall -add_delay -max 1.0 [all_outputs]
set_output_delay {*}$outside -clock_fall -add_delay -min 0.0 [all_outputs]

# rst_n is asynchronous (asserts at once, released through the two-flop synchroniser): a bound
# of one period on its paths into the synchroniser, and no hold check
set_input_delay {*}$outside 0.0 [get_ports rst_n]
set_max_delay $period -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
