# One corner of the placed block, as flow/report.tcl and sign-off time it (one corner a session,
# so that the mean clock arrival and its reference register are that corner's), with placement
# parasitics: the worst slacks that flow/post_cts.tcl makes its clock choices on, written as
# `key = value` lines to MGS_OUT.  Environment: MGS_ODB MGS_LIB MGS_SDC_FILE MGS_OUT, and
# MGS_CMP_LOOP_NS for the comparator loop (flow/mgs_ctrl.sdc).
read_db $::env(MGS_ODB)
read_liberty $::env(MGS_LIB)
source $::env(PLATFORM_DIR)/setRC.tcl
set ::clock_tree_built 1
if {[info exists ::env(MGS_CMP_LOOP_NS)]} { set ::mgs_cmp_loop_ns $::env(MGS_CMP_LOOP_NS) }
source $::env(MGS_SDC_FILE)
estimate_parasitics -placement

proc worst {args} {
    set paths [find_timing_paths {*}$args -group_path_count 1]
    if {![llength $paths]} { return 1e30 }
    return [get_property [lindex $paths 0] slack]
}
set out [open $::env(MGS_OUT) w]
puts $out "cmp_clk_hold = [worst -path_delay min -to [get_ports cmp_clk]]"
puts $out "out_setup = [worst -path_delay max -to [all_outputs]]"
puts $out "cmp_setup = [worst -path_delay max -from [get_ports {cmp_p cmp_n}]]"
puts $out "cmp_hold = [worst -path_delay min -from [get_ports {cmp_p cmp_n}]]"
close $out
