source [file join [file dirname [info script]] common.tcl]

set scratch [file join /tmp mazarc-flow-[pid]]
file delete -force $scratch
file mkdir $scratch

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

# input states, most significant bit first
test flow-state-1 {state text per input, first input most significant} -body {
    list [mazarc::flow::state_text {A B} 2] [mazarc::flow::state_text {A B} 0] [mazarc::flow::state_text {A B} 1] \
        [mazarc::flow::state_text {A B C} 5] [mazarc::flow::state_text {A} 1]
} -result {A&!B !A&!B !A&B A&!B&C A}

test flow-state-2 {the leakage deck sets the levels that the state text names} -body {
    set graph [mazarc::netlist::read_cell [mazarc::kit::netlist_file hd] sky130_fd_sc_hd__xnor2_1]
    set text [mazarc::timing::leakage_deck hd tt_025C_1v80 $graph [file join $scratch xnor2_1.spice] {A B}]
    set levels [regexp -all -inline {alterparam level_(\w+) = (\S+)} $text]
    set states {}
    foreach {line_a pin_a level_a line_b pin_b level_b} $levels {
        lappend states [join [list [expr {$level_a > 0 ? $pin_a : "!$pin_a"}] [expr {$level_b > 0 ? $pin_b : "!$pin_b"}]] &]
    }
    list $states [lmap state {0 1 2 3} {mazarc::flow::state_text {A B} $state}]
} -result {{!A&!B !A&B A&!B A&B} {!A&!B !A&B A&!B A&B}}

# side inputs for pin capacitance
set views [dict create]
foreach cell {einvp_1 xnor2_1} {
    dict set views $cell [mazarc::flow::cell_view hd $cell [file join $scratch build]]
}

test flow-sides-1 {a pin with a combinational arc takes its first sensitising state} -body {
    list [mazarc::flow::capacitance_sides [dict get $views einvp_1] A] \
        [mazarc::flow::capacitance_sides [dict get $views xnor2_1] A] \
        [mazarc::flow::capacitance_sides [dict get $views xnor2_1] B]
} -result {{TE 1} {B 0} {A 0}}

test flow-sides-2 {an enable pin holds every other input low} -body {
    mazarc::flow::capacitance_sides [dict get $views einvp_1] TE
} -result {A 0}

# internal power in pJ
set energy_table {
    index_1 {0.1 0.5} index_2 {0.01 0.05}
    supply_rise {{0.05 0.12} {0.09 0.21}}
    supply_fall {{0.03 0.04} {0.035 0.045}}
    window {{2.0 3.0} {2.5 3.5}}
}

test flow-power-1 {one entry worked out by hand} -body {
    set power [mazarc::flow::internal_power $energy_table 1.8 10000.0]
    list [lindex [dict get $power rise_power] 1 1] [lindex [dict get $power fall_power] 1 1]
} -match near -result [list [expr {0.21 - 0.05 * 1.8 * 1.8 - 10000e-9 * 3.5e-9 / 1e-12}] [expr {0.045 - 10000e-9 * 3.5e-9 / 1e-12}]]

test flow-power-2 {each entry takes the load of its own column and the window of its own entry} -body {
    set power [mazarc::flow::internal_power $energy_table 1.8 10000.0]
    concat [dict get $power index_1] [dict get $power index_2] {*}[dict get $power rise_power] {*}[dict get $power fall_power]
} -match near -result [list 0.1 0.5 0.01 0.05 \
    [expr {0.05 - 0.0324 - 0.02}] [expr {0.12 - 0.162 - 0.03}] [expr {0.09 - 0.0324 - 0.025}] [expr {0.21 - 0.162 - 0.035}] \
    [expr {0.03 - 0.02}] [expr {0.04 - 0.03}] [expr {0.035 - 0.025}] [expr {0.045 - 0.035}]]

test flow-power-3 {no leakage leaves the supply energy on a fall} -body {
    concat {*}[dict get [mazarc::flow::internal_power $energy_table 1.8 0.0] fall_power]
} -match near -result {0.03 0.04 0.035 0.045}

