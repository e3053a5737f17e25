source [file join [file dirname [info script]] common.tcl]

set scratch [file join /tmp mazarc-grid-review-[pid]]
file delete -force $scratch
file mkdir $scratch

# one cell of 0.1 to 0.3 ns by 0.01 to 0.03 pF, its centre at 0.2 ns and 0.02 pF
set slews {0.1 0.3}
set loads {0.01 0.03}
set centre [mazarc::timing::point_key 0.2 0.02]

proc unit {slew load} {
    list [expr {($slew - 0.1) / 0.2}] [expr {($load - 0.01) / 0.02}]
}

# one state's entries at every grid point, edge midpoint and centre, from SURFACE given slew and
# load; the other quantities are flat
proc cell_points {surface {key rise_transition}} {
    set points {}
    foreach slew {0.1 0.2 0.3} {
        foreach load {0.01 0.02 0.03} {
            set entry [dict create cell_rise 1.0 rise_transition 1.0 cell_fall 1.0 fall_transition 1.0]
            dict set entry $key [apply $surface $slew $load]
            dict set points [mazarc::timing::point_key $slew $load] $entry
        }
    }
    return $points
}

# one round of the rule on one state, which simulates every edge midpoint and every centre
proc one_round {points} {
    lrange [mazarc::timing::judge $points $::slews $::loads] 0 1
}

# a centre miss that the edges do not show

# rise_transition of 1 ns plus A max(u, v) in the cell's own coordinates: a crease along the
# diagonal, as where the output stops following a slow input. Every edge is linear, so every edge
# midpoint is exact, and the centre lies A/4 below bilinear interpolation.
proc crease {share} {
    set depth [expr {4.0 * $share * 0.025 / (1.0 - 2.0 * $share * 0.025)}]
    list {slew load} "expr {1.0 + $depth * max(\[lindex \[unit \$slew \$load\] 0\], \[lindex \[unit \$slew \$load\] 1\])}"
}

test grid_review-crease-1 {a crease along the diagonal, missing by 1.05 of the bound at the centre, splits both axes} -body {
    one_round [cell_points [crease 1.05]]
} -result {0 0}

test grid_review-crease-2 {the same crease at 0.95 of the bound splits nothing} -body {
    one_round [cell_points [crease 0.95]]
} -result {{} {}}

test grid_review-crease-3 {a crease of 25% between the corners is split, not left for interpolation} -body {
    # rise_transition max(0.5 slew, 5 load) ns: the output follows the input above the diagonal
    set surface {{slew load} {expr {max(0.5 * $slew, 5.0 * $load)}}}
    set points [cell_points $surface]
    set rows [lmap slew $slews {lmap load $loads {dict get $points [mazarc::timing::point_key $slew $load] rise_transition}}]
    set table [mazarc::timing::lookup $slews $loads $rows 0.16 0.016]
    set true [apply $surface 0.16 0.016]
    puts [format "crease: one cell reads %.4f ns against %.4f ns at 0.16 ns and 0.016 pF" $table $true]
    one_round $points
} -result {0 0}

# rise_transition of 1 ns plus a bump A 16 u(1-u) v(1-v) inside the cell, which every corner and
# every edge midpoint reads as zero
proc bump {share} {
    set height [expr {$share * 0.025 / (1.0 - $share * 0.025)}]
    list {slew load} "lassign \[unit \$slew \$load\] u v; expr {1.0 + $height * 16.0 * \$u * (1 - \$u) * \$v * (1 - \$v)}"
}

test grid_review-bump-1 {a bump inside the cell in both axes, missing by 1.05 of the bound at the centre, splits both axes} -body {
    one_round [cell_points [bump 1.05]]
} -result {0 0}

# two states whose cell_rise are planes that cross on the diagonal: the slowest table has a crease
# that no edge shows, and its centre misses by 0.05 ns on 1.1 ns
proc crossing_states {} {
    set first {}
    set second {}
    foreach slew {0.1 0.2 0.3} {
        foreach load {0.01 0.02 0.03} {
            lassign [unit $slew $load] u v
            set key [mazarc::timing::point_key $slew $load]
            dict set first $key [dict create cell_rise [expr {1.0 + 0.2 * $u}] rise_transition 0.1 cell_fall 1.0 fall_transition 0.1]
            dict set second $key [dict create cell_rise [expr {1.0 + 0.2 * $v}] rise_transition 0.1 cell_fall 0.9 fall_transition 0.1]
        }
    }
    list $first $second
}

test grid_review-crossing-1 {the slowest of two crossing states splits both axes at the centre, in both orders} -body {
    lassign [crossing_states] first second
    lmap order [list [list $first $second] [list $second $first]] {
        set grid [dict create states {0 1} whens {A B} points [dict create 0 [lindex $order 0] 1 [lindex $order 1]]]
        lassign [mazarc::timing::arc_points $grid] points names
        lrange [mazarc::timing::judge $points $slews $loads $names] 0 1
    }
} -result {{0 0} {0 0}}

test grid_review-crossing-2 {on a three-state grid the slowest rising state of two crossing ones splits both axes, in both orders} -body {
    lassign [crossing_states] first second
    set falling [dict map {key entry} $first {dict create cell_fall 0.5 fall_transition 0.1}]
    set rising [lmap state [list $first $second] {dict map {key entry} $state {dict remove $entry cell_fall fall_transition}}]
    set benches [list [dict create output_edge rise] [dict create output_edge rise] [dict create output_edge fall]]
    lmap order {{0 1} {1 0}} {
        set grid [dict create states {0 1 2} slews $slews loads $loads done 0 capped 0 worst 0.0 where {} rounds 0 \
            points [dict create 0 [lindex $rising [lindex $order 0]] 1 [lindex $rising [lindex $order 1]] 2 $falling]]
        set grid [mazarc::tristate::judge_grid $benches $grid]
        list [dict get $grid slews] [dict get $grid loads]
    }
} -result {{{0.1 0.2 0.3} {0.01 0.02 0.03}} {{0.1 0.2 0.3} {0.01 0.02 0.03}}}

