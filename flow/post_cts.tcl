# After the clock tree: read the SDC again so that port delays count from the tree's mean
# arrival, set the two clock delays below, then repair setup and hold at both corners and
# legalise.
set ::clock_tree_built 1
source $::env(MGS_SDC_FILE)
estimate_parasitics -placement

proc mgs_worst {delay args} {
    set paths [find_timing_paths {*}$args -path_delay $delay -group_path_count 1]
    if {![llength $paths]} { return 1e30 }
    return [get_property [lindex $paths 0] slack]
}

# The decision flops (dclk: b_c, f_c, dq, uq, ovl_q and the counts beside them) take the
# comparator's decision at negedge c1..c8 and start half-cycle paths to the outputs b, f and
# to the rising-edge registers.  The tree puts their clock at the registers' mean arrival,
# where the comparator's budget (2 ns) counts from: delay their gate's output with clock
# buffers until the comparator's setup slack is no worse than that of the paths they start.
set dec_regs [get_cells {b_c* f_c* dq* uq* ovl_q* mcnt* hcnt*}]
for {set i 0} {$i < 6} {incr i} {
    set s_in  [mgs_worst max -from [get_ports {cmp_p cmp_n}]]
    set s_out [mgs_worst max -from $dec_regs]
    puts "mgs: dclk after $i buffers: setup slack from cmp [format %.3f $s_in] ns, from the decision flops [format %.3f $s_out] ns"
    if {$s_in >= $s_out - 0.1} break
    insert_buffer -buffer_cell sky130_fd_sc_hd__clkbuf_2 -net [get_nets dclk] -buffer_name mgs_dclk_dly$i
    estimate_parasitics -placement
}
# the mean arrival moved with them
source $::env(MGS_SDC_FILE)
estimate_parasitics -placement

# cmp_clk is clk through an AND at the top of the tree, so it leaves the block before the
# registers' mean clock arrival, where its outputs' budgets count from: its hold (the output
# changes no earlier than the mean arrival) fails, and the resizer's hold repair leaves clock
# nets alone.  Delay it at its port with clock buffers until its hold slack at both corners
# is 0.1 ns (the flow's hold margin and 0.05 ns for the routed wires); the comparator loop
# is timed from this port.  clkbuf_4: its delay grows less from the fast to the slow corner
# than clkbuf_1's, which met hold at the fast corner only by missing the port's setup at the
# slow one.
for {set i 0} {$i < 14} {incr i} {
    set slack [mgs_worst min -to [get_ports cmp_clk]]
    puts "mgs: cmp_clk hold slack [format %.3f $slack] ns after $i buffers"
    if {$slack >= 0.1} break
    insert_buffer -buffer_cell sky130_fd_sc_hd__clkbuf_4 -net [get_nets cmp_clk] \
        -buffer_name mgs_cmp_clk_dly$i
    estimate_parasitics -placement
}

# the resizer would take these delays out again (it removed half of them in an earlier run)
set_dont_touch [get_cells {mgs_cmp_clk_dly* mgs_dclk_dly*}]

repair_timing_helper
detailed_placement
check_placement -verbose