# the slowest state goes to the default timing group
proc delay_table {sense when scale} {
    set rows [list [list [expr {0.1 * $scale}] [expr {0.2 * $scale}]] [list [expr {0.3 * $scale}] [expr {0.4 * $scale}]]]
    dict create bench [dict create sense $sense when $when] index_1 {0.01 0.5} index_2 {0.001 0.05} \
        cell_rise $rows rise_transition $rows cell_fall $rows fall_transition $rows \
        supply_rise {{0.01 0.02} {0.03 0.04}} supply_fall {{0.01 0.02} {0.03 0.04}} window {{1.0 1.0} {1.0 1.0}}
}

set xnor_tables [dict create \
    hd/xnor2_1/A/Y/0 [delay_table negative_unate !B 1.0] \
    hd/xnor2_1/A/Y/1 [delay_table positive_unate B 2.0] \
    hd/xnor2_1/B/Y/0 [delay_table negative_unate !A 3.0] \
    hd/xnor2_1/B/Y/1 [delay_table positive_unate A 1.5]]
set xnor_capacitances {A {rise_capacitance 0.004 fall_capacitance 0.0042} B {rise_capacitance 0.005 fall_capacitance 0.0052}}
set xnor_leakages {{when !A&!B value 1.0} {when !A&B value 2.0} {when A&!B value 3.0} {when A&B value 4.0}}

proc default_group {model related} {
    foreach group [dict get $model pins Y timing] {
        if {[dict get $group related_pin] eq $related && [dict get $group when] eq ""} {
            return $group
        }
    }
    error "no default group for $related"
}

test flow-model-1 {the slower state is the default, second for A and first for B} -body {
    set model [mazarc::flow::cell_model [dict get $views xnor2_1] tt_025C_1v80 $xnor_tables $xnor_capacitances $xnor_leakages 1.8]
    list [lindex [dict get [default_group $model A] cell_rise] 0 0] [lindex [dict get [default_group $model B] cell_rise] 0 0]
} -match near -result {0.2 0.3}

test flow-model-2 {groups per state plus a default, with the arc sense on the default} -body {
    set model [mazarc::flow::cell_model [dict get $views xnor2_1] tt_025C_1v80 $xnor_tables $xnor_capacitances $xnor_leakages 1.8]
    list [lmap group [dict get $model pins Y timing] {list [dict get $group related_pin] [dict get $group when] [dict get $group timing_sense]}] \
        [llength [dict get $model pins Y internal_power]] [dict get $model pins Y max_capacitance]
} -result {{{A !B negative_unate} {A B positive_unate} {A {} non_unate} {B !A negative_unate} {B A positive_unate} {B {} non_unate}} 6 0.05}

# crossing states: the default takes the slower at every entry
proc crossing_table {sense when cell_rise supply_rise} {
    set table [delay_table $sense $when 1.0]
    dict set table cell_rise $cell_rise
    dict set table supply_rise $supply_rise
    return $table
}
set not_b [crossing_table negative_unate !B {{0.30 0.40} {0.50 0.60}} {{0.01 0.02} {0.03 0.04}}]
set b [crossing_table positive_unate B {{0.10 0.90} {0.20 0.95}} {{0.11 0.12} {0.13 0.14}}]

proc crossing_model {first second} {
    set tables [dict merge $::xnor_tables [dict create hd/xnor2_1/A/Y/0 $first hd/xnor2_1/A/Y/1 $second]]
    mazarc::flow::cell_model [dict get $::views xnor2_1] tt_025C_1v80 $tables $::xnor_capacitances $::xnor_leakages 1.8
}

proc default_power {model related} {
    foreach power [dict get $model pins Y internal_power] {
        if {[dict get $power related_pin] eq $related && [dict get $power when] eq ""} {
            return $power
        }
    }
    error "no default internal_power for $related"
}

test flow-model-3 {crossing tables give the slower state at every entry, in both orders} -body {
    set results {}
    foreach order [list [list $not_b $b] [list $b $not_b]] {
        set model [crossing_model {*}$order]
        lappend results [dict get [default_group $model A] cell_rise]
    }
    set results
} -result [lrepeat 2 {{0.30 0.90} {0.50 0.95}}]

test flow-model-4 {the default rise_power follows the state whose cell_rise it takes} -body {
    set model [crossing_model $not_b $b]
    set power [mazarc::flow::internal_power $not_b 1.8 2.5]
    set other [mazarc::flow::internal_power $b 1.8 2.5]
    set rows [dict get [default_power $model A] rise_power]
    list [expr {[lindex $rows 0 0] == [lindex [dict get $power rise_power] 0 0]}] \
        [expr {[lindex $rows 0 1] == [lindex [dict get $other rise_power] 0 1]}] \
        [expr {[lindex [dict get $power rise_power] 0 0] != [lindex [dict get $other rise_power] 0 0]}]
} -result {1 1 1}

