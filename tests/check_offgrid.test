source [file join [file dirname [info script]] common.tcl]

set cases [file join $::root tests cases timing]
set offgrid_cases [file join $::root tests cases offgrid]
set scratch [file join /tmp mazarc-check-offgrid-[pid]]
file delete -force $scratch
file mkdir $scratch

# the runs below judge every derived arc, whatever the project's own pending list leaves out
set mazarc::check_offgrid::pending [file join $offgrid_cases pending_none]

proc near_match {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach want $expected got $actual {
        if {[string is double -strict $want] && [string is double -strict $got]} {
            if {abs($want - $got) > 1e-6 * max(abs($want), 1e-9)} {
                return 0
            }
        } elseif {$want ne $got} {
            return 0
        }
    }
    return 1
}
customMatch near near_match

# lookup through the tables dict
proc surface {x y} {
    expr {3 + 2 * $x + 5 * $y + 7 * $x * $y + $x ** 2 + 2 * $y ** 2}
}

proc expected_lookup {x0 x1 y0 y1 x y} {
    expr {3 + 2 * $x + 5 * $y + 7 * $x * $y + ($x0 + $x1) * $x - $x0 * $x1 + 2 * (($y0 + $y1) * $y - $y0 * $y1)}
}

set index_1 {1 2 4}
set index_2 {0.5 1 3}
set tables [dict create \
    cell_rise [dict create index_1 $index_1 index_2 $index_2 rows [lmap x $index_1 {lmap y $index_2 {surface $x $y}}]] \
    cell_fall [dict create index_1 $index_1 index_2 $index_2 rows [lmap x $index_1 {lmap y $index_2 {expr {-[surface $x $y]}}}]]]

test check_offgrid-lookup-1 {off the grid in both axes and in the last interval} -body {
    list \
        [mazarc::check_offgrid::lookup $tables cell_rise 1.5 0.75] \
        [mazarc::check_offgrid::lookup $tables cell_rise 1.25 2.5] \
        [mazarc::check_offgrid::lookup $tables cell_rise 3 2] \
        [mazarc::check_offgrid::lookup $tables cell_fall 3.5 0.6]
} -match near -result [list \
    [expected_lookup 1 2 0.5 1 1.5 0.75] \
    [expected_lookup 1 2 1 3 1.25 2.5] \
    [expected_lookup 2 4 1 3 3 2] \
    [expr {-[expected_lookup 2 4 0.5 1 3.5 0.6]}]]

test check_offgrid-lookup-2 {grid corners return the table value} -body {
    lmap point {{1 0.5} {4 3} {2 1} {4 0.5}} {
        mazarc::check_offgrid::lookup $tables cell_rise {*}$point
    }
} -match near -result [lmap point {{1 0.5} {4 3} {2 1} {4 0.5}} {surface {*}$point}]

test check_offgrid-lookup-3 {points outside either axis are errors} -body {
    list [catch {mazarc::check_offgrid::lookup $tables cell_rise 4.01 1} slew] $slew \
        [catch {mazarc::check_offgrid::lookup $tables cell_rise 2 0.49} load] $load
} -result {1 {value 4.01 lies outside the axis 1 to 4} 1 {value 0.49 lies outside the axis 0.5 to 3}}

test check_offgrid-lookup-4 {tables that do not fit their index are errors} -body {
    set rows [dict get $tables cell_rise rows]
    set short [dict replace $tables cell_rise [dict create index_1 $index_1 index_2 $index_2 rows [lrange $rows 1 end]]]
    set narrow [dict replace $tables cell_rise [dict create index_1 $index_1 index_2 $index_2 rows [lmap row $rows {lrange $row 0 1}]]]
    list [catch {mazarc::check_offgrid::lookup $short cell_rise 2 1} rows_message] $rows_message \
        [catch {mazarc::check_offgrid::lookup $narrow cell_rise 2 1} row_message] $row_message
} -result {1 {table has 2 rows for 3 index_1 points} 1 {table row has 2 values for 3 index_2 points}}

# judging against the bound
test check_offgrid-judge-1 {5% of 0.1 ns, just past and just inside} -body {
    list [dict get [mazarc::check_offgrid::judge 0.1051 0.1] pass] [dict get [mazarc::check_offgrid::judge 0.1049 0.1] pass] \
        [dict get [mazarc::check_offgrid::judge 0.0949 0.1] pass] [dict get [mazarc::check_offgrid::judge 0.0951 0.1] pass]
} -result {0 1 0 1}

test check_offgrid-judge-2 {2 ps rules at 0.02 ns} -body {
    list [dict get [mazarc::check_offgrid::judge 0.0221 0.02] pass] [dict get [mazarc::check_offgrid::judge 0.0219 0.02] pass] \
        [dict get [mazarc::check_offgrid::judge 0.0179 0.02] pass] [dict get [mazarc::check_offgrid::judge 0.0181 0.02] pass]
} -result {0 1 0 1}

test check_offgrid-judge-3 {a negative delay takes the bound from its size} -body {
    list [dict get [mazarc::check_offgrid::judge -0.1051 -0.1] pass] [dict get [mazarc::check_offgrid::judge -0.1049 -0.1] pass] \
        [dict get [mazarc::check_offgrid::judge 0.00111 -0.0009] pass] [dict get [mazarc::check_offgrid::judge 0.00109 -0.0009] pass]
} -result {0 1 0 1}

