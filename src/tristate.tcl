namespace eval ::mazarc::tristate {
    # times in ns, loads in pF, resistance in ohms
    variable release 0.05
    variable t1 0.2
    variable enable_floor 0.05
    variable enable_slope 25.0
    variable output_capacitance 0.005

    # largest time step: a step of a tenth of the ramp or of the expected transition moved the
    # disable delays of hd einvp_1 by up to 5.8 ps at slews from 0.39 to 0.66 ns below 1 fF, and
    # an enable delay at 1.395 ns and 71.4 fF by 28 ps, against steps of 5 ps and 1 ps, which
    # agree within 0.1 ps at all 20 points of that probe (tests/cases/review/step_three_state.tcl)
    variable max_step 0.005

    # a released output is pulled towards the opposite rail through pull_resistance; the disable
    # delay runs from the related pin at 50% to the output having covered delay_fraction of the
    # swing from its driven level to the pull rail, and the transition spans transition_fractions
    # of that swing
    variable pull_resistance 100e3
    variable delay_fraction 0.1
    variable transition_fractions {0.2 0.8}

    # largest distance from a rail, as a fraction of vdd, of the precharged output at the enable
    # edge and of the driven output against the pull
    variable precharge_limit 0.1
    variable driven_limit 0.25

    # the disable delay is timed on the driver alone: the output is held at its delay threshold,
    # and the delay runs from the related pin at its threshold to the held output's current having
    # fallen to disable_fraction of its value before the edge. A driver whose current before the
    # edge is below disable_floor in A is not driven, and disable_settle ns after the ramp ends the run.
    variable disable_fraction 0.1
    variable disable_floor 1e-6
    variable disable_settle 1.0

    # the kit's Liberty header of each corner, read once
    variable headers {}
}

# benches

proc ::mazarc::tristate::bench {lib corner graph netlist arc state} {
    set timing_type [dict get $arc timing_type]
    if {$timing_type ni {three_state_enable three_state_disable}} {
        error "[dict get $graph cell]: arc [dict get $arc related_pin] to [dict get $arc pin] is $timing_type, not a three-state arc"
    }
    set bench [::mazarc::timing::arc_bench $lib $corner $graph $netlist $arc $state]
    dict set bench timing_type $timing_type

    # the related pin rises on a positive_unate state, and the output is driven before a
    # disable edge and after an enable edge
    set input_edge [expr {[dict get $state sense] eq "positive_unate" ? "rise" : "fall"}]
    set driving [expr {($input_edge eq "rise") == ($timing_type eq "three_state_enable")}]
    set pin [dict get $arc pin]
    set functions [::mazarc::logic::cell_functions $graph]
    if {![dict exists $functions $pin]} {
        error "[dict get $graph cell]: no function for $pin"
    }
    set function [dict get $functions $pin]
    set assignment [dict replace [dict get $state sides] [dict get $arc related_pin] $driving]
    set released [dict replace $assignment [dict get $arc related_pin] [expr {!$driving}]]
    if {[::mazarc::logic::evaluate [dict get $function three_state] $assignment]
            || ![::mazarc::logic::evaluate [dict get $function three_state] $released]} {
        error "[bench_name $bench]: $pin is not driven at [::mazarc::arcs::arc_when $assignment] and released at [::mazarc::arcs::arc_when $released]"
    }
    set driven [::mazarc::logic::evaluate [dict get $function function] $assignment]

    # Liberty gives a disable edge the direction the output leaves from, so a low output is a rise
    if {$timing_type eq "three_state_enable"} {
        set output_edge [expr {$driven ? "rise" : "fall"}]
    } else {
        set output_edge [expr {$driven ? "fall" : "rise"}]
    }
    dict merge $bench [dict create input_edge $input_edge driven $driven output_edge $output_edge]
}

proc ::mazarc::tristate::bench_name {bench} {
    ::mazarc::timing::bench_name $bench [dict get $bench timing_type]
}

proc ::mazarc::tristate::inputs {bench} {
    ::mazarc::timing::bench_inputs $bench
}

# decks

proc ::mazarc::tristate::number {value} {
    return [format %.6g $value]
}

proc ::mazarc::tristate::seconds {ns} {
    return [number [expr {$ns * 1e-9}]]
}

