source [file join [file dirname [info script]] common.tcl]

set scratch [file join /tmp mazarc-tristate-[pid]]
file delete -force $scratch
file mkdir $scratch

proc read_text {path} {
    set channel [open $path r]
    try {
        return [read $channel]
    } finally {
        close $channel
    }
}

# batch progress lines stay out of the test output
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

set corner tt_025C_1v80
set vdd 1.8
set view [mazarc::flow::cell_view hd einvp_1 [file join $scratch build]]
set benches [mazarc::tristate::view_benches hd $corner $view]
set names [lmap bench $benches {mazarc::tristate::bench_name $bench}]

proc bench_of {timing_type when} {
    global benches
    foreach bench $benches {
        if {[dict get $bench timing_type] eq $timing_type && [dict get $bench when] eq $when} {
            return $bench
        }
    }
    error "no $timing_type bench at $when"
}

# the alterparam lines and measures of one point block
proc block_of {text index} {
    foreach block [regexp -all -inline {alterparam ramp[^\n]*(?:\n[^\n]+)*} $text] {
        if {[regexp "echo \"point = $index " $block]} {
            return $block
        }
    }
    error "no block for point $index"
}

proc parameters {block} {
    set values {}
    foreach {line name value} [regexp -all -inline -line {^alterparam (\w+) = (\S+)$} $block] {
        dict set values $name $value
    }
    return $values
}

# benches

test tristate-bench-1 {every three-state state of einvp_1 has a bench, in arc order} -body {
    set names
} -result {hd/sky130_fd_sc_hd__einvp_1/TE-Z/three_state_enable/!A hd/sky130_fd_sc_hd__einvp_1/TE-Z/three_state_enable/A hd/sky130_fd_sc_hd__einvp_1/TE-Z/three_state_disable/!A hd/sky130_fd_sc_hd__einvp_1/TE-Z/three_state_disable/A}

# a disable edge takes the direction its output leaves from, as the kit's Liberty does
test tristate-bench-2 {TE edge, driven level and output edge of every state} -body {
    lmap bench $benches {
        list [dict get $bench timing_type] [dict get $bench when] [dict get $bench input_edge] \
            [dict get $bench driven] [dict get $bench output_edge]
    }
} -result {{three_state_enable !A rise 1 rise} {three_state_enable A rise 0 fall} {three_state_disable !A fall 1 fall} {three_state_disable A fall 0 rise}}

test tristate-bench-3 {a combinational arc has no three-state bench} -body {
    set arc [lindex [dict get $view arcs] 0]
    mazarc::tristate::bench hd $corner [dict get $view graph] [dict get $view netlist] $arc [lindex [dict get $arc states] 0]
} -returnCodes error -result {sky130_fd_sc_hd__einvp_1: arc A to Z is combinational, not a three-state arc}

# deck text
set points {{0 0.05 0.002} {1 0.5 0.02} {2 0.05 0.02} {3 0.5 0.002}}
set text [mazarc::tristate::deck $benches $points]

test tristate-deck-1 {enable: Z precharged at the opposite rail, released before TE rises from 0 to vdd, no pull} -body {
    set found {}
    foreach index {0 1} {
        set values [parameters [block_of $text $index]]
        lappend found [lmap name {start_TE end_TE precharge_on precharge_level pull_on} {dict get $values $name}]
    }
    list $found [regexp -line {^vprecharge_control precharge_control 0 pwl\(0 \{precharge_on\} \{release\} \{precharge_on\} \{release\+1p\} 0\)$} $text] \
        [regexp -line {^sprecharge Z precharge precharge_control 0 hold$} $text] \
        [regexp -line {^\.param vdd=1\.8 ramp=10p load=1f t1=2e-10 release=5e-11 } $text]
} -result {{{0 1.8 1 0 0} {0 1.8 1 1.8 0}} 1 1 1}

test tristate-deck-2 {disable: TE falls from vdd to 0, Z pulled towards the opposite rail, no precharge} -body {
    set found {}
    foreach index {2 3} {
        set values [parameters [block_of $text $index]]
        lappend found [lmap name {start_TE end_TE precharge_on pull_on pull_level} {dict get $values $name}]
    }
    list $found [regexp -line {^rpull Z pull_switch \{pull_resistance\}$} $text] [regexp {pull_resistance=100000} $text]
} -result {{{1.8 0 0 1 0} {1.8 0 0 1 1.8}} 1 1}