test check_offgrid-judge-4 {error, bound and excess of one result} -body {
    set result [mazarc::check_offgrid::judge 0.11 0.1]
    lmap key {predicted measured error bound excess pass} {dict get $result $key}
} -match near -result {0.11 0.1 0.01 0.005 2.0 0}

test check_offgrid-worst-1 {the larger excess, given second} -body {
    dict get [mazarc::check_offgrid::worst [list [mazarc::check_offgrid::judge 0.101 0.1] [mazarc::check_offgrid::judge 0.12 0.1]]] predicted
} -result 0.12

test check_offgrid-worst-2 {the larger excess, given first} -body {
    dict get [mazarc::check_offgrid::worst [list [mazarc::check_offgrid::judge 0.12 0.1] [mazarc::check_offgrid::judge 0.101 0.1]]] predicted
} -result 0.12

test check_offgrid-worst-3 {an empty list fails} -body {
    mazarc::check_offgrid::worst {}
} -returnCodes error -result {no results to judge}

# the slowest allowed state on each edge, with the largest transition of the states
set faster_rise {cell_rise 0.101 rise_transition 0.09 cell_fall 0.2 fall_transition 0.05}
set slower_rise {cell_rise 0.12 rise_transition 0.07 cell_fall 0.15 fall_transition 0.06}

test check_offgrid-slowest-1 {each edge takes the slower delay and the larger transition, slower rise given last} -body {
    mazarc::check_offgrid::slowest [dict create A-Y/B=0 $faster_rise A-Y/B=1 $slower_rise]
} -result {cell_rise 0.12 rise_transition 0.09 cell_fall 0.2 fall_transition 0.06}

test check_offgrid-slowest-2 {each edge takes the slower delay and the larger transition, slower rise given first} -body {
    mazarc::check_offgrid::slowest [dict create A-Y/B=1 $slower_rise A-Y/B=0 $faster_rise]
} -result {cell_rise 0.12 rise_transition 0.09 cell_fall 0.2 fall_transition 0.06}

test check_offgrid-slowest-3 {a state without a value fails, first or last} -body {
    list [catch {mazarc::check_offgrid::slowest [dict create A-Y/B=0 [dict replace $faster_rise cell_fall {}] A-Y/B=1 $slower_rise]} first] $first \
        [catch {mazarc::check_offgrid::slowest [dict create A-Y/B=0 $faster_rise A-Y/B=1 [dict remove $slower_rise fall_transition]]} last] $last
} -result {1 {state A-Y/B=0 has no cell_fall} 1 {state A-Y/B=1 has no fall_transition}}

test check_offgrid-slowest-4 {no allowed state fails} -body {
    mazarc::check_offgrid::slowest {}
} -returnCodes error -result {no allowed state to compare}

# three-state states, each giving one output edge
set enable_low {edge rise result {cell_rise 0.3 rise_transition 0.2 supply_rise 0.01 start_level 0.0}}
set enable_high {edge fall result {cell_fall 0.25 fall_transition 0.15 supply_fall 0.004 start_level 1.8}}
set slower_high {edge fall result {cell_fall 0.4 fall_transition 0.1 supply_fall 0.005 start_level 1.8}}

test check_offgrid-three-state-1 {one state for each edge gives all four quantities} -body {
    mazarc::check_offgrid::three_state_reference [dict create TE-Z/!A $enable_low TE-Z/A $enable_high]
} -result {cell_rise 0.3 rise_transition 0.2 cell_fall 0.25 fall_transition 0.15}

test check_offgrid-three-state-2 {two states of one edge give the slower delay and its own transition, in both orders} -body {
    list [mazarc::check_offgrid::three_state_reference [dict create first $enable_high second $slower_high low $enable_low]] \
        [mazarc::check_offgrid::three_state_reference [dict create first $slower_high second $enable_high low $enable_low]]
} -result {{cell_rise 0.3 rise_transition 0.2 cell_fall 0.4 fall_transition 0.1} {cell_rise 0.3 rise_transition 0.2 cell_fall 0.4 fall_transition 0.1}}

# each edge loses its delay and then its transition, in the first state and in the last
proc three_state_missing {edge quantity} {
    set broken [dict create edge $edge result [dict remove [dict get [expr {$edge eq "rise" ? $::enable_low : $::enable_high}] result] $quantity]]
    set other [expr {$edge eq "rise" ? $::enable_high : $::enable_low}]
    list [catch {mazarc::check_offgrid::three_state_reference [dict create broken $broken other $other]} first] $first \
        [catch {mazarc::check_offgrid::three_state_reference [dict create other $other broken $broken]} last] $last
}

test check_offgrid-three-state-3 {a missing rise delay or transition fails, first or last} -body {
    list [three_state_missing rise cell_rise] [three_state_missing rise rise_transition]
} -result {{1 {state broken has no cell_rise} 1 {state broken has no cell_rise}} {1 {state broken has no rise_transition} 1 {state broken has no rise_transition}}}

test check_offgrid-three-state-4 {a missing fall delay or transition fails, first or last} -body {
    list [three_state_missing fall cell_fall] [three_state_missing fall fall_transition]
} -result {{1 {state broken has no cell_fall} 1 {state broken has no cell_fall}} {1 {state broken has no fall_transition} 1 {state broken has no fall_transition}}}

test check_offgrid-three-state-5 {an empty measure is not taken as a value} -body {
    set empty [dict replace $enable_low result [dict replace [dict get $enable_low result] cell_rise {}]]
    mazarc::check_offgrid::three_state_reference [dict create low $empty high $enable_high]
} -returnCodes error -result {state low has no cell_rise}