# window and step in ns
proc ::mazarc::tristate::timing_window {bench ramp load} {
    variable enable_floor
    variable enable_slope
    variable output_capacitance
    variable pull_resistance
    variable max_step
    if {[dict get $bench timing_type] eq "three_state_enable"} {
        set transition [expr {$enable_floor + $enable_slope * $load}]
        set window [expr {$ramp + 4.0 * $transition + 0.1}]
    } else {
        set transition [expr {$pull_resistance * ($load + $output_capacitance) * 1e-3}]
        set window [expr {$ramp + 0.5 + 4.0 * $transition}]
    }
    list $window [expr {min($max_step, max(0.001, min($ramp, $transition) / 10.0))}]
}

# the related pin ramps from t1 over RAMP ns, and every other input holds its level of the state.
# Each point sets its sources, switches and load by alter, because alterparam needs a reset that
# rebuilds the circuit, which took as long as the transient itself.
proc ::mazarc::tristate::source_lines {bench ramp} {
    variable t1
    set vdd [dict get $bench vdd]
    set related [dict get $bench related_pin]
    set ramp_start [seconds $t1]
    set lines {}
    foreach pin [inputs $bench] {
        if {$pin eq $related} {
            lassign [expr {[dict get $bench input_edge] eq "rise" ? [list 0 $vdd] : [list $vdd 0]}] start end
        } else {
            set start [expr {[dict get $bench sides $pin] ? $vdd : 0}]
            set end $start
        }
        lappend lines [::mazarc::timing::pwl_line vinput_$pin [list 0 $start $ramp_start $start [expr {$ramp_start + [seconds $ramp]}] $end]]
    }
    return $lines
}

proc ::mazarc::tristate::point_lines {bench index slew load} {
    variable t1
    variable release
    variable delay_fraction
    variable transition_fractions
    set vdd [dict get $bench vdd]
    set ramp [expr {$slew / 0.6}]
    lassign [timing_window $bench $ramp $load] window step
    set stop [expr {$t1 + $window}]
    set opposite [expr {[dict get $bench driven] ? 0 : $vdd}]
    set enable [expr {[dict get $bench timing_type] eq "three_state_enable"}]

    set lines [list {*}[source_lines $bench $ramp] \
        [::mazarc::timing::pwl_line vprecharge_control [list 0 $enable [seconds $release] $enable [seconds [expr {$release + 0.001}]] 0]] \
        "alter vprecharge dc = [number $opposite]" \
        "alter vpull_control dc = [expr {!$enable}]" \
        "alter vpull dc = [number $opposite]" \
        "alter cload = [number [expr {$load * 1e-12}]]" \
        "tran [seconds $step] [seconds $stop] 0 [seconds $step]"]

    set pin [dict get $bench pin]
    set related [dict get $bench related_pin]
    set input_edge [dict get $bench input_edge]
    set edge [dict get $bench output_edge]
    set half [number [expr {0.5 * $vdd}]]
    lappend lines "meas tran start_level find v($pin) at=[seconds $t1]"
    if {$enable} {
        lassign [list [expr {0.2 * $vdd}] [expr {0.8 * $vdd}]] first last
        if {$edge eq "fall"} {
            lassign [list $last $first] first last
        }
        lappend lines \
            "meas tran delay trig v($related) val=$half $input_edge=1 targ v($pin) val=$half $edge=1" \
            "meas tran transition trig v($pin) val=[number $first] $edge=1 targ v($pin) val=[number $last] $edge=1"
    } else {
        lassign $transition_fractions first last
        lappend lines \
            "let delay_level = start_level + $delay_fraction * ([number $opposite] - start_level)" \
            "let transition_start = start_level + $first * ([number $opposite] - start_level)" \
            "let transition_end = start_level + $last * ([number $opposite] - start_level)" \
            "meas tran delay trig v($related) val=$half $input_edge=1 targ v($pin) val=\$&delay_level $edge=1" \
            "meas tran transition trig v($pin) val=\$&transition_start $edge=1 targ v($pin) val=\$&transition_end $edge=1"
    }
    lappend lines \
        "meas tran end_level find v($pin) at=[seconds [expr {$stop - $step}]]" \
        "meas tran charge integ i(vsupply) from=[seconds $t1] to=[seconds $stop]" \
        "meas tran bench_charge integ i(vbench) from=[seconds $t1] to=[seconds $stop]" \
        "echo \"point = $index start = \$&start_level end = \$&end_level delay = \$&delay transition = \$&transition charge = \$&charge bench = \$&bench_charge window = [seconds $window]\" >> measure.txt"
    return [join $lines \n]
}