# max_capacitance
test flow-max-capacitance-1 {the smallest load end over every group, in both orders} -body {
    set near {index_2 {0.001 0.04}}
    set far {index_2 {0.001 0.01 0.05}}
    list [mazarc::flow::max_capacitance [list $near $far]] [mazarc::flow::max_capacitance [list $far $near]]
} -result {0.04 0.04}

test flow-max-capacitance-2 {a pin without timing groups fails} -body {
    mazarc::flow::max_capacitance {}
} -returnCodes error -result {no timing group with a load axis to take a load end from}

test flow-max-capacitance-4 {a group over the slew alone gives no load end} -body {
    list [mazarc::flow::max_capacitance {{index_2 {0.001 0.04}} {index_2 {}}}] \
        [catch {mazarc::flow::max_capacitance {{index_2 {}}}} message] $message
} -result {0.04 1 {no timing group with a load axis to take a load end from}}

test flow-max-capacitance-3 {the written pin takes the smaller load end of its two arcs} -body {
    set tables $xnor_tables
    dict set tables hd/xnor2_1/B/Y/0 index_2 {0.001 0.03}
    dict set tables hd/xnor2_1/B/Y/1 index_2 {0.001 0.03}
    set model [mazarc::flow::cell_model [dict get $views xnor2_1] tt_025C_1v80 $tables $xnor_capacitances $xnor_leakages 1.8]
    dict get $model pins Y max_capacitance
} -result 0.03

# shipped leakage of the same state
set shipped_leakages {{when A&!B value 0.003} {when !A&!B value 0.001} {when A&B value 0.004} {when !A&B value 0.002}}

test flow-kit-leakage-1 {each vector finds the one shipped state whose when holds} -body {
    lmap vector {{A 0 B 0} {A 0 B 1} {A 1 B 0} {A 1 B 1}} {mazarc::flow::kit_leakage $shipped_leakages $vector}
} -result {0.001 0.002 0.003 0.004}

test flow-kit-leakage-2 {no state or two states that hold fail} -body {
    list [catch {mazarc::flow::kit_leakage [lrange $shipped_leakages 0 0] {A 0 B 0}} none] $none \
        [catch {mazarc::flow::kit_leakage [concat $shipped_leakages {{when !B value 0.1}}] {A 0 B 0}} two] $two
} -result {1 {0 shipped leakage states hold for the inputs A 0 B 0, expected one} 1 {2 shipped leakage states hold for the inputs A 0 B 0, expected one}}

# a state of 0.0025 nW (2.5 pW) that moved 0.1% at a tenth of gmin
set leakage_state {when !A&B vector {A 0 B 1} value 0.0025 moved_pct 0.1}

test flow-kit-leakage-4 {a row beside the shipped state, and none shipped where the kit gives no states} -body {
    list [mazarc::flow::leakage_row hd xnor2_1 $leakage_state $shipped_leakages] [mazarc::flow::leakage_row hdll xnor2_1 $leakage_state {}]
} -result {{| hd | xnor2_1 | !A&B | 2.5 | 2 | 1.25 | 0.10% |} {| hdll | xnor2_1 | !A&B | 2.5 | none shipped | - | 0.10% |}}

test flow-kit-leakage-5 {the hdll Liberty of ss_n40C_1v44 holds no leakage states, where hd does} -body {
    list [llength [mazarc::flow::kit_leakages hdll ss_n40C_1v44 o2bb2ai_1]] [llength [mazarc::flow::kit_leakages hd ss_n40C_1v44 o2bb2ai_1]]
} -result {0 16}

test flow-kit-leakage-3 {hd inv_8 shipped states are read in nW from the kit's Liberty} -body {
    set shipped [mazarc::flow::kit_leakages hd tt_025C_1v80 inv_8]
    list [llength $shipped] [expr {[mazarc::flow::kit_leakage $shipped {A 0}] != [mazarc::flow::kit_leakage $shipped {A 1}]}]
} -result {2 1}

