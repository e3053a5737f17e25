source [file join [file dirname [info script]] common.tcl]

set scratch [file join /tmp mazarc-timing-[pid]]
file delete -force $scratch
file mkdir $scratch

# numbers within a relative 1e-6, anything else equal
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

# interpolation table
set index_1 {1 2 4}
set index_2 {0.5 1 3}

proc surface {x y} {
    expr {3 + 2 * $x + 5 * $y + 7 * $x * $y + $x ** 2 + 2 * $y ** 2}
}

# bilinear interpolation keeps the bilinear terms and turns each square into its chord over the interval
proc expected_lookup {x0 x1 y0 y1 x y} {
    expr {3 + 2 * $x + 5 * $y + 7 * $x * $y + ($x0 + $x1) * $x - $x0 * $x1 + 2 * (($y0 + $y1) * $y - $y0 * $y1)}
}

set rows [lmap x $index_1 {lmap y $index_2 {surface $x $y}}]

test timing-lookup-1 {points off the grid in both axes, by hand} -body {
    list \
        [mazarc::timing::lookup $index_1 $index_2 $rows 1.5 0.75] \
        [mazarc::timing::lookup $index_1 $index_2 $rows 1.25 2.5] \
        [mazarc::timing::lookup $index_1 $index_2 $rows 3.5 0.6]
} -match near -result [list \
    [expected_lookup 1 2 0.5 1 1.5 0.75] \
    [expected_lookup 1 2 1 3 1.25 2.5] \
    [expected_lookup 2 4 0.5 1 3.5 0.6]]

test timing-lookup-2 {a point in the last interval of both axes} -body {
    mazarc::timing::lookup $index_1 $index_2 $rows 3 2
} -match near -result [expected_lookup 2 4 1 3 3 2]

test timing-lookup-3 {the chord differs from the surface off the grid} -body {
    expr {abs([mazarc::timing::lookup $index_1 $index_2 $rows 3 2] - [surface 3 2]) > 1.0}
} -result 1

test timing-lookup-4 {grid corners return the table value} -body {
    lmap point {{1 0.5} {4 3} {2 1} {1 3} {4 0.5} {2 3}} {
        mazarc::timing::lookup $index_1 $index_2 $rows {*}$point
    }
} -match near -result [lmap point {{1 0.5} {4 3} {2 1} {1 3} {4 0.5} {2 3}} {surface {*}$point}]

test timing-lookup-5 {a slew below the axis is an error} -body {
    mazarc::timing::lookup $index_1 $index_2 $rows 0.99 1
} -returnCodes error -result {value 0.99 lies outside the axis 1 to 4}

test timing-lookup-6 {a load above the axis is an error} -body {
    mazarc::timing::lookup $index_1 $index_2 $rows 2 3.01
} -returnCodes error -result {value 3.01 lies outside the axis 0.5 to 3}

# linear lookup over the slew alone, on a line whose values all differ
set slew_axis {0.01 0.1 0.5 1.5}
set slew_values {0.011 0.009 0.02 0.05}

test timing-lookup-slew-1 {off the grid in the first and middle intervals, by hand} -body {
    list [mazarc::timing::lookup_slew $slew_axis $slew_values 0.04] [mazarc::timing::lookup_slew $slew_axis $slew_values 0.3]
} -match near -result [list [expr {0.011 + (0.009 - 0.011) * 0.03 / 0.09}] [expr {0.009 + (0.02 - 0.009) * 0.2 / 0.4}]]

test timing-lookup-slew-2 {a point in the last interval, and the axis ends} -body {
    list [mazarc::timing::lookup_slew $slew_axis $slew_values 1.2] [mazarc::timing::lookup_slew $slew_axis $slew_values 0.01] \
        [mazarc::timing::lookup_slew $slew_axis $slew_values 1.5]
} -match near -result [list [expr {0.02 + (0.05 - 0.02) * 0.7}] 0.011 0.05]

test timing-lookup-slew-3 {a slew past either end is an error} -body {
    list [catch {mazarc::timing::lookup_slew $slew_axis $slew_values 1.51} message] $message \
        [catch {mazarc::timing::lookup_slew $slew_axis $slew_values 0.0099} message] $message
} -result {1 {value 1.51 lies outside the axis 0.01 to 1.5} 1 {value 0.0099 lies outside the axis 0.01 to 1.5}}

test timing-lookup-slew-4 {a value missing or an axis that does not rise is an error} -body {
    list [catch {mazarc::timing::lookup_slew $slew_axis [lrange $slew_values 0 2] 0.3} message] $message \
        [catch {mazarc::timing::lookup_slew {0.01 0.5 0.1 1.5} $slew_values 0.3} message] $message
} -result {1 {table has 3 values for 4 index_1 points} 1 {the axis 0.01 0.5 0.1 1.5 does not rise at every point}}

test timing-lookup-7 {a table with a row missing is an error} -body {
    mazarc::timing::lookup $index_1 $index_2 [lrange $rows 0 1] 2 1
} -returnCodes error -result {table has 2 rows for 3 index_1 points}

test timing-lookup-8 {a short row is an error} -body {
    mazarc::timing::lookup $index_1 $index_2 [lreplace $rows 1 1 {1 2}] 2 1
} -returnCodes error -result {table row has 2 values for 3 index_2 points}