# one cell and output per deck, points as {bench_index slew load}
proc ::mazarc::tristate::deck {benches points} {
    variable pull_resistance
    set values [deck_values $benches $points point_lines]
    dict set values pull_resistance [number $pull_resistance]
    return [::mazarc::deck::fill [::mazarc::deck::template three_state] $values]
}

# the turn-off deck of disable states, points as {bench_index slew} with anything after the slew unused
proc ::mazarc::tristate::disable_deck {benches points} {
    foreach point $points {
        set bench [lindex $benches [lindex $point 0]]
        if {$bench ne "" && [dict get $bench timing_type] ne "three_state_disable"} {
            error "[bench_name $bench]: the turn-off deck times disable states alone"
        }
    }
    set values [deck_values $benches [lmap point $points {lrange $point 0 1}] disable_lines]
    return [::mazarc::deck::fill [::mazarc::deck::template disable] $values]
}

# values both templates share, with the point blocks that the command LINES writes from each
# point's bench, index and the rest of the point
proc ::mazarc::tristate::deck_values {benches points lines} {
    if {![llength $benches]} {
        error "a three-state deck needs a bench"
    }
    set first [lindex $benches 0]
    foreach bench $benches {
        foreach key {netlist corner pin} {
            if {[dict get $bench $key] ne [dict get $first $key]} {
                error "one three-state deck holds one cell and output, not [bench_name $first] and [bench_name $bench]"
            }
        }
        if {[inputs $bench] ne [inputs $first]} {
            error "[bench_name $bench]: inputs [join [inputs $bench] {, }] differ from [join [inputs $first] {, }] of [bench_name $first]"
        }
    }

    set blocks {}
    set index 0
    foreach point $points {
        set bench_index [lindex $point 0]
        if {$bench_index < 0 || $bench_index >= [llength $benches]} {
            error "point $index names bench $bench_index of 0 to [expr {[llength $benches] - 1}]"
        }
        lappend blocks [$lines [lindex $benches $bench_index] $index {*}[lrange $point 1 end]]
        incr index
    }

    set pins [inputs $first]
    set values [::mazarc::timing::common_values $first]
    dict set values related_pins [join [lsort -unique [lmap bench $benches {dict get $bench related_pin}]] ,]
    dict set values pin [dict get $first pin]

    # three corners for the alter of every point to replace
    dict set values input_sources [join [lmap pin $pins {format "vinput_%s %s 0 pwl(0 0 1n 0 2n 0)" $pin $pin}] \n]
    dict set values points [join $blocks \n\n]
    return $values
}

# input and output delay thresholds of a bench in V, from the kit's Liberty header of its corner
proc ::mazarc::tristate::thresholds {bench} {
    variable headers
    set corner [dict get $bench corner]
    if {![dict exists $headers $corner]} {
        dict set headers $corner [::mazarc::liberty::matched_header $corner]
    }
    set header [dict get $headers $corner]
    set vdd [dict get $bench vdd]
    dict create \
        input [expr {[dict get $header input_threshold_pct_[dict get $bench input_edge]] / 100.0 * $vdd}] \
        held [expr {[dict get $header output_threshold_pct_[dict get $bench output_edge]] / 100.0 * $vdd}]
}

proc ::mazarc::tristate::disable_lines {bench index slew} {
    variable t1
    variable max_step
    variable disable_fraction
    variable disable_settle
    set ramp [expr {$slew / 0.6}]
    set step [expr {min($max_step, max(0.001, $ramp / 10.0))}]
    set stop [expr {$t1 + $ramp + $disable_settle}]
    set levels [thresholds $bench]
    set related [dict get $bench related_pin]
    set lines [list {*}[source_lines $bench $ramp] \
        "alter vheld dc = [number [dict get $levels held]]" \
        "tran [seconds $step] [seconds $stop] 0 [seconds $step]" \
        "meas tran before find i(vprobe) at=[seconds $t1]" \
        "let magnitude = abs(i(vprobe))" \
        "let level = [number $disable_fraction] * abs(before)" \
        "meas tran delay trig v($related) val=[number [dict get $levels input]] [dict get $bench input_edge]=1 targ magnitude val=\$&level fall=1" \
        "meas tran after find i(vprobe) at=[seconds [expr {$stop - $step}]]" \
        "echo \"point = $index before = \$&before after = \$&after delay = \$&delay\" >> measure.txt"]
    return [join $lines \n]
}