test tristate-deck-3 {A holds its state level through each point} -body {
    lmap index {0 1 2 3} {
        set values [parameters [block_of $text $index]]
        list [dict get $values start_A] [dict get $values end_A]
    }
} -result {{0 0} {1.8 1.8} {0 0} {1.8 1.8}}

test tristate-deck-4 {one deck holds the points of every state, each set by alterparam before its own reset} -body {
    set blocks [regexp -all -inline {alterparam ramp[^\n]*(?:\n[^\n]+)*} $text]
    set shapes [lmap block $blocks {
        set lines [split $block \n]
        set reset [lsearch -exact $lines reset]
        list [llength [lsearch -all -not -regexp [lrange $lines 0 $reset-1] {^alterparam }]] \
            [llength [lsearch -all -regexp [lrange $lines $reset end] {^alterparam }]] \
            [regexp {^tran } [lindex $lines $reset+1]]
    }]
    list [llength $blocks] [regexp -all -line {^reset$} $text] [lsort -unique $shapes] \
        [regexp -all -line {^\.lib } $text]
} -result {4 4 {{0 0 1}} 1}

test tristate-deck-5 {every input has a source of its own on its parameters} -body {
    regexp -all -inline -line {^vinput_\S+ .*$} $text
} -result {{vinput_A A 0 pwl(0 {start_A} {t1} {start_A} {t1+ramp} {end_A})} {vinput_TE TE 0 pwl(0 {start_TE} {t1} {start_TE} {t1+ramp} {end_TE})}}

test tristate-deck-6 {disable thresholds follow the driven level towards the pull rail} -body {
    regexp -all -inline -line {^(?:let|meas tran (?:delay|transition)) .*$} [block_of $text 2]
} -result {{let delay_level = start_level + 0.1 * (0 - start_level)} {let transition_start = start_level + 0.2 * (0 - start_level)} {let transition_end = start_level + 0.8 * (0 - start_level)} {meas tran delay trig v(TE) val=0.9 fall=1 targ v(Z) val=$&delay_level fall=1} {meas tran transition trig v(Z) val=$&transition_start fall=1 targ v(Z) val=$&transition_end fall=1}}

test tristate-deck-7 {a point naming a missing bench is refused} -body {
    mazarc::tristate::deck $benches {{4 0.05 0.002}}
} -returnCodes error -result {point 0 names bench 4 of 0 to 3}

# results
set complete {start 2e-8 delay 1.2e-10 transition 8e-11 charge -7e-15}

test tristate-result-1 {a missing measure names the bench} -body {
    mazarc::tristate::result [bench_of three_state_enable !A] [dict remove $complete delay]
} -returnCodes error -result {hd/sky130_fd_sc_hd__einvp_1/TE-Z/three_state_enable/!A: no delay in the measure}

test tristate-result-2 {an enable result in ns and pJ under its own edge} -body {
    set result [mazarc::tristate::result [bench_of three_state_enable !A] $complete]
    list [lsort [dict keys $result]] [format %.6g [dict get $result cell_rise]] \
        [format %.6g [dict get $result rise_transition]] [format %.6g [dict get $result supply_rise]]
} -result {{cell_rise rise_transition start_level supply_rise} 0.12 0.08 0.0126}

test tristate-result-3 {an enable edge that starts away from the precharge rail is refused} -body {
    mazarc::tristate::result [bench_of three_state_enable A] $complete
} -returnCodes error -result {hd/sky130_fd_sc_hd__einvp_1/TE-Z/three_state_enable/A: Z starts the enable edge at 2e-08 V, more than 10% of vdd from the precharge rail at 1.8 V}

test tristate-result-4 {a driven level far from its rail is refused} -body {
    mazarc::tristate::result [bench_of three_state_disable !A] [dict replace $complete start 1.3]
} -returnCodes error -result {hd/sky130_fd_sc_hd__einvp_1/TE-Z/three_state_disable/!A: Z is driven at 1.3 V against the 100000 ohm pull, more than 25% of vdd from its rail at 1.8 V}