test timing-lookup-9 {a repeated or falling index value is an error} -body {
    list [catch {mazarc::timing::lookup {1 2 2} $index_2 $rows 1.5 1} repeated] $repeated \
        [catch {mazarc::timing::lookup $index_1 {0.5 3 1} $rows 1.5 1} falling] $falling
} -result {1 {the axis 1 2 2 does not rise at every point} 1 {the axis 0.5 3 1 does not rise at every point}}

# axes
test timing-interval-1 {interval of every kind of value} -body {
    lmap value {1 1.5 2 2.0001 3 4} {mazarc::timing::interval {1 2 4} $value}
} -result {0 0 0 1 1 1}

test timing-interval-2 {values outside the axis and a one-point axis} -body {
    list [catch {mazarc::timing::interval {1 2 4} 0.5} low] $low \
        [catch {mazarc::timing::interval {1 2 4} 4.5} high] $high \
        [catch {mazarc::timing::interval {1} 1} single] $single
} -result {1 {value 0.5 lies outside the axis 1 to 4} 1 {value 4.5 lies outside the axis 1 to 4} 1 {an axis needs two points, got 1}}

test timing-significant-1 {four significant digits unless told} -body {
    list [mazarc::timing::significant 1.23456] [mazarc::timing::significant 1.23456 5] \
        [mazarc::timing::significant 0.000123456] [mazarc::timing::significant -2.34567] \
        [mazarc::timing::significant 2] [mazarc::timing::significant 123456]
} -result {1.235 1.2346 0.0001235 -2.346 2.0 123500.0}

test timing-geometric-1 {slew axis ends, count and growth} -body {
    set axis [mazarc::timing::geometric 0.005 1.5 8]
    set rising 1
    foreach low [lrange $axis 0 end-1] high [lrange $axis 1 end] {
        if {$high <= $low} {
            set rising 0
        }
    }
    list [llength $axis] [lindex $axis 0] [lindex $axis end] $rising
} -result {8 0.005 1.5 1}

test timing-geometric-2 {each value is the geometric step to four digits} -body {
    set axis [mazarc::timing::geometric 0.005 1.5 8]
    set wrong {}
    foreach value $axis position [lsearch -all $axis *] {
        set exact [expr {0.005 * 300.0 ** ($position / 7.0)}]
        if {[format %.4g $value] != $value || abs($value - $exact) > 0.0005 * $exact} {
            lappend wrong $position $value $exact
        }
    }
    set wrong
} -result {}

test timing-geometric-3 {an upper end with more digits is rounded} -body {
    lindex [mazarc::timing::geometric 0.0005 0.312749 8] end
} -result 0.3127

test timing-geometric-4 {ends in the wrong order are refused} -body {
    mazarc::timing::geometric 0.0005 0.0004 8
} -returnCodes error -result {a geometric axis needs 0 < low < high and two points or more, got 0.0005 to 0.0004 in 8}

test timing-geometric-5 {a range too narrow for distinct four-digit values is refused} -body {
    mazarc::timing::geometric 1.0 1.002 8
} -returnCodes error -result {a geometric axis from 1.0 to 1.002 in 8 points repeats a value at four significant digits}

test timing-midpoints-1 {midpoints to four digits} -body {
    list [mazarc::timing::midpoints {1 2 4}] [mazarc::timing::midpoints {0.005 0.01128}] \
        [mazarc::timing::midpoints {1 1.2345}] [mazarc::timing::midpoints {1}]
} -result {{1.5 3.0} 0.00814 1.117 {}}

test timing-checks-1 {grid, midpoints and centres of a 2 by 2 grid} -body {
    lsort [mazarc::timing::checks {1 2} {10 20}]
} -result [lsort {{1 10} {1 20} {1 15.0} {2 10} {2 20} {2 15.0} {1.5 10} {1.5 20} {1.5 15.0}}]

# refinement bound
test timing-misses-1 {just past and just inside 2.5%} -body {
    list [mazarc::timing::misses 0.2 0.1949] [mazarc::timing::misses 0.2 0.1951] \
        [mazarc::timing::misses -0.2 -0.1949] [mazarc::timing::misses -0.2 -0.1951]
} -result {1 0 1 0}

test timing-misses-2 {just past and just inside 1 ps on a short delay} -body {
    list [mazarc::timing::misses 0.01 0.0111] [mazarc::timing::misses 0.01 0.0109] \
        [mazarc::timing::misses 0.0 0.0011] [mazarc::timing::misses 0.0 -0.0009]
} -result {1 0 1 0}

test timing-excess-1 {excess as a share of the bound} -body {
    list [mazarc::timing::excess 0.2 0.195] [mazarc::timing::excess 0.2 0.21] \
        [mazarc::timing::excess 0.01 0.0105] [mazarc::timing::excess 0.0 0.002]
} -match near -result {1.0 2.0 0.5 2.0}

# bilinear values everywhere, so only the planted misses show
set slews {0.1 0.2 0.4}
set loads {0.01 0.02 0.04}
set slew_middles {0.15 0.3}
set load_middles {0.015 0.03}