# results

# times in ns and energies in pJ over the edge window: supply_EDGE is the supply's energy with the
# load's share left in, bench_EDGE the energy vdd times the charge that the switch or the pull
# drew from the output, and window the length of the window
proc ::mazarc::tristate::result {bench measured} {
    variable precharge_limit
    variable driven_limit
    variable pull_resistance
    set name [bench_name $bench]
    foreach key {start end delay transition charge bench window} {
        if {![dict exists $measured $key]} {
            error "$name: no $key in the measure"
        }
    }

    set vdd [dict get $bench vdd]
    set start [dict get $measured start]
    set driven [dict get $bench driven]
    set rail [expr {$driven ? $vdd : 0.0}]
    set opposite [expr {$driven ? 0.0 : $vdd}]
    if {[dict get $bench timing_type] eq "three_state_enable"} {
        if {abs($start - $opposite) > $precharge_limit * $vdd} {
            error [format "%s: %s starts the enable edge at %.4g V, more than %g%% of vdd from the precharge rail at %g V" \
                $name [dict get $bench pin] $start [expr {100 * $precharge_limit}] $opposite]
        }
    } else {
        if {abs($start - $rail) > $driven_limit * $vdd} {
            error [format "%s: %s is driven at %.4g V against the %g ohm pull, more than %g%% of vdd from its rail at %g V" \
                $name [dict get $bench pin] $start $pull_resistance [expr {100 * $driven_limit}] $rail]
        }
    }

    set edge [dict get $bench output_edge]
    dict create \
        cell_$edge [expr {[dict get $measured delay] * 1e9}] \
        ${edge}_transition [expr {[dict get $measured transition] * 1e9}] \
        supply_$edge [expr {-[dict get $measured charge] * $vdd * 1e12}] \
        bench_$edge [expr {[dict get $measured bench] * $vdd * 1e12}] \
        start_level $start \
        end_level [dict get $measured end] \
        window [expr {[dict get $measured window] * 1e9}]
}

# delay in ns of one turn-off point under the output edge, with the current before the edge in A;
# the transition is 0 because the released node's slew is set by whatever drives the net next
proc ::mazarc::tristate::disable_result {bench measured} {
    variable disable_floor
    variable disable_fraction
    set name [bench_name $bench]
    foreach key {before after delay} {
        if {![dict exists $measured $key]} {
            error "$name: no $key in the measure"
        }
    }
    set before [dict get $measured before]
    set after [dict get $measured after]
    set pin [dict get $bench pin]
    set level [expr {[dict get $bench driven] ? "high" : "low"}]
    if {abs($before) < $disable_floor} {
        error [format "%s: %s held at its threshold draws %.4g uA before the edge, less than the %g uA of a driven output" \
            $name $pin [expr {$before * 1e6}] [expr {$disable_floor * 1e6}]]
    }
    if {($before > 0) != [dict get $bench driven]} {
        error [format "%s: %s held at its threshold draws %.4g uA before the edge, the wrong sign for a driven %s output" \
            $name $pin [expr {$before * 1e6}] $level]
    }
    if {abs($after) > $disable_fraction * abs($before)} {
        error [format "%s: %s still draws %.4g uA at the end of the run, more than %g of the %.4g uA before the edge" \
            $name $pin [expr {$after * 1e6}] $disable_fraction [expr {$before * 1e6}]]
    }
    set edge [dict get $bench output_edge]
    dict create cell_$edge [expr {[dict get $measured delay] * 1e9}] ${edge}_transition 0.0 before $before
}