test check_offgrid-three-state-6 {an edge that no state gives fails, and so does no state} -body {
    list [catch {mazarc::check_offgrid::three_state_reference [dict create first $enable_high second $slower_high]} rise] $rise \
        [catch {mazarc::check_offgrid::three_state_reference [dict create low $enable_low]} fall] $fall \
        [catch {mazarc::check_offgrid::three_state_reference {}} none] $none
} -result {1 {no allowed state has a rise output edge} 1 {no allowed state has a fall output edge} 1 {no allowed state to compare}}

# placing the unseen points
set slews [mazarc::timing::geometric 0.005 1.5 8]
set loads [mazarc::timing::geometric 0.0005 0.3 8]
set refined_slews [lsort -real [concat $slews [lmap index {0 3 6} {lindex [mazarc::timing::midpoints $slews] $index}]]]
set refined_loads [lsort -real [concat $loads [lmap index {1 2 5} {lindex [mazarc::timing::midpoints $loads] $index}]]]
set unequal_slews {1 2 5 6}
set unequal_loads {0.001 0.004 0.005 0.02}

proc expected_place {axis share fraction} {
    set intervals [expr {[llength $axis] - 1}]
    set index [expr {min(int($share * $intervals), $intervals - 1)}]
    set low [lindex $axis $index]
    set high [lindex $axis $index+1]
    format %.5g [expr {$low + $fraction * ($high - $low)}]
}

# interval and linear fraction of a value, counted afresh
proc interval_fraction {axis value} {
    foreach low [lrange $axis 0 end-1] high [lrange $axis 1 end] index [lsearch -all [lrange $axis 1 end] *] {
        if {$value >= $low && $value <= $high} {
            return [list $index [expr {($value - $low) / ($high - $low)}]]
        }
    }
    error "$value lies outside $axis"
}

proc placed_well {axis value} {
    set fraction [lindex [interval_fraction $axis $value] 1]
    expr {$fraction >= 0.2 && $fraction <= 0.8 && ($fraction <= 0.45 || $fraction >= 0.55)}
}

# positions that break the rule in one axis, each with a good position in the other
proc limit_results {axis fractions} {
    lmap fraction $fractions {
        if {$axis eq "slew"} {
            set position [list [list 0.5 $fraction] {0.5 0.3}]
        } else {
            set position [list {0.5 0.3} [list 0.9 $fraction]]
        }
        if {[catch {mazarc::check_offgrid::points $::unequal_slews $::unequal_loads [list $position]} result]} {
            set result
        } else {
            lindex $result 0
        }
    }
}

test check_offgrid-positions-1 {the fixed positions file} -body {
    set positions [mazarc::check_offgrid::positions]
    list [llength $positions] [lsort -unique [lmap position $positions {llength $position}]] \
        [lsort -unique [concat {*}[lmap position $positions {lmap axis $position {llength $axis}}]]]
} -result {8 2 2}

test check_offgrid-positions-2 {the positions do not depend on the calling script} -setup {
    set script [info script]
    info script [file join $scratch elsewhere run.tcl]
} -body {
    llength [mazarc::check_offgrid::positions]
} -cleanup {
    info script $script
} -result 8

test check_offgrid-positions-3 {the positions reach every interval of both base axes} -body {
    set points [lrange [mazarc::check_offgrid::points $slews $loads [mazarc::check_offgrid::positions]] 0 end-1]
    list [lsort -unique -integer [lmap point $points {lindex [interval_fraction $slews [lindex $point 0]] 0}]] \
        [lsort -unique -integer [lmap point $points {lindex [interval_fraction $loads [lindex $point 1]] 0}]]
} -result {{0 1 2 3 4 5 6} {0 1 2 3 4 5 6}}

test check_offgrid-fraction-1 {linear fraction inside intervals of unequal width} -body {
    lmap value {1.25 3.5 4.4 5.9 2 1} {mazarc::check_offgrid::fraction $unequal_slews $value}
} -match near -result {0.25 0.5 0.8 0.9 1.0 0.0}

test check_offgrid-place-1 {a share picks the interval by count, a fraction places the point inside it} -body {
    lmap position {{0 0.3} {0.33 0.3} {0.34 0.7} {0.67 0.25} {1 0.75}} {
        mazarc::check_offgrid::place $unequal_slews {*}$position
    }
} -match near -result {1.3 1.3 4.1 5.25 5.75}

test check_offgrid-place-2 {a share outside 0 to 1 and a one-value axis fail} -body {
    list [catch {mazarc::check_offgrid::place $unequal_slews 1.2 0.3} share] $share \
        [catch {mazarc::check_offgrid::place {1} 0.5 0.3} axis] $axis
} -result {1 {share 1.2 lies outside 0 to 1} 1 {an axis needs two points, got 1}}

test check_offgrid-points-1 {the fixed positions and one point at 0.3 of the last interval} -body {
    set positions [mazarc::check_offgrid::positions]
    set points [mazarc::check_offgrid::points $slews $loads $positions]
    set expected [lmap position $positions {
        lassign $position slew load
        list [expected_place $slews {*}$slew] [expected_place $loads {*}$load]
    }]
    lappend expected [list [format %.5g [expr {0.7 * [lindex $slews 6] + 0.3 * [lindex $slews 7]}]] \
        [format %.5g [expr {0.7 * [lindex $loads 6] + 0.3 * [lindex $loads 7]}]]]
    list [llength $points] [expr {[llength $positions] + 1}] [near_match [concat {*}$expected] [concat {*}$points]]
} -result {9 9 1}