proc plain {quantity slew load} {
    set base [dict get {cell_rise 0.05 rise_transition 0.002 cell_fall 0.04 fall_transition 0.07} $quantity]
    if {$quantity eq "rise_transition"} {
        return [expr {$base + 0.01 * $slew + 0.1 * $load}]
    }
    expr {$base + 0.8 * $slew + 3.0 * $load + 5.0 * $slew * $load}
}

proc plain_points {} {
    set points {}
    foreach slew [concat $::slews $::slew_middles] {
        foreach load [concat $::loads $::load_middles] {
            foreach quantity {cell_rise rise_transition cell_fall fall_transition} {
                dict set points [mazarc::timing::point_key $slew $load] $quantity [plain $quantity $slew $load]
            }
        }
    }
    return $points
}

# measured value whose miss is ratio times 2.5% of itself
proc missed {points quantity slew load ratio} {
    set predicted [plain $quantity $slew $load]
    dict set points [mazarc::timing::point_key $slew $load] $quantity [expr {$predicted / (1.0 - 0.025 * $ratio)}]
    return $points
}

proc shifted {points quantity slew load shift} {
    dict set points [mazarc::timing::point_key $slew $load] $quantity [expr {[plain $quantity $slew $load] + $shift}]
    return $points
}

proc splits {points} {
    lrange [mazarc::timing::judge $points $::slews $::loads] 0 1
}

test timing-judge-1 {a bilinear grid splits nothing} -body {
    lassign [mazarc::timing::judge [plain_points] $slews $loads] split_slews split_loads worst
    list $split_slews $split_loads [expr {$worst < 1e-6}]
} -result {{} {} 1}

test timing-judge-2 {slew midpoints just past and just inside the bound} -body {
    set points [missed [plain_points] cell_rise 0.15 0.01 1.01]
    splits [missed $points cell_fall 0.3 0.04 0.99]
} -result {0 {}}

test timing-judge-3 {slew midpoints with the two misses swapped} -body {
    set points [missed [plain_points] cell_rise 0.15 0.01 0.99]
    splits [missed $points cell_fall 0.3 0.04 1.01]
} -result {1 {}}

test timing-judge-4 {load midpoints just past and just inside the bound} -body {
    set points [missed [plain_points] fall_transition 0.2 0.015 1.01]
    splits [missed $points cell_rise 0.4 0.03 0.99]
} -result {{} 0}

test timing-judge-5 {load midpoints with the two misses swapped} -body {
    set points [missed [plain_points] fall_transition 0.2 0.015 0.99]
    splits [missed $points cell_rise 0.4 0.03 1.01]
} -result {{} 1}

test timing-judge-6 {the miss is more than 1 ps where 2.5% rules} -body {
    set points [missed [plain_points] cell_rise 0.15 0.01 1.01]
    set measured [dict get $points [mazarc::timing::point_key 0.15 0.01] cell_rise]
    expr {$measured - [plain cell_rise 0.15 0.01] > 0.001}
} -result 1

test timing-judge-7 {1 ps floor on a short transition: 0.9 ps passes} -body {
    splits [shifted [plain_points] rise_transition 0.15 0.02 0.0009]
} -result {{} {}}

test timing-judge-8 {1 ps floor on a short transition: 1.1 ps splits} -body {
    splits [shifted [plain_points] rise_transition 0.15 0.02 0.0011]
} -result {0 {}}

test timing-judge-9 {1 ps floor along the load axis} -body {
    list [splits [shifted [plain_points] rise_transition 0.4 0.03 -0.0009]] \
        [splits [shifted [plain_points] rise_transition 0.4 0.03 -0.0011]]
} -result {{{} {}} {{} 1}}

test timing-judge-10 {a miss at a cell centre alone splits both axes} -body {
    list [splits [missed [plain_points] cell_rise 0.3 0.03 1.2]] \
        [splits [missed [plain_points] cell_fall 0.15 0.03 1.2]]
} -result {{1 1} {0 1}}

test timing-judge-11 {a centre inside an interval already split adds no load split} -body {
    set points [missed [plain_points] cell_rise 0.15 0.01 1.2]
    splits [missed $points cell_rise 0.15 0.015 1.2]
} -result {0 {}}

test timing-judge-12 {the centre rule does not depend on which quantity missed at the edge} -body {
    set edge_in_rise [missed [missed [plain_points] cell_rise 0.15 0.01 1.2] cell_fall 0.15 0.015 1.2]
    set edge_in_fall [missed [missed [plain_points] cell_fall 0.15 0.01 1.2] cell_rise 0.15 0.015 1.2]
    list [splits $edge_in_rise] [splits $edge_in_fall]
} -result {{0 {}} {0 {}}}

test timing-judge-13 {worst excess and its place, larger miss second} -body {
    set points [missed [plain_points] cell_rise 0.15 0.02 1.3]
    lrange [mazarc::timing::judge [missed $points cell_rise 0.3 0.04 1.6] $slews $loads] 2 3
} -match near -result {1.6 {cell_rise 0.3 0.04}}