# internal energy of one point in pJ, from its result, the load and the output pin's own
# capacitance in pF and the cell's leakage in nW: the supply energy less leakage over the window,
# less the load's CV2 where the cell charges the load (an enable rise), and, where the cell holds
# the output high (an enable rise or a disable fall), less vdd times the charge the bench drew
# from the output through the pull-up: the switch or pull's charge less what the capacitance of
# the output node, the load's and the pin's own, gave up as the output fell. A low output's bench
# current flows to ground through the pull-down and never through the supply.
proc ::mazarc::tristate::internal_energy {bench entry load pin_capacitance leakage} {
    set edge [dict get $bench output_edge]
    foreach key [list supply_$edge bench_$edge start_level end_level window] {
        if {![dict exists $entry $key]} {
            error "[bench_name $bench]: no $key in the result"
        }
    }
    set vdd [dict get $bench vdd]
    set energy [expr {[dict get $entry supply_$edge] - $leakage * [dict get $entry window] * 1e-6}]
    if {[dict get $bench timing_type] eq "three_state_enable" && $edge eq "rise"} {
        set energy [expr {$energy - $load * $vdd * $vdd}]
    }
    if {[dict get $bench driven]} {
        set fall [expr {max(0.0, [dict get $entry start_level] - [dict get $entry end_level])}]
        set released [expr {($load + $pin_capacitance) * $fall * $vdd}]
        set energy [expr {$energy - ([dict get $entry bench_$edge] - $released)}]
    }
    return $energy
}

# simulation

proc ::mazarc::tristate::view_benches {lib corner view} {
    set benches {}
    foreach arc [dict get $view arcs] {
        if {[dict get $arc timing_type] ni {three_state_enable three_state_disable}} {
            continue
        }
        foreach state [dict get $arc states] {
            lappend benches [bench $lib $corner [dict get $view graph] [dict get $view netlist] $arc $state]
        }
    }
    if {![llength $benches]} {
        error "$lib [dict get $view cell]: no three-state arc"
    }
    return $benches
}

# one batch for the points of many cells, each set a dict of benches, points as
# {bench_index slew load} and a method (pull, the default, or hold for the turn-off deck of disable
# states, which leaves the load unused), cut into decks by the timing stage's rule; results by set
proc ::mazarc::tristate::simulate_cells {sets args} {
    set workers [::mazarc::run::default_workers]
    if {[dict exists $args -workers]} {
        set workers [dict get $args -workers]
    }
    set total 0
    dict for {key set} $sets {
        incr total [llength [dict get $set points]]
    }
    set size [::mazarc::timing::deck_size $total $workers]

    set jobs {}
    set plans {}
    dict for {key set} $sets {
        set method [set_method $set]
        set benches [dict get $set benches]
        set points [dict get $set points]
        set first [lindex $benches 0]
        set plan {}
        set chunk 0
        for {set start 0} {$start < [llength $points]} {incr start $size} {
            set part [lrange $points $start [expr {$start + $size - 1}]]
            set kind [expr {$method eq "hold" ? "disable" : "three_state"}]
            set name "[dict get $first lib]/[dict get $first cell]/$kind.[llength $points].$chunk"
            lappend jobs [dict create name $name text [method_deck $method $benches $part] points [llength $part]]
            dict set plan $name $part
            incr chunk
        }
        dict set plans $key $plan
    }
    if {![llength $jobs]} {
        return [dict map {key set} $sets {list}]
    }

    try {
        set results [::mazarc::run::batch $jobs {*}$args]
    } on error message {
        set lines [list $message]
        dict for {key plan} $plans {
            lappend lines {*}[failure_lines $message [dict get $sets $key benches] $plan [set_method [dict get $sets $key]]]
        }
        error [join $lines \n]
    }

    set found {}
    dict for {key plan} $plans {
        set benches [dict get $sets $key benches]
        set method [set_method [dict get $sets $key]]
        set entries {}
        dict for {name part} $plan {
            foreach point $part measured [dict get $results $name] {
                lappend entries [method_result $method [lindex $benches [lindex $point 0]] $measured]
            }
        }
        dict set found $key $entries
    }
    return $found
}

# the bench method that times a three-state arc type: the turn-off deck for a disable arc, the pull
# bench otherwise
proc ::mazarc::tristate::method_of {timing_type} {
    expr {$timing_type eq "three_state_disable" ? "hold" : "pull"}
}

proc ::mazarc::tristate::method_deck {method benches points} {
    if {$method eq "hold"} {
        return [disable_deck $benches $points]
    }
    deck $benches $points
}

proc ::mazarc::tristate::method_result {method bench measured} {
    if {$method eq "hold"} {
        return [disable_result $bench $measured]
    }
    result $bench $measured
}

proc ::mazarc::tristate::set_method {set} {
    set method pull
    if {[dict exists $set method]} {
        set method [dict get $set method]
    }
    if {$method ni {pull hold}} {
        error "unknown three-state bench method '$method', expected pull or hold"
    }
    return $method
}

