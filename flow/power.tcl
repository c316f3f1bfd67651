# ------------------------------------------------------------------------------
# power.tcl  routed controller power at the typical corner
# ------------------------------------------------------------------------------
# openroad -no_init -exit power.tcl, with JAB_LIBERTY (typical), JAB_ODB,
# JAB_SPEF, JAB_SDC, JAB_REPORT, JAB_COUNTS and JAB_CELLS set.

proc fail {message} {
    puts stderr "power: $message"
    exit 1
}

foreach name {JAB_LIBERTY JAB_ODB JAB_SPEF JAB_SDC JAB_REPORT JAB_COUNTS JAB_CELLS} {
    if {![info exists ::env($name)] || ![file exists [file dirname $::env($name)]]} {
        fail "$name is not set or its folder is missing"
    }
}

# ---- design --------------------------------------------------------------------

if {[catch {
    read_liberty $::env(JAB_LIBERTY)
    read_db      $::env(JAB_ODB)
    source       $::env(JAB_SDC)
    read_spef    $::env(JAB_SPEF)
    set_propagated_clock [all_clocks]
} message]} {
    fail $message
}

# ---- activity ------------------------------------------------------------------

# set_power_activity takes densities in transitions per ns, the Liberty's time
# unit, and its -activity with -clock misreads a generated clock, so every
# figure below is a density. Six of them are read back before the report.
set strobe_hz 1.25e6

proc per_ns {hertz} {
    return [expr {$hertz * 1e-9}]
}

proc state_clock_pins {root} {
    set pins     [list $root]
    set frontier [list $root]
    while {[llength $frontier] > 0} {
        set next {}
        foreach driver $frontier {
            foreach load [get_pins -of_objects [get_nets -of_objects $driver] -filter "direction==input"] {
                lappend pins $load
                set cell [get_cells -of_objects $load]
                if {[get_property [get_lib_cells -of_objects $cell] is_buffer]} {
                    set output [get_pins -of_objects $cell -filter "direction==output"]
                    lappend pins $output
                    lappend next $output
                }
            }
        }
        set frontier $next
    }
    return $pins
}

proc register_outputs {pattern} {
    set cells [get_cells -quiet $pattern]
    if {[llength $cells] == 0} {
        fail "no register matches $pattern"
    }
    return [get_pins -of_objects $cells -filter "direction==output"]
}

proc check_density {pin hertz} {
    set density [lindex [get_property $pin activity] 0]
    if {abs($density - $hertz) > 1e-3 * $hertz + 1e-9} {
        fail "[get_full_name $pin] reads $density transitions/s against $hertz"
    }
}

# Steady state at the default debounce depth of two strobes, as in the overhead
# bench: the back-off has reached 1024 strobes and every probe is reverted, so a
# probe cycle lasts 16 + 6 + 1024 strobes (837 us).
set probe_cycle_s [expr {1046.0 / $strobe_hz}]

proc per_probe {count} {
    return [expr {$count / $::probe_cycle_s}]
}

# The power report charges the gated registers at their own rate only when
# their clock pins carry it. OpenSTA evaluates an ICG's function there instead,
# so each gated tree gets its rate from here. The state clock ticks once a
# strobe. The step clock runs for a probe's split (five edges), settle and
# window (22 ticks), join (five edges) and the tick that ends the back-off.
# The reset stages' clock stops once the chain has filled.
set gated_clock  [state_clock_pins [get_pins clock_gate.icg/GCLK]]
set gated_hertz  [expr {2.0 * $strobe_hz}]
set_power_activity -pins $gated_clock -density [per_ns $gated_hertz] -duty 0.5

set step_clock   [state_clock_pins [get_pins step_gate.icg/GCLK]]
set step_hertz   [per_probe [expr {2.0 * 33}]]
set_power_activity -pins $step_clock -density [per_ns $step_hertz] -duty 0.5

set reset_clock  [state_clock_pins [get_pins reset_gate.icg/GCLK]]
set_power_activity -pins $reset_clock -density 0 -duty 0.0

