namespace eval ::mazarc::check_offgrid {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable pending [file join $root signoff pending]
    variable bound_pct 5.0
    variable bound_ns 0.002
    variable quantities {cell_rise rise_transition cell_fall fall_transition}
    variable timing_types {combinational three_state_enable three_state_disable}
    variable inside {0.2 0.8}
    variable middle {0.45 0.55}
}

proc ::mazarc::check_offgrid::numbers {text context} {
    set values {}
    foreach word [split $text ,] {
        set word [string trim $word]
        if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $word] || abs(double($word)) > 1e300} {
            error "$context: '$word' is not a number"
        }
        lappend values [expr {double($word)}]
    }
    return $values
}

# numbers of one attribute; the file line is counted only for the error, because counting is slow
proc ::mazarc::check_offgrid::attribute_numbers {child key context path args} {
    if {[llength $args]} {
        set text [lindex $args 0]
    } else {
        set text [join [::mazarc::liberty::attribute $child $key] ,]
    }
    if {[catch {numbers $text $context} values]} {
        if {$path ne ""} {
            error "$path:[::mazarc::liberty::attribute_line $path $child $key]: $values"
        }
        error $values
    }
    return $values
}

# one NLDM table of a timing group as index_1, index_2 and rows
proc ::mazarc::check_offgrid::table {group kind context {path ""}} {
    set found [::mazarc::liberty::children $group $kind]
    if {[llength $found] != 1} {
        error "$context: [llength $found] $kind tables, expected one"
    }
    set child [lindex $found 0]
    set index_1 [attribute_numbers $child index_1 "$context $kind index_1" $path]
    set index_2 [attribute_numbers $child index_2 "$context $kind index_2" $path]
    set rows [lmap row [::mazarc::liberty::attribute $child values] {
        attribute_numbers $child values "$context $kind values" $path $row
    }]
    if {[llength $rows] != [llength $index_1]} {
        error "$context: $kind has [llength $rows] rows for [llength $index_1] slews"
    }
    foreach row $rows {
        if {[llength $row] != [llength $index_2]} {
            error "$context: $kind has a row of [llength $row] values for [llength $index_2] loads"
        }
    }
    dict create index_1 $index_1 index_2 $index_2 rows $rows
}

# a table over the slew alone as index_1 and values
proc ::mazarc::check_offgrid::slew_table {group kind context {path ""}} {
    set found [::mazarc::liberty::children $group $kind]
    if {[llength $found] != 1} {
        error "$context: [llength $found] $kind tables, expected one"
    }
    set child [lindex $found 0]
    if {![catch {::mazarc::liberty::attribute $child index_2}]} {
        error "$context: $kind has an index_2, where a disable delay is written over the slew alone"
    }
    set index_1 [attribute_numbers $child index_1 "$context $kind index_1" $path]
    set values [attribute_numbers $child values "$context $kind values" $path]
    if {[llength $values] != [llength $index_1]} {
        error "$context: $kind has [llength $values] values for [llength $index_1] slews"
    }
    dict create index_1 $index_1 values $values
}

# the one value of a scalar table
proc ::mazarc::check_offgrid::scalar {group kind context {path ""}} {
    set found [::mazarc::liberty::children $group $kind]
    if {[llength $found] != 1} {
        error "$context: [llength $found] $kind tables, expected one"
    }
    set child [lindex $found 0]
    if {[dict get $child name] ne "scalar"} {
        error "$context: $kind uses the template [dict get $child name], expected scalar"
    }
    set values [attribute_numbers $child values "$context $kind values" $path]
    if {[llength $values] != 1} {
        error "$context: scalar $kind has [llength $values] values"
    }
    lindex $values 0
}

# linear fraction of a value inside its interval of the axis
proc ::mazarc::check_offgrid::fraction {axis value} {
    set index [::mazarc::timing::interval $axis $value]
    set low [lindex $axis $index]
    set high [lindex $axis [expr {$index + 1}]]
    expr {($value - $low) / double($high - $low)}
}

# a point in the interval at SHARE of the axis' intervals, at FRACTION of that interval
proc ::mazarc::check_offgrid::place {axis share fraction} {
    set intervals [expr {[llength $axis] - 1}]
    if {$intervals < 1} {
        error "an axis needs two points, got [llength $axis]"
    }
    if {!($share >= 0.0 && $share <= 1.0)} {
        error "share $share lies outside 0 to 1"
    }
    set index [expr {min(int($share * $intervals), $intervals - 1)}]
    set low [lindex $axis $index]
    set high [lindex $axis [expr {$index + 1}]]
    return [::mazarc::timing::significant [expr {$low + $fraction * ($high - $low)}] 5]
}