# bench and place of each failed point, after the message
proc ::mazarc::tristate::failure_text {message benches plan {method pull}} {
    join [list $message {*}[failure_lines $message $benches $plan $method]] \n
}

proc ::mazarc::tristate::failure_lines {message benches plan {method pull}} {
    set lines {}
    foreach line [split $message \n] {
        if {![regexp {^deck (\S+) failed} $line -> name] || ![dict exists $plan $name]} {
            continue
        }
        set part [dict get $plan $name]
        foreach {whole number} [regexp -all -inline {at point (\d+)} $line] {
            if {$number < [llength $part]} {
                lassign [lindex $part $number] index slew load
                set place "slew $slew ns"
                if {$method ne "hold"} {
                    append place ", load $load pF"
                }
                dict set lines "point $number of $name is [bench_name [lindex $benches $index]] at $place" 1
            }
        }
    }
    return [dict keys $lines]
}

# grids of their own

namespace eval ::mazarc::tristate {
    # judged at every interval midpoint, on the slowest state of each output edge
    variable quantities {cell_rise rise_transition cell_fall fall_transition}
}

# one entry from the entries of an arc's states at one point: each output edge takes the delay
# of its slowest state and the largest transition of its states (energy is written per state)
proc ::mazarc::tristate::slowest_entry {benches entries} {
    set chosen {}
    foreach edge {rise fall} {
        set slowest {}
        set transition {}
        foreach bench $benches entry $entries {
            if {[dict get $bench output_edge] ne $edge} {
                continue
            }
            if {$slowest eq "" || [dict get $entry cell_$edge] > [dict get $slowest cell_$edge]} {
                set slowest $entry
            }
            if {$transition eq "" || [dict get $entry ${edge}_transition] > $transition} {
                set transition [dict get $entry ${edge}_transition]
            }
        }
        if {$slowest eq ""} {
            error "no state whose output edge is a $edge"
        }
        dict set chosen cell_$edge [dict get $slowest cell_$edge]
        dict set chosen ${edge}_transition $transition
    }
    return $chosen
}

# the three-state arcs of one cell view, each as a grid on the cell's list of benches: an enable
# arc on the pull bench over slews and loads; a disable arc timed by the turn-off deck over slews
# alone (its load axis holds the one placeholder 0), with the pull bench's energies on a grid of
# slews and loads under the key ending in /power, filled once and never judged
proc ::mazarc::tristate::view_grids {lib corner view slews loads} {
    set benches [view_benches $lib $corner $view]
    set grids {}
    foreach arc [dict get $view arcs] {
        set type [dict get $arc timing_type]
        if {$type ni {three_state_enable three_state_disable}} {
            continue
        }
        set key "[dict get $arc related_pin]-[dict get $arc pin]/$type"
        if {[dict exists $grids $key]} {
            error "$lib [dict get $view cell]: more than one $type arc from [dict get $arc related_pin] to [dict get $arc pin]"
        }
        set states [lmap index [lsearch -all $benches *] {
            set bench [lindex $benches $index]
            if {[dict get $bench timing_type] ne $type || [dict get $bench related_pin] ne [dict get $arc related_pin]
                    || [dict get $bench pin] ne [dict get $arc pin]} continue
            set index
        }]
        set grid [dict create arc $arc states $states slews $slews loads $loads method pull judged 1 \
            points [dict create] done 0 capped 0 worst 0.0 where {} rounds 0]
        if {[method_of $type] eq "hold"} {
            dict set grids $key/power [dict replace $grid judged 0]
            dict set grid method hold
            dict set grid loads 0
        }
        dict set grids $key $grid
    }
    list $benches $grids
}

