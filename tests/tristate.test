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

# the alter lines and measures of one point block
proc blocks {text} {
    regexp -all -inline {alter @vinput_[^\n]*(?:\n[^\n]+)*} $text
}

proc block_of {text index} {
    foreach block [blocks $text] {
        if {[regexp "echo \"point = $index " $block]} {
            return $block
        }
    }
    error "no block for point $index"
}

# the values that a block's alter lines give, by source, each PWL source as its list of values
proc alters {block} {
    set values {}
    foreach {line name list} [regexp -all -inline -line {^alter @(\w+)\[pwl\] = \[ ([^\]]*) \]$} $block] {
        dict set values $name $list
    }
    foreach {line name value} [regexp -all -inline -line {^alter (\w+)(?: dc)? = (\S+)$} $block] {
        dict set values $name $value
    }
    return $values
}

# the levels of a point block: each input's start and end, the precharge before release, and the
# levels of the precharge, the pull, its switch and the held output, and the load
proc parameters {block} {
    set values {}
    dict for {name value} [alters $block] {
        switch -regexp -matchvar match -- $name {
            {^vinput_(\w+)$} {
                dict set values start_[lindex $match 1] [lindex $value 1]
                dict set values end_[lindex $match 1] [lindex $value 5]
            }
            {^vprecharge_control$} {dict set values precharge_on [lindex $value 1]}
            {^vprecharge$} {dict set values precharge_level $value}
            {^vpull_control$} {dict set values pull_on $value}
            {^vpull$} {dict set values pull_level $value}
            {^vheld$} {dict set values held $value}
            {^cload$} {dict set values load $value}
        }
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
    set first [alters [block_of $text 0]]
    list $found [regexp -line {^vprecharge_control precharge_control 0 pwl\(0 0 1n 0 2n 0\)$} $text] \
        [dict get $first vprecharge_control] [lrange [dict get $first vinput_TE] 2 3] \
        [regexp -line {^sprecharge bench precharge precharge_control 0 hold$} $text] \
        [regexp -line {^vbench Z bench 0$} $text] \
        [regexp -line {^\.param vdd=1\.8 pull_resistance=100000$} $text]
} -result {{{0 1.8 1 0 0} {0 1.8 1 1.8 0}} 1 {0 1 5e-11 1 5.1e-11 0} {2e-10 0} 1 1 1}

test tristate-deck-2 {disable: TE falls from vdd to 0, Z pulled towards the opposite rail, no precharge} -body {
    set found {}
    foreach index {2 3} {
        set values [parameters [block_of $text $index]]
        lappend found [lmap name {start_TE end_TE precharge_on pull_on pull_level} {dict get $values $name}]
    }
    list $found [regexp -line {^rpull bench pull_switch \{pull_resistance\}$} $text] [regexp {pull_resistance=100000} $text]
} -result {{{1.8 0 0 1 0} {1.8 0 0 1 1.8}} 1 1}

test tristate-deck-3 {A holds its state level through each point} -body {
    lmap index {0 1 2 3} {
        set values [parameters [block_of $text $index]]
        list [dict get $values start_A] [dict get $values end_A]
    }
} -result {{0 0} {1.8 1.8} {0 0} {1.8 1.8}}

test tristate-deck-4 {one deck holds the points of every state, each set by alter lines just before its own tran} -body {
    set blocks [blocks $text]
    set shapes [lmap block $blocks {
        set lines [split $block \n]
        set tran [lsearch -regexp $lines {^tran }]
        list [llength [lsearch -all -not -regexp [lrange $lines 0 $tran-1] {^alter }]] \
            [llength [lsearch -all -regexp [lrange $lines $tran end] {^alter }]] \
            [lsort [dict keys [alters $block]]]
    }]
    list [llength $blocks] [regexp -all -line {^tran } $text] [lsort -unique $shapes] \
        [regexp -all -line {^\.lib } $text]
} -result {4 4 {{0 0 {cload vinput_A vinput_TE vprecharge vprecharge_control vpull vpull_control}}} 1}

test tristate-deck-5 {every input has a source of its own with three placeholder corners} -body {
    regexp -all -inline -line {^vinput_\S+ .*$} $text
} -result {{vinput_A A 0 pwl(0 0 1n 0 2n 0)} {vinput_TE TE 0 pwl(0 0 1n 0 2n 0)}}

test tristate-deck-9 {neither deck rebuilds the circuit: no reset and no alterparam} -body {
    lmap deck [list $text [mazarc::tristate::disable_deck $benches {{2 0.05} {3 1.5}}]] {
        list [regexp -all -line {^\s*reset\s*$} $deck] [regexp -all {alterparam} $deck] [regexp -all -line {^\s*alter } $deck]
    }
} -result {{0 0 28} {0 0 6}}

# slews of 0.05 and 0.5 ns are ramps of 0.0833333 and 0.833333 ns, whose ends six digits would cut short
test tristate-deck-10 {TE ramps from t1 over the written ramp, whose end keeps ten digits, and each point sets its load} -body {
    lmap index {0 1} {
        set values [alters [block_of $text $index]]
        list [dict get $values vinput_TE] [dict get $values cload]
    }
} -result {{{0 0 2e-10 0 2.833333e-10 1.8} 2e-15} {{0 0 2e-10 0 1.033333e-09 1.8} 2e-14}}

test tristate-deck-11 {a PWL source given an odd count of values is refused} -body {
    list [mazarc::timing::pwl_line vinput_A {0 0 2e-10 1.8}] \
        [catch {mazarc::timing::pwl_line vinput_A {0 0 2e-10}} message] $message
} -result {{alter @vinput_A[pwl] = [ 0 0 2e-10 1.8 ]} 1 {vinput_A: PWL corners 0 0 2e-10 are not pairs of time and level}}

test tristate-deck-6 {disable thresholds follow the driven level towards the pull rail} -body {
    regexp -all -inline -line {^(?:let|meas tran (?:delay|transition)) .*$} [block_of $text 2]
} -result {{let delay_level = start_level + 0.1 * (0 - start_level)} {let transition_start = start_level + 0.2 * (0 - start_level)} {let transition_end = start_level + 0.8 * (0 - start_level)} {meas tran delay trig v(TE) val=0.9 fall=1 targ v(Z) val=$&delay_level fall=1} {meas tran transition trig v(Z) val=$&transition_start fall=1 targ v(Z) val=$&transition_end fall=1}}

test tristate-deck-8 {the time step is a tenth of a short ramp, at least 1 ps and at most 5 ps} -body {
    set found {}
    foreach point {{2 0.005 0.002} {2 0.018 0.002} {2 1.5 0.07} {0 1.5 0.0005}} {
        regexp -line {^tran (\S+) (\S+) 0 (\S+)$} [mazarc::tristate::deck $benches [list $point]] -> step stop limit
        lappend found [format %.4g [expr {$limit * 1e12}]]
    }
    set found
} -result {1 3 5 5}

test tristate-deck-7 {a point naming a missing bench is refused} -body {
    mazarc::tristate::deck $benches {{4 0.05 0.002}}
} -returnCodes error -result {point 0 names bench 4 of 0 to 3}

# turn-off deck text
set disable_text [mazarc::tristate::disable_deck $benches {{2 0.05 0.002} {3 1.5}}]

proc disable_block {text index} {
    block_of $text $index
}

test tristate-disable-deck-1 {Z held at the output threshold through a probe, TE falling from vdd, no load, pull or precharge} -body {
    set found [lmap index {0 1} {
        set values [parameters [disable_block $disable_text $index]]
        lmap name {start_TE end_TE start_A end_A held} {dict get $values $name}
    }]
    list $found [regexp -line {^vheld held 0 0$} $disable_text] [regexp -line {^vprobe Z held 0$} $disable_text] \
        [regexp -all -line {^(?:cload|rpull|spull|sprecharge) } $disable_text] \
        [regexp -line {^\.param vdd=1\.8$} $disable_text] [lrange [dict get [alters [disable_block $disable_text 0]] vinput_TE] 2 3]
} -result {{{1.8 0 0 0 0.9} {1.8 0 1.8 1.8 0.9}} 1 1 0 1 {2e-10 1.8}}

test tristate-disable-deck-2 {the delay runs from TE at its threshold to the probe current at a tenth of its value before the edge} -body {
    regexp -all -inline -line {^(?:let|meas tran) .*$} [disable_block $disable_text 0]
} -result {{meas tran before find i(vprobe) at=2e-10} {let magnitude = abs(i(vprobe))} {let level = 0.1 * abs(before)} {meas tran delay trig v(TE) val=0.9 fall=1 targ magnitude val=$&level fall=1} {meas tran after find i(vprobe) at=1.27833e-09}}

test tristate-disable-deck-3 {the run ends 1 ns after the ramp, with a step of a tenth of the ramp from 1 ps to 5 ps} -body {
    lmap slew {0.005 0.018 1.5} {
        regexp -line {^tran (\S+) (\S+) 0 (\S+)$} [mazarc::tristate::disable_deck $benches [list [list 3 $slew]]] -> step stop limit
        list [format %.4g [expr {$limit * 1e12}]] [format %.4g [expr {($stop - 2e-10 - $slew / 0.6 * 1e-9) * 1e9}]]
    }
} -result {{1 1} {3 1} {5 1}}

test tristate-disable-deck-4 {an enable state is refused by the turn-off deck} -body {
    mazarc::tristate::disable_deck $benches {{3 0.05} {0 0.05}}
} -returnCodes error -result {hd/sky130_fd_sc_hd__einvp_1/TE-Z/three_state_enable/!A: the turn-off deck times disable states alone}

# the kit's thresholds are all 50%; unequal made-up ones show which edge's key each level takes
test tristate-thresholds-1 {the held level follows the output edge's threshold and the input level the input edge's} -setup {
    set saved $mazarc::tristate::headers
    dict set mazarc::tristate::headers $corner [dict create input_threshold_pct_rise 30 input_threshold_pct_fall 60 \
        output_threshold_pct_rise 40 output_threshold_pct_fall 70]
} -body {
    lmap when {A !A} {
        set levels [mazarc::tristate::thresholds [bench_of three_state_disable $when]]
        list $when [format %.4g [dict get $levels input]] [format %.4g [dict get $levels held]]
    }
} -cleanup {
    set mazarc::tristate::headers $saved
} -result {{A 1.08 0.72} {!A 1.08 1.26}}

# turn-off results
set turn_off {before -1.6e-4 after -1e-9 delay 1.2e-11}

test tristate-disable-result-1 {a low output released gives cell_rise in ns and a transition of 0} -body {
    set result [mazarc::tristate::disable_result [bench_of three_state_disable A] $turn_off]
    list [lsort [dict keys $result]] [format %.6g [dict get $result cell_rise]] [dict get $result rise_transition]
} -result {{before cell_rise rise_transition} 0.012 0.0}

test tristate-disable-result-2 {a missing measure names the bench} -body {
    mazarc::tristate::disable_result [bench_of three_state_disable A] [dict remove $turn_off after]
} -returnCodes error -result {hd/sky130_fd_sc_hd__einvp_1/TE-Z/three_state_disable/A: no after in the measure}

test tristate-disable-result-3 {a driven-high output drawing current into the cell is refused} -body {
    mazarc::tristate::disable_result [bench_of three_state_disable !A] $turn_off
} -returnCodes error -result {hd/sky130_fd_sc_hd__einvp_1/TE-Z/three_state_disable/!A: Z held at its threshold draws -160 uA before the edge, the wrong sign for a driven high output}

test tristate-disable-result-4 {a current just under 1 uA before the edge is not a driven output, and just over it is} -body {
    set bench [bench_of three_state_disable A]
    list [catch {mazarc::tristate::disable_result $bench [dict replace $turn_off before -0.99e-6 after 0.0]} message] $message \
        [dict exists [mazarc::tristate::disable_result $bench [dict replace $turn_off before -1.01e-6 after 0.0]] cell_rise]
} -result {1 {hd/sky130_fd_sc_hd__einvp_1/TE-Z/three_state_disable/A: Z held at its threshold draws -0.99 uA before the edge, less than the 1 uA of a driven output} 1}

test tristate-disable-result-5 {a current at the end just over the fraction is refused, and just under it passes} -body {
    set bench [bench_of three_state_disable A]
    list [catch {mazarc::tristate::disable_result $bench [dict replace $turn_off after -1.62e-5]} message] $message \
        [dict exists [mazarc::tristate::disable_result $bench [dict replace $turn_off after -1.58e-5]] cell_rise]
} -result {1 {hd/sky130_fd_sc_hd__einvp_1/TE-Z/three_state_disable/A: Z still draws -16.2 uA at the end of the run, more than 0.1 of the -160 uA before the edge} 1}

# results
set complete {start 2e-8 end 1.79 delay 1.2e-10 transition 8e-11 charge -7e-15 bench 2e-17 window 3e-9}

test tristate-result-1 {a missing measure names the bench} -body {
    mazarc::tristate::result [bench_of three_state_enable !A] [dict remove $complete delay]
} -returnCodes error -result {hd/sky130_fd_sc_hd__einvp_1/TE-Z/three_state_enable/!A: no delay in the measure}

test tristate-result-2 {an enable result in ns and pJ under its own edge} -body {
    set result [mazarc::tristate::result [bench_of three_state_enable !A] $complete]
    list [lsort [dict keys $result]] [format %.6g [dict get $result cell_rise]] \
        [format %.6g [dict get $result rise_transition]] [format %.6g [dict get $result supply_rise]] \
        [format %.6g [dict get $result bench_rise]] [dict get $result end_level] [format %.6g [dict get $result window]]
} -result {{bench_rise cell_rise end_level rise_transition start_level supply_rise window} 0.12 0.08 0.0126 3.6e-05 1.79 3}

test tristate-result-3 {an enable edge that starts away from the precharge rail is refused} -body {
    mazarc::tristate::result [bench_of three_state_enable A] $complete
} -returnCodes error -result {hd/sky130_fd_sc_hd__einvp_1/TE-Z/three_state_enable/A: Z starts the enable edge at 2e-08 V, more than 10% of vdd from the precharge rail at 1.8 V}

test tristate-result-4 {a driven level far from its rail is refused} -body {
    mazarc::tristate::result [bench_of three_state_disable !A] [dict replace $complete start 1.3]
} -returnCodes error -result {hd/sky130_fd_sc_hd__einvp_1/TE-Z/three_state_disable/!A: Z is driven at 1.3 V against the 100000 ohm pull, more than 25% of vdd from its rail at 1.8 V}

test tristate-result-5 {a disable edge of a low output is a rise} -body {
    lsort [dict keys [mazarc::tristate::result [bench_of three_state_disable A] $complete]]
} -result {bench_rise cell_rise end_level rise_transition start_level supply_rise window}

# slowest state of each edge
set rise_bench [bench_of three_state_disable A]
set fall_bench [bench_of three_state_disable !A]
set slow_rise {cell_rise 0.30 rise_transition 0.10 supply_rise 0.004}
set fast_rise {cell_rise 0.20 rise_transition 0.40 supply_rise 0.003}
set one_fall {cell_fall 0.50 fall_transition 0.60 supply_fall 0.005}

test tristate-slowest-1 {each edge takes its slowest delay and its largest transition, in either order} -body {
    list [mazarc::tristate::slowest_entry [list $rise_bench $rise_bench $fall_bench] [list $slow_rise $fast_rise $one_fall]] \
        [mazarc::tristate::slowest_entry [list $fall_bench $rise_bench $rise_bench] [list $one_fall $fast_rise $slow_rise]]
} -result {{cell_rise 0.30 rise_transition 0.40 cell_fall 0.50 fall_transition 0.60} {cell_rise 0.30 rise_transition 0.40 cell_fall 0.50 fall_transition 0.60}}

test tristate-slowest-3 {turn-off entries: the slowest delay of each edge with its transition of 0, in either order} -body {
    set slow {cell_rise 0.030 rise_transition 0.0}
    set fast {cell_rise 0.020 rise_transition 0.0}
    set fall {cell_fall 0.250 fall_transition 0.0}
    list [mazarc::tristate::slowest_entry [list $rise_bench $rise_bench $fall_bench] [list $slow $fast $fall]] \
        [mazarc::tristate::slowest_entry [list $rise_bench $fall_bench $rise_bench] [list $fast $fall $slow]]
} -result {{cell_rise 0.030 rise_transition 0.0 cell_fall 0.250 fall_transition 0.0} {cell_rise 0.030 rise_transition 0.0 cell_fall 0.250 fall_transition 0.0}}

test tristate-slowest-2 {an arc with no state for one edge is refused} -body {
    mazarc::tristate::slowest_entry [list $rise_bench $rise_bench] [list $slow_rise $fast_rise]
} -returnCodes error -result {no state whose output edge is a fall}

# the midpoint rule on a disable grid of made-up values, linear in slew and load so that
# interpolation holds exactly, with one bend placed at a slew midpoint or a load midpoint
proc synthetic_grid {bend_slew bend_load} {
    global benches
    set slews {0.1 0.5 0.9}
    set loads {0.001 0.003}
    set grid [dict create arc {} states {2 3} slews $slews loads $loads points {} done 0 capped 0 worst 0.0 where {} rounds 0]
    foreach place [mazarc::timing::checks $slews $loads] {
        lassign $place slew load
        set delay [expr {0.05 + 0.1 * $slew + 20.0 * $load}]
        if {$slew == $bend_slew || $load == $bend_load} {
            set delay [expr {$delay * 1.1}]
        }
        set key [mazarc::timing::point_key $slew $load]
        dict set grid points 2 $key [dict create cell_fall [expr {2.0 * $delay}] fall_transition [expr {0.2 + 50.0 * $load}]]
        dict set grid points 3 $key [dict create cell_rise $delay rise_transition [expr {0.2 + 50.0 * $load}]]
    }
    return $grid
}

test tristate-refine-1 {a grid whose midpoints all hold gains no point and is done} -body {
    set grid [mazarc::tristate::judge_grid $benches [synthetic_grid -1 -1]]
    list [dict get $grid slews] [dict get $grid loads] [dict get $grid done] [dict get $grid rounds] [expr {[dict get $grid worst] < 1e-6}]
} -result {{0.1 0.5 0.9} {0.001 0.003} 1 1 1}

test tristate-refine-2 {a disable delay that misses at a slew midpoint adds that slew, and no load} -body {
    set grid [mazarc::tristate::judge_grid $benches [synthetic_grid 0.3 -1]]
    list [dict get $grid slews] [dict get $grid loads] [dict get $grid done] [lindex [dict get $grid where] 1]
} -result {{0.1 0.3 0.5 0.9} {0.001 0.003} 0 0.3}

test tristate-refine-3 {a miss at a load midpoint adds that load, and no slew} -body {
    set grid [mazarc::tristate::judge_grid $benches [synthetic_grid -1 0.002]]
    list [dict get $grid slews] [dict get $grid loads] [dict get $grid done]
} -result {{0.1 0.5 0.9} {0.001 0.002 0.003} 0}

test tristate-refine-4 {a state without one of the check points is refused} -body {
    set grid [synthetic_grid -1 -1]
    dict unset grid points 3 [mazarc::timing::point_key 0.3 0.002]
    mazarc::tristate::judge_grid $benches $grid
} -returnCodes error -result {hd/sky130_fd_sc_hd__einvp_1/TE-Z/three_state_disable/A: no point at slew 0.3 ns, load 0.002 pF}

# internal energy by hand: vdd 1.8 V, 3 ns window, 2 nW of leakage (6e-6 pJ over the window)
set entry {supply_rise 0.05 bench_rise 0.001 supply_fall 0.05 bench_fall 0.04 start_level 1.65 end_level 0.001 window 3.0}

test tristate-energy-1 {enable rise: less leakage, the load's CV2 and the switch's charge} -body {
    set energy [mazarc::tristate::internal_energy [bench_of three_state_enable !A] \
        [dict replace $entry start_level 0.0 end_level 1.8] 0.005 0.00155 2.0]
    format %.6f $energy
} -result [format %.6f [expr {0.05 - 6e-6 - 0.005 * 1.8 * 1.8 - 0.001}]]

test tristate-energy-2 {enable fall: less leakage alone, the load's charge goes to ground} -body {
    format %.6f [mazarc::tristate::internal_energy [bench_of three_state_enable A] $entry 0.005 0.00155 2.0]
} -result [format %.6f [expr {0.05 - 6e-6}]]

test tristate-energy-3 {disable fall: less the pull's charge through the pull-up, net of what the load and pin gave up} -body {
    format %.6f [mazarc::tristate::internal_energy [bench_of three_state_disable !A] $entry 0.005 0.00155 2.0]
} -result [format %.6f [expr {0.05 - 6e-6 - (0.04 - (0.005 + 0.00155) * (1.65 - 0.001) * 1.8)}]]

test tristate-energy-4 {disable rise: less leakage alone, the pull's current flows to ground} -body {
    format %.6f [mazarc::tristate::internal_energy [bench_of three_state_disable A] \
        [dict replace $entry start_level 0.05 end_level 1.79] 0.005 0.00155 2.0]
} -result [format %.6f [expr {0.05 - 6e-6}]]

test tristate-energy-5 {a driven-high output that ends just above its start gave up no charge} -body {
    set energy [mazarc::tristate::internal_energy [bench_of three_state_disable !A] \
        [dict replace $entry start_level 1.65 end_level 1.6501] 0.005 0.00155 0.0]
    format %.6f $energy
} -result [format %.6f [expr {0.05 - 0.04}]]

test tristate-energy-6 {a result without its bench charge is refused} -body {
    mazarc::tristate::internal_energy [bench_of three_state_disable !A] [dict remove $entry bench_fall] 0.005 0.00155 2.0
} -returnCodes error -result {hd/sky130_fd_sc_hd__einvp_1/TE-Z/three_state_disable/!A: no bench_fall in the result}

# power groups: each state of A gives one edge of the enable arc and the other of the disable arc
proc made_arc {type slews loads states} {
    global benches
    set group_loads [expr {$type eq "three_state_disable" ? {} : $loads}]
    dict create group [dict create related_pin TE pin Z timing_type $type index_1 $slews index_2 $group_loads] \
        power_index_1 $slews power_index_2 $loads \
        states [lmap {when value} $states {
            set bench [bench_of $type $when]
            set edge [dict get $bench output_edge]
            dict create bench $bench entries [lmap slew $slews {
                lmap load $loads {dict create supply_$edge $value bench_$edge 0.0 start_level 0.0 end_level 0.0 window 1.0}
            }]
        }]
}
set made_arcs [list [made_arc three_state_enable {0.01 0.1} {0.0 0.01} {!A 0.02 A 0.003}] \
    [made_arc three_state_disable {0.01 0.05 0.1} {0.0 0.01} {!A 0.004 A 0.005}]]

test tristate-power-1 {one group a state of A, each edge on the grid of the arc that gives it} -body {
    lmap group [mazarc::tristate::power_groups $made_arcs {Z 0.0} 0.0] {
        list [dict get $group when] [dict get $group related_pin] [dict get $group axes rise_power] [dict get $group axes fall_power] \
            [lindex [dict get $group rise_power] 0 0] [lindex [dict get $group fall_power] 0 0]
    }
} -result [list {!A TE {{0.01 0.1} {0.0 0.01}} {{0.01 0.05 0.1} {0.0 0.01}} 0.02 0.004} \
    [list A TE {{0.01 0.05 0.1} {0.0 0.01}} {{0.01 0.1} {0.0 0.01}} 0.005 0.003]]

test tristate-power-2 {an output without a measured capacitance is refused} -body {
    mazarc::tristate::power_groups $made_arcs {A 0.0} 0.0
} -returnCodes error -result {no capacitance of the three-state output Z}

test tristate-power-3 {a state with no edge from the other arc is refused} -body {
    mazarc::tristate::power_groups [lrange $made_arcs 0 0] {Z 0.0} 0.0
} -returnCodes error -result {no three-state state gives a fall of Z from TE when !A}

# simulation of hd einvp_1
set slews {0.05 0.5}
set loads {0.002 0.02}
set started [clock milliseconds]
set arcs [quiet {mazarc::tristate::tables hd $corner $view $slews $loads -workers 4 -root [file join $scratch runs]}]
set table_seconds [expr {([clock milliseconds] - $started) / 1000.0}]
set groups {}
foreach arc $arcs {
    dict set groups [dict get $arc group timing_type] [dict get $arc group]
}

# every state's result at every point, as {bench slew load result}
set results {}
foreach arc $arcs {
    foreach state [dict get $arc states] {
        foreach slew $slews row [dict get $state entries] {
            foreach load $loads entry $row {
                lappend results [list [dict get $state bench] $slew $load $entry]
            }
        }
    }
}

proc grows {rows} {
    set along [lmap row $rows {expr {[lindex $row 0] < [lindex $row 1]}}]
    set down [lmap column {0 1} {expr {[lindex $rows 0 $column] < [lindex $rows 1 $column]}}]
    list $along $down
}

test tristate-run-1 {both groups carry the arcs' pin, type and sense; the disable delays lie over the slew alone} -body {
    lmap type {three_state_enable three_state_disable} {
        set group [dict get $groups $type]
        list [dict get $group related_pin] [dict get $group pin] [dict get $group timing_type] [dict get $group timing_sense] \
            [dict get $group index_1] [dict get $group index_2] \
            [lmap key {cell_rise rise_transition cell_fall fall_transition} {
                list [llength [dict get $group $key]] [lsort -unique [lmap row [dict get $group $key] {llength $row}]]
            }]
    }
} -result {{TE Z three_state_enable positive_unate {0.05 0.5} {0.002 0.02} {{2 2} {2 2} {2 2} {2 2}}} {TE Z three_state_disable negative_unate {0.05 0.5} {} {{2 1} {1 1} {2 1} {1 1}}}}

test tristate-run-12 {the disable power lies on the slews and loads given, from the pull bench} -body {
    set arc [lindex $arcs [lsearch -index 1 -exact [lmap arc $arcs {list x [dict get $arc group timing_type]}] three_state_disable]]
    list [dict get $arc power_index_1] [dict get $arc power_index_2] \
        [lmap state [dict get $arc states] {list [llength [dict get $state entries]] [llength [lindex [dict get $state entries] 0]] \
            [dict exists [lindex [dict get $state entries] 0 0] bench_[dict get $state bench output_edge]]}]
} -result {{0.05 0.5} {0.002 0.02} {{2 2 1} {2 2 1}}}

test tristate-run-2 {every enable delay is positive} -body {
    set group [dict get $groups three_state_enable]
    lsort -unique [lmap value [concat {*}[dict get $group cell_rise] {*}[dict get $group cell_fall]] {expr {$value > 0}}]
} -result 1

test tristate-run-3 {the enabled output starts within 10% of vdd of the opposite rail} -body {
    set far {}
    foreach point $results {
        lassign $point bench slew load result
        if {[dict get $bench timing_type] ne "three_state_enable"} {
            continue
        }
        set opposite [expr {[dict get $bench driven] ? 0.0 : $vdd}]
        set start [dict get $result start_level]
        if {abs($start - $opposite) > 0.1 * $vdd} {
            lappend far [format "%s at %s ns, %s pF: %.4g V" [mazarc::tristate::bench_name $bench] $slew $load $start]
        }
    }
    list [llength $results] $far
} -result {16 {}}

test tristate-run-4 {the enable delay grows with load and with slew} -body {
    set group [dict get $groups three_state_enable]
    list [grows [dict get $group cell_rise]] [grows [dict get $group cell_fall]]
} -result {{{1 1} {1 1}} {{1 1} {1 1}}}

test tristate-run-5 {the enable transition grows with load} -body {
    set group [dict get $groups three_state_enable]
    lmap key {rise_transition fall_transition} {lindex [grows [dict get $group $key]] 0}
} -result {{1 1} {1 1}}

test tristate-run-6 {every disable delay is positive and its transitions are 0} -body {
    set group [dict get $groups three_state_disable]
    list [lsort -unique [lmap value [concat [dict get $group cell_rise] [dict get $group cell_fall]] {expr {$value > 0}}]] \
        [dict get $group rise_transition] [dict get $group fall_transition]
} -result {1 0.0 0.0}

# TE cuts the pull-down of einvp_1 directly and the pull-up through an inverter, so a low output
# is released first; a swap of the disable edges would show here
test tristate-run-7 {the disable rise, a low output released, is faster than the fall at every slew} -body {
    set group [dict get $groups three_state_disable]
    lsort -unique [lmap rise [dict get $group cell_rise] fall [dict get $group cell_fall] {expr {$rise < $fall}}]
} -result 1

test tristate-run-8 {the driven level against the pull lies within 25% of vdd of its rail} -body {
    set far {}
    foreach point $results {
        lassign $point bench slew load result
        if {[dict get $bench timing_type] ne "three_state_disable"} {
            continue
        }
        set rail [expr {[dict get $bench driven] ? $vdd : 0.0}]
        if {abs([dict get $result start_level] - $rail) > 0.25 * $vdd} {
            lappend far [mazarc::tristate::bench_name $bench]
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

# the points where signoff's enable deck, which holds Z for 1.5 ns from a floating start, gives
# 41.66 ps at 0.479 ns and 33.39 ps at 0.6641 ns
proc settled_deck {slew} {
    mazarc::deck::fill [read_text [file join $::root tests cases tristate enable_fall_ic.sp]] \
        [dict create models [mazarc::kit::model_file] netlist [file normalize [dict get $::view netlist]] \
            ramp_end [format %.6gp [expr {100.0 + $slew / 0.6 * 1000.0}]]]
}
set settled_jobs {}
foreach slew {0.479 0.6641} {
    lappend settled_jobs [dict create name tristate/enable_fall_ic_$slew text [settled_deck $slew] points 1] \
        [dict create name tristate/enable_fall_$slew text [mazarc::tristate::deck $benches [list [list 1 $slew 0.001016]]] points 1]
}
set settled_results [quiet {mazarc::run::batch $settled_jobs -workers 4 -root [file join $scratch runs]}]

test tristate-run-11 {the settled enable fall at 1.016 fF is 44.0 ps at 0.479 ns and 36.3 ps at 0.6641 ns, in the deck and in the .ic deck within 1%} -body {
    lmap slew {0.479 0.6641} {
        set product [dict get [mazarc::tristate::result [lindex $benches 1] [lindex [dict get $settled_results tristate/enable_fall_$slew] 0]] cell_fall]
        set other [expr {[dict get [lindex [dict get $settled_results tristate/enable_fall_ic_$slew] 0] delay] * 1e9}]
        puts [format "settled enable fall of hd einvp_1 at %s ns, 1.016 fF: %.2f ps in the deck, %.2f ps in the .ic deck" $slew \
            [expr {$product * 1000}] [expr {$other * 1000}]]
        list [dict get [lindex $benches 1] when] [format %.1f [expr {$product * 1000}]] [expr {abs($product - $other) < 0.01 * $other}]
    }
} -result {{A 44.0 1} {A 36.3 1}}

# the turn-off delay by hand from the probe current of the same run: TE's crossing of 0.9 V and the
# first sample pair around a tenth of the current at t1, each by linear interpolation
set turn_off_points {{2 0.5} {3 0.5}}
set turn_off_text [mazarc::tristate::disable_deck $benches $turn_off_points]
regsub -all -line {^(echo "point = (\d+) .*)$} $turn_off_text "\\1\nwrdata [file join $scratch probe_\\2.txt] v(TE) i(vprobe)" turn_off_text
set turn_off_measured [dict get [quiet {mazarc::run::batch [list [dict create name tristate/turn_off text $turn_off_text points 2]] \
    -workers 4 -root [file join $scratch runs]}] tristate/turn_off]

# columns time, v(TE), time, i(vprobe)
proc turn_off_by_hand {path t1} {
    set rows {}
    foreach line [split [string trim [read_text $path]] \n] {
        lassign $line time input - current
        lappend rows [list $time $input $current]
    }
    set before ""
    set trig ""
    set targ ""
    foreach previous [lrange $rows 0 end-1] row [lrange $rows 1 end] {
        lassign $previous t0 v0 i0
        lassign $row t v i
        if {$before eq "" && $t >= $t1} {
            set before [expr {$i0 + ($i - $i0) * ($t1 - $t0) / ($t - $t0)}]
            set level [expr {0.1 * abs($before)}]
        }
        if {$trig eq "" && $v0 > 0.9 && $v <= 0.9} {
            set trig [expr {$t0 + ($t - $t0) * ($v0 - 0.9) / ($v0 - $v)}]
        }
        if {$before ne "" && $targ eq "" && abs($i0) > $level && abs($i) <= $level} {
            set targ [expr {$t0 + ($t - $t0) * (abs($i0) - $level) / (abs($i0) - abs($i))}]
        }
    }
    expr {($targ - $trig) * 1e9}
}

test tristate-disable-hand-1 {both turn-off delays at 0.5 ns within 0.5 ps of the hand figure from the run's own probe current} -body {
    lmap point $turn_off_points measured $turn_off_measured index {0 1} {
        set bench [lindex $benches [lindex $point 0]]
        set edge [dict get $bench output_edge]
        set product [dict get [mazarc::tristate::disable_result $bench $measured] cell_$edge]
        set hand [turn_off_by_hand [file join $scratch probe_$index.txt] 2e-10]
        puts [format "turn-off delay of hd einvp_1 %s at 0.5 ns: %.3f ps, by hand %.3f ps" $edge [expr {$product * 1000}] [expr {$hand * 1000}]]
        list $edge [expr {abs($product - $hand) < 0.0005}]
    }
} -result {{fall 1} {rise 1}}

test tristate-disable-run-1 {a current that stays above the fraction fails naming the first such state and slew} -setup {
    set saved $mazarc::tristate::disable_fraction
    set mazarc::tristate::disable_fraction 1e-9
} -body {
    catch {quiet {mazarc::tristate::simulate_cells [dict create cell [dict create benches $benches points {{3 0.05 0} {2 0.5 0}} method hold]] \
        -workers 4 -root [file join $scratch fraction]}} message
    lrange [split $message \n] 1 end
} -cleanup {
    set mazarc::tristate::disable_fraction $saved
} -result {{point 0 of hd/sky130_fd_sc_hd__einvp_1/disable.2.0 is hd/sky130_fd_sc_hd__einvp_1/TE-Z/three_state_disable/A at slew 0.05 ns}}

test tristate-disable-run-2 {an unknown bench method is refused} -body {
    mazarc::tristate::simulate_cells [dict create cell [dict create benches $benches points {{3 0.05 0}} method probe]]
} -returnCodes error -result {unknown three-state bench method 'probe', expected pull or hold}

# internal energy against a hand calculation from the traces of the same run: the supply current,
# the output voltage, and the pull's current taken from that voltage over the resistor and switch
set hand_points {{0 0.5 0.005} {2 1.5 0.005}}
set hand_text [mazarc::tristate::deck $benches $hand_points]
regsub -all -line {^(echo "point = (\d+) .*)$} $hand_text "\\1\nwrdata [file join $scratch trace_\\2.txt] v(Z) i(vsupply)" hand_text
set hand_measured [dict get [quiet {mazarc::run::batch [list [dict create name tristate/hand text $hand_text points 2]] \
    -workers 4 -root [file join $scratch runs]}] tristate/hand]

# columns time, v(Z), time, i(vsupply); integrals by the trapezoid rule from t1 to the last point
proc trace_integrals {path t1 resistance} {
    set rows {}
    foreach line [split [string trim [read_text $path]] \n] {
        lassign $line time voltage - current
        lappend rows [list $time $voltage $current]
    }
    set supply 0.0
    set pull 0.0
    set start ""
    foreach previous [lrange $rows 0 end-1] row [lrange $rows 1 end] {
        lassign $previous t0 v0 i0
        lassign $row t v i
        if {$t <= $t1} {
            continue
        }
        if {$start eq ""} {
            set start [expr {$v0 + ($v - $v0) * ($t1 - $t0) / ($t - $t0)}]
            set fraction [expr {($t1 - $t0) / ($t - $t0)}]
            set i0 [expr {$i0 + ($i - $i0) * $fraction}]
            set v0 $start
            set t0 $t1
        }
        set supply [expr {$supply - 0.5 * ($i0 + $i) * ($t - $t0)}]
        set pull [expr {$pull + 0.5 * ($v0 + $v) / $resistance * ($t - $t0)}]
    }
    list $supply $pull $start [lindex $rows end 1]
}

test tristate-energy-hand-1 {enable rise at 0.5 ns and 5 fF: supply energy less the load's CV2, by hand within 2%} -body {
    set bench [lindex $benches 0]
    set product [mazarc::tristate::internal_energy $bench [mazarc::tristate::result $bench [lindex $hand_measured 0]] 0.005 0.00155 0.0]
    lassign [trace_integrals [file join $scratch trace_0.txt] 2e-10 100001.0] supply
    set hand [expr {($supply * $vdd - 0.005e-12 * $vdd * $vdd) * 1e12}]
    set ::hand_figures [format "enable rise %.3f fJ, by hand %.3f fJ" [expr {$product * 1000}] [expr {$hand * 1000}]]
    expr {abs($product - $hand) < 0.02 * abs($hand)}
} -result 1

test tristate-energy-hand-2 {disable fall at 1.5 ns and 5 fF: the pull's charge through the pull-up removed, by hand within 2%} -body {
    set bench [lindex $benches 2]
    set product [mazarc::tristate::internal_energy $bench [mazarc::tristate::result $bench [lindex $hand_measured 1]] 0.005 0.00155 0.0]
    lassign [trace_integrals [file join $scratch trace_1.txt] 2e-10 100001.0] supply pull start end
    set released [expr {(0.005e-12 + 0.00155e-12) * ($start - $end)}]
    set hand [expr {($supply - ($pull - $released)) * $vdd * 1e12}]
    set left_in [expr {$supply * $vdd * 1e12}]
    append ::hand_figures [format "; disable fall %.3f fJ, by hand %.3f fJ, %.3f fJ with the pull's charge left in" \
        [expr {$product * 1000}] [expr {$hand * 1000}] [expr {$left_in * 1000}]]
    list [expr {abs($product - $hand) < 0.02 * abs($hand)}] [expr {$left_in > 3.0 * $hand}] [expr {$hand > 0}]
} -result {1 1 1}
if {[info exists hand_figures]} {
    puts "internal energy of hd einvp_1 at the hand-check points: $hand_figures"
}

test tristate-run-10 {a point whose output never reaches its threshold fails naming its bench} -setup {
    set saved [list $mazarc::tristate::enable_floor $mazarc::tristate::enable_slope]
    set mazarc::tristate::enable_floor 0.001
    set mazarc::tristate::enable_slope 0.0
} -body {
    catch {quiet {mazarc::tristate::simulate_cells [dict create cell [dict create benches $benches points {{2 0.05 0.002} {0 0.05 0.02}}]] \
        -workers 4 -root [file join $scratch short]}} message
    lrange [split $message \n] 1 end
} -cleanup {
    lassign $saved mazarc::tristate::enable_floor mazarc::tristate::enable_slope
} -result {{point 1 of hd/sky130_fd_sc_hd__einvp_1/three_state.2.0 is hd/sky130_fd_sc_hd__einvp_1/TE-Z/three_state_enable/!A at slew 0.05 ns, load 0.02 pF}}

puts [format "tables of hd einvp_1 on a 2 by 2 grid took %.1f s" $table_seconds]
file delete -force $scratch
cleanupTests