# a garbled or missing input

test grid_review-garbled-1 {an edge midpoint that is not a number is an error} -body {
    set points [cell_points [crease 0.5]]
    dict set points [mazarc::timing::point_key 0.2 0.01] rise_transition 1.0x
    one_round $points
} -returnCodes error -match glob -result {*non-numeric*}

test grid_review-garbled-2 {a state without its centre is an error} -body {
    one_round [dict remove [cell_points [crease 0.5]] $centre]
} -returnCodes error -result {no simulated cell_rise at slew 0.2 ns, load 0.02 pF}

# the cut model library

# the inv_8 delay deck of kit-models-2 at ss and ff, on the kit's combined library and the cut one
test grid_review-models-1 {a delay deck at ss and at ff gives the same measures on both libraries, by a second simulation} -body {
    set view [mazarc::flow::cell_view hd inv_8 [file join $scratch build]]
    set arc [lindex [dict get $view arcs] 0]
    set same {}
    foreach corner {ss_n40C_1v44 ff_100C_1v95} {
        set bench [dict merge [mazarc::timing::arc_bench hd $corner [dict get $view graph] [dict get $view netlist] \
            $arc [lindex [dict get $arc states] 0]] {drive {0.02 4.0}}]
        set cut [mazarc::timing::delay_deck $bench {{0.05 0.01 ""} {0.5 0.1 ""}}]
        set whole [string map [list [mazarc::kit::model_file] [mazarc::kit::combined_file]] $cut]
        set measures {}
        foreach {name text} [list cut $cut whole $whole] {
            set folder [file join $scratch $corner $name]
            file mkdir $folder
            set channel [open [file join $folder deck.sp] w]
            puts -nonewline $channel $text
            close $channel
            exec env -C $folder OMP_NUM_THREADS=1 ngspice -b deck.sp </dev/null >& [file join $folder ngspice.log]
            lappend measures [mazarc::run::parse_measure [file join $folder measure.txt] 2]
        }
        puts "inv_8 at $corner, 0.05 ns and 10 fF, cut library: [lindex $measures 0 0]"
        puts "the same on the kit's combined library: [lindex $measures 1 0]"
        lappend same [string match *combined/sky130.lib.spice* $whole] [expr {[lindex $measures 0] eq [lindex $measures 1]}]
    }
    set same
} -result {1 1 1 1}

# a second kit: the combined library linked from this machine's kit, with one comment added to
# the nfet_01v8 subcircuit
proc second_kit {folder} {
    set kit [file join [mazarc::kit::pdk_root] sky130A]
    set combined [file join $folder sky130A libs.tech combined]
    file mkdir [file join $combined continuous]
    file link -symbolic [file join $folder sky130A libs.ref] [file join $kit libs.ref]
    foreach path [glob -directory [file join $kit libs.tech combined] *] {
        if {[file tail $path] ne "continuous"} {
            file link -symbolic [file join $combined [file tail $path]] $path
        }
    }
    foreach path [glob -directory [file join $kit libs.tech combined continuous] *] {
        if {[file tail $path] ne "models_fet.spice"} {
            file link -symbolic [file join $combined continuous [file tail $path]] $path
        }
    }
    set text [mazarc::kit::read_text [file join $kit libs.tech combined continuous models_fet.spice]]
    set text [string map [list "\n.subckt  sky130_fd_pr__nfet_01v8  d g s b  mult=1\n" \
        "\n.subckt  sky130_fd_pr__nfet_01v8  d g s b  mult=1\n* second kit\n"] $text]
    set channel [open [file join $combined continuous models_fet.spice] w]
    puts -nonewline $channel $text
    close $channel
}

test grid_review-models-2 {after a process on a second kit writes the cut library, a process on the first keys a deck as a new process does} -setup {
    set saved_root $mazarc::kit::root
    set saved_libraries $mazarc::kit::model_libraries
    set mazarc::kit::root [file join $scratch project]
    set mazarc::kit::model_libraries {}
    second_kit [file join $scratch kit]
} -body {
    set library [mazarc::kit::model_file]
    set deck "* probe\n.lib $library tt\n.end\n"
    set before [mazarc::deck::key $deck]
    set prelude [list [list lappend auto_path [file join $::root src]] {package require mazarc} \
        [list set mazarc::kit::root [file join $scratch project]]]
    exec env PDK_ROOT=[file join $scratch kit] [info nameofexecutable] << [join [concat $prelude {mazarc::kit::model_file}] \n]
    set after [mazarc::deck::key $deck]
    set fresh [exec [info nameofexecutable] << [join [concat $prelude [list "puts \[mazarc::deck::key [list $deck]\]"]] \n]]
    puts "deck key before the second kit [string range $before 0 11], after [string range $after 0 11], in a new process [string range $fresh 0 11]"
    expr {$after eq $fresh}
} -cleanup {
    set mazarc::kit::root $saved_root
    set mazarc::kit::model_libraries $saved_libraries
    mazarc::deck::forget
} -result 1

file delete -force $scratch
cleanupTests
