namespace eval ::mazarc::check_offgrid {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable bound_pct 5.0
    variable bound_ns 0.002
    variable quantities {cell_rise rise_transition cell_fall fall_transition}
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

proc ::mazarc::check_offgrid::positions {} {
    variable root
    return [source [file join $root tests cases offgrid_points.tcl]]
}

proc ::mazarc::check_offgrid::arc_name {arc} {
    return "[dict get $arc related_pin] to [dict get $arc pin] ([dict get $arc timing_type])"
}

# timing groups of the written Liberty, each with the arc states its when allows
proc ::mazarc::check_offgrid::groups {liberty view {path ""}} {
    set context "[dict get $view name] in the written Liberty"
    set cell [lindex [::mazarc::liberty::children $liberty cell [dict get $view name]] 0]
    if {$cell eq ""} {
        error "$context: cell missing"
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
        if {[arc_name $arc] ni $covered} {
            error "$context: derived arc [arc_name $arc] has no timing group"
        }
    }
    return $found
}

proc ::mazarc::check_offgrid::lookup {tables kind slew load} {
    set table [dict get $tables $kind]
    ::mazarc::timing::lookup [dict get $table index_1] [dict get $table index_2] [dict get $table rows] $slew $load
}

proc ::mazarc::check_offgrid::run {chosen corner build generator} {
    variable quantities
    variable inside
    variable middle
    set jobs {}
    set plan {}
    dict for {lib cells} $chosen {
        set path [file join $build liberty mazarc_${lib}__$corner.lib]
        if {![file exists $path]} {
            error "$path: missing, run the characterisation first"
        }
        set liberty [::mazarc::liberty::parse [::mazarc::liberty::read_file $path] $path]
        foreach cell $cells {
            set view [::mazarc::flow::cell_view $lib $cell $build]
            set found [groups $liberty $view $path]
            foreach group $found number [lsearch -all $found *] {
                set tables [dict get $group tables]
                set cell_rise [dict get $tables cell_rise]
                set points [points [dict get $cell_rise index_1] [dict get $cell_rise index_2] [positions]]
                set guesses [lmap point $points {
                    lassign $point slew load
                    list $slew $load [expr {max([lookup $tables rise_transition $slew $load], [lookup $tables fall_transition $slew $load], 0.005)}]
                }]
                foreach state [dict get $group states] position [lsearch -all [dict get $group states] *] {
                    set bench [::mazarc::timing::arc_bench $lib $corner [dict get $view graph] [dict get $view netlist] \
                        [dict get $group arc] $state]
                    set name "[::mazarc::timing::bench_name $bench]/offgrid.$number.$position"
                    lappend jobs [dict create name $name text [::mazarc::timing::delay_deck $bench $guesses] points [llength $points]]
                    dict lappend plan "$lib/$cell/$number" [list $name $bench]
                }
                dict set plan "$lib/$cell/$number" [list $group $points [dict get $plan "$lib/$cell/$number"]]
            }
        }
    }
    if {![dict size $plan]} {
        error "no unseen points to judge, because the chosen cells have no timing group"
    }
    set measured [::mazarc::run::batch $jobs]

    # slowest allowed state at every point, against the table
    set rows {}
    set misses 0
    set count 0
    dict for {id entry} $plan {
        lassign $entry group points runs
        lassign [split $id /] lib cell
        set arc [dict get $group arc]
        set references [lmap point $points index [lsearch -all $points *] {
            set state_results {}
            foreach run $runs {
                lassign $run name bench
                dict set state_results $name [::mazarc::timing::point_result $bench [lindex [dict get $measured $name] $index]]
            }
            slowest $state_results
        }]
        foreach quantity $quantities {
            set results {}
            foreach point $points reference $references {
                lassign $point slew load
                set result [judge [lookup [dict get $group tables] $quantity $slew $load] [dict get $reference $quantity]]
                dict set result slew $slew
                dict set result load $load
                lappend results $result
                incr count
                if {![dict get $result pass]} {
                    incr misses
                }
            }
            set chosen [worst $results]
            lappend rows [format "| %s | %s | %s to %s | %s | %s | %.4g | %.4g | %.2f | %.2f | %.2f | %s |" \
                $lib $cell [dict get $arc related_pin] [dict get $arc pin] [expr {[dict get $group when] eq "" ? "(default)" : [dict get $group when]}] \
                $quantity [dict get $chosen slew] [dict get $chosen load] \
                [expr {[dict get $chosen predicted] * 1000}] [expr {[dict get $chosen measured] * 1000}] \
                [expr {[dict get $chosen error] * 1000}] [expr {[dict get $chosen pass] ? "pass" : "MISS"}]]
        }
    }

    set lines [list "# Delay and slew at unseen points, $corner" "" \
        "| library | cell | arc | when | table | slew (ns) | load (pF) | Liberty (ps) | ngspice (ps) | error (ps) | result |" \
        "|---|---|---|---|---|---|---|---|---|---|---|" {*}$rows "" \
        "Made by `$generator`. Each row is the worst of [llength [positions]] fixed positions (tests/cases/offgrid_points.tcl) and one point at 0.3 of the last interval of both axes. A position picks an interval of each axis by its share of the intervals and a fraction inside it. In both axes of the written grid every point lies between [lindex $inside 0] and [lindex $inside 1] of its interval and outside [lindex $middle 0] to [lindex $middle 1], where the fit simulated the midpoint. The bound is 5% or 2 ps, whichever is larger, on every point, and $misses of $count points miss it."]
    ::mazarc::flow::write_text [file join $build reports offgrid_$corner.md] [join $lines \n]\n
    puts "unseen points: $misses of $count miss 5% or 2 ps; wrote [file join $build reports offgrid_$corner.md]"
    if {$misses} {
        error "$misses of $count unseen points miss 5% or 2 ps"
    }
    return $count
}