test tristate-result-5 {a disable edge of a low output is a rise} -body {
    lsort [dict keys [mazarc::tristate::result [bench_of three_state_disable A] $complete]]
} -result {cell_rise rise_transition start_level supply_rise}

# simulation of hd einvp_1
set slews {0.05 0.5}
set loads {0.002 0.02}
set started [clock milliseconds]
set groups [quiet {mazarc::tristate::tables hd $corner $view $slews $loads -workers 4 -root [file join $scratch runs]}]
set table_seconds [expr {([clock milliseconds] - $started) / 1000.0}]

# the same decks again come from the batch cache
set grid [mazarc::tristate::grid_points $benches $slews $loads]
set results [quiet {mazarc::tristate::simulate $benches $grid -workers 4 -root [file join $scratch runs]}]

proc grows {rows} {
    set along [lmap row $rows {expr {[lindex $row 0] < [lindex $row 1]}}]
    set down [lmap column {0 1} {expr {[lindex $rows 0 $column] < [lindex $rows 1 $column]}}]
    list $along $down
}

test tristate-run-1 {both groups carry the arcs' pin, type and sense on the given axes} -body {
    lmap type {three_state_enable three_state_disable} {
        set group [dict get $groups $type]
        list [dict get $group related_pin] [dict get $group timing_type] [dict get $group timing_sense] \
            [dict get $group index_1] [dict get $group index_2] \
            [lmap key {cell_rise rise_transition cell_fall fall_transition} {
                list [llength [dict get $group $key]] [lsort -unique [lmap row [dict get $group $key] {llength $row}]]
            }]
    }
} -result {{TE three_state_enable positive_unate {0.05 0.5} {0.002 0.02} {{2 2} {2 2} {2 2} {2 2}}} {TE three_state_disable negative_unate {0.05 0.5} {0.002 0.02} {{2 2} {2 2} {2 2} {2 2}}}}

test tristate-run-2 {every enable delay is positive} -body {
    set group [dict get $groups three_state_enable]
    lsort -unique [lmap value [concat {*}[dict get $group cell_rise] {*}[dict get $group cell_fall]] {expr {$value > 0}}]
} -result 1

test tristate-run-3 {the enabled output starts within 10% of vdd of the opposite rail} -body {
    set far {}
    foreach point $grid result $results {
        lassign $point index slew load
        set bench [lindex $benches $index]
        if {[dict get $bench timing_type] ne "three_state_enable"} {
            continue
        }
        set opposite [expr {[dict get $bench driven] ? 0.0 : $vdd}]
        set start [dict get $result start_level]
        if {abs($start - $opposite) > 0.1 * $vdd} {
            lappend far [format "%s at %s ns, %s pF: %.4g V" [lindex $names $index] $slew $load $start]
        }
    }
    set far
} -result {}

test tristate-run-4 {the enable delay grows with load and with slew} -body {
    set group [dict get $groups three_state_enable]
    list [grows [dict get $group cell_rise]] [grows [dict get $group cell_fall]]
} -result {{{1 1} {1 1}} {{1 1} {1 1}}}

test tristate-run-5 {the enable transition grows with load} -body {
    set group [dict get $groups three_state_enable]
    lmap key {rise_transition fall_transition} {lindex [grows [dict get $group $key]] 0}
} -result {{1 1} {1 1}}

test tristate-run-6 {every disable delay is positive, and delay and transition grow with load} -body {
    set group [dict get $groups three_state_disable]
    list [lsort -unique [lmap value [concat {*}[dict get $group cell_rise] {*}[dict get $group cell_fall]] {expr {$value > 0}}]] \
        [lmap key {cell_rise rise_transition cell_fall fall_transition} {lindex [grows [dict get $group $key]] 0}]
} -result {1 {{1 1} {1 1} {1 1} {1 1}}}

