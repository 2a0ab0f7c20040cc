# ----------------------------------------------------------------------------
# timing.tcl : final slack of the routed logic, slow and fast
# ----------------------------------------------------------------------------

# ----------------------------------------------------------------------------
# Load
# ----------------------------------------------------------------------------
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB_FILES)
read_liberty -corner fast $::env(FAST_LIB_FILES)
read_db   $::env(RESULTS_DIR)/6_final.odb
read_sdc  $::env(SDC_FILE)
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------
report_parasitic_annotation -report_unannotated
check_setup -verbose

# rst_n and pd are asynchronous, so they alone may lack an input delay.
foreach problem [sta::check_timing_cmd 1 1 1 1 1 1 1] {
    if {![string match "*missing set_input_delay*" [lindex $problem 0]]
        || [lsort [lrange $problem 1 end]] ne {pd rst_n}} {
        error "check_setup: [join $problem { }]"
    }
}

# ----------------------------------------------------------------------------
# Slack
# ----------------------------------------------------------------------------
if {abs([sta::unit_scale time] - 1e-9) > 1e-12} { error "time unit is not 1 ns" }

set worst {max {} min {}}
foreach corner {slow fast} {
    foreach side {max min} {
        set slack [worst_slack -corner $corner -$side]
        if {abs($slack) > 1e6} { error "no $side path at $corner" }
        puts [format "%s %s slack %.3f" $corner $side $slack]
        dict lappend worst $side $slack
    }
    report_checks -corner $corner -path_delay min_max -format full_clock_expanded \
        -fields {slew cap} -digits 3
}
report_check_types -max_slew -max_capacitance -max_fanout -violators

# The worst setup path runs from the register to d, so the comparators'
# own deadline is taken from the paths that start at t[*].
set t_paths [find_timing_paths -from [get_ports {t[*]}] -path_delay max -corner slow \
                 -sort_by_slack]
if {[llength $t_paths] == 0} { error "no setup path from t" }
set t_slack [get_property [lindex $t_paths 0] slack]
puts [format "slow t setup slack %.3f" $t_slack]

# Rounded down to 1 ps, so a slack just below zero never reads as 0.000
set out [open $::env(REPORTS_DIR)/7_slack.txt w]
foreach {name side} {setup max hold min} {
    set slack [tcl::mathfunc::min {*}[dict get $worst $side]]
    puts $out [format "%s %.3f" $name [expr {floor($slack * 1000.0) / 1000.0}]]
}
puts $out [format "t_setup %.3f" [expr {floor($t_slack * 1000.0) / 1000.0}]]
close $out