test check_offgrid-points-2 {the last point lies inside the last interval of both axes} -body {
    lassign [lindex [mazarc::check_offgrid::points $slews $loads [mazarc::check_offgrid::positions]] end] slew load
    list [expr {$slew > [lindex $slews end-1] && $slew < [lindex $slews end]}] \
        [expr {$load > [lindex $loads end-1] && $load < [lindex $loads end]}]
} -result {1 1}

test check_offgrid-points-3 {every point keeps to the rule on the base and on refined axes} -body {
    set broken {}
    foreach {index_1 index_2} [list $slews $loads $refined_slews $refined_loads] {
        foreach point [mazarc::check_offgrid::points $index_1 $index_2 [mazarc::check_offgrid::positions]] {
            lassign $point slew load
            if {![placed_well $index_1 $slew] || ![placed_well $index_2 $load]} {
                lappend broken $point
            }
        }
    }
    list [llength $refined_slews] [llength $refined_loads] $broken
} -result {11 11 {}}

test check_offgrid-points-4 {slew fractions just past each limit} -body {
    limit_results slew {0.19 0.21 0.44 0.46 0.54 0.56 0.79 0.81}
} -result {{point slew 2.57 ns, load 0.0043 pF: slew lies at 0.19 of the interval 2 to 5, outside 0.2 to 0.8} {2.63 0.0043} {3.32 0.0043} {point slew 3.38 ns, load 0.0043 pF: slew lies at 0.46 of the interval 2 to 5, inside 0.45 to 0.55 around the simulated midpoint} {point slew 3.62 ns, load 0.0043 pF: slew lies at 0.54 of the interval 2 to 5, inside 0.45 to 0.55 around the simulated midpoint} {3.68 0.0043} {4.37 0.0043} {point slew 4.43 ns, load 0.0043 pF: slew lies at 0.81 of the interval 2 to 5, outside 0.2 to 0.8}}

test check_offgrid-points-5 {load fractions just past each limit} -body {
    limit_results load {0.19 0.21 0.44 0.46 0.54 0.56 0.79 0.81}
} -result {{point slew 2.9 ns, load 0.00785 pF: load lies at 0.19 of the interval 0.005 to 0.02, outside 0.2 to 0.8} {2.9 0.00815} {2.9 0.0116} {point slew 2.9 ns, load 0.0119 pF: load lies at 0.46 of the interval 0.005 to 0.02, inside 0.45 to 0.55 around the simulated midpoint} {point slew 2.9 ns, load 0.0131 pF: load lies at 0.54 of the interval 0.005 to 0.02, inside 0.45 to 0.55 around the simulated midpoint} {2.9 0.0134} {2.9 0.01685} {point slew 2.9 ns, load 0.01715 pF: load lies at 0.81 of the interval 0.005 to 0.02, outside 0.2 to 0.8}}

test check_offgrid-points-6 {a midpoint and an index value are refused} -body {
    list [catch {mazarc::check_offgrid::points $unequal_slews $unequal_loads {{{0.5 0.5} {0.5 0.3}}}} middle] $middle \
        [catch {mazarc::check_offgrid::points $unequal_slews $unequal_loads {{{0.5 0.3} {0.5 1.0}}}} index] $index
} -result {1 {point slew 3.5 ns, load 0.0043 pF: slew lies at 0.5 of the interval 2 to 5, inside 0.45 to 0.55 around the simulated midpoint} 1 {point slew 2.9 ns, load 0.005 pF: load lies at 1 of the interval 0.004 to 0.005, outside 0.2 to 0.8}}

test check_offgrid-points-7 {a position in the old form, one share per axis, is refused} -body {
    mazarc::check_offgrid::points $unequal_slews $unequal_loads {{0.3 0.7}}
} -returnCodes error -result {position "0.3 0.7" must hold a share and a fraction for the slew and for the load}

# numbers and tables of a Liberty
set cases_lib [file join $cases tables.lib]
set liberty [mazarc::liberty::parse [mazarc::liberty::read_file $cases_lib] $cases_lib]

proc timing_group {related} {
    foreach group [mazarc::liberty::children [lindex [mazarc::liberty::children [lindex [mazarc::liberty::children $::liberty cell] 0] pin] 0] timing] {
        if {[mazarc::liberty::attribute $group related_pin] eq $related} {
            return $group
        }
    }
    error "no timing group for $related"
}

proc case_table {related} {
    mazarc::check_offgrid::table [timing_group $related] cell_rise "tables.lib $related"
}

test check_offgrid-numbers-1 {a list of numbers} -body {
    mazarc::check_offgrid::numbers " 0.1, 1e-3 ,-2" here
} -result {0.1 0.001 -2.0}

test check_offgrid-numbers-2 {a garbled value and an empty one are named} -body {
    list [catch {mazarc::check_offgrid::numbers "0.1, 0.2x" here} garbled] $garbled \
        [catch {mazarc::check_offgrid::numbers "0.1,,0.3" here} empty] $empty
} -result {1 {here: '0.2x' is not a number} 1 {here: '' is not a number}}