test timing-judge-14 {worst excess and its place, larger miss first} -body {
    set points [missed [plain_points] cell_rise 0.15 0.02 1.6]
    lrange [mazarc::timing::judge [missed $points cell_rise 0.3 0.04 1.3] $slews $loads] 2 3
} -match near -result {1.6 {cell_rise 0.15 0.02}}

test timing-judge-15 {worst excess across quantities, in both orders} -body {
    set first [missed [missed [plain_points] cell_rise 0.2 0.03 1.6] fall_transition 0.3 0.01 1.3]
    set second [missed [missed [plain_points] cell_rise 0.2 0.03 1.3] fall_transition 0.3 0.01 1.6]
    concat [lrange [mazarc::timing::judge $first $slews $loads] 2 3] \
        [lrange [mazarc::timing::judge $second $slews $loads] 2 3]
} -match near -result {1.6 {cell_rise 0.2 0.03} 1.6 {fall_transition 0.3 0.01}}

test timing-judge-16 {a missing point is an error} -body {
    mazarc::timing::judge [dict remove [plain_points] [mazarc::timing::point_key 0.3 0.03]] $slews $loads
} -returnCodes error -result {no simulated cell_rise at slew 0.3 ns, load 0.03 pF}

# slowest state at every entry
proc state_entry {rise fall {rise_transition 0.5} {fall_transition 0.6}} {
    dict create cell_rise $rise rise_transition $rise_transition cell_fall $fall fall_transition $fall_transition \
        supply_rise [expr {10 * $rise}] supply_fall [expr {10 * $fall}] window 3.0
}

test timing-slowest-entry-1 {each edge takes the slower state with its energy, in both orders, and a larger transition too} -body {
    set early [state_entry 0.30 0.20 0.11 0.21]
    set late [state_entry 0.10 0.40 0.12 0.22]
    list [mazarc::timing::slowest_entry [list $early $late]] [mazarc::timing::slowest_entry [list $late $early]]
} -result [lrepeat 2 {cell_rise 0.30 rise_transition 0.12 supply_rise 3.0 cell_fall 0.40 fall_transition 0.22 supply_fall 4.0}]

test timing-slowest-entry-3 {the transition is the largest of every state, whichever state is slower} -body {
    set slow [state_entry 0.30 0.40 0.10 0.20]
    set fast [state_entry 0.10 0.20 0.15 0.25]
    lmap order [list [list $slow $fast] [list $fast $slow]] {
        set chosen [mazarc::timing::slowest_entry $order]
        list [dict get $chosen cell_rise] [dict get $chosen rise_transition] [dict get $chosen cell_fall] [dict get $chosen fall_transition]
    }
} -result {{0.30 0.15 0.40 0.25} {0.30 0.15 0.40 0.25}}

test timing-slowest-entry-2 {no state, and a state without a delay, fail} -body {
    list [catch {mazarc::timing::slowest_entry {}} none] $none \
        [catch {mazarc::timing::slowest_entry [list [state_entry 0.1 0.2] {cell_fall 0.3}]} missing] $missing
} -result {1 {no state to take the slowest of} 1 {a state has no cell_rise}}

# crossing tables of two states of one arc
proc state_table {cell_rise cell_fall} {
    dict create index_1 {0.01 0.5} index_2 {0.001 0.05} cell_rise $cell_rise cell_fall $cell_fall \
        rise_transition [lmap row $cell_rise {lmap value $row {expr {$value + 1.0}}}] \
        fall_transition [lmap row $cell_fall {lmap value $row {expr {$value + 2.0}}}]
}
set not_b [state_table {{0.30 0.40} {0.50 0.60}} {{0.25 0.35} {0.45 0.55}}]
set b [state_table {{0.10 0.90} {0.20 0.95}} {{0.30 0.30} {0.40 0.50}}]

test timing-slowest-table-1 {crossing tables give the slower state at every entry, in both orders} -body {
    set results {}
    foreach order [list [list $not_b $b] [list $b $not_b]] {
        set slowest [mazarc::timing::slowest_table $order]
        lappend results [lmap kind {cell_rise rise_transition cell_fall fall_transition} {dict get $slowest $kind}]
    }
    set results
} -result [lrepeat 2 {{{0.30 0.90} {0.50 0.95}} {{1.3 1.9} {1.5 1.95}} {{0.30 0.35} {0.45 0.55}} {{2.3 2.35} {2.45 2.55}}}]

