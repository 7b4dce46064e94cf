# The routed mgs_ctrl at one corner, one corner a session as sign-off times it: extraction with
# the kit's calibre-derived rules for that corner, the SDC read with the tree built, then the
# figures written to MGS_OUT as `key = value` lines (times in ns, power in uW, areas in um^2)
# and the paths to the log.  Environment: MGS_ODB MGS_LIB MGS_RCX MGS_SDC_FILE MGS_CORNER MGS_OUT.
read_db $::env(MGS_ODB)
read_liberty $::env(MGS_LIB)
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(MGS_RCX)
set spef [file rootname $::env(MGS_OUT)].spef
write_spef $spef
read_spef $spef
set ::clock_tree_built 1
# the loop session: the comparator loop through cmp_clk's port (flow/mgs_ctrl.sdc)
if {[info exists ::env(MGS_CMP_LOOP_NS)]} { set ::mgs_cmp_loop_ns $::env(MGS_CMP_LOOP_NS) }
source $::env(MGS_SDC_FILE)

# worst slack of the paths that find_timing_paths selects (an empty set prints "none")
proc worst {args} {
    set ends [find_timing_paths {*}$args -group_path_count 1 -endpoint_path_count 1 -sort_by_slack]
    if {![llength $ends]} { return none }
    set w 1e30
    foreach e $ends { set w [expr {min($w, [get_property $e slack])}] }
    return [format %.4f $w]
}
set regs [all_registers -clock_pins]
set lines [list \
    "corner = $::env(MGS_CORNER)" \
    "setup_slack_ns = [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd max]]]" \
    "hold_slack_ns = [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd min]]]" \
    "setup_slack_in_ns = [worst -from [all_inputs] -path_delay max]" \
    "setup_slack_reg_ns = [worst -from $regs -to [all_registers -data_pins] -path_delay max]" \
    "setup_slack_out_ns = [worst -to [all_outputs] -path_delay max]" \
    "hold_slack_in_ns = [worst -from [all_inputs] -path_delay min]" \
    "hold_slack_reg_ns = [worst -from $regs -to [all_registers -data_pins] -path_delay min]" \
    "hold_slack_out_ns = [worst -to [all_outputs] -path_delay min]" \
    "setup_slack_cmp_ns = [worst -from [get_ports {cmp_p cmp_n}] -path_delay max]" \
    "hold_slack_cmp_ns = [worst -from [get_ports {cmp_p cmp_n}] -path_delay min]" \
    "max_slew_violations = [sta::max_slew_violation_count]" \
    "max_cap_violations = [sta::max_capacitance_violation_count]" \
]
# power with the default activity (inputs 0.1 of the clock rate, propagated through the logic)
lassign [sta::design_power [sta::cmd_scene]] internal switching leakage total
lappend lines "power_uw = [format %.2f [expr {$total * 1e6}]]"
set block [ord::get_db_block]
set um [[ord::get_db_tech] getDbUnitsPerMicron]
set die [$block getDieArea]
lappend lines "die_area_um2 = [format %.1f [expr {double([$die dx]) * [$die dy] / $um / $um}]]"
lappend lines "cell_area_um2 = [format %.1f [expr {[rsz::design_area] * 1e12}]]"
lappend lines "instances = [llength [get_cells *]]"

set out [open $::env(MGS_OUT) w]
puts $out [join $lines \n]
close $out
puts [join $lines \n]

report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -fields {slew cap fanout}
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -fields {slew cap fanout}
report_checks -path_delay max -group_path_count 40 -format end
report_check_types -max_slew -max_capacitance -max_fanout -violators
check_setup -verbose
report_power
report_design_area
