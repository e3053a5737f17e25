namespace eval ::mazarc::tristate {
    # times in ns, loads in pF, resistance in ohms
    variable release 0.05
    variable t1 0.2
    variable points_per_deck 300
    variable enable_floor 0.05
    variable enable_slope 25.0
    variable output_capacitance 0.005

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
    if {[dict get $bench timing_type] eq "three_state_enable"} {
        set transition [expr {$enable_floor + $enable_slope * $load}]
        set window [expr {$ramp + 4.0 * $transition + 0.1}]
    } else {
        set transition [expr {$pull_resistance * ($load + $output_capacitance) * 1e-3}]
        set window [expr {$ramp + 0.5 + 4.0 * $transition}]
    }
    list $window [expr {max(0.001, min($ramp, $transition) / 10.0)}]
}

proc ::mazarc::tristate::level_lines {bench} {
    set vdd [dict get $bench vdd]
    set related [dict get $bench related_pin]
    set lines {}
    foreach pin [inputs $bench] {
        if {$pin eq $related} {
            lassign [expr {[dict get $bench input_edge] eq "rise" ? [list 0 $vdd] : [list $vdd 0]}] start end
        } else {
            set start [expr {[dict get $bench sides $pin] ? $vdd : 0}]
            set end $start
        }
        lappend lines "alterparam start_$pin = [number $start]" "alterparam end_$pin = [number $end]"
    }
    return $lines
}

proc ::mazarc::tristate::point_lines {bench index slew load} {
    variable t1
    variable delay_fraction
    variable transition_fractions
    set vdd [dict get $bench vdd]
    set ramp [expr {$slew / 0.6}]
    lassign [timing_window $bench $ramp $load] window step
    set stop [expr {$t1 + $window}]
    set opposite [expr {[dict get $bench driven] ? 0 : $vdd}]
    set enable [expr {[dict get $bench timing_type] eq "three_state_enable"}]

    set lines [list \
        "alterparam ramp = [seconds $ramp]" \
        "alterparam load = [number [expr {$load * 1e-12}]]" \
        {*}[level_lines $bench] \
        "alterparam precharge_on = $enable" \
        "alterparam precharge_level = [number $opposite]" \
        "alterparam pull_on = [expr {!$enable}]" \
        "alterparam pull_level = [number $opposite]" \
        reset \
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
        "meas tran charge integ i(vsupply) from=[seconds $t1] to=[seconds $stop]" \
        "echo \"point = $index start = \$&start_level delay = \$&delay transition = \$&transition charge = \$&charge\" >> measure.txt"
    return [join $lines \n]
}

# one cell and output per deck, points as {bench_index slew load}
proc ::mazarc::tristate::deck {benches points} {
    variable t1
    variable release
    variable pull_resistance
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
        lassign $point bench_index slew load
        if {$bench_index < 0 || $bench_index >= [llength $benches]} {
            error "point $index names bench $bench_index of 0 to [expr {[llength $benches] - 1}]"
        }
        lappend blocks [point_lines [lindex $benches $bench_index] $index $slew $load]
        incr index
    }

    set pins [inputs $first]
    set values [::mazarc::timing::common_values $first]
    dict set values related_pins [join [lsort -unique [lmap bench $benches {dict get $bench related_pin}]] ,]
    dict set values pin [dict get $first pin]
    dict set values t1 [seconds $t1]
    dict set values release [seconds $release]
    dict set values pull_resistance [number $pull_resistance]
    dict set values level_params [join [lmap pin $pins {format "start_%s=0 end_%s=0" $pin $pin}]]
    dict set values input_sources [join [lmap pin $pins {
        format "vinput_%s %s 0 pwl(0 {start_%s} {t1} {start_%s} {t1+ramp} {end_%s})" $pin $pin $pin $pin $pin
    }] \n]
    dict set values points [join $blocks \n\n]
    return [::mazarc::deck::fill [::mazarc::deck::template three_state] $values]
}

# results