test check_offgrid-numbers-3 {infinity and not-a-number are refused with the context} -body {
    list [catch {mazarc::check_offgrid::numbers "0.1, inf" here} infinite] $infinite \
        [catch {mazarc::check_offgrid::numbers "0.1, nan" here} undefined] $undefined
} -result {1 {here: 'inf' is not a number} 1 {here: 'nan' is not a number}}

test check_offgrid-table-1 {a good table} -body {
    case_table GOOD
} -result {index_1 {0.01 0.5} index_2 {0.001 0.01 0.1} rows {{0.011 0.012 0.013} {0.021 0.022 0.023}}}

test check_offgrid-table-2 {a garbled value} -body {
    case_table VALUE
} -returnCodes error -result {tables.lib VALUE cell_rise values: '0.0x12' is not a number}

test check_offgrid-table-3 {an empty index entry} -body {
    case_table INDEX
} -returnCodes error -result {tables.lib INDEX cell_rise index_2: '' is not a number}

test check_offgrid-table-4 {a missing table and a doubled one} -body {
    list [catch {case_table MISSING} missing] $missing [catch {case_table TWICE} twice] $twice
} -result {1 {tables.lib MISSING: 0 cell_rise tables, expected one} 1 {tables.lib TWICE: 2 cell_rise tables, expected one}}

test check_offgrid-table-5 {a row too many and a short row} -body {
    list [catch {case_table ROWS} rows] $rows [catch {case_table SHORT} short] $short
} -result {1 {tables.lib ROWS: cell_rise has 3 rows for 2 slews} 1 {tables.lib SHORT: cell_rise has a row of 2 values for 3 loads}}

test check_offgrid-table-6 {an infinite value} -body {
    case_table INFINITE
} -returnCodes error -result {tables.lib INFINITE cell_rise values: 'inf' is not a number}

# timing groups against the derived arcs
set inverter_view {name sky130_fd_sc_hd__inv_8 arcs {{pin Y related_pin A timing_type combinational timing_sense negative_unate
    states {{when {} sides {} sense negative_unate}}}}}

proc inverter_liberty {when {loads "0.001, 0.1"}} {
    set table "index_1 (\"0.01, 0.5\"); index_2 (\"0.001, 0.1\"); values (\"0.01, 0.02\", \"0.03, 0.04\");"
    set text "library (x) { cell (\"sky130_fd_sc_hd__inv_8\") { pin (Y) { timing () { related_pin : \"A\"; timing_type : combinational;"
    if {$when ne ""} {
        append text " when : \"$when\";"
    }
    foreach kind {cell_rise rise_transition cell_fall} {
        append text " $kind (\"delay_2x2\") { $table }"
    }
    append text " fall_transition (\"delay_2x2\") { [string map [list {"0.001, 0.1"} "\"$loads\""] $table] }"
    append text " } } } }"
    mazarc::liberty::parse $text
}

test check_offgrid-groups-1 {one group with its state and four tables} -body {
    set group [lindex [mazarc::check_offgrid::groups [inverter_liberty ""] $inverter_view] 0]
    list [dict get $group when] [llength [dict get $group states]] [dict keys [dict get $group tables]] \
        [dict get $group tables cell_fall rows]
} -result {{} 1 {cell_rise rise_transition cell_fall fall_transition} {{0.01 0.02} {0.03 0.04}}}

test check_offgrid-groups-2 {a when that no sensitising state has} -body {
    mazarc::check_offgrid::groups [inverter_liberty B] $inverter_view
} -returnCodes error -result {sky130_fd_sc_hd__inv_8 in the written Liberty: when "B" of A to Y matches no sensitising state}

test check_offgrid-groups-3 {a cell missing from the written Liberty} -body {
    mazarc::check_offgrid::groups [inverter_liberty ""] {name sky130_fd_sc_hd__inv_4 arcs {}}
} -returnCodes error -result {sky130_fd_sc_hd__inv_4 in the written Liberty: cell missing}

test check_offgrid-groups-4 {a timing group with no derived arc} -body {
    mazarc::check_offgrid::groups [inverter_liberty ""] {name sky130_fd_sc_hd__inv_8 arcs {}}
} -returnCodes error -result {sky130_fd_sc_hd__inv_8 in the written Liberty: no derived arc A to Y (combinational)}

test check_offgrid-groups-5 {a derived arc without a timing group} -body {
    mazarc::check_offgrid::groups [mazarc::liberty::parse [mazarc::liberty::read_file [file join $offgrid_cases inv_8_no_timing.lib]]] \
        $inverter_view
} -returnCodes error -result {sky130_fd_sc_hd__inv_8 in the written Liberty: derived arc A to Y (combinational) has no timing group}

test check_offgrid-groups-6 {a table whose grid differs from that of cell_rise} -body {
    mazarc::check_offgrid::groups [inverter_liberty "" "0.001, 0.2"] $inverter_view
} -returnCodes error -result {sky130_fd_sc_hd__inv_8 in the written Liberty A to Y when "": index_2 of fall_transition differs from that of cell_rise}

test check_offgrid-groups-7 {a derived arc of a timing type the check cannot judge} -body {
    mazarc::check_offgrid::groups [inverter_liberty ""] \
        [dict replace $inverter_view arcs [list [dict replace [lindex [dict get $inverter_view arcs] 0] timing_type rising_edge]]]
} -returnCodes error -result {sky130_fd_sc_hd__inv_8 in the written Liberty: derived arc A to Y (rising_edge) has a timing type that the unseen-point check cannot judge}

# three-state groups of einvp_1 against its derived arcs
set corner tt_025C_1v80
set einvp_view [mazarc::flow::cell_view hd einvp_1 [file join $scratch einvp_view]]