# cost per transient point from the runner's timings
set fitted_timings {
    {name hd/sky130_fd_sc_hd__inv_8/A-Y/delay.10.0 seconds 9.0 points 10}
    {name hd/sky130_fd_sc_hd__inv_8/A/capacitance seconds 50.0 points 1}
    {name hdll/sky130_fd_sc_hdll__xnor2_1/A-Y/B/delay.40.0 seconds 15.0 points 40}
    {name hd/sky130_fd_sc_hd__inv_8/leakage seconds 100.0 points 2}
    {name hd/sky130_fd_sc_hd__xnor2_1/B-Y/!A/delay.20.0 seconds 11.0 points 20}
    {name hd/sky130_fd_sc_hd__xnor2_1/B-Y/!A/offgrid.0.0 seconds 80.0 points 9}
}

test flow-cost-1 {slope and intercept over the delay decks only} -setup {
    set saved $mazarc::run::timings
    set mazarc::run::timings $fitted_timings
} -body {
    set cost [mazarc::flow::point_cost]
    lmap key {decks points seconds per_point load} {dict get $cost $key}
} -cleanup {
    set mazarc::run::timings $saved
} -match near -result {3 70 35.0 0.2 7.0}

test flow-cost-2 {fewer than two deck sizes give no figure} -setup {
    set saved $mazarc::run::timings
} -body {
    set results {}
    foreach timings [list {} [lrange $fitted_timings 0 1] \
            {{name a/delay.10.0 seconds 9.0 points 10} {name b/delay.10.1 seconds 9.5 points 10}}] {
        set mazarc::run::timings $timings
        lappend results [mazarc::flow::point_cost]
    }
    set results
} -cleanup {
    set mazarc::run::timings $saved
} -result {{} {} {}}

test flow-deck-seconds-1 {every deck's seconds, and points of delay, three-state and turn-off decks only} -setup {
    set saved $mazarc::run::timings
    set mazarc::run::timings [concat $fitted_timings {{name hd/sky130_fd_sc_hd__einvp_1/three_state.30.0 seconds 12.0 points 30}
        {name hd/sky130_fd_sc_hd__einvp_1/disable.15.0 seconds 4.0 points 15}}]
} -body {
    set spent [mazarc::flow::deck_seconds]
    lmap key {decks seconds points} {dict get $spent $key}
} -cleanup {
    set mazarc::run::timings $saved
} -match near -result {8 281.0 115}

file delete -force $scratch
# three-state arcs in the cell model: timing groups on grids of their own, internal power per state
set einvp_benches [mazarc::tristate::view_benches hd tt_025C_1v80 [dict get $views einvp_1]]
proc three_state_arc {type slews loads} {
    set states {}
    foreach bench $::einvp_benches {
        if {[dict get $bench timing_type] ne $type} {
            continue
        }
        set edge [dict get $bench output_edge]
        lappend states [dict create bench $bench entries [lmap slew $slews {
            lmap load $loads {dict create supply_$edge 0.1 bench_$edge 0.0 start_level 0.0 end_level 0.0 window 1.0}
        }]]
    }
    set group [dict create related_pin TE pin Z timing_type $type timing_sense positive_unate when "" index_1 $slews index_2 $loads]
    foreach kind {cell_rise rise_transition cell_fall fall_transition} {
        dict set group $kind [lmap slew $slews {lmap load $loads {expr {0.1}}}]
    }

    # a disable group holds its delays over the slew alone, and its energies on a grid with loads
    if {$type eq "three_state_disable"} {
        dict set group index_2 {}
        dict set group cell_rise [lmap slew $slews {expr {0.01 + 0.02 * $slew}}]
        dict set group cell_fall [lmap slew $slews {expr {0.05 + 0.25 * $slew}}]
        dict set group rise_transition 0.0
        dict set group fall_transition 0.0
    }
    dict create group $group states $states power_index_1 $slews power_index_2 $loads
}
set einvp_arcs [list [three_state_arc three_state_enable {0.01 0.1 0.5} {0.001 0.05}] \
    [three_state_arc three_state_disable {0.01 0.2 0.5 1.5} {0.001 0.01 0.05}]]
set einvp_tables [dict create hd/einvp_1/A/Z/0 [delay_table negative_unate TE 1.0]]
set einvp_capacitances {A {rise_capacitance 0.002 fall_capacitance 0.002} TE {rise_capacitance 0.003 fall_capacitance 0.003}
    Z {rise_capacitance 0.0015 fall_capacitance 0.0016}}
