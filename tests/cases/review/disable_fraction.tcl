# Fraction, step and held-level probe of the turn-off deck: einvp_1 disable delays of both states
# in both libraries at slews 0.01, 0.2823 and 1.5 ns with the current's end fraction at 0.05, 0.1
# and 0.2, at 0.1 with a 1 ps step bound, and at 0.1 with the output held 10% of vdd from its
# driven rail instead of at 50%. Prints one line a state and slew with the delays in ps. Run from
# the repository root:
#     tclsh tests/cases/review/disable_fraction.tcl
set root [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]]
lappend auto_path [file join $root src]
package require mazarc

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] mazarc-fraction-[pid]]
set corner tt_025C_1v80
proc run {benches points scratch} {
    dict get [mazarc::tristate::simulate_cells [dict create cell [dict create benches $benches points $points method hold]] \
        -workers 4 -root [file join $scratch runs]] cell
}

set rows {}
foreach lib {hd hdll} {
    set view [mazarc::flow::cell_view $lib einvp_1 [file join $scratch build]]
    set benches [mazarc::tristate::view_benches $lib $corner $view]
    set points {}
    foreach index {3 2} {
        foreach slew {0.01 0.2823 1.5} {
            lappend points [list $index $slew 0]
        }
    }
    set found {}
    foreach fraction {0.05 0.1 0.2} {
        set mazarc::tristate::disable_fraction $fraction
        lappend found [run $benches $points $scratch]
    }
    set mazarc::tristate::disable_fraction 0.1
    set mazarc::tristate::max_step 0.001
    lappend found [run $benches $points $scratch]
    set mazarc::tristate::max_step 0.005

    # thresholds of 10% and 90% hold a low output at 0.18 V and a high one at 1.62 V
    set saved $mazarc::tristate::headers
    dict set mazarc::tristate::headers $corner output_threshold_pct_rise 10
    dict set mazarc::tristate::headers $corner output_threshold_pct_fall 90
    lappend found [run $benches $points $scratch]
    set mazarc::tristate::headers $saved
    foreach point $points low [lindex $found 0] middle [lindex $found 1] high [lindex $found 2] fine [lindex $found 3] \
            near [lindex $found 4] {
        lassign $point index slew
        set bench [lindex $benches $index]
        set key cell_[dict get $bench output_edge]
        lappend rows [format "| %s | %s | %s | %s | %.1f | %.1f | %.1f | %.1f | %.1f |" $lib [dict get $bench when] $key $slew \
            [expr {[dict get $low $key] * 1000}] [expr {[dict get $middle $key] * 1000}] \
            [expr {[dict get $high $key] * 1000}] [expr {[dict get $fine $key] * 1000}] [expr {[dict get $near $key] * 1000}]]
    }
}

puts "| library | state | edge | slew (ns) | 5% (ps) | 10% (ps) | 20% (ps) | 10%, 1 ps step (ps) | 10%, held 10% of vdd from the rail (ps) |"
puts "|---|---|---|---|---|---|---|---|---|"
puts [join $rows \n]
file delete -force $scratch