# refuses a point too close to an index value or to the midpoint that the fit simulated
proc ::mazarc::check_offgrid::check_place {context name axis value} {
    variable inside
    variable middle
    set where [fraction $axis $value]
    set interval [::mazarc::timing::interval $axis $value]
    set span "the interval [lindex $axis $interval] to [lindex $axis [expr {$interval + 1}]]"
    lassign $inside low high
    if {$where < $low || $where > $high} {
        error "$context: $name lies at [format %.3g $where] of $span, outside $low to $high"
    }
    lassign $middle low high
    if {$where > $low && $where < $high} {
        error "$context: $name lies at [format %.3g $where] of $span, inside $low to $high around the simulated midpoint"
    }
}

# the fixed positions, plus one point at 0.3 of the last interval of both axes
proc ::mazarc::check_offgrid::points {index_1 index_2 positions} {
    set points {}
    foreach position $positions {
        lassign $position slew load
        if {[llength $position] != 2 || [llength $slew] != 2 || [llength $load] != 2} {
            error "position \"$position\" must hold a share and a fraction for the slew and for the load"
        }
        lappend points [list [place $index_1 {*}$slew] [place $index_2 {*}$load]]
    }
    lappend points [list [place $index_1 1.0 0.3] [place $index_2 1.0 0.3]]
    foreach point $points {
        lassign $point slew load
        set name "point slew $slew ns, load $load pF"
        check_place $name slew $index_1 $slew
        check_place $name load $index_2 $load
    }
    return $points
}

# the fixed positions' slews, plus one at 0.3 of the last interval, each with the load 0 unused
proc ::mazarc::check_offgrid::slew_points {index_1 positions} {
    set points {}
    foreach position $positions {
        lassign $position slew
        if {[llength $position] != 2 || [llength $slew] != 2} {
            error "position \"$position\" must hold a share and a fraction for the slew and for the load"
        }
        lappend points [list [place $index_1 {*}$slew] 0]
    }
    lappend points [list [place $index_1 1.0 0.3] 0]
    foreach point $points {
        check_place "point slew [lindex $point 0] ns" slew $index_1 [lindex $point 0]
    }
    return $points
}

proc ::mazarc::check_offgrid::judge {predicted measured} {
    variable bound_pct
    variable bound_ns
    set error [expr {$predicted - $measured}]
    set bound [expr {max($bound_pct / 100.0 * abs($measured), $bound_ns)}]
    dict create predicted $predicted measured $measured error $error bound $bound \
        excess [expr {abs($error) / $bound}] pass [expr {abs($error) <= $bound}]
}

proc ::mazarc::check_offgrid::worst {results} {
    if {![llength $results]} {
        error "no results to judge"
    }
    set chosen [lindex $results 0]
    foreach result [lrange $results 1 end] {
        if {[dict get $result excess] > [dict get $chosen excess]} {
            set chosen $result
        }
    }
    return $chosen
}

# reference of a group at one point from its allowed states' results: each output edge takes the
# delay of the slowest state and that state's transition, as the default group is written
proc ::mazarc::check_offgrid::slowest {state_results} {
    variable quantities
    if {![dict size $state_results]} {
        error "no allowed state to compare"
    }
    dict for {state result} $state_results {
        foreach quantity $quantities {
            if {![dict exists $result $quantity] || ![string is double -strict [dict get $result $quantity]]} {
                error "state $state has no $quantity"
            }
        }
    }
    ::mazarc::timing::slowest_entry [dict values $state_results]
}

# reference of a three-state group at one point from each state's output edge and result, where an
# edge takes the delay and transition of the slowest state that gives it, as the tables were built
proc ::mazarc::check_offgrid::three_state_reference {state_results} {
    if {![dict size $state_results]} {
        error "no allowed state to compare"
    }
    dict for {state entry} $state_results {
        set edge [dict get $entry edge]
        foreach quantity [list cell_$edge ${edge}_transition] {
            if {![dict exists $entry result $quantity] || ![string is double -strict [dict get $entry result $quantity]]} {
                error "state $state has no $quantity"
            }
        }
    }

    set reference {}
    foreach edge {rise fall} {
        set slowest ""
        dict for {state entry} $state_results {
            if {[dict get $entry edge] ne $edge} {
                continue
            }
            set result [dict get $entry result]
            if {$slowest eq "" || [dict get $result cell_$edge] > [dict get $slowest cell_$edge]} {
                set slowest $result
            }
        }
        if {$slowest eq ""} {
            error "no allowed state has a $edge output edge"
        }
        dict set reference cell_$edge [dict get $slowest cell_$edge]
        dict set reference ${edge}_transition [dict get $slowest ${edge}_transition]
    }
    return $reference
}

