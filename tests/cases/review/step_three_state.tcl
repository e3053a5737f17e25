# Time step probe of the three-state decks: hd einvp_1 disable fall (A low) at slews 0.3865 to
# 0.6641 ns and loads 0.5 to 0.887 fF, and enable rise (A low) at 1.291 to 1.5 ns and 35.15 and
# 71.4 fF, each simulated with the step bound lifted (1 ns), at 5 ps and at 1 ps. Prints one
# line a point with the three delays in ns. Run from the repository root:
#     tclsh tests/cases/review/step_three_state.tcl
set root [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]]
lappend auto_path [file join $root src]
package require mazarc

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] mazarc-step-[pid]]
set corner tt_025C_1v80
set view [mazarc::flow::cell_view hd einvp_1 [file join $scratch build]]
set benches [mazarc::tristate::view_benches hd $corner $view]
set points {}
foreach slew {0.3865 0.479 0.5716 0.6641} {
    foreach load {0.0005 0.000629 0.000758 0.000887} {
        lappend points [list 2 $slew $load]
    }
}
lappend points {0 1.291 0.0714} {0 1.5 0.0714} {0 1.395 0.0714} {0 1.395 0.03515}

set found {}
foreach bound {1.0 0.005 0.001} {
    set mazarc::tristate::max_step $bound
    lappend found [mazarc::tristate::simulate_cells [dict create cell [dict create benches $benches points $points]] \
        -workers 4 -root [file join $scratch runs]]
}
puts "| state | slew (ns) | load (pF) | no bound (ns) | 5 ps (ns) | 1 ps (ns) |"
puts "|---|---|---|---|---|---|"
foreach point $points free [dict get [lindex $found 0] cell] five [dict get [lindex $found 1] cell] one [dict get [lindex $found 2] cell] {
    lassign $point index slew load
    set bench [lindex $benches $index]
    set key cell_[dict get $bench output_edge]
    puts [format "| %s | %s | %s | %.4f | %.4f | %.4f |" [mazarc::tristate::bench_name $bench] $slew $load \
        [dict get $free $key] [dict get $five $key] [dict get $one $key]]
}
file delete -force $scratch
