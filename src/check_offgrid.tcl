namespace eval ::mazarc::check_offgrid {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable bound_pct 5.0
    variable bound_ns 0.002
    variable quantities {cell_rise rise_transition cell_fall fall_transition}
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

# points the fit never simulated: off every index value and every interval midpoint
proc ::mazarc::check_offgrid::unseen {axis value} {
    foreach seen [concat $axis [::mazarc::timing::midpoints $axis]] {
        if {abs($value - $seen) <= 0.005 * abs($seen)} {
            return 0
        }
    }
    return 1
}

proc ::mazarc::check_offgrid::place {axis fraction} {
    set low [lindex $axis 0]
    set high [lindex $axis end]
    return [::mazarc::timing::significant [expr {$low * pow($high / $low, $fraction)}] 5]
}

# the fixed positions, plus one point inside the last interval of both axes
proc ::mazarc::check_offgrid::points {index_1 index_2 positions} {
    set points {}
    foreach position $positions {
        lassign $position u v
        lappend points [list [place $index_1 $u] [place $index_2 $v]]
    }
    set last_slew [expr {[lindex $index_1 end-1] + 0.3 * ([lindex $index_1 end] - [lindex $index_1 end-1])}]
    set last_load [expr {[lindex $index_2 end-1] + 0.3 * ([lindex $index_2 end] - [lindex $index_2 end-1])}]
    lappend points [list [::mazarc::timing::significant $last_slew 5] [::mazarc::timing::significant $last_load 5]]
    foreach point $points {
        lassign $point slew load
        if {![unseen $index_1 $slew] || ![unseen $index_2 $load]} {
            error "point slew $slew ns, load $load pF lies on a grid point or midpoint that the fit simulated"
        }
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

proc ::mazarc::check_offgrid::positions {} {
    variable root
    return [source [file join $root tests cases offgrid_points.tcl]]
}

# timing groups of the written Liberty, each with the arc states its when allows
proc ::mazarc::check_offgrid::groups {liberty view {path ""}} {
    set context "[dict get $view name] in the written Liberty"
    set cell [lindex [::mazarc::liberty::children $liberty cell [dict get $view name]] 0]
    if {$cell eq ""} {
        error "$context: cell missing"
    }
    set found {}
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
            set states [lmap state [dict get $arc states] {
                if {$when ne "" && [dict get $state when] ne $when} continue
                set state
            }]
            if {![llength $states]} {
                error "$context: when \"$when\" of $related to [dict get $pin name] matches no sensitising state"
            }
            set tables {}
            foreach kind {cell_rise rise_transition cell_fall fall_transition} {
                dict set tables $kind [table $group $kind "$context $related to [dict get $pin name] when \"$when\"" $path]
            }
            lappend found [dict create arc $arc states $states when $when tables $tables]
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
    set measured [::mazarc::run::batch $jobs]

    # slowest allowed state at every point, against the table
    set rows {}
    set misses 0
    set count 0
    dict for {id entry} $plan {
        lassign $entry group points runs
        lassign [split $id /] lib cell
        set arc [dict get $group arc]
        foreach quantity $quantities {
            set results {}
            foreach point $points index [lsearch -all $points *] {
                lassign $point slew load
                set slowest {}
                foreach run $runs {
                    lassign $run name bench
                    set value [dict get [::mazarc::timing::point_result $bench [lindex [dict get $measured $name] $index]] $quantity]
                    if {$slowest eq "" || $value > $slowest} {
                        set slowest $value
                    }
                }
                set result [judge [lookup [dict get $group tables] $quantity $slew $load] $slowest]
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
        "Made by `$generator`. Each row is the worst of [llength [positions]] fixed positions (tests/cases/offgrid_points.tcl) and one point in the last interval of both axes, none of them a grid point or an interval midpoint that the fit simulated. The bound is 5% or 2 ps, whichever is larger, on every point; $misses of $count points miss it."]
    ::mazarc::flow::write_text [file join $build reports offgrid_$corner.md] [join $lines \n]\n
    puts "unseen points: $misses of $count miss 5% or 2 ps; wrote [file join $build reports offgrid_$corner.md]"
    if {$misses} {
        error "$misses of $count unseen points miss 5% or 2 ps"
    }
    return $count
}