# simulates the points that the open grids of every cell lack, in one batch: with mode checks
# the grid and its midpoints, with mode grid the grid alone, and an unjudged grid always alone
proc ::mazarc::tristate::fill_grids {cells mode args} {
    set sets {}
    set owners {}
    dict for {key cell} $cells {
        dict for {arc grid} [dict get $cell grids] {
            if {[dict get $grid done]} {
                continue
            }
            if {$mode eq "checks" && [dict get $grid judged]} {
                set places [::mazarc::timing::checks [dict get $grid slews] [dict get $grid loads]]
            } else {
                set places {}
                foreach slew [dict get $grid slews] {
                    foreach load [dict get $grid loads] {
                        lappend places [list $slew $load]
                    }
                }
            }
            set set_key [list $key [dict get $grid method]]
            foreach place $places {
                foreach index [dict get $grid states] {
                    if {![dict exists $grid points $index [::mazarc::timing::point_key {*}$place]]} {
                        dict lappend sets $set_key [list $index {*}$place]
                        dict lappend owners $set_key $arc
                    }
                }
            }
        }
    }
    if {![dict size $sets]} {
        return $cells
    }
    set batch [dict map {set_key points} $sets {
        lassign $set_key key method
        dict create benches [dict get $cells $key benches] points $points method $method
    }]
    set found [simulate_cells $batch {*}$args]
    dict for {set_key points} $sets {
        set key [lindex $set_key 0]
        foreach point $points arc [dict get $owners $set_key] entry [dict get $found $set_key] {
            lassign $point index slew load
            dict set cells $key grids $arc points $index [::mazarc::timing::point_key $slew $load] $entry
        }
    }
    return $cells
}

# three-state arcs of many cells on grids of their own, refined like the combinational arcs from
# the same base axes: views is a dict "lib cell" of cell views and load_ends one of load axis ends
# in pF; every round is one batch over all cells. Options go to the batch. The result holds, for
# each "lib cell", a list of arcs as arc_tables gives them.
proc ::mazarc::tristate::characterise {corner views load_ends args} {
    variable ::mazarc::timing::slew_min
    variable ::mazarc::timing::slew_max
    variable ::mazarc::timing::load_min
    variable ::mazarc::timing::base_points
    set slews [::mazarc::timing::geometric $slew_min $slew_max $base_points]
    set cells {}
    dict for {key view} $views {
        if {![dict exists $load_ends $key]} {
            error "$key: no load axis end for the three-state arcs"
        }
        set loads [::mazarc::timing::geometric $load_min [dict get $load_ends $key] $base_points]
        lassign [view_grids [dict get $view lib] $corner $view $slews $loads] benches grids
        dict set cells $key [dict create benches $benches grids $grids]
    }

    while 1 {
        set cells [fill_grids $cells checks {*}$args]

        # judge each open grid on the slowest state of each edge, and split where it misses
        set open 0
        dict for {key cell} $cells {
            dict for {arc grid} [dict get $cell grids] {
                if {[dict get $grid done]} {
                    continue
                }
                if {[dict get $grid judged]} {
                    set grid [judge_grid [dict get $cell benches] $grid]
                } else {
                    dict set grid done 1
                    dict set grid rounds 1
                }
                if {![dict get $grid done]} {
                    incr open
                }
                dict set cells $key grids $arc $grid
            }
        }
        if {!$open} {
            break
        }
    }
    dict map {key cell} $cells {
        cell_arcs [dict get $cell benches] [dict get $cell grids]
    }
}

# arc_tables of every timing grid, each with its power grid where it has one
proc ::mazarc::tristate::cell_arcs {benches grids} {
    set arcs {}
    dict for {key grid} $grids {
        if {[string match */power $key]} {
            continue
        }
        set power $grid
        if {[dict exists $grids $key/power]} {
            set power [dict get $grids $key/power]
        }
        lappend arcs [arc_tables $benches $grid $power]
    }
    return $arcs
}

# one round of the midpoint rule on a grid whose check points are all simulated: judged on the
# slowest state of each output edge, split where it misses, done where no axis grew
proc ::mazarc::tristate::judge_grid {benches grid} {
    variable quantities
    set states [dict get $grid states]
    set state_benches [lmap index $states {lindex $benches $index}]
    set merged {}
    dict for {place entry} [dict get $grid points [lindex $states 0]] {
        set entries [lmap index $states {
            if {![dict exists $grid points $index $place]} {
                error "[bench_name [lindex $benches $index]]: no point at slew [lindex $place 0] ns, load [lindex $place 1] pF"
            }
            dict get $grid points $index $place
        }]
        dict set merged $place [slowest_entry $state_benches $entries]
    }
    ::mazarc::timing::refine_grid $grid {*}[::mazarc::timing::judge $merged [dict get $grid slews] [dict get $grid loads] $quantities]
}

