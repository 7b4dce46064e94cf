# After the clock tree: read the SDC again so that port delays count from the tree's mean
# arrival, hang the comparator's clock gate on the decision clock's tree, take out the buffers
# the placer put between the ports' XORs and the ports, delay the decision clock's root for
# cmp_clk's hold, repair setup and hold at both corners, legalise, and trim the root's delay
# against the fast corner timed alone.
set ::clock_tree_built 1
source $::env(MGS_SDC_FILE)
estimate_parasitics -placement

proc mgs_worst {delay args} {
    set paths [find_timing_paths {*}$args -path_delay $delay -group_path_count 1]
    if {![llength $paths]} { return 1e30 }
    return [get_property [lindex $paths 0] slack]
}

# cmp_clk is dclk AND the comparator's enable (rtl/mgs_ctrl.sv, the kit's and2 u_cmp_ck).  The
# comparator loop runs from cmp_clk's rise at its port to the decision flops' capture on
# dclk's tree, and the comparator's decision is there only until cmp_clk falls: the flops'
# edge must come after the port's by about the decision's setup at the flops less the
# half cycle's spare (0.3..0.4 ns at the slow corner) and by less than the comparator's reset
# through the same gates.  The AND shares every buffer with the flops down to its tap, and the
# flops see their edge one fork and one leaf after it.  The tree builder hangs the AND on a
# branch of its own, like a register: move it.
set block [ord::get_db_block]
set icg ""
foreach inst [$block getInsts] {
    if {[regexp {^g_ckgate\\?\[6\\?\]\.u_icg} [$inst getName]] && [[$inst getMaster] isSequential]} {
        set icg $inst
    }
}
if {$icg eq ""} { error "mgs: the decision clock's gate g_ckgate\[6\] is not found" }
set and_inst [$block findInst u_cmp_ck]
if {$and_inst eq "NULL"} { error "mgs: the comparator clock's AND u_cmp_ck is not found" }
set root [[$icg findITerm GCLK] getNet]
set and_a [$and_inst findITerm A]
puts "mgs: dclk gate [$icg getName], root net [$root getName]; u_cmp_ck/A on [[$and_a getNet] getName]"

# The tap: the net into the tree's first fork, below the single buffers the builder put on the
# root, so that the flops see their edge one fork and one leaf after the comparator's gate
# (about 0.6 ns at the slow corner: the decision's setup at the flops against its hold, the
# comparator's reset).
proc mgs_single_buffer_load {net} {
    set loads {}
    foreach it [$net getITerms] { if {[$it isInputSignal]} { lappend loads $it } }
    if {[llength $loads] != 1} { return "" }
    set inst [[lindex $loads 0] getInst]
    if {![string match *clkbuf* [[$inst getMaster] getName]]} { return "" }
    return $inst
}
# first take the AND off the tree and remove the branch the builder made for it alone
set old [$and_a getNet]
$and_a disconnect
while {$old ne "NULL" && [llength [$old getITerms]] == 1 && [llength [$old getBTerms]] == 0} {
    set drv [[lindex [$old getITerms] 0] getInst]
    if {![string match *clkbuf* [[$drv getMaster] getName]]} break
    set up [[$drv findITerm A] getNet]
    puts "mgs: removed [$drv getName], which drove [$old getName] alone"
    odb::dbInst_destroy $drv
    odb::dbNet_destroy $old
    set old $up
}
set tap $root
while {1} {
    set b [mgs_single_buffer_load $tap]
    if {$b eq ""} break
    set out [[$b findITerm X] getNet]
    # stop at the fork buffer itself: its output feeds two or more loads
    set outloads 0
    foreach it [$out getITerms] { if {[$it isInputSignal]} { incr outloads } }
    if {$outloads != 1} break
    set tap $out
}
$and_a connect $tap
puts "mgs: u_cmp_ck/A on the tap [$tap getName]"
estimate_parasitics -placement

# The ports b and f end the decision's half cycle at their own XORs (g_bport, g_fport); the
# placer's repair may have put a buffer between an XOR and its port: take it out, and keep
# the resizer from buffering those nets again (the XORs themselves are kept below).
foreach port [concat [get_ports b*] [get_ports f*]] {
    set pnet [$block findNet [get_full_name $port]]
    if {$pnet eq "NULL"} continue
    set drv ""
    foreach it [$pnet getITerms] { if {[$it isOutputSignal]} { set drv [$it getInst] } }
    if {$drv eq "" || ![string match *__buf_* [[$drv getMaster] getName]]} continue
    set inet [[$drv findITerm A] getNet]
    set xor ""
    foreach it [$inet getITerms] {
        if {[$it isOutputSignal] && [regexp {^g_[bf]port} [[$it getInst] getName]]} { set xor $it }
    }
    if {$xor eq "" || [llength [$inet getITerms]] != 2} continue
    puts "mgs: removed [$drv getName] between [[$xor getInst] getName] and [get_full_name $port]"
    odb::dbInst_destroy $drv
    $xor disconnect
    $xor connect $pnet
    odb::dbNet_destroy $inet
}
foreach port [concat [get_ports b*] [get_ports f*]] { set_dont_touch [get_nets [get_full_name $port]] }
estimate_parasitics -placement