# times in ns and supply energy in pJ over the edge window, with the load's share left in; the
# disable edge of a high output also holds the current the cell feeds the pull until it lets go
proc ::mazarc::tristate::result {bench measured} {
    variable precharge_limit
    variable driven_limit
    variable pull_resistance
    set name [bench_name $bench]
    foreach key {start delay transition charge} {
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
        start_level $start
}

# tables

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

# every point of every bench as {bench_index slew load}
proc ::mazarc::tristate::grid_points {benches slews loads} {
    set points {}
    foreach index [lsearch -all $benches *] {
        foreach slew $slews {
            foreach load $loads {
                lappend points [list $index $slew $load]
            }
        }
    }
    return $points
}

# results in the order of the points, with options passed to the batch
proc ::mazarc::tristate::simulate {benches points args} {
    variable points_per_deck
    set first [lindex $benches 0]
    set jobs {}
    set plan {}
    set chunk 0
    for {set start 0} {$start < [llength $points]} {incr start $points_per_deck} {
        set part [lrange $points $start [expr {$start + $points_per_deck - 1}]]
        set name "[dict get $first lib]/[dict get $first cell]/three_state.[llength $points].$chunk"
        lappend jobs [dict create name $name text [deck $benches $part] points [llength $part]]
        dict set plan $name $part
        incr chunk
    }

    try {
        set results [::mazarc::run::batch $jobs {*}$args]
    } on error message {
        error [failure_text $message $benches $plan]
    }

    set found {}
    dict for {name part} $plan {
        foreach point $part measured [dict get $results $name] {
            lassign $point index
            lappend found [result [lindex $benches $index] $measured]
        }
    }
    return $found
}

# bench and place of each failed point
proc ::mazarc::tristate::failure_text {message benches plan} {
    set lines [dict create $message 1]
    foreach line [split $message \n] {
        if {![regexp {^deck (\S+) failed} $line -> name] || ![dict exists $plan $name]} {
            continue
        }
        set part [dict get $plan $name]
        foreach {whole number} [regexp -all -inline {at point (\d+)} $line] {
            if {$number < [llength $part]} {
                lassign [lindex $part $number] index slew load
                dict set lines "point $number of $name is [bench_name [lindex $benches $index]] at slew $slew ns, load $load pF" 1
            }
        }
    }
    return [join [dict keys $lines] \n]
}

# Liberty-style groups of every three-state arc of one cell view, keyed by timing type; a
# quantity of an edge with several states is the slowest state's at each point
proc ::mazarc::tristate::tables {lib corner view slews loads args} {
    set benches [view_benches $lib $corner $view]
    set points [grid_points $benches $slews $loads]
    set results [simulate $benches $points {*}$args]
    set found {}
    foreach point $points entry $results {
        dict set found {*}$point $entry
    }

    set groups {}
    foreach arc [dict get $view arcs] {
        set type [dict get $arc timing_type]
        if {$type ni {three_state_enable three_state_disable}} {
            continue
        }
        if {[dict exists $groups $type]} {
            error "$lib [dict get $view cell]: more than one $type arc"
        }
        set group [dict create related_pin [dict get $arc related_pin] timing_type $type \
            timing_sense [dict get $arc timing_sense] index_1 $slews index_2 $loads]
        foreach edge {rise fall} {
            set states [lmap index [lsearch -all $benches *] {
                set bench [lindex $benches $index]
                if {[dict get $bench timing_type] ne $type || [dict get $bench output_edge] ne $edge} continue
                set index
            }]
            if {![llength $states]} {
                error "$lib [dict get $view cell]: no $type state whose output edge is a $edge"
            }
            set delays {}
            set transitions {}
            foreach slew $slews {
                set delay_row {}
                set transition_row {}
                foreach load $loads {
                    set slowest {}
                    foreach index $states {
                        set entry [dict get $found $index $slew $load]
                        if {$slowest eq "" || [dict get $entry cell_$edge] > [dict get $slowest cell_$edge]} {
                            set slowest $entry
                        }
                    }
                    lappend delay_row [dict get $slowest cell_$edge]
                    lappend transition_row [dict get $slowest ${edge}_transition]
                }
                lappend delays $delay_row
                lappend transitions $transition_row
            }
            dict set group cell_$edge $delays
            dict set group ${edge}_transition $transitions
        }
        dict set groups $type $group
    }
    return $groups
}