proc ::mazarc::check_offgrid::positions {} {
    variable root
    return [source [file join $root tests cases offgrid_points.tcl]]
}

proc ::mazarc::check_offgrid::arc_name {arc} {
    return "[dict get $arc related_pin] to [dict get $arc pin] ([dict get $arc timing_type])"
}

# timing groups of the written Liberty, each with the arc states its when allows
proc ::mazarc::check_offgrid::groups {liberty view {path ""} {left {}}} {
    variable timing_types
    set context "[dict get $view name] in the written Liberty"
    set cell [lindex [::mazarc::liberty::children $liberty cell [dict get $view name]] 0]
    if {$cell eq ""} {
        error "$context: cell missing"
    }
    foreach arc [dict get $view arcs] {
        if {[dict get $arc timing_type] ni $timing_types} {
            error "$context: derived arc [arc_name $arc] has a timing type that the unseen-point check cannot judge"
        }
    }
    set found {}
    set covered {}
    foreach pin [::mazarc::liberty::children $cell pin] {
        foreach group [::mazarc::liberty::children $pin timing] {
            set related [::mazarc::liberty::attribute $group related_pin]
            set type [::mazarc::liberty::attribute $group timing_type]
            set when ""
            if {![catch {::mazarc::liberty::attribute $group when} text]} {
                set when $text
            }
            set arc {}
            foreach candidate [dict get $view arcs] {
                if {[dict get $candidate related_pin] eq $related && [dict get $candidate pin] eq [dict get $pin name]
                        && [dict get $candidate timing_type] eq $type} {
                    set arc $candidate
                }
            }
            if {$arc eq ""} {
                error "$context: no derived arc $related to [dict get $pin name] ($type)"
            }
            lappend covered [arc_name $arc]
            set states [lmap state [dict get $arc states] {
                if {$when ne "" && [dict get $state when] ne $when} continue
                set state
            }]
            if {![llength $states]} {
                error "$context: when \"$when\" of $related to [dict get $pin name] matches no sensitising state"
            }
            set where "$context $related to [dict get $pin name] when \"$when\""
            set tables {}
            if {$type eq "three_state_disable"} {
                foreach kind {cell_rise cell_fall} {
                    dict set tables $kind [slew_table $group $kind $where $path]
                }
                foreach kind {rise_transition fall_transition} {
                    dict set tables $kind [scalar $group $kind $where $path]
                    if {[dict get $tables $kind] != 0} {
                        error "$where: $kind is [dict get $tables $kind], where a released output's slew is left to the next driver as 0"
                    }
                }
                if {[dict get $tables cell_fall index_1] ne [dict get $tables cell_rise index_1]} {
                    error "$where: index_1 of cell_fall differs from that of cell_rise"
                }
                lappend found [dict create arc $arc states $states when $when tables $tables]
                continue
            }
            foreach kind {cell_rise rise_transition cell_fall fall_transition} {
                dict set tables $kind [table $group $kind $where $path]
            }

            # the points are placed on the cell_rise grid, so every other table must share it
            foreach kind {rise_transition cell_fall fall_transition} {
                foreach axis {index_1 index_2} {
                    if {[dict get $tables $kind $axis] ne [dict get $tables cell_rise $axis]} {
                        error "$where: $axis of $kind differs from that of cell_rise"
                    }
                }
            }
            lappend found [dict create arc $arc states $states when $when tables $tables]
        }
    }

    foreach arc [dict get $view arcs] {
        set named [lmap out $left {
            if {[dict get $out related_pin] ne [dict get $arc related_pin] || [dict get $out pin] ne [dict get $arc pin]
                || [dict get $out timing_type] ne [dict get $arc timing_type]} continue
            set out
        }]
        if {[llength $named] && [arc_name $arc] in $covered} {
            error "$context: derived arc [arc_name $arc] is left out by the pending list and still has a timing group"
        }
        if {![llength $named] && [arc_name $arc] ni $covered} {
            error "$context: derived arc [arc_name $arc] has no timing group"
        }
    }
    return $found
}