# Power good's registers take a tick only when pg_raw has changed or its run is
# still counting up, at most 16 ticks for each of the two changes a probe cycle.
# The counter's high bits take one tick in 32 while it counts down, and four
# loads a probe cycle.
set pg_clock     [state_clock_pins [get_pins pg_gate.icg/GCLK]]
set pg_hertz     [per_probe [expr {2.0 * 2 * 16}]]
set_power_activity -pins $pg_clock -density [per_ns $pg_hertz] -duty 0.5

set count_clock  [state_clock_pins [get_pins count_gate.icg/GCLK]]
set count_clock_hertz [per_probe [expr {2.0 * (1046 / 32 + 4)}]]
set_power_activity -pins $count_clock -density [per_ns $count_clock_hertz] -duty 0.5

# Above 1.5 V pg_raw holds high, and up_raw rises and falls at most once a
# probe. Two changes a probe cycle bound both. The static pins do not move.
set comparator_hertz [per_probe 2]
set_power_activity -input_ports [get_ports {pg_raw up_raw}] -density [per_ns $comparator_hertz] -duty 0.5
set_power_activity -input_ports [get_ports {rst_n force_en force_cfg[*] dbn[*]}] -density 0 -duty 0.5

# Every other state register changes a few times a probe. The busiest,
# step_count[0], makes ten changes in a reverted probe (two sequences of five
# edges).
set state_hertz [per_probe 10]
set_power_activity -pins [get_pins -of_objects [all_registers -cells] -filter "direction==output"] \
    -density [per_ns $state_hertz] -duty 0.5

# The divider's bits toggle at 10, 5 and 2.5 MHz.
foreach bit {0 1 2} {
    set phase_hertz($bit) [expr {1e7 / (1 << $bit)}]
    set_power_activity -pins [register_outputs "phase\[$bit\]*"] -density [per_ns $phase_hertz($bit)] -duty 0.5
}

# The reset stages are static once rst_n is released.
foreach pattern {reset_sync* reset_delay* reset_n*} {
    set_power_activity -pins [register_outputs $pattern] -density 0 -duty 1.0
}

# A run length restarts at each comparator change and counts up to 15, so
# sixteen changes of each bit a probe cycle bound it. The counter's bit k
# toggles every 2^k strobes while it counts down.
foreach pattern {pg_run* up_run*} {
    set_power_activity -pins [register_outputs $pattern] -density [per_ns [per_probe 16]] -duty 0.5
}
for {set bit 0} {$bit < 11} {incr bit} {
    set count_hertz($bit) [expr {$strobe_hz / (1 << $bit)}]
    set_power_activity -pins [register_outputs "count\[$bit\]*"] -density [per_ns $count_hertz($bit)] -duty 0.5
}

# ---- read back -----------------------------------------------------------------

check_density [lindex $gated_clock end] $gated_hertz
check_density [lindex $step_clock end] $step_hertz
check_density [get_ports pg_raw] $comparator_hertz
check_density [register_outputs {phase[0]*}] $phase_hertz(0)
check_density [register_outputs {count[3]*}] $count_hertz(3)
check_density [register_outputs {state[0]*}] $state_hertz

# ---- reports -------------------------------------------------------------------

set report $::env(JAB_REPORT)
report_power -digits 4 > $report
report_power -instances [get_cells *] -digits 9 > $::env(JAB_CELLS)

# ---- cell counts ---------------------------------------------------------------

# Fill cells are left out, and the area is that of the placed masters.
set block  [ord::get_db_block]
set micron [$block getDbUnitsPerMicron]
set cells  0
set area   0.0
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if {[$master getType] eq "CORE_SPACER"} {
        continue
    }
    incr cells
    set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $micron / $micron}]
}
set clock_buffers [llength [get_cells -quiet clkbuf_*]]

set counts [open $::env(JAB_COUNTS) w]
puts $counts "cells = $cells"
puts $counts "registers = [llength [all_registers -cells]]"
puts $counts "clock_buffers = $clock_buffers"
puts $counts "cell_area_um2 = [format %.1f $area]"
close $counts