proc case_groups {case {left {}}} {
    set path [file join $::offgrid_cases $case]
    mazarc::check_offgrid::groups [mazarc::liberty::parse [mazarc::liberty::read_file $path] $path] $::einvp_view $path $left
}

test check_offgrid-groups-8 {both three-state groups with their arcs, states and own tables} -body {
    lmap group [case_groups einvp_1_three_state.lib] {
        set arc [dict get $group arc]
        list [dict get $arc related_pin] [dict get $arc timing_type] [dict get $arc timing_sense] [dict get $group when] \
            [lmap state [dict get $group states] {list [dict get $state when] [dict get $state sense]}] \
            [lmap kind {cell_rise rise_transition cell_fall fall_transition} {
                set table [dict get $group tables $kind]
                expr {[dict exists $table rows] ? [concat {*}[dict get $table rows]] : [dict exists $table values] ? [dict get $table values] : $table}
            }]
    }
} -result {{A combinational negative_unate {} {{TE negative_unate}} {{0.0111 0.0112 0.0113 0.0114} {0.0121 0.0122 0.0123 0.0124} {0.0131 0.0132 0.0133 0.0134} {0.0141 0.0142 0.0143 0.0144}}} {TE three_state_enable positive_unate {} {{!A positive_unate} {A positive_unate}} {{0.0211 0.0212 0.0213 0.0214} {0.0221 0.0222 0.0223 0.0224} {0.0231 0.0232 0.0233 0.0234} {0.0241 0.0242 0.0243 0.0244}}} {TE three_state_disable negative_unate {} {{!A negative_unate} {A negative_unate}} {{0.0311 0.0312 0.0313} 0.0 {0.0331 0.0332 0.0333} 0.0}}}

test check_offgrid-groups-11 {a disable group with a load axis is refused} -body {
    case_groups einvp_1_disable_loads.lib
} -returnCodes error -result {sky130_fd_sc_hd__einvp_1 in the written Liberty TE to Z when "": cell_rise has an index_2, where a disable delay is written over the slew alone}