proc ::mazarc::check_offgrid::lookup {tables kind slew load} {
    set table [dict get $tables $kind]
    if {![dict exists $table index_2]} {
        return [::mazarc::timing::lookup_slew [dict get $table index_1] [dict get $table values] $slew]
    }
    ::mazarc::timing::lookup [dict get $table index_1] [dict get $table index_2] [dict get $table rows] $slew $load
}

# the quantities judged on a group: a disable group's transitions are scalar 0 and stand for no slew
proc ::mazarc::check_offgrid::judged {group} {
    variable quantities
    if {[dict get $group arc timing_type] eq "three_state_disable"} {
        return {cell_rise cell_fall}
    }
    return $quantities
}

# one deck per timing group holding every state's points, as {state slew load}, and for a
# combinational state a transition guess of each edge from the tables
proc ::mazarc::check_offgrid::group_deck {lib corner view group number points} {
    set arc [dict get $group arc]
    set type [dict get $arc timing_type]
    set tables [dict get $group tables]
    set name "$lib/[dict get $view name]/[dict get $arc related_pin]-[dict get $arc pin]/$type/offgrid.$number"
    set benches {}
    set deck_points {}
    foreach state [dict get $group states] position [lsearch -all [dict get $group states] *] {
        set bench_args [list $lib $corner [dict get $view graph] [dict get $view netlist] $arc $state]
        foreach point $points {
            lassign $point slew load
            if {$type eq "combinational"} {
                lappend deck_points [list $position $slew $load [list \
                    [expr {max([lookup $tables rise_transition $slew $load], 0.005)}] \
                    [expr {max([lookup $tables fall_transition $slew $load], 0.005)}]]]
            } else {
                lappend deck_points [list $position $slew $load]
            }
        }
        if {$type eq "combinational"} {
            lappend benches [::mazarc::timing::arc_bench {*}$bench_args]
        } else {
            lappend benches [::mazarc::tristate::bench {*}$bench_args]
        }
    }

    if {$type eq "combinational"} {
        set text [::mazarc::timing::cell_deck $benches $deck_points]
    } else {
        set text [::mazarc::tristate::method_deck [::mazarc::tristate::method_of $type] $benches $deck_points]
    }
    dict create name $name text $text benches $benches deck_points $deck_points
}

# reference of a group at point INDEX from the deck's results, which hold the points state by state
proc ::mazarc::check_offgrid::reference {group benches results points index} {
    lassign [lindex $points $index] slew load
    set state_results {}
    try {
        foreach bench $benches position [lsearch -all $benches *] {
            set measured [lindex $results [expr {$position * [llength $points] + $index}]]
            if {[dict get $group arc timing_type] eq "combinational"} {
                dict set state_results [::mazarc::timing::bench_name $bench] [::mazarc::timing::point_result $bench $measured]
            } else {
                set method [::mazarc::tristate::method_of [dict get $group arc timing_type]]
                dict set state_results [::mazarc::tristate::bench_name $bench] [dict create edge [dict get $bench output_edge] \
                    result [::mazarc::tristate::method_result $method $bench $measured]]
            }
        }
        if {[dict get $group arc timing_type] eq "combinational"} {
            return [slowest $state_results]
        }
        return [three_state_reference $state_results]
    } on error message {
        error "point slew $slew ns, load $load pF: $message"
    }
}