set einvp_leakages {{when !A&!TE value 1.0} {when !A&TE value 1.0} {when A&!TE value 1.0} {when A&TE value 1.0}}

test flow-three-state-1 {Z holds the A group and each three-state group on its own grid, and power per state of A} -body {
    set model [mazarc::flow::cell_model [dict get $views einvp_1] tt_025C_1v80 $einvp_tables $einvp_capacitances $einvp_leakages 1.8 $einvp_arcs]
    list [lmap group [dict get $model pins Z timing] {
            list [dict get $group related_pin] [dict get $group timing_type] [llength [dict get $group index_1]] [dict exists $group pin]
        }] \
        [lmap power [dict get $model pins Z internal_power] {
            list [dict get $power related_pin] [dict get $power when] [dict exists $power axes]
        }] \
        [dict get $model pins Z max_capacitance]
} -result {{{A combinational 2 0} {TE three_state_enable 3 0} {TE three_state_disable 4 0}} {{A {} 0} {TE !A 1} {TE A 1}} 0.05}

# the disable fall of !A at the first point: 0.1 pJ less 1 nW over 1 ns, with no charge to remove
test flow-three-state-2 {the power of a three-state edge comes from its state's entries on its arc's grid} -body {
    set model [mazarc::flow::cell_model [dict get $views einvp_1] tt_025C_1v80 $einvp_tables $einvp_capacitances $einvp_leakages 1.8 $einvp_arcs]
    set power [lindex [dict get $model pins Z internal_power] 1]
    list [dict get $power axes fall_power] [lindex [dict get $power fall_power] 0 0]
} -match near -result {{{0.01 0.2 0.5 1.5} {0.001 0.01 0.05}} 0.099999}

test flow-three-state-3 {a three-state arc without its table fails} -body {
    mazarc::flow::cell_model [dict get $views einvp_1] tt_025C_1v80 $einvp_tables $einvp_capacitances $einvp_leakages 1.8 [lrange $einvp_arcs 0 0]
} -returnCodes error -result {sky130_fd_sc_hd__einvp_1: 0 tables for the three_state_disable arc TE to Z, expected one}

test flow-three-state-4 {the three-state load end is the smallest of the combinational arcs to the output} -body {
    set table [delay_table negative_unate TE 1.0]
    set tables [dict create hd/einvp_1/A/Z/0 [dict replace $table index_2 {0.001 0.07}] hd/einvp_1/B/Z/0 [dict replace $table index_2 {0.001 0.06}] \
        hd/xnor2_1/A/Y/0 [dict replace $table index_2 {0.001 0.02}]]
    set swapped [dict merge $tables [dict create hd/einvp_1/A/Z/0 [dict replace $table index_2 {0.001 0.06}] \
        hd/einvp_1/B/Z/0 [dict replace $table index_2 {0.001 0.07}]]]
    list [mazarc::flow::three_state_load_end [dict get $views einvp_1] $tables] \
        [mazarc::flow::three_state_load_end [dict get $views einvp_1] $swapped] \
        [catch {mazarc::flow::three_state_load_end [dict get $views einvp_1] [dict create hd/xnor2_1/A/Y/0 $table]} message] $message
} -result {0.06 0.06 1 {sky130_fd_sc_hd__einvp_1: no combinational table on Z to take the three-state load end from}}