# the three-state arcs of one cell view on given axes, without refinement; options go to the batch
proc ::mazarc::tristate::tables {lib corner view slews loads args} {
    lassign [view_grids $lib $corner $view $slews $loads] benches grids
    set cells [fill_grids [dict create cell [dict create benches $benches grids $grids]] grid {*}$args]
    cell_arcs $benches [dict get $cells cell grids]
}

# the timing group of one refined arc, the slowest state at every entry, and each state's
# entries on the power grid (the timing grid itself where the arc has no other) for its internal
# power. A group timed by the turn-off deck holds its delays over the slew alone, with index_2
# empty, and scalar transitions of 0.
proc ::mazarc::tristate::arc_tables {benches grid power} {
    set arc [dict get $grid arc]
    set slews [dict get $grid slews]
    set loads [dict get $grid loads]
    set states [dict get $grid states]
    set state_benches [lmap index $states {lindex $benches $index}]
    set group [dict create related_pin [dict get $arc related_pin] pin [dict get $arc pin] \
        timing_type [dict get $arc timing_type] timing_sense [dict get $arc timing_sense] when "" \
        index_1 $slews index_2 $loads]
    set rows {}
    foreach slew $slews {
        set row {}
        foreach load $loads {
            set place [::mazarc::timing::point_key $slew $load]
            set entries [lmap index $states {dict get $grid points $index $place}]
            lappend row [slowest_entry $state_benches $entries]
        }
        lappend rows $row
    }
    foreach edge {rise fall} {
        foreach kind [list cell_$edge ${edge}_transition] {
            dict set group $kind [lmap row $rows {lmap entry $row {dict get $entry $kind}}]
        }
    }
    if {[dict get $grid method] eq "hold"} {
        dict set group index_2 {}
        foreach edge {rise fall} {
            dict set group cell_$edge [lmap row [dict get $group cell_$edge] {lindex $row 0}]
            dict set group ${edge}_transition 0.0
        }
    }

    set power_slews [dict get $power slews]
    set power_loads [dict get $power loads]
    set state_tables [lmap index $states bench $state_benches {
        dict create bench $bench entries [lmap slew $power_slews {
            lmap load $power_loads {dict get $power points $index [::mazarc::timing::point_key $slew $load]}
        }]
    }]
    set simulated [dict size [dict get $grid points [lindex $states 0]]]
    dict create group $group states $state_tables power_index_1 $power_slews power_index_2 $power_loads \
        rounds [dict get $grid rounds] worst_midpoint [dict get $grid worst] \
        worst_where [dict get $grid where] capped [dict get $grid capped] simulated $simulated
}

# internal_power groups of a cell's three-state arcs, one per state of the other inputs: each
# edge of the output from the enable or disable state that gives it, on that arc's power grid.
# pin_capacitances is a dict of output pin to its capacitance in pF, leakage in nW.
proc ::mazarc::tristate::power_groups {arcs pin_capacitances leakage} {
    set found {}
    foreach arc $arcs {
        set group [dict get $arc group]
        set pin [dict get $group pin]
        if {![dict exists $pin_capacitances $pin]} {
            error "no capacitance of the three-state output $pin"
        }
        set capacitance [dict get $pin_capacitances $pin]
        foreach state [dict get $arc states] {
            set bench [dict get $state bench]
            set edge [dict get $bench output_edge]
            set key [list [dict get $group related_pin] $pin [dict get $bench when]]
            if {[dict exists $found $key ${edge}_power]} {
                error "[bench_name $bench]: a second ${edge}_power from [dict get $group related_pin] to $pin when [dict get $bench when]"
            }
            set rows [lmap row [dict get $state entries] {
                lmap entry $row load [dict get $arc power_index_2] {
                    internal_energy $bench $entry $load $capacitance $leakage
                }
            }]
            dict set found $key ${edge}_power $rows
            dict set found $key axes ${edge}_power [list [dict get $arc power_index_1] [dict get $arc power_index_2]]
        }
    }
    set groups {}
    dict for {key tables} $found {
        lassign $key related pin when
        foreach edge {rise fall} {
            if {![dict exists $tables ${edge}_power]} {
                error "no three-state state gives a $edge of $pin from $related when $when"
            }
        }
        lassign [dict get $tables axes rise_power] index_1 index_2
        lappend groups [dict create pin $pin related_pin $related when $when index_1 $index_1 index_2 $index_2 \
            rise_power [dict get $tables rise_power] fall_power [dict get $tables fall_power] axes [dict get $tables axes]]
    }
    return $groups
}