test timing-slowest-table-2 {states on different grids are refused} -body {
    mazarc::timing::slowest_table [list $not_b [dict replace $b index_2 {0.001 0.06}]]
} -returnCodes error -result {the states' tables differ in index_2 (0.001 0.05 and 0.001 0.06), so they share no grid}

test timing-slowest-table-3 {a state without a table the first has is refused} -body {
    mazarc::timing::slowest_table [list $not_b [dict remove $b fall_transition]]
} -returnCodes error -result {a state's table has no fall_transition}

# the judge sees every state and the slowest one
proc arc_grid {whens scales} {
    set grid [dict create states {} whens $whens points {}]
    foreach when $whens scale $scales position [lsearch -all $whens *] {
        set id hd/cell/A/Y/$position
        dict lappend grid states $id
        set points {}
        dict for {key values} [plain_points] {
            dict set points $key [dict map {quantity value} $values {expr {$value * $scale}}]
        }
        dict set grid points $id $points
    }
    return $grid
}

test timing-arc-points-1 {one state is judged on its own quantities} -body {
    lassign [mazarc::timing::arc_points [arc_grid {{}} {1.0}]] points names
    list $names [dict get $points [mazarc::timing::point_key 0.2 0.02] cell_rise]
} -match near -result [list {cell_rise rise_transition cell_fall fall_transition} [plain cell_rise 0.2 0.02]]

test timing-arc-points-2 {two states add their own quantities and the slowest, in both orders} -body {
    set results {}
    foreach scales {{1.0 2.0} {2.0 1.0}} {
        lassign [mazarc::timing::arc_points [arc_grid {!B B} $scales]] points names
        set entry [dict get $points [mazarc::timing::point_key 0.2 0.02]]
        lappend results [llength $names] [dict get $entry cell_rise] [dict get $entry "!B cell_rise"] [dict get $entry "B cell_rise"]
    }
    set results
} -match near -result [list 12 [expr {2 * [plain cell_rise 0.2 0.02]}] [plain cell_rise 0.2 0.02] [expr {2 * [plain cell_rise 0.2 0.02]}] \
    12 [expr {2 * [plain cell_rise 0.2 0.02]}] [expr {2 * [plain cell_rise 0.2 0.02]}] [plain cell_rise 0.2 0.02]]

test timing-arc-points-3 {a low miss in the faster state alone, unseen by the slowest, splits its interval} -body {
    set grid [arc_grid {!B B} {1.0 1.0}]
    set key [mazarc::timing::point_key 0.15 0.01]
    dict set grid points hd/cell/A/Y/1 $key cell_fall [expr {[plain cell_fall 0.15 0.01] / (1.0 + 0.025 * 1.2)}]
    lassign [mazarc::timing::arc_points $grid] points names
    lassign [mazarc::timing::judge $points $slews $loads $names] split_slews split_loads worst where
    list $split_slews $split_loads [lindex $where 0]
} -result {0 {} {B cell_fall}}

# output drive from the two probe loads, 0.05 pF and 0.5 pF
set delays {rise {0.1 0.4} fall {0.1 0.4}}
test timing-drive-1 {the smaller load limit of rise and fall ends the axis, in both orders} -body {
    set first [mazarc::timing::drive arc {rise {0.1 0.55} fall {0.1 1.0}} $delays]
    set second [mazarc::timing::drive arc {rise {0.1 1.0} fall {0.1 0.55}} $delays]
    list [dict get $first load_max] [dict get $second load_max]
} -match near -result {0.75 0.75}

test timing-drive-2 {the largest intercept and the largest slope, from different edges, in both orders} -body {
    set first [mazarc::timing::drive arc {rise {0.3 0.75} fall {0.1 1.0}} $delays]
    set second [mazarc::timing::drive arc {rise {0.1 1.0} fall {0.3 0.75}} $delays]
    list {*}[dict get $first drive] {*}[dict get $second drive]
} -match near -result {0.25 2.0 0.25 2.0}

test timing-drive-3 {a transition that does not grow with load fails, on either edge} -body {
    list [catch {mazarc::timing::drive arc {rise {0.2 0.2} fall {0.1 1.0}} $delays} rise] $rise \
        [catch {mazarc::timing::drive arc {rise {0.1 1.0} fall {0.3 0.25}} $delays} fall] $fall
} -result {1 {arc: rise transition does not grow with load (0.2 ns at 50 fF, 0.2 ns at 500 fF)} 1 {arc: fall transition does not grow with load (0.3 ns at 50 fF, 0.25 ns at 500 fF)}}

test timing-drive-4 {a missing edge fails} -body {
    mazarc::timing::drive arc {rise {0.1 1.0}} $delays
} -returnCodes error -result {arc: no fall transition at both probe loads}

# delays at 0.05 pF and 0.5 pF: rise 0.3 + 1.0 x load and fall 0.02 + 2.0 x load, so no-load delays 0.3 and 0.02 ns
test timing-drive-5 {the latency is the larger no-load delay of the two edges, in both orders} -body {
    set transitions {rise {0.1 1.0} fall {0.1 1.0}}
    set first [mazarc::timing::drive arc $transitions {rise {0.35 0.8} fall {0.12 1.02}}]
    set second [mazarc::timing::drive arc $transitions {rise {0.12 1.02} fall {0.35 0.8}}]
    list [dict get $first latency] [dict get $second latency]
} -match near -result {0.3 0.3}

test timing-drive-6 {a delay line through zero below no load gives no latency} -body {
    dict get [mazarc::timing::drive arc {rise {0.1 1.0} fall {0.1 1.0}} {rise {0.01 1.0} fall {0.02 1.1}}] latency
} -match near -result 0.0

test timing-drive-7 {a missing or non-positive probe delay fails} -body {
    set transitions {rise {0.1 1.0} fall {0.1 1.0}}
    list [catch {mazarc::timing::drive arc $transitions {rise {0.1 0.4}}} missing] $missing \
        [catch {mazarc::timing::drive arc $transitions {rise {0.1 0.4} fall {0.1 {}}}} empty] $empty \
        [catch {mazarc::timing::drive arc $transitions {rise {-0.01 0.4} fall {0.1 0.4}}} negative] $negative
} -result {1 {arc: no fall delay at both probe loads} 1 {arc: fall delay  ns at a probe load is not a delay} 1 {arc: rise delay -0.01 ns at a probe load is not a delay}}

# rise follows 0.1 ns + 1.0 ns/pF through the probes at 50 fF and 500 fF with 40 ps at the least load, 0.5 fF;
# fall follows 0.02 ns + 0.5 ns/pF with 10 ps there
test timing-guess-1 {each edge runs straight from its least load's transition below the first probe load, and along its line above} -body {
    set bench {drive {0.1 1.0} edges {rise {0.1 1.0 0.04} fall {0.02 0.5 0.01}}}
    concat [mazarc::timing::transition_guess $bench 0.0005] [mazarc::timing::transition_guess $bench 0.02525] \
        [mazarc::timing::transition_guess $bench 0.05] [mazarc::timing::transition_guess $bench 0.1] \
        [mazarc::timing::transition_guess {drive {0.1 1.0}} 0.0016]
} -match near -result {0.04 0.01 0.095 0.0275 0.15 0.045 0.2 0.07 0.1016 0.1016}

test timing-light-1 {the transition of each edge at the least load} -body {
    mazarc::timing::light arc {rise_transition 0.03 fall_transition 0.05}
} -result {rise 0.03 fall 0.05}

test timing-light-2 {a missing or non-positive transition at the least load fails} -body {
    list [catch {mazarc::timing::light arc {rise_transition 0.03}} missing] $missing \
        [catch {mazarc::timing::light arc {rise_transition 0.03 fall_transition {}}} empty] $empty \
        [catch {mazarc::timing::light arc {rise_transition 0 fall_transition 0.05}} zero] $zero
} -result {1 {arc: no fall transition at the least load} 1 {arc: fall transition  ns at the least load is not a transition} 1 {arc: rise transition 0 ns at the least load is not a transition}}

test timing-refine-1 {chosen intervals gain their midpoints} -body {
    mazarc::timing::refine_axis {1 2 4 8} {0 2}
} -result {{1 1.5 2 4 6.0 8} 0}

test timing-refine-2 {an axis of 23 points takes one more and reports the cap} -body {
    set axis {}
    for {set i 1} {$i <= 23} {incr i} {
        lappend axis $i
    }
    lassign [mazarc::timing::refine_axis $axis {3 7}] refined capped
    list [llength $refined] [lrange $refined 3 5] [lsearch $refined 8.5] $capped
} -result {24 {4 4.5 5} -1 1}

test timing-refine-3 {an axis that fills exactly 24 points is not capped} -body {
    set axis {}
    for {set i 1} {$i <= 22} {incr i} {
        lappend axis $i
    }
    lassign [mazarc::timing::refine_axis $axis {0 12}] refined capped
    list [llength $refined] $capped
} -result {24 0}

test timing-refine-4 {a full axis stays as it is} -body {
    set axis {}
    for {set i 1} {$i <= 24} {incr i} {
        lappend axis $i
    }
    lassign [mazarc::timing::refine_axis $axis {0}] refined capped
    list [expr {$refined eq $axis}] $capped
} -result {1 1}

test timing-refine-5 {repeated splitting never passes 24 points} -body {
    set axis [mazarc::timing::geometric 0.005 1.5 8]
    set sizes {}
    set caps {}
    for {set round 0} {$round < 3} {incr round} {
        lassign [mazarc::timing::refine_axis $axis [lsearch -all [lrange $axis 1 end] *]] axis capped
        lappend sizes [llength $axis]
        lappend caps $capped
    }
    list $sizes $caps
} -result {{15 24 24} {0 1 1}}

test timing-refine-6 {no intervals leave the axis alone} -body {
    mazarc::timing::refine_axis {1 2 4} {}
} -result {{1 2 4} 0}

test timing-refine-grid-1 {a split grows its axis and leaves the grid open, with the round's worst recorded} -body {
    set grid [mazarc::timing::refine_grid {slews {1 2 4} loads {1 3} rounds 0 done 0 capped 0} {1} {} 1.7 {cell_rise 3 2}]
    lmap key {slews loads rounds done capped worst where} {dict get $grid $key}
} -result {{1 2 3.0 4} {1 3} 1 0 0 1.7 {cell_rise 3 2}}

test timing-refine-grid-2 {no split leaves the grid done and not capped} -body {
    set grid [mazarc::timing::refine_grid {slews {1 2 4} loads {1 3} rounds 2 done 0 capped 0} {} {} 0.4 {}]
    lmap key {slews loads rounds done capped} {dict get $grid $key}
} -result {{1 2 4} {1 3} 3 1 0}

test timing-refine-grid-3 {a split that a full load axis cannot take leaves the grid done and capped} -body {
    set loads [mazarc::timing::geometric 0.001 0.1 24]
    set grid [mazarc::timing::refine_grid [dict create slews {1 2} loads $loads rounds 5 done 0 capped 0] {} {3} 1.2 {}]
    list [llength [dict get $grid loads]] [dict get $grid done] [dict get $grid capped]
} -result {24 1 1}

# results in Liberty units
test timing-point-result-1 {seconds to ns and supply charge to pJ} -body {
    set measured {cell_rise 1.25e-10 rise_transition 2.5e-10 cell_fall 8e-11 fall_transition 1.5e-10
        charge_rise -5e-14 charge_fall -2e-14 window 3e-9}
    set result [mazarc::timing::point_result {vdd 1.8} $measured]
    lmap key {cell_rise rise_transition cell_fall fall_transition supply_rise supply_fall window} {dict get $result $key}
} -match near -result [list 0.125 0.25 0.08 0.15 [expr {5e-14 * 1.8 / 1e-12}] [expr {2e-14 * 1.8 / 1e-12}] 3.0]

test timing-capacitance-1 {charge over swing, each edge on its own} -body {
    set result [mazarc::timing::capacitance_result {vdd 1.8} {charge_rise -1.8e-14 charge_fall 3.6e-14}]
    list [dict get $result rise_capacitance] [dict get $result fall_capacitance]
} -match near -result {0.01 0.02}

# leakage from the supply side and from the ground side
proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# progress lines of the runner are kept out of the test log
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

proc quiet_batch {jobs root} {
    chan push stdout capture
    try {
        return [mazarc::run::batch $jobs -workers 2 -root $root]
    } finally {
        chan pop stdout
    }
}

proc leakage_runs {} {
    global scratch
    set name sky130_fd_sc_hdll__inv_8
    set graph [mazarc::netlist::read_cell [mazarc::kit::netlist_file hdll] $name]
    set netlist [mazarc::netlist::write_normalised $graph [file join $scratch netlists $name.spice]]
    set product [mazarc::timing::leakage_deck hdll tt_025C_1v80 $graph $netlist {A}]
    set ground [mazarc::deck::fill [read_text [file join $::root tests cases timing leakage_ground.sp]] \
        [dict create models [mazarc::kit::model_file] netlist $netlist gmin [expr {$mazarc::timing::leakage_gmin / 10.0}]]]
    set jobs [list \
        [dict create name leakage/product text $product points 2] \
        [dict create name leakage/ground text $ground points 2]]
    set results [quiet_batch $jobs [file join $scratch runs]]
    list [lmap point [dict get $results leakage/product] {dict get $point leakage}] \
        [lmap point [dict get $results leakage/ground] {dict get $point leakage}] \
        [lmap point [dict get $results leakage/product] {mazarc::timing::leakage_result product $point}]
}

# the ground-side deck is a second simulation at a tenth of the product's gmin
test timing-leakage-1 {supply side and ground side at a tenth of gmin agree within 1% in both states} -setup {
    lassign [leakage_runs] product ground results
} -body {
    set far {}
    foreach state {0 1} {
        set supply [lindex $product $state]
        set sunk [lindex $ground $state]
        if {!($sunk > 0) || abs($supply - $sunk) > 0.01 * $sunk} {
            lappend far [format "state %d: %.4g W from the supplies, %.4g W into ground" $state $supply $sunk]
        }
    }
    set far
} -result {}

test timing-leakage-2 {the states differ by more than the 2% agreement, so a swap shows} -body {
    lassign $ground low high
    list [expr {abs($high - $low) > 0.04 * max($low, $high)}] \
        [expr {abs([lindex $product 0] - $low) < abs([lindex $product 0] - $high)}] \
        [expr {abs([lindex $product 1] - $high) < abs([lindex $product 1] - $low)}]
} -result {1 1 1}

test timing-leakage-3 {hdll inv_8 leakage is its own, not the default gmin's} -body {
    list [lmap result $results {expr {[dict get $result moved_pct] < 1.0}}] \
        [lmap result $results {expr {[dict get $result value] < 10e-3}}]
} -result {{1 1} {1 1}}

# settled leakage limit
test timing-leakage-4 {a move just under 1% passes, at and past it fails, from either side} -body {
    set results {}
    foreach value {1.0099e-12 0.9901e-12 1.0101e-12 0.9899e-12} {
        lappend results [catch {mazarc::timing::leakage_result deck [dict create leakage $value leakage_lower 1e-12]} message]
    }
    lappend results $message
} -result {0 0 1 1 {deck: leakage moves by 1.01% (9.899e-13 W at gmin 1e-17, 1e-12 W at 1e-18), so gmin still sets it}}

test timing-leakage-5 {power in nW and the move in percent} -body {
    set result [mazarc::timing::leakage_result deck {leakage 2.5e-12 leakage_lower 2.49e-12}]
    list [dict get $result value] [dict get $result moved_pct]
} -match near -result [list 0.0025 [expr {100 * 0.01 / 2.49}]]

test timing-leakage-6 {a missing or non-positive value fails} -body {
    list [catch {mazarc::timing::leakage_result deck {leakage 1e-12}} missing] $missing \
        [catch {mazarc::timing::leakage_result deck {leakage 1e-12 leakage_lower 0.0}} zero] $zero
} -result {1 {deck: no leakage_lower in the measure} 1 {deck: leakage of 0 W at gmin 1e-18 is not positive}}

test timing-leakage-7 {the deck solves every state at gmin and at a tenth of it, after each reset} -body {
    set graph [mazarc::netlist::read_cell [mazarc::kit::netlist_file hd] sky130_fd_sc_hd__inv_8]
    set text [mazarc::timing::leakage_deck hd tt_025C_1v80 $graph [file join $scratch inv_8.spice] {A}]
    regexp -all -inline {reset\noption gmin=\S+\nop\n[^\n]+\n[^\n]+\noption gmin=\S+\nop} $text
} -result [list "reset\noption gmin=1e-17\nop\nlet leakage = -(i(vsupply) + i(vnwell)) * 1.8\nset leakage = \$&leakage\noption gmin=1e-18\nop" \
    "reset\noption gmin=1e-17\nop\nlet leakage = -(i(vsupply) + i(vnwell)) * 1.8\nset leakage = \$&leakage\noption gmin=1e-18\nop"]

test timing-deck-size-1 {300 points a deck until the round is short, then shared by the workers down to 60} -body {
    lmap {total workers} {5000 8 2400 8 2401 8 1000 8 100 8 1000 2 0 8} {mazarc::timing::deck_size $total $workers}
} -result {300 300 300 125 60 300 60}

# several states of one cell in one deck
test timing-cell-deck-1 {two states of xnor2_1 share a deck, each point setting every input and the load by alter} -body {
    set view [mazarc::flow::cell_view hd xnor2_1 [file join $scratch build]]
    set arc [lindex [dict get $view arcs] 0]
    set benches [lmap state [dict get $arc states] {
        dict merge [mazarc::timing::arc_bench hd tt_025C_1v80 [dict get $view graph] [dict get $view netlist] $arc $state] {drive {0.01 2.0}}
    }]
    set text [mazarc::timing::cell_deck $benches {{0 0.1 0.01 0.05} {1 0.1 0.01 0.05}}]
    list [regexp -all -inline -line {^vinput_.*$} $text] [regexp -all -inline -line {^\.param .*$} $text] \
        [regexp -all -inline -line {^alter .*$} $text] [regexp -all -line {^(reset|alterparam.*)$} $text] \
        [regexp -all -inline -line {^cload .*$} $text]
} -result {{{vinput_A A 0 pwl(0 0 1n 0 2n 0 3n 0 4n 0)} {vinput_B B 0 pwl(0 0 1n 0 2n 0 3n 0 4n 0)}} {{.param vdd=1.8}} {{alter @vinput_A[pwl] = [ 0 0 2e-11 0 1.866666667e-10 1.8 4.866666667e-10 1.8 6.533333333e-10 0 ]} {alter @vinput_B[pwl] = [ 0 0 2e-11 0 1.866666667e-10 0 4.866666667e-10 0 6.533333333e-10 0 ]} {alter cload = 1e-14} {alter @vinput_A[pwl] = [ 0 0 2e-11 0 1.866666667e-10 1.8 4.866666667e-10 1.8 6.533333333e-10 0 ]} {alter @vinput_B[pwl] = [ 0 1.8 2e-11 1.8 1.866666667e-10 1.8 4.866666667e-10 1.8 6.533333333e-10 1.8 ]} {alter cload = 1e-14}} 0 {{cload Y 0 1f}}}

# slew 0.06 ns (ramp 0.1 ns) at 10 fF: transition guess 0.06 ns, window 0.1 + 4 x 0.06 + 0.1 = 0.44 ns, stop 0.02 + 2 x 0.44 ns
test timing-window-1 {a latency of 0.25 ns lengthens both windows of a point by it} -body {
    set view [mazarc::flow::cell_view hd xnor2_1 [file join $scratch build]]
    set arc [lindex [dict get $view arcs] 0]
    set bench [dict merge [mazarc::timing::arc_bench hd tt_025C_1v80 [dict get $view graph] [dict get $view netlist] $arc \
        [lindex [dict get $arc states] 0]] {drive {0.05 1.0}}]
    set plain [mazarc::timing::point_lines $bench 0 0.06 0.01]
    dict set bench latency 0.25
    set late [mazarc::timing::point_lines $bench 0 0.06 0.01]
    list [regexp -inline {tran \S+ \S+} $plain] [regexp -inline {tran \S+ \S+} $late]
} -result {{{tran 6e-12 9e-10}} {{tran 6e-12 1.4e-09}}}

test timing-cell-deck-2 {states of two cells are refused in one deck} -body {
    set xnor [mazarc::flow::cell_view hd xnor2_1 [file join $scratch build]]
    set inv [mazarc::flow::cell_view hd inv_8 [file join $scratch build]]
    set benches [lmap view [list $xnor $inv] {
        set arc [lindex [dict get $view arcs] 0]
        mazarc::timing::arc_bench hd tt_025C_1v80 [dict get $view graph] [dict get $view netlist] $arc [lindex [dict get $arc states] 0]
    }]
    mazarc::timing::cell_deck $benches {{0 0.1 0.01 0.05} {1 0.1 0.01 0.05}}
} -returnCodes error -result {one delay deck holds one cell and output, not hd/sky130_fd_sc_hd__xnor2_1/A-Y/!B and hd/sky130_fd_sc_hd__inv_8/A-Y}

file delete -force $scratch
cleanupTests