# cmp_clk's port must change no earlier than the registers' mean clock arrival (its hold,
# both edges), and the loop counts every picosecond it comes later.  The gate's output comes
# before the mean arrival (the tree's depth below the gates is missing), so delay the root of
# dclk -- cmp_clk and the decision flops alike, which keeps the loop's skew -- with the delay
# buffer clkdlybuf4s50 (it slows less from the fast to the slow corner, x2.55, than the clock
# buffers, x2.7..2.9, and the tree, x2.65) until cmp_clk's hold slack in this session of both
# corners is met; after the repair, the last one is traded for the cell that leaves the smallest
# hold slack of at least 0.01 ns at the fast corner timed alone, as sign-off times it
# (flow/judge.tcl, below): each 0.01 ns of excess at the fast corner costs about 0.03 ns at the
# slow one, on the loop and on the decision flops' paths alike.
proc mgs_cmp_clk_hold {} {
    # the mean arrival moves with the decision flops' clock: read the SDC again first
    source $::env(MGS_SDC_FILE)
    estimate_parasitics -placement
    return [mgs_worst min -to [get_ports cmp_clk]]
}
proc mgs_judge {corner} {
    set lib $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
    set odb $::env(OBJECTS_DIR)/mgs_judge.odb
    set out $::env(OBJECTS_DIR)/mgs_judge_$corner.txt
    write_db $odb
    set env [list MGS_ODB=$odb MGS_SDC_FILE=$::env(MGS_SDC_FILE) MGS_OUT=$out]
    switch $corner {
        fast { lappend env MGS_LIB=$lib/sky130_fd_sc_hd__ff_n40C_1v95.lib }
        slow { lappend env MGS_LIB=$lib/sky130_fd_sc_hd__ss_100C_1v60.lib }
        loop { lappend env MGS_LIB=$lib/sky130_fd_sc_hd__ss_100C_1v60.lib MGS_CMP_LOOP_NS=2.0 }
    }
    exec env {*}$env openroad -no_init -no_splash -exit -threads 1 \
        [file join [file dirname $::env(MGS_SDC_FILE)] judge.tcl] >@ stdout 2>@ stderr
    set f [open $out]
    set got {}
    foreach line [split [string trim [read $f]] \n] { dict set got [lindex $line 0] [lindex $line 2] }
    close $f
    return $got
}
set bufs {}
for {set i 0} {$i < 12} {incr i} {
    set slack [mgs_cmp_clk_hold]
    puts "mgs: cmp_clk hold slack [format %.3f $slack] ns after $i buffers on dclk's root"
    if {$slack >= 0.0} break
    insert_buffer -buffer_cell sky130_fd_sc_hd__clkdlybuf4s50_1 -net [get_nets [$root getName]] \
        -buffer_name mgs_dclk_dly$i
    # the name given is a prefix: the tool appends a number
    lappend bufs [get_full_name [get_cells mgs_dclk_dly${i}*]]
}
# the mean arrival moved with them
source $::env(MGS_SDC_FILE)
estimate_parasitics -placement
puts "mgs: setup slack from cmp_p/cmp_n [format %.3f [mgs_worst max -from [get_ports {cmp_p cmp_n}]]] ns, from the decision flops [format %.3f [mgs_worst max -from [get_cells {b_c* f_c* dq* ovl* vq_d* mcnt* hcnt*}]]] ns, cmp_clk hold [format %.3f [mgs_worst min -to [get_ports cmp_clk]]] ns"

# the resizer would take these delays out again (it removed half of them in an earlier run),
# and would size or buffer the AND whose place the loop counts on, and swap the ports' XORs'
# inputs (the decision flop on the larger pin)
set_dont_touch [get_cells [concat $bufs u_cmp_ck]]
foreach x [get_cells -hierarchical {g_bport*u_x g_fport*u_x}] { set_dont_touch $x }

repair_timing_helper
detailed_placement

# The last delay of dclk's root traded, on the repaired and legalised block (repair and
# legalisation moved cmp_clk's hold at the fast corner by 0.03 ns), for the cell that leaves the
# smallest hold slack of at least 0.01 ns at the fast corner timed alone.
if {[llength $bufs]} {
    set last [get_cells [lindex $bufs end]]
    unset_dont_touch $last
    set best ""
    set best_slack 1e30
    foreach c {clkdlybuf4s50_1 clkdlybuf4s25_1 clkdlybuf4s18_1 clkdlybuf4s15_1 clkbuf_16 clkbuf_8 clkbuf_4 clkbuf_2 clkbuf_1} {
        replace_cell $last sky130_fd_sc_hd__$c
        set s [dict get [mgs_judge fast] cmp_clk_hold]
        puts "mgs: last dclk delay as $c: cmp_clk hold slack [format %.3f $s] ns at the fast corner alone"
        if {$s >= 0.01 && $s < $best_slack} { set best sky130_fd_sc_hd__$c; set best_slack $s }
    }
    if {$best eq ""} { error "mgs: no last delay meets cmp_clk's hold at the fast corner" }
    replace_cell $last $best
    set_dont_touch $last
    detailed_placement
    set fast [mgs_judge fast]
    set slow [mgs_judge slow]
    set loop [mgs_judge loop]
    puts "mgs: last dclk delay $best: cmp_clk hold [format %.3f [dict get $fast cmp_clk_hold]] ns (fast); outputs' setup [format %.3f [dict get $slow out_setup]] ns, cmp_clk hold [format %.3f [dict get $slow cmp_clk_hold]] ns (slow); comparator loop setup [format %.3f [dict get $loop cmp_setup]] ns, hold [format %.3f [dict get $loop cmp_hold]] ns"
}
check_placement -verbose