proc ::mazarc::check_offgrid::run {chosen corner build generator args} {
    variable quantities
    variable inside
    variable middle
    variable pending
    set jobs {}
    set plan {}
    set left [::mazarc::flow::left_out $pending]
    set left_lines {}
    dict for {lib cells} $chosen {
        set path [file join $build liberty mazarc_${lib}__$corner.lib]
        if {![file exists $path]} {
            error "$path: missing, run the characterisation first"
        }
        set liberty [::mazarc::liberty::parse [::mazarc::liberty::read_file $path] $path]
        foreach cell $cells {
            set view [::mazarc::flow::cell_view $lib $cell $build]
            set out {}
            if {[dict exists $left "$lib $cell"]} {
                set out [dict get $left "$lib $cell"]
                foreach arc $out {
                    lappend left_lines "- $lib $cell [dict get $arc related_pin] to [dict get $arc pin] ([dict get $arc timing_type])"
                }
            }
            set found [groups $liberty $view $path $out]
            foreach group $found number [lsearch -all $found *] {
                set cell_rise [dict get $group tables cell_rise]
                if {[dict exists $cell_rise index_2]} {
                    set points [points [dict get $cell_rise index_1] [dict get $cell_rise index_2] [positions]]
                } else {
                    set points [slew_points [dict get $cell_rise index_1] [positions]]
                }
                set deck [group_deck $lib $corner $view $group $number $points]
                set name [dict get $deck name]
                lappend jobs [dict create name $name text [dict get $deck text] points [llength [dict get $deck deck_points]]]
                dict set plan $name [dict create lib $lib cell $cell group $group points $points \
                    benches [dict get $deck benches] deck_points [dict get $deck deck_points]]
            }
        }
    }
    if {![dict size $plan]} {
        error "no unseen points to judge, because the chosen cells have no timing group"
    }

    # a failed three-state point is named by its state, slew and load
    try {
        set measured [::mazarc::run::batch $jobs {*}$args]
    } on error message {
        dict for {name entry} $plan {
            set type [dict get $entry group arc timing_type]
            if {$type ne "combinational"} {
                set message [::mazarc::tristate::failure_text $message [dict get $entry benches] \
                    [dict create $name [dict get $entry deck_points]] [::mazarc::tristate::method_of $type]]
            }
        }
        error $message
    }

    # slowest allowed state at every point, against the table
    set rows {}
    set misses 0
    set count 0
    dict for {name entry} $plan {
        set group [dict get $entry group]
        set points [dict get $entry points]
        set arc [dict get $group arc]
        set results [dict get $measured $name]
        set references [lmap index [lsearch -all $points *] {
            reference $group [dict get $entry benches] $results $points $index
        }]
        foreach quantity [judged $group] {
            set judged {}
            foreach point $points reference $references {
                lassign $point slew load
                set result [judge [lookup [dict get $group tables] $quantity $slew $load] [dict get $reference $quantity]]
                dict set result slew $slew
                dict set result load $load
                lappend judged $result
                incr count
                if {![dict get $result pass]} {
                    incr misses
                }
            }
            set chosen [worst $judged]
            lappend rows [format "| %s | %s | %s to %s | %s | %s | %s | %.4g | %s | %.2f | %.2f | %.2f | %s |" \
                [dict get $entry lib] [dict get $entry cell] [dict get $arc related_pin] [dict get $arc pin] [dict get $arc timing_type] \
                [expr {[dict get $group when] eq "" ? "(default)" : [dict get $group when]}] \
                $quantity [dict get $chosen slew] [expr {[dict get $arc timing_type] eq "three_state_disable" ? "-" : [format %.4g [dict get $chosen load]]}] \
                [expr {[dict get $chosen predicted] * 1000}] [expr {[dict get $chosen measured] * 1000}] \
                [expr {[dict get $chosen error] * 1000}] [expr {[dict get $chosen pass] ? "pass" : "MISS"}]]
        }
    }

    set lines [list "# Delay and slew at unseen points, $corner" "" \
        "| library | cell | arc | timing type | when | table | slew (ns) | load (pF) | Liberty (ps) | ngspice (ps) | error (ps) | result |" \
        "|---|---|---|---|---|---|---|---|---|---|---|---|" {*}$rows "" \
        "Made by `$generator`. Each row is the worst of [llength [positions]] fixed positions (tests/cases/offgrid_points.tcl) and one point at 0.3 of the last interval of both axes. A position picks an interval of each axis by its share of the intervals and a fraction inside it. In both axes of the written grid every point lies between [lindex $inside 0] and [lindex $inside 1] of its interval and outside [lindex $middle 0] to [lindex $middle 1], where the fit simulated the midpoint. A combinational group is compared with the slowest state its when allows. A three-state group is compared edge by edge with the slowest of the states that give that output edge, with that state's transition. A disable group holds its delays over the slew alone, from the turn-off deck, so its points are placed in the slew and its scalar transitions of 0 are not judged. The bound is 5% or 2 ps, whichever is larger, on every point, and $misses of $count points miss it."]
    if {[llength $left_lines]} {
        lappend lines "" "Arcs left out of the written Liberty by signoff/pending, so not judged here:" "" {*}$left_lines
    }
    ::mazarc::flow::write_text [file join $build reports offgrid_$corner.md] [join $lines \n]\n
    puts "unseen points: $misses of $count miss 5% or 2 ps; wrote [file join $build reports offgrid_$corner.md]"
    if {$misses} {
        error "$misses of $count unseen points miss 5% or 2 ps"
    }
    return $count
}
