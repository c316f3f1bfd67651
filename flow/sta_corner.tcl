# ------------------------------------------------------------------------------
# sta_corner.tcl  routed controller timing at one corner
# ------------------------------------------------------------------------------
# openroad -no_init -exit sta_corner.tcl, with JAB_LIBERTY (the corner's only
# Liberty), JAB_ODB, JAB_SPEF, JAB_SDC, JAB_REPORT and JAB_CHECKS set.

proc fail {message} {
    puts stderr "sta_corner: $message"
    exit 1
}

foreach name {JAB_LIBERTY JAB_ODB JAB_SPEF JAB_SDC JAB_REPORT JAB_CHECKS} {
    if {![info exists ::env($name)] || ![file exists [file dirname $::env($name)]]} {
        fail "$name is not set or its folder is missing"
    }
}

# ---- design --------------------------------------------------------------------

if {[catch {
    read_liberty $::env(JAB_LIBERTY)
    read_db      $::env(JAB_ODB)

    # The SEQ state passes consecutive clk edges to the state registers, so they
    # are timed at the full clk rate here.
    set state_clock_divide 1
    source $::env(JAB_SDC)

    read_spef $::env(JAB_SPEF)
    set_propagated_clock [all_clocks]
} message]} {
    fail $message
}

# ---- derate --------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---- reports -------------------------------------------------------------------

set report $::env(JAB_REPORT)
report_checks -path_delay max -group_path_count 3 -fields {slew cap} -digits 3 > $report
report_checks -path_delay min -group_path_count 3 -fields {slew cap} -digits 3 >> $report
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $report
report_worst_slack -max -digits 4 >> $report
report_worst_slack -min -digits 4 >> $report

set checks [open $::env(JAB_CHECKS) w]
puts $checks "max_slew_violations = [sta::max_slew_violation_count]"
puts $checks "max_capacitance_violations = [sta::max_capacitance_violation_count]"
puts $checks "max_fanout_violations = [sta::max_fanout_violation_count]"
close $checks