test flow-report-1 {the timing report lists each three-state grid under its timing type beside the combinational ones} -setup {
    set saved $mazarc::run::timings
    set mazarc::run::timings {}
} -body {
    set table [dict merge [delay_table negative_unate TE 1.0] [dict create \
        bench [dict create lib hd cell einvp_1 related_pin A pin Z] states 1 rounds 2 simulated 9 worst_midpoint 0.5 \
        worst_where {cell_fall 0.01 0.001} capped 0]]
    set arcs [lmap arc $einvp_arcs {
        dict merge $arc {rounds 3 simulated 12 worst_midpoint 0.75 worst_where {cell_rise 0.2 0.01} capped 1}
    }]
    set report [mazarc::flow::timing_report [dict create hd/einvp_1/A/Z/0 $table] [dict create {hd einvp_1} $arcs] {} \
        tt_025C_1v80 test 1.0]
    lsearch -all -inline [split $report \n] {| hd/*}
} -cleanup {
    set mazarc::run::timings $saved
} -result {{| hd/einvp_1/A-Z | 1 | 2 | 2 | 0.05 | 2 | 9 | 0.50 | cell_fall, 0.01, 0.001 |} {| hd/sky130_fd_sc_hd__einvp_1/TE-Z three_state_enable | 2 | 3 | 2 | 0.05 | 3 | 12 | 0.75 (axis capped at 24 points) | cell_rise, 0.2, 0.01 |} {| hd/sky130_fd_sc_hd__einvp_1/TE-Z three_state_disable | 2 | 4 | none | - | 3 | 12 | 0.75 (axis capped at 24 points) | cell_rise, 0.2 |}}

# cost of a made-up run: 500 s of deck CPU for 1000 entries is 0.5 s an entry and 2500 points 2.5 an
# entry; fdcc567 spent 7890 s on 7404 entries, 1.066 s an entry
set current {run "this run" wall 100 seconds 500 decks 10 points 2500 entries 1000 per_point 0.15 load 2.0 load_share 4.0}

test flow-cost-1 {the cost table puts this run beside the earlier ones, with its figures by hand} -body {
    set lines [mazarc::flow::cost_table $current]
    list [lindex $lines 0] [lsearch -inline $lines {| CPU per grid entry*}] [lsearch -inline $lines {| transient points per grid entry*}] \
        [lsearch -inline $lines {| share of the CPU*}] [mazarc::flow::run_cost 100 1000 {seconds 500.0 decks 10 points 2500} {per_point 0.15 load 2.0}]
} -result [list "| figure | [join [lmap run $mazarc::flow::earlier_runs {dict get $run run}] { | }] | this run |" \
    {| CPU per grid entry (s) | 0.960 | 1.066 | 0.500 |} {| transient points per grid entry | 3.70 | 3.70 | 2.50 |} \
    {| share of the CPU time spent loading models | 20.2% | 22.5% | 4.0% |} \
    {run {this run} wall 100 seconds 500.0 decks 10 points 2500 entries 1000 per_point 0.15 load 2.0 load_share 4.0}]

test flow-cost-2 {a run without a figure, or without grid entries, is refused} -body {
    list [catch {mazarc::flow::cost_table [dict remove $current load]} message] $message \
        [catch {mazarc::flow::cost_table [dict replace $current entries 0]} message] $message \
        [catch {mazarc::flow::cost_table [dict replace $current seconds abc]} message] $message
} -result {1 {cost of run this run: no figure load} 1 {cost of run this run: no grid entries or no CPU time} 1 {cost of run this run: no figure seconds}}

# the kit's hd einvp_1 disable tables at tt hold 0.0128623 ns (cell_rise) and 0.0957091 ns (cell_fall) at
# 0.01 ns and the least load, and 0.0441733 and 0.4595216 ns at 1.5 ns and the largest; the test
# group gives 0.01 + 0.02 * slew and 0.05 + 0.25 * slew
test flow-report-2 {the disable delays at the kit's slews beside the kit's, both edges} -body {
    set lines [mazarc::flow::disable_comparison [dict create {hd einvp_1} $einvp_arcs] tt_025C_1v80]
    set rows [lsearch -all -inline $lines {| hd |*}]
    list [llength $rows] [lindex $rows 0] [lindex $rows 6] [lindex $rows 7] [lindex $rows 13]
} -result {14 {| hd | einvp_1 | TE-Z | cell_rise | 0.01 | 10.2 | 12.9 | 12.9 | 0.79 |} {| hd | einvp_1 | TE-Z | cell_rise | 1.5 | 40.0 | 43.9 | 44.2 | 0.91 |} {| hd | einvp_1 | TE-Z | cell_fall | 0.01 | 52.5 | 95.7 | 95.9 | 0.55 |} {| hd | einvp_1 | TE-Z | cell_fall | 1.5 | 425.0 | 457.1 | 459.5 | 0.93 |}}

# the hdll Liberty splits the disable arc into three_state_disable_rise and _fall groups; its
# cell_rise at 0.01 ns and the least load is 0.015048 ns
test flow-report-4 {the hdll disable delays are read from the kit's groups split by edge} -body {
    set lines [mazarc::flow::disable_comparison [dict create {hdll einvp_1} $einvp_arcs] tt_025C_1v80]
    set rows [lsearch -all -inline $lines {| hdll |*}]
    list [llength $rows] [lrange [split [lindex $rows 0] |] 1 7]
} -result {14 {{ hdll } { einvp_1 } { TE-Z } { cell_rise } { 0.01 } { 10.2 } { 15.0 }}}

test flow-report-5 {a kit table that no group of the arc holds fails} -body {
    mazarc::flow::kit_table hd tt_025C_1v80 einvp_1 {related_pin A pin Z timing_type three_state_disable} cell_rise
} -returnCodes error -result "[mazarc::kit::liberty_file hd tt_025C_1v80]: 0 three_state_disable groups with cell_rise from A to Z of einvp_1, expected one"

test flow-report-3 {a kit slew past the end of the group's axis is named outside the table, not read} -body {
    set arc [lindex $einvp_arcs 1]
    dict set arc group index_1 {0.01 0.2 0.5 0.9}
    set rows [lsearch -all -inline [mazarc::flow::disable_comparison [dict create {hd einvp_1} [list $arc]] tt_025C_1v80] {| hd |*}]
    list [llength $rows] [llength [lsearch -all $rows {*outside the table*}]] [lsearch -inline $rows {*cell_rise | 1.5 |*}]
} -result {14 2 {| hd | einvp_1 | TE-Z | cell_rise | 1.5 | outside the table | 43.9 | 44.2 | - |}}

# the kit's ss_n40C_1v44 disable tables hold slews of 1.77477 ns and 5 ns, past the 1.5 ns of every written axis
test flow-report-6 {at ss the kit's last two slews are outside the table on both edges} -body {
    set rows [lsearch -all -inline [mazarc::flow::disable_comparison [dict create {hd einvp_1} $einvp_arcs] ss_n40C_1v44] {| hd |*}]
    lmap row $rows {
        if {![string match "*outside the table*" $row]} continue
        lrange [split $row |] 4 6
    }
} -result {{{ cell_rise } { 1.775 } { outside the table }} {{ cell_rise } { 5 } { outside the table }} {{ cell_fall } { 1.775 } { outside the table }} {{ cell_fall } { 5 } { outside the table }}}

# arcs left out of the written Liberty
test flow-left-out-1 {arc rows of the pending list by library and cell, other rows passed over} -body {
    mazarc::flow::left_out [file join $::root tests cases flow left_out_good]
} -result {{hd einvp_1} {{related_pin TE pin Z timing_type three_state_enable}} {hdll einvp_1} {{related_pin TE pin Z timing_type three_state_disable}}}

test flow-left-out-2 {a garbled arc key fails with its line} -body {
    mazarc::flow::left_out [file join $::root tests cases flow left_out_garbled]
} -returnCodes error -result "[file join $::root tests cases flow left_out_garbled]:1: an arc left out is mazarc:arc:LIB:CELL:RELATED-PIN:TIMING_TYPE, not mazarc:arc:hd:einvp_1:TEZ:three_state_enable"

set einvp_model {name sky130_fd_sc_hd__einvp_1 pins {Z {timing {
    {related_pin A timing_type combinational when {}}
    {related_pin TE timing_type three_state_enable when {}}
    {related_pin TE timing_type three_state_disable when {}}}}}}

test flow-without-arcs-1 {only the named group goes, first or last in the pin} -body {
    list [lmap group [dict get [mazarc::flow::without_arcs $einvp_model {{related_pin TE pin Z timing_type three_state_enable}}] pins Z timing] {dict get $group timing_type}] \
        [lmap group [dict get [mazarc::flow::without_arcs $einvp_model {{related_pin A pin Z timing_type combinational}}] pins Z timing] {dict get $group timing_type}] \
        [lmap group [dict get [mazarc::flow::without_arcs $einvp_model {{related_pin TE pin Z timing_type three_state_disable}}] pins Z timing] {dict get $group timing_type}]
} -result {{combinational three_state_disable} {three_state_enable three_state_disable} {combinational three_state_enable}}

test flow-without-arcs-2 {an arc with no group to leave out, and a pin without timing, fail} -body {
    list [catch {mazarc::flow::without_arcs $einvp_model {{related_pin A pin Z timing_type three_state_enable}}} none] $none \
        [catch {mazarc::flow::without_arcs $einvp_model {{related_pin TE pin Y timing_type three_state_enable}}} pin] $pin
} -result {1 {sky130_fd_sc_hd__einvp_1: no three_state_enable group from A to Z to leave out} 1 {sky130_fd_sc_hd__einvp_1: pin Y has no timing group to leave out}}

cleanupTests