proc disable_variant {name from to} {
    set text [string map [list $from $to] [mazarc::liberty::read_file [file join $::offgrid_cases einvp_1_three_state.lib]]]
    set path [file join $::scratch $name.lib]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc variant_groups {path} {
    mazarc::check_offgrid::groups [mazarc::liberty::parse [mazarc::liberty::read_file $path] $path] $::einvp_view $path
}

test check_offgrid-groups-12 {a disable transition on a template other than scalar is refused} -body {
    variant_groups [disable_variant template {fall_transition ("scalar")} {fall_transition ("delay_3")}]
} -returnCodes error -result {sky130_fd_sc_hd__einvp_1 in the written Liberty TE to Z when "": fall_transition uses the template delay_3, expected scalar}

test check_offgrid-groups-13 {a scalar disable transition with two values is refused} -body {
    variant_groups [disable_variant two "rise_transition (\"scalar\") \{\n          values (\"0\")" \
        "rise_transition (\"scalar\") \{\n          values (\"0, 0\")"]
} -returnCodes error -result {sky130_fd_sc_hd__einvp_1 in the written Liberty TE to Z when "": scalar rise_transition has 2 values}

test check_offgrid-groups-17 {a scalar disable transition other than 0 is refused} -body {
    variant_groups [disable_variant nonzero "fall_transition (\"scalar\") \{\n          values (\"0\")" \
        "fall_transition (\"scalar\") \{\n          values (\"0.001\")"]
} -returnCodes error -result {sky130_fd_sc_hd__einvp_1 in the written Liberty TE to Z when "": fall_transition is 0.001, where a released output's slew is left to the next driver as 0}

test check_offgrid-groups-14 {disable delays with one value too few are refused} -body {
    variant_groups [disable_variant short {values ("0.0331, 0.0332, 0.0333")} {values ("0.0331, 0.0332")}]
} -returnCodes error -result {sky130_fd_sc_hd__einvp_1 in the written Liberty TE to Z when "": cell_fall has 2 values for 3 slews}

test check_offgrid-groups-15 {a garbled disable delay names its line} -body {
    variant_groups [disable_variant garbled {0.0312} {0.03x2}]
} -returnCodes error -match glob -result {*garbled.lib:72: *cell_rise values: '0.03x2' is not a number}

test check_offgrid-groups-16 {disable delays whose slews differ between the edges are refused} -body {
    variant_groups [disable_variant slews {index_1 ("0.01, 0.1, 0.5");
          values ("0.0331} {index_1 ("0.01, 0.2, 0.5");
          values ("0.0331}]
} -returnCodes error -result {sky130_fd_sc_hd__einvp_1 in the written Liberty TE to Z when "": index_1 of cell_fall differs from that of cell_rise}

test check_offgrid-groups-9 {a derived three-state arc without a timing group} -body {
    case_groups einvp_1_no_disable.lib
} -returnCodes error -result {sky130_fd_sc_hd__einvp_1 in the written Liberty: derived arc TE to Z (three_state_disable) has no timing group}

test check_offgrid-groups-10 {an arc left out by the pending list may lack its group, and must lack it} -body {
    set disable {{related_pin TE pin Z timing_type three_state_disable}}
    set enable {{related_pin TE pin Z timing_type three_state_enable}}
    list [llength [case_groups einvp_1_no_disable.lib $disable]] \
        [catch {case_groups einvp_1_three_state.lib $enable} message] $message
} -result {2 1 {sky130_fd_sc_hd__einvp_1 in the written Liberty: derived arc TE to Z (three_state_enable) is left out by the pending list and still has a timing group}}

# run on a build folder
proc written_liberty {build case} {
    file mkdir [file join $build liberty]
    file copy -force [file join $::offgrid_cases $case] [file join $build liberty mazarc_hd__tt_025C_1v80.lib]
}

test check_offgrid-run-1 {a missing written Liberty is named} -setup {
    set build [file join $scratch empty]
    file mkdir $build
} -body {
    mazarc::check_offgrid::run {hd {inv_8}} tt_025C_1v80 $build test
} -returnCodes error -result "[file join $scratch empty liberty mazarc_hd__tt_025C_1v80.lib]: missing, run the characterisation first"

test check_offgrid-run-2 {a garbled table in the written Liberty names the file, the line and the cause} -setup {
    set build [file join $scratch garbled]
    file mkdir [file join $build liberty]
    set path [file join $build liberty mazarc_hd__tt_025C_1v80.lib]
    file copy -force [file join $cases garbled_inv_8.lib] $path
} -body {
    mazarc::check_offgrid::run {hd {inv_8}} tt_025C_1v80 $build test
} -returnCodes error -result "[file join $scratch garbled liberty mazarc_hd__tt_025C_1v80.lib]:18: sky130_fd_sc_hd__inv_8 in the written Liberty A to Y when \"\" cell_rise values: '0.0x12' is not a number"

test check_offgrid-run-3 {a written cell without timing groups fails} -setup {
    set build [file join $scratch no_timing]
    written_liberty $build inv_8_no_timing.lib
} -body {
    mazarc::check_offgrid::run {hd {inv_8}} tt_025C_1v80 $build test
} -returnCodes error -result {sky130_fd_sc_hd__inv_8 in the written Liberty: derived arc A to Y (combinational) has no timing group}

test check_offgrid-run-4 {an empty cell list and no library judge no point and fail} -setup {
    set build [file join $scratch empty_selection]
    written_liberty $build inv_8_no_timing.lib
} -body {
    list [catch {mazarc::check_offgrid::run [dict create hd {}] tt_025C_1v80 $build test} cells] $cells \
        [catch {mazarc::check_offgrid::run {} tt_025C_1v80 $build test} libraries] $libraries \
        [file exists [file join $build reports offgrid_tt_025C_1v80.md]]
} -result {1 {no unseen points to judge, because the chosen cells have no timing group} 1 {no unseen points to judge, because the chosen cells have no timing group} 0}

test check_offgrid-run-5 {a written library without cells fails for a requested cell and for none} -setup {
    set build [file join $scratch no_cells]
    written_liberty $build no_cells.lib
} -body {
    list [catch {mazarc::check_offgrid::run {hd {inv_8}} tt_025C_1v80 $build test} requested] $requested \
        [catch {mazarc::check_offgrid::run {hd {}} tt_025C_1v80 $build test} none] $none
} -result {1 {sky130_fd_sc_hd__inv_8 in the written Liberty: cell missing} 1 {no unseen points to judge, because the chosen cells have no timing group}}

# run on hd einvp_1 with tables simulated on a small grid
namespace eval capture {
    proc initialize {handle mode} {
        return {initialize finalize write}
    }
    proc finalize {handle} {}
    proc write {handle bytes} {
        return ""
    }
    namespace export *
    namespace ensemble create
}

proc quiet {script} {
    chan push stdout capture
    try {
        return [uplevel 1 $script]
    } finally {
        chan pop stdout
    }
}

proc table_text {kind index_1 index_2 rows} {
    set values [join [lmap row $rows {format {"%s"} [join $row ", "]}] ", "]
    format {%s ("offgrid") { index_1 ("%s"); index_2 ("%s"); values (%s); }} $kind [join $index_1 ", "] [join $index_2 ", "] $values
}

# a group without a load axis is written over the slew alone, with scalar transitions
proc group_text {related type sense index_1 index_2 tables} {
    set text "timing () { related_pin : \"$related\"; timing_type : $type; timing_sense : $sense;"
    foreach kind {cell_rise rise_transition cell_fall fall_transition} {
        if {[llength $index_2]} {
            append text " [table_text $kind $index_1 $index_2 [dict get $tables $kind]]"
        } elseif {[string match *_transition $kind]} {
            append text [format { %s ("scalar") { values ("%s"); }} $kind [dict get $tables $kind]]
        } else {
            append text [format { %s ("offgrid") { index_1 ("%s"); values ("%s"); }} $kind [join $index_1 ", "] [join [dict get $tables $kind] ", "]]
        }
    }
    return "$text }"
}

# the combinational arc takes the slowest of its states, with a generous transition guess for the window
proc combinational_tables {view arc slews loads runs} {
    set benches [lmap state [dict get $arc states] {
        mazarc::timing::arc_bench hd $::corner [dict get $view graph] [dict get $view netlist] $arc $state
    }]
    set grid {}
    foreach position [lsearch -all $benches *] {
        foreach slew $slews {
            foreach load $loads {
                lappend grid [list $position $slew $load 2.0]
            }
        }
    }
    set name offgrid/einvp_1/combinational
    set measured [dict get [quiet {mazarc::run::batch [list [dict create name $name \
        text [mazarc::timing::cell_deck $benches $grid] points [llength $grid]]] -workers 3 -root $runs}] $name]
    set count [expr {[llength $slews] * [llength $loads]}]
    set tables {}
    foreach slew $slews row [lsearch -all $slews *] {
        set rows {}
        foreach load $loads column [lsearch -all $loads *] {
            set index [expr {$row * [llength $loads] + $column}]
            lappend rows [mazarc::timing::slowest_entry [lmap bench $benches position [lsearch -all $benches *] {
                mazarc::timing::point_result $bench [lindex $measured [expr {$position * $count + $index}]]
            }]]
        }
        foreach kind {cell_rise rise_transition cell_fall fall_transition} {
            dict lappend tables $kind [lmap entry $rows {dict get $entry $kind}]
        }
    }
    return $tables
}

set slews {0.01 0.1 1.0}
set loads {0.001 0.01 0.05}
set runs [file join $scratch runs]
set einvp_build [file join $scratch einvp_run]
set text ""
foreach arc [dict get $einvp_view arcs] {
    if {[dict get $arc timing_type] eq "combinational"} {
        append text " " [group_text [dict get $arc related_pin] combinational [dict get $arc timing_sense] $slews $loads \
            [combinational_tables $einvp_view $arc $slews $loads $runs]]
    }
}
foreach arc [quiet {mazarc::tristate::tables hd $corner $einvp_view $slews $loads -workers 3 -root $runs}] {
    set group [dict get $arc group]
    append text " " [group_text [dict get $group related_pin] [dict get $group timing_type] [dict get $group timing_sense] \
        [dict get $group index_1] [dict get $group index_2] $group]
}
file mkdir [file join $einvp_build liberty]
set channel [open [file join $einvp_build liberty mazarc_hd__$corner.lib] w]
puts $channel "library (\"mazarc_hd__$corner\") { cell (\"sky130_fd_sc_hd__einvp_1\") { pin (Z) { direction : output;$text } } }"
close $channel

set einvp_status [catch {quiet {mazarc::check_offgrid::run {hd {einvp_1}} $corner $einvp_build test -workers 3 -root $runs}} einvp_result]
set report [read [set channel [open [file join $einvp_build reports offgrid_$corner.md]]]][close $channel]
set einvp_rows [lmap line [split $report \n] {
    if {![string match "| hd |*" $line]} continue
    lmap field [lrange [split $line |] 1 end-1] {string trim $field}
}]
puts [join [lmap row $einvp_rows {join $row " | "}] \n]
puts "offgrid run on hd einvp_1: $einvp_result"

test check_offgrid-run-6 {every judged row of einvp_1 is listed, and the run fails exactly when a row misses} -body {
    set misses [llength [lsearch -all -index end $einvp_rows MISS]]
    regexp {and (\d+) of (\d+) points miss it} $report -> missed judged
    list [lmap row $einvp_rows {lrange $row 2 5}] $judged [expr {$einvp_status == ($missed > 0)}] [expr {($misses > 0) == ($missed > 0)}] \
        [expr {$einvp_status ? $einvp_result eq "$missed of $judged unseen points miss 5% or 2 ps" : $einvp_result == $judged}]
} -result [list [concat {*}[lmap group {{A combinational} {TE three_state_enable} {TE three_state_disable}} {
    set kinds {cell_rise rise_transition cell_fall fall_transition}
    if {[lindex $group 1] eq "three_state_disable"} {
        set kinds {cell_rise cell_fall}
    }
    lmap kind $kinds {list "[lindex $group 0] to Z" [lindex $group 1] (default) $kind}
}]] 90 1 1 1]

test check_offgrid-run-7 {every ngspice value of einvp_1 is a positive time} -body {
    lsort -unique [lmap row $einvp_rows {expr {[lindex $row 9] > 0}}]
} -result 1

test check_offgrid-run-8 {a three-state point that never reaches its threshold is named by its state, slew and load} -setup {
    set saved [list $mazarc::tristate::enable_floor $mazarc::tristate::enable_slope]
    set mazarc::tristate::enable_floor 0.001
    set mazarc::tristate::enable_slope 0.0
} -body {
    catch {quiet {mazarc::check_offgrid::run {hd {einvp_1}} $corner $einvp_build test -workers 3 -root $runs}} message
    lsearch -all -inline [split $message \n] {point *}
} -cleanup {
    lassign $saved mazarc::tristate::enable_floor mazarc::tristate::enable_slope
} -result {{point 0 of hd/sky130_fd_sc_hd__einvp_1/TE-Z/three_state_enable/offgrid.1 is hd/sky130_fd_sc_hd__einvp_1/TE-Z/three_state_enable/!A at slew 0.037 ns, load 0.036 pF}}

test check_offgrid-run-9 {a disable point whose current never falls to the fraction is named by its state and slew} -setup {
    set saved $mazarc::tristate::disable_fraction
    set mazarc::tristate::disable_fraction 1e-9
} -body {
    catch {quiet {mazarc::check_offgrid::run {hd {einvp_1}} $corner $einvp_build test -workers 3 -root $runs}} message
    lsearch -all -inline [split $message \n] {point *}
} -cleanup {
    set mazarc::tristate::disable_fraction $saved
} -result {{point 0 of hd/sky130_fd_sc_hd__einvp_1/TE-Z/three_state_disable/offgrid.2 is hd/sky130_fd_sc_hd__einvp_1/TE-Z/three_state_disable/!A at slew 0.037 ns}}

file delete -force $scratch
cleanupTests