# TE cuts the pull-down of einvp_1 directly and the pull-up through an inverter, so a low output
# is released first; a swap of the disable edges would show here
test tristate-run-7 {the disable rise, a low output released, is faster than the fall at every point} -body {
    set group [dict get $groups three_state_disable]
    lsort -unique [lmap rise [concat {*}[dict get $group cell_rise]] fall [concat {*}[dict get $group cell_fall]] {
        expr {$rise < $fall}
    }]
} -result 1

test tristate-run-8 {the driven level against the pull lies within 25% of vdd of its rail} -body {
    set far {}
    foreach point $grid result $results {
        lassign $point index slew load
        set bench [lindex $benches $index]
        if {[dict get $bench timing_type] ne "three_state_disable"} {
            continue
        }
        set rail [expr {[dict get $bench driven] ? $vdd : 0.0}]
        if {abs([dict get $result start_level] - $rail) > 0.25 * $vdd} {
            lappend far [lindex $names $index]
        }
    }
    set far
} -result {}

# a second simulation of one enable point, with a .ic precharge and its own sources
set reference [mazarc::deck::fill [read_text [file join $::root tests cases tristate enable_ic.sp]] \
    [dict create models [mazarc::kit::model_file] netlist [file normalize [dict get $view netlist]]]]
set measured [lindex [dict get [quiet {mazarc::run::batch [list [dict create name tristate/enable_ic text $reference points 1]] \
    -workers 4 -root [file join $scratch runs]}] tristate/enable_ic] 0]

test tristate-run-9 {the enable delay at 0.05 ns and 0.02 pF agrees with the .ic deck within 5%} -body {
    set product [lindex [dict get $groups three_state_enable cell_rise] 0 1]
    set other [expr {[dict get $measured delay] * 1e9}]
    set gap [expr {abs($product - $other) / $other}]
    if {$gap > 0.05} {
        return [format "tables %.4g ns, .ic deck %.4g ns" $product $other]
    }
    list ok [expr {abs([dict get $measured start]) < 0.1 * $vdd}]
} -result {ok 1}

# the point where signoff's enable deck, which holds Z for 1.5 ns from a floating start, gives 41.66 ps
set settled [mazarc::deck::fill [read_text [file join $::root tests cases tristate enable_fall_ic.sp]] \
    [dict create models [mazarc::kit::model_file] netlist [file normalize [dict get $view netlist]]]]
set settled_results [quiet {mazarc::run::batch [list [dict create name tristate/enable_fall_ic text $settled points 1] \
    [dict create name tristate/enable_fall text [mazarc::tristate::deck $benches {{1 0.479 0.001016}}] points 1]] \
    -workers 4 -root [file join $scratch runs]}]

test tristate-run-11 {the settled enable fall at 0.479 ns and 1.016 fF is 44.0 ps in the deck and in the .ic deck within 1%} -body {
    set product [dict get [mazarc::tristate::result [lindex $benches 1] [lindex [dict get $settled_results tristate/enable_fall] 0]] cell_fall]
    set other [expr {[dict get [lindex [dict get $settled_results tristate/enable_fall_ic] 0] delay] * 1e9}]
    list [dict get [lindex $benches 1] when] [format %.1f [expr {$product * 1000}]] [expr {abs($product - $other) < 0.01 * $other}]
} -result {A 44.0 1}

test tristate-run-10 {a point whose output never reaches its threshold fails naming its bench} -setup {
    set saved [list $mazarc::tristate::enable_floor $mazarc::tristate::enable_slope]
    set mazarc::tristate::enable_floor 0.001
    set mazarc::tristate::enable_slope 0.0
} -body {
    catch {quiet {mazarc::tristate::simulate $benches {{2 0.05 0.002} {0 0.05 0.02}} -workers 4 -root [file join $scratch short]}} message
    lrange [split $message \n] 1 end
} -cleanup {
    lassign $saved mazarc::tristate::enable_floor mazarc::tristate::enable_slope
} -result {{point 1 of hd/sky130_fd_sc_hd__einvp_1/three_state.2.0 is hd/sky130_fd_sc_hd__einvp_1/TE-Z/three_state_enable/!A at slew 0.05 ns, load 0.02 pF}}

puts [format "tables of hd einvp_1 on a 2 by 2 grid took %.1f s" $table_seconds]
file delete -force $scratch
cleanupTests
