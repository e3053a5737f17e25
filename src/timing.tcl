namespace eval ::mazarc::timing {
    # table units are the Liberty's: ns and pF
    variable slew_min 0.005
    variable slew_max 1.5
    variable load_min 0.0005
    variable max_transition 1.5
    variable base_points 8
    # 24 where 16 had been, after eight hd arcs at ss_n40C_1v44 filled 16 points with midpoints still
    # missing by up to 2.9 times the bound; that came from a time step set by the slower output edge,
    # and with the step of the faster edge no arc at ss reaches 16 (see transition_guess)
    variable max_points 24
    variable refine_pct 2.5
    variable refine_ns 0.001
    variable points_per_deck 300
    variable points_floor 60
    variable quantities {cell_rise rise_transition cell_fall fall_transition}
}

# benches

proc ::mazarc::timing::supplies {graph} {
    set found {}
    dict for {port pin} [dict get $graph pins] {
        set role [dict get $pin role]
        if {$role ne "signal"} {
            dict set found $role $port
        }
    }
    foreach role {primary_power primary_ground nwell pwell} {
        if {![dict exists $found $role]} {
            error "[dict get $graph cell]: no port with role $role"
        }
    }
    return $found
}

proc ::mazarc::timing::common_values {bench} {
    set supplies [dict get $bench supplies]
    dict create \
        cell [dict get $bench cell] \
        models [::mazarc::kit::model_file] \
        section [dict get $bench section] \
        netlist [dict get $bench netlist] \
        temp [dict get $bench temp] \
        vdd [dict get $bench vdd] \
        power [dict get $supplies primary_power] \
        ground [dict get $supplies primary_ground] \
        nwell [dict get $supplies nwell] \
        pwell [dict get $supplies pwell] \
        connections [dict get $bench ports]
}

# one bench per arc state; sides holds the other inputs' levels
proc ::mazarc::timing::arc_bench {lib corner graph netlist arc state} {
    set settings [::mazarc::kit::corner $corner]
    dict create \
        lib $lib corner $corner cell [dict get $graph cell] netlist [file normalize $netlist] \
        ports [dict get $graph ports] supplies [supplies $graph] \
        section [dict get $settings section] vdd [dict get $settings vdd] temp [dict get $settings temp] \
        related_pin [dict get $arc related_pin] pin [dict get $arc pin] \
        sense [dict get $state sense] sides [dict get $state sides] when [dict get $state when]
}

# a three-state bench names its timing type before its when
proc ::mazarc::timing::bench_name {bench {type ""}} {
    set name "[dict get $bench lib]/[dict get $bench cell]/[dict get $bench related_pin]-[dict get $bench pin]"
    if {$type ne ""} {
        append name /$type
    }
    if {[dict get $bench when] ne ""} {
        append name "/[dict get $bench when]"
    }
    return $name
}

proc ::mazarc::timing::side_sources {bench} {
    set vdd [dict get $bench vdd]
    set lines {}
    dict for {pin level} [dict get $bench sides] {
        lappend lines "vside_$pin $pin 0 [expr {$level ? $vdd : 0}]"
    }
    return [join $lines \n]
}

# delay decks

proc ::mazarc::timing::number {value} {
    return [format %.6g $value]
}

# output transition guess in ns of each edge, as {rise fall}, from the load search: the window takes
# the larger and the time step the smaller. Each edge follows its own straight line through the two
# probe loads, and below the first of them a straight line from its transition at the least load,
# because the line overestimates a light load's transition. hd xnor2_1 B to Y with A low at
# ss_n40C_1v44 falls in 42 ps at 1.607 fF and rises in far more, and a guess of 0.21 ns for both
# edges set a 21 ps step that scattered the fall transition by 2 ps from one slew to the next.
proc ::mazarc::timing::transition_guess {bench load} {
    variable probe_loads
    variable load_min
    if {![dict exists $bench drive]} {
        return {20.0 20.0}
    }
    if {![dict exists $bench edges]} {
        lassign [dict get $bench drive] intercept slope
        set guess [expr {max(0.005, $intercept + $slope * $load)}]
        return [list $guess $guess]
    }
    set near_load [lindex $probe_loads 0]
    lmap edge {rise fall} {
        lassign [dict get $bench edges $edge] intercept slope light
        set guess [expr {$intercept + $slope * $load}]
        if {$load < $near_load} {
            set near [expr {$intercept + $slope * $near_load}]
            set fraction [expr {max(0.0, ($load - $load_min) / ($near_load - $load_min))}]
            set guess [expr {$light + $fraction * ($near - $light)}]
        }
        expr {max(0.005, $guess)}
    }
}

# the related pin ramps up at t1 and down at t2, and every other input holds its level of the state.
# Each point sets its sources and load by alter, because alterparam needs a reset that rebuilds the
# circuit, which took as long as the transient itself.
proc ::mazarc::timing::source_lines {bench t1 ramp t2} {
    set vdd [dict get $bench vdd]
    set levels [dict create [dict get $bench related_pin] [list 0 $vdd]]
    dict for {pin level} [dict get $bench sides] {
        set value [expr {$level ? $vdd : 0}]
        dict set levels $pin [list $value $value]
    }
    set lines {}
    foreach pin [bench_inputs $bench] {
        lassign [dict get $levels $pin] low high
        lappend lines [pwl_line vinput_$pin [list 0 $low $t1 $low [expr {$t1 + $ramp}] $high $t2 $high [expr {$t2 + $ramp}] $low]]
    }
    return $lines
}

# the alter of every corner, as time in s and level, of a PWL source whose netlist line holds as many
# placeholder corners. Times keep ten digits, because the end of a short ramp after t1 rounded to six
# would move it by up to 1e-5 of the ramp. An odd count of values is refused, because ngspice takes
# one silently and reads the last time as a level.
proc ::mazarc::timing::pwl_line {source corners} {
    if {[llength $corners] % 2} {
        error "$source: PWL corners [join $corners { }] are not pairs of time and level"
    }
    set values [lmap {time level} $corners {list [format %.10g $time] [number $level]}]
    return "alter @$source\[pwl\] = \[ [join [concat {*}$values]] \]"
}

# TRANSITION is the guess of both output edges, {rise fall}, or one value for both
proc ::mazarc::timing::point_lines {bench index slew load {transition ""}} {
    set vdd [dict get $bench vdd]
    set ramp [expr {$slew / 0.6}]
    if {$transition eq ""} {
        set transition [transition_guess $bench $load]
    }
    if {[llength $transition] == 1} {
        set transition [list $transition $transition]
    }
    set fastest [tcl::mathfunc::min {*}$transition]
    set transition [tcl::mathfunc::max {*}$transition]
    set latency [expr {[dict exists $bench latency] ? [dict get $bench latency] : 0.0}]
    set window [expr {$ramp + $latency + 4.0 * $transition + 0.1}]
    set t1 0.02
    set t2 [expr {$t1 + $window}]
    set stop [expr {$t2 + $window}]
    set step [expr {max(0.001, min($ramp, $fastest) / 10.0)}]

    set half [number [expr {0.5 * $vdd}]]
    set low [number [expr {0.2 * $vdd}]]
    set high [number [expr {0.8 * $vdd}]]
    if {[dict get $bench sense] eq "positive_unate"} {
        lassign {rise fall} first second
    } else {
        lassign {fall rise} first second
    }
    set lines [list {*}[source_lines $bench [expr {$t1 * 1e-9}] [expr {$ramp * 1e-9}] [expr {$t2 * 1e-9}]] \
        "alter cload = [number [expr {$load * 1e-12}]]" \
        "tran [number [expr {$step * 1e-9}]] [number [expr {$stop * 1e-9}]] 0 [number [expr {$step * 1e-9}]]"]
    set pin [dict get $bench pin]
    set input [dict get $bench related_pin]
    foreach {input_edge output_edge} [list rise $first fall $second] {
        lappend lines "meas tran cell_$output_edge trig v($input) val=$half $input_edge=1 targ v($pin) val=$half $output_edge=1"
        if {$output_edge eq "rise"} {
            lappend lines "meas tran rise_transition trig v($pin) val=$low rise=1 targ v($pin) val=$high rise=1"
        } else {
            lappend lines "meas tran fall_transition trig v($pin) val=$high fall=1 targ v($pin) val=$low fall=1"
        }
    }
    lappend lines \
        "meas tran charge_$first integ i(vsupply) from=[number [expr {$t1 * 1e-9}]] to=[number [expr {$t2 * 1e-9}]]" \
        "meas tran charge_$second integ i(vsupply) from=[number [expr {$t2 * 1e-9}]] to=[number [expr {$stop * 1e-9}]]" \
        "echo \"point = $index cell_rise = \$&cell_rise rise_transition = \$&rise_transition cell_fall = \$&cell_fall fall_transition = \$&fall_transition charge_rise = \$&charge_rise charge_fall = \$&charge_fall window = [number [expr {$window * 1e-9}]]\" >> measure.txt"
    return [join $lines \n]
}

# inputs of a bench's cell in port order
proc ::mazarc::timing::bench_inputs {bench} {
    set inputs [concat [list [dict get $bench related_pin]] [dict keys [dict get $bench sides]]]
    lmap port [dict get $bench ports] {
        if {$port ni $inputs} continue
        set port
    }
}

# one deck for points of several arc states of one cell, each point a list of
# bench index, slew, load and transition guess, so the states share one model load
proc ::mazarc::timing::cell_deck {benches points} {
    set first [lindex $benches 0]
    set inputs [bench_inputs $first]
    foreach bench $benches {
        foreach key {netlist pin} {
            if {[dict get $bench $key] ne [dict get $first $key]} {
                error "one delay deck holds one cell and output, not [bench_name $first] and [bench_name $bench]"
            }
        }
        if {[bench_inputs $bench] ne $inputs} {
            error "[bench_name $bench]: inputs [join [bench_inputs $bench] {, }] differ from [join $inputs {, }]"
        }
    }
    set blocks {}
    foreach point $points index [lsearch -all $points *] {
        lassign $point bench slew load transition
        lappend blocks [point_lines [lindex $benches $bench] $index $slew $load $transition]
    }
    set values [common_values $first]
    dict set values pin [dict get $first pin]

    # five corners for the alter of every point to replace
    dict set values input_sources [join [lmap pin $inputs {
        format "vinput_%s %s 0 pwl(0 0 1n 0 2n 0 3n 0 4n 0)" $pin $pin
    }] \n]
    dict set values points [join $blocks \n\n]
    return [::mazarc::deck::fill [::mazarc::deck::template delay] $values]
}

proc ::mazarc::timing::delay_deck {bench points} {
    cell_deck [list $bench] [lmap point $points {list 0 {*}$point}]
}

# results in Liberty units; energies in pJ per edge with the load's share left in
proc ::mazarc::timing::point_result {bench measured} {
    set vdd [dict get $bench vdd]
    set result {}
    foreach quantity {cell_rise rise_transition cell_fall fall_transition} {
        dict set result $quantity [expr {[dict get $measured $quantity] * 1e9}]
    }
    foreach edge {rise fall} {
        dict set result supply_$edge [expr {-[dict get $measured charge_$edge] * $vdd * 1e12}]
    }
    dict set result window [expr {[dict get $measured window] * 1e9}]
    return $result
}

# the driver: one batch of decks for every bench's missing points

proc ::mazarc::timing::point_key {slew load} {
    return [list [number $slew] [number $load]]
}

# the missing points of every state of a cell go into the same decks, chunked by count; a round with
# few points left is cut into smaller decks, down to a floor, so that the workers share it
proc ::mazarc::timing::deck_size {total workers} {
    variable points_per_deck
    variable points_floor
    expr {max($points_floor, min($points_per_deck, ($total + $workers - 1) / $workers))}
}

proc ::mazarc::timing::simulate {benches wanted} {
    set total 0
    dict for {id points} $wanted {
        incr total [llength $points]
    }
    set points_per_deck [deck_size $total [::mazarc::run::default_workers]]
    set cells {}
    dict for {id points} $wanted {
        set bench [dict get $benches $id]
        dict lappend cells "[dict get $bench lib]/[dict get $bench cell]" $id
    }
    set jobs {}
    set plan {}
    dict for {cell ids} $cells {
        set points {}
        set owners {}
        foreach id $ids position [lsearch -all $ids *] {
            foreach point [dict get $wanted $id] {
                lappend points [list $position {*}$point]
                lappend owners $id
            }
        }
        set cell_benches [lmap id $ids {dict get $benches $id}]
        set chunk 0
        for {set first 0} {$first < [llength $points]} {incr first $points_per_deck} {
            set last [expr {$first + $points_per_deck - 1}]
            set part [lrange $points $first $last]
            set name "$cell/delay.[llength $points].$chunk"
            lappend jobs [dict create name $name text [cell_deck $cell_benches $part] points [llength $part]]
            dict set plan $name [lmap point $part owner [lrange $owners $first $last] {list $owner {*}[lrange $point 1 2]}]
            incr chunk
        }
    }
    if {![llength $jobs]} {
        return {}
    }
    set results [::mazarc::run::batch $jobs]
    set found {}
    dict for {name part} $plan {
        foreach point $part measured [dict get $results $name] {
            lassign $point id slew load
            dict set found $id [point_key $slew $load] [point_result [dict get $benches $id] $measured]
        }
    }
    return $found
}

# output drive from two loads at a middle slew, for the load axis end and the deck windows
namespace eval ::mazarc::timing {
    variable probe_slew 0.1
    variable probe_loads {0.05 0.5}
}

proc ::mazarc::timing::find_drive {benches} {
    variable probe_slew
    variable probe_loads
    variable load_min
    set probe [lmap load $probe_loads {list $probe_slew $load}]
    set light_point [list $probe_slew $load_min]
    set wanted {}
    foreach id [dict keys $benches] {
        dict set wanted $id [linsert $probe 0 $light_point]
    }
    set found [simulate $benches $wanted]
    dict for {id bench} $benches {
        set transitions {}
        set delays {}
        foreach edge {rise fall} {
            dict set transitions $edge [lmap point $probe {dict get $found $id [point_key {*}$point] ${edge}_transition}]
            dict set delays $edge [lmap point $probe {dict get $found $id [point_key {*}$point] cell_$edge}]
        }
        set drive [drive [bench_name $bench] $transitions $delays]
        set lights [light [bench_name $bench] [dict get $found $id [point_key {*}$light_point]]]
        dict for {edge line} [dict get $drive edges] {
            dict set drive edges $edge [list {*}$line [dict get $lights $edge]]
        }
        set benches [dict replace $benches $id [dict merge $bench $drive]]
    }
    return $benches
}

# the output transition of each edge at the least load
proc ::mazarc::timing::light {name result} {
    set found {}
    foreach edge {rise fall} {
        if {![dict exists $result ${edge}_transition]} {
            error "$name: no $edge transition at the least load"
        }
        set value [dict get $result ${edge}_transition]
        if {![string is double -strict $value] || $value <= 0} {
            error "$name: $edge transition $value ns at the least load is not a transition"
        }
        dict set found $edge $value
    }
    return $found
}

# straight line of output transition against load per edge: the largest intercept and slope
# set the deck windows, and the smaller load at which either edge reaches max_transition ends the axis.
# The delay at no load, from a straight line of each edge's delay through the same two loads, is the
# latency that the window adds: an output behind an inner stage starts to move long after its input
# (hd nand3b_4 A_N to Y at ss_n40C_1v44: a 285 ps fall of 50 ps transition at 0.5 fF, past a window
# of 280 ps from the transition alone). The larger latency of the two edges is kept, and none below 0.
proc ::mazarc::timing::drive {name transitions delays} {
    variable max_transition
    variable probe_loads
    lassign $probe_loads near_load far_load
    set limits {}
    set slopes {}
    set intercepts {}
    set edges {}
    foreach edge {rise fall} {
        if {![dict exists $transitions $edge] || [llength [dict get $transitions $edge]] != 2} {
            error "$name: no $edge transition at both probe loads"
        }
        lassign [dict get $transitions $edge] near far
        set slope [expr {($far - $near) / ($far_load - $near_load)}]
        if {$slope <= 0} {
            error [format "%s: %s transition does not grow with load (%s ns at %g fF, %s ns at %g fF)" \
                $name $edge $near [expr {$near_load * 1000}] $far [expr {$far_load * 1000}]]
        }
        set intercept [expr {$near - $slope * $near_load}]
        lappend limits [expr {($max_transition - $intercept) / $slope}]
        lappend slopes $slope
        lappend intercepts $intercept
        dict set edges $edge [list $intercept $slope]
    }
    set latencies {0.0}
    foreach edge {rise fall} {
        if {![dict exists $delays $edge] || [llength [dict get $delays $edge]] != 2} {
            error "$name: no $edge delay at both probe loads"
        }
        lassign [dict get $delays $edge] near far
        foreach value [list $near $far] {
            if {![string is double -strict $value] || $value <= 0} {
                error "$name: $edge delay $value ns at a probe load is not a delay"
            }
        }
        lappend latencies [expr {$near - ($far - $near) / ($far_load - $near_load) * $near_load}]
    }
    dict create drive [list [tcl::mathfunc::max {*}$intercepts] [tcl::mathfunc::max {*}$slopes]] edges $edges \
        load_max [significant [tcl::mathfunc::min {*}$limits]] latency [significant [tcl::mathfunc::max {*}$latencies]]
}

proc ::mazarc::timing::significant {value {digits 4}} {
    return [expr {double([format %.${digits}g $value])}]
}

proc ::mazarc::timing::geometric {low high count} {
    if {!($low > 0 && $high > $low && $count >= 2)} {
        error "a geometric axis needs 0 < low < high and two points or more, got $low to $high in $count"
    }
    set ratio [expr {pow($high / $low, 1.0 / ($count - 1))}]
    set axis {}
    for {set i 0} {$i < $count} {incr i} {
        lappend axis [significant [expr {$low * pow($ratio, $i)}]]
    }
    lset axis end [significant $high]
    if {[llength [lsort -unique -real $axis]] != $count} {
        error "a geometric axis from $low to $high in $count points repeats a value at four significant digits"
    }
    return $axis
}

proc ::mazarc::timing::midpoints {axis} {
    set middles {}
    foreach low [lrange $axis 0 end-1] high [lrange $axis 1 end] {
        lappend middles [significant [expr {0.5 * ($low + $high)}]]
    }
    return $middles
}

# interpolation

proc ::mazarc::timing::interval {axis value} {
    set last [expr {[llength $axis] - 2}]
    if {$last < 0} {
        error "an axis needs two points, got [llength $axis]"
    }
    if {$value < [lindex $axis 0] || $value > [lindex $axis end]} {
        error "value $value lies outside the axis [lindex $axis 0] to [lindex $axis end]"
    }
    for {set i 0} {$i < $last} {incr i} {
        if {$value <= [lindex $axis [expr {$i + 1}]]} {
            break
        }
    }
    return $i
}

# bilinear lookup in a table given as a list of rows (index_1 down, index_2 across)
proc ::mazarc::timing::lookup {index_1 index_2 rows x y} {
    if {[llength $rows] != [llength $index_1]} {
        error "table has [llength $rows] rows for [llength $index_1] index_1 points"
    }
    foreach row $rows {
        if {[llength $row] != [llength $index_2]} {
            error "table row has [llength $row] values for [llength $index_2] index_2 points"
        }
    }
    foreach axis [list $index_1 $index_2] {
        foreach low [lrange $axis 0 end-1] high [lrange $axis 1 end] {
            if {!($high > $low)} {
                error "the axis $axis does not rise at every point"
            }
        }
    }
    set i [interval $index_1 $x]
    set j [interval $index_2 $y]
    set x0 [lindex $index_1 $i]
    set x1 [lindex $index_1 [expr {$i + 1}]]
    set y0 [lindex $index_2 $j]
    set y1 [lindex $index_2 [expr {$j + 1}]]
    set u [expr {($x - $x0) / double($x1 - $x0)}]
    set v [expr {($y - $y0) / double($y1 - $y0)}]
    set f00 [lindex $rows $i $j]
    set f01 [lindex $rows $i [expr {$j + 1}]]
    set f10 [lindex $rows [expr {$i + 1}] $j]
    set f11 [lindex $rows [expr {$i + 1}] [expr {$j + 1}]]
    return [expr {(1 - $u) * (1 - $v) * $f00 + (1 - $u) * $v * $f01 + $u * (1 - $v) * $f10 + $u * $v * $f11}]
}

# linear lookup in a table over the slew alone
proc ::mazarc::timing::lookup_slew {index_1 values x} {
    if {[llength $values] != [llength $index_1]} {
        error "table has [llength $values] values for [llength $index_1] index_1 points"
    }
    foreach low [lrange $index_1 0 end-1] high [lrange $index_1 1 end] {
        if {!($high > $low)} {
            error "the axis $index_1 does not rise at every point"
        }
    }
    set i [interval $index_1 $x]
    set x0 [lindex $index_1 $i]
    set x1 [lindex $index_1 [expr {$i + 1}]]
    set u [expr {($x - $x0) / double($x1 - $x0)}]
    expr {(1 - $u) * [lindex $values $i] + $u * [lindex $values [expr {$i + 1}]]}
}

proc ::mazarc::timing::misses {measured predicted} {
    variable refine_pct
    variable refine_ns
    return [expr {abs($measured - $predicted) > max($refine_pct / 100.0 * abs($measured), $refine_ns)}]
}

# worst excess over the refinement bound, as a ratio (above 1 is a miss)
proc ::mazarc::timing::excess {measured predicted} {
    variable refine_pct
    variable refine_ns
    return [expr {abs($measured - $predicted) / max($refine_pct / 100.0 * abs($measured), $refine_ns)}]
}

# grid refinement

proc ::mazarc::timing::checks {slews loads} {
    set wanted {}
    set slew_middles [midpoints $slews]
    set load_middles [midpoints $loads]
    foreach slew $slews {
        foreach load $loads {
            lappend wanted [list $slew $load]
        }
        foreach load $load_middles {
            lappend wanted [list $slew $load]
        }
    }
    foreach slew $slew_middles {
        foreach load [concat $loads $load_middles] {
            lappend wanted [list $slew $load]
        }
    }
    return $wanted
}

proc ::mazarc::timing::value {points slew load quantity} {
    set key [point_key $slew $load]
    if {![dict exists $points $key $quantity]} {
        error "no simulated $quantity at slew $slew ns, load $load pF"
    }
    return [dict get $points $key $quantity]
}

# excess of linear interpolation at every interval midpoint of one axis, at each value of the other
proc ::mazarc::timing::edge_excess {points quantity slews loads axis} {
    if {$axis eq "slew"} {
        lassign [list $slews $loads] along across
    } else {
        lassign [list $loads $slews] along across
    }
    set found {}
    foreach i [lsearch -all [lrange $along 1 end] *] middle [midpoints $along] {
        set low [lindex $along $i]
        set high [lindex $along [expr {$i + 1}]]
        set u [expr {($middle - $low) / ($high - $low)}]
        foreach other $across {
            set places [lmap position [list $low $high $middle] {
                expr {$axis eq "slew" ? [list $position $other] : [list $other $position]}
            }]
            lassign [lmap place $places {value $points {*}$place $quantity}] at_low at_high at_middle
            lappend found [list $i [excess $at_middle [expr {(1 - $u) * $at_low + $u * $at_high}]] [lindex $places 2]]
        }
    }
    return $found
}

# which intervals of each axis to split, and the worst excess seen
proc ::mazarc::timing::judge {points slews loads {names ""}} {
    variable quantities
    if {$names eq ""} {
        set names $quantities
    }
    set split_slews {}
    set split_loads {}
    set worst 0.0
    set where {}
    set slew_middles [midpoints $slews]
    set load_middles [midpoints $loads]

    foreach quantity $names {
        foreach {axis split} {slew split_slews load split_loads} {
            foreach miss [edge_excess $points $quantity $slews $loads $axis] {
                lassign $miss interval ratio place
                if {$ratio > $worst} {
                    set worst $ratio
                    set where [list $quantity {*}$place]
                }
                if {$ratio > 1} {
                    dict set $split $interval 1
                }
            }
        }
    }

    # cell centres, split both axes where no edge check of any table did
    foreach quantity $names {
        foreach i [lsearch -all $slew_middles *] {
            foreach j [lsearch -all $load_middles *] {
                set rows {}
                foreach slew [lrange $slews $i [expr {$i + 1}]] {
                    lappend rows [lmap load [lrange $loads $j [expr {$j + 1}]] {value $points $slew $load $quantity}]
                }
                set predicted [lookup [lrange $slews $i [expr {$i + 1}]] [lrange $loads $j [expr {$j + 1}]] $rows \
                    [lindex $slew_middles $i] [lindex $load_middles $j]]
                set ratio [excess [value $points [lindex $slew_middles $i] [lindex $load_middles $j] $quantity] $predicted]
                if {$ratio > $worst} {
                    set worst $ratio
                    set where [list $quantity [lindex $slew_middles $i] [lindex $load_middles $j]]
                }
                if {$ratio > 1 && ![dict exists $split_slews $i] && ![dict exists $split_loads $j]} {
                    dict set split_slews $i 1
                    dict set split_loads $j 1
                }
            }
        }
    }
    return [list [lsort -integer [dict keys $split_slews]] [lsort -integer [dict keys $split_loads]] $worst $where]
}

# splits the chosen intervals while the axis stays within max_points
proc ::mazarc::timing::refine_axis {axis intervals} {
    variable max_points
    set middles [midpoints $axis]
    set room [expr {$max_points - [llength $axis]}]
    set chosen [lrange $intervals 0 [expr {$room - 1}]]
    set refined {}
    foreach value $axis index [lsearch -all $axis *] {
        lappend refined $value
        if {$index in $chosen} {
            lappend refined [lindex $middles $index]
        }
    }
    return [list $refined [expr {[llength $chosen] < [llength $intervals]}]]
}

# one round's outcome on a grid, from the intervals to split and the worst midpoint that judge
# gives: the axes split within max_points, and the grid done where neither axis grew, capped
# where an axis could not take every split
proc ::mazarc::timing::refine_grid {grid split_slews split_loads worst where} {
    lassign [refine_axis [dict get $grid slews] $split_slews] slews capped_slews
    lassign [refine_axis [dict get $grid loads] $split_loads] loads capped_loads
    set grown [expr {[llength $slews] != [llength [dict get $grid slews]] || [llength $loads] != [llength [dict get $grid loads]]}]
    dict set grid worst $worst
    dict set grid where $where
    dict set grid rounds [expr {[dict get $grid rounds] + 1}]
    dict set grid slews $slews
    dict set grid loads $loads
    if {!$grown} {
        dict set grid done 1
        dict set grid capped [expr {$capped_slews || $capped_loads}]
    }
    return $grid
}

# slowest state, entry by entry

# each output edge takes the delay and energy of the slowest state and the largest transition
namespace eval ::mazarc::timing {
    variable edge_keys {
        rise {cell_rise rise_transition supply_rise rise_power}
        fall {cell_fall fall_transition supply_fall fall_power}
    }
}

# one entry of the slowest state from the entries of every state at one point
proc ::mazarc::timing::slowest_entry {entries} {
    variable edge_keys
    if {![llength $entries]} {
        error "no state to take the slowest of"
    }
    set chosen {}
    dict for {edge keys} $edge_keys {
        set delay [lindex $keys 0]
        set slowest ""
        foreach entry $entries {
            if {![dict exists $entry $delay]} {
                error "a state has no $delay"
            }
            if {$slowest eq "" || [dict get $entry $delay] > [dict get $slowest $delay]} {
                set slowest $entry
            }
        }
        foreach key $keys {
            if {[dict exists $slowest $key]} {
                dict set chosen $key [dict get $slowest $key]
            }
        }

        # the largest transition of any state, because the transition of the slowest state jumps
        # where two states' delays cross and could not be interpolated there
        set transition [lindex $keys 1]
        foreach entry $entries {
            if {[dict exists $entry $transition] && [dict get $entry $transition] > [dict get $chosen $transition]} {
                dict set chosen $transition [dict get $entry $transition]
            }
        }
    }
    return $chosen
}

# the default table of an arc from its states' tables on their common grid
proc ::mazarc::timing::slowest_table {tables} {
    variable edge_keys
    if {![llength $tables]} {
        error "no state to take the slowest of"
    }
    set first [lindex $tables 0]
    set keys [lmap key [concat {*}[dict values $edge_keys]] {
        if {![dict exists $first $key]} continue
        set key
    }]
    foreach table $tables {
        foreach axis {index_1 index_2} {
            if {[dict get $table $axis] ne [dict get $first $axis]} {
                error "the states' tables differ in $axis ([dict get $first $axis] and [dict get $table $axis]), so they share no grid"
            }
        }
        foreach key $keys {
            if {![dict exists $table $key]} {
                error "a state's table has no $key"
            }
        }
    }
    set result [dict create index_1 [dict get $first index_1] index_2 [dict get $first index_2]]
    foreach key $keys {
        dict set result $key {}
    }
    foreach i [lsearch -all [dict get $first index_1] *] {
        set rows [dict create]
        foreach j [lsearch -all [dict get $first index_2] *] {
            set entries [lmap table $tables {
                set entry {}
                foreach key $keys {
                    dict set entry $key [lindex [dict get $table $key] $i $j]
                }
                set entry
            }]
            dict for {key value} [slowest_entry $entries] {
                dict lappend rows $key $value
            }
        }
        dict for {key row} $rows {
            dict lappend result $key $row
        }
    }
    return $result
}

# arc of a bench id lib/cell/related/pin/position
proc ::mazarc::timing::arc_key {id} {
    return [join [lrange [split $id /] 0 3] /]
}

# the states of one arc share a grid, so each quantity is judged per state and on the slowest state
# at every point, which is what the default timing group holds
proc ::mazarc::timing::arc_points {grid} {
    variable quantities
    set states [dict get $grid states]
    if {[llength $states] == 1} {
        return [list [dict get $grid points [lindex $states 0]] $quantities]
    }
    set merged {}
    dict for {key values} [dict get $grid points [lindex $states 0]] {
        set per_state [lmap id $states {
            if {![dict exists $grid points $id $key]} continue
            dict get $grid points $id $key
        }]
        if {[llength $per_state] != [llength $states]} {
            continue
        }
        set entry [slowest_entry $per_state]
        foreach when [dict get $grid whens] values $per_state {
            foreach quantity $quantities {
                dict set entry "$when $quantity" [dict get $values $quantity]
            }
        }
        dict set merged $key $entry
    }
    set names $quantities
    foreach when [dict get $grid whens] {
        foreach quantity $quantities {
            lappend names "$when $quantity"
        }
    }
    return [list $merged $names]
}

# NLDM tables of many arc states, refined together so that each round is one batch
proc ::mazarc::timing::characterise {benches} {
    variable slew_min
    variable slew_max
    variable load_min
    variable base_points

    set benches [find_drive $benches]
    set grids {}
    dict for {id bench} $benches {
        dict update grids [arc_key $id] grid {
            dict lappend grid states $id
            dict lappend grid whens [dict get $bench when]
            dict set grid points $id {}
            set load_max [dict get $bench load_max]
            if {![dict exists $grid load_max] || $load_max < [dict get $grid load_max]} {
                dict set grid load_max $load_max
            }
        }
    }
    dict for {arc grid} $grids {
        dict set grids $arc [dict merge $grid [dict create \
            slews [geometric $slew_min $slew_max $base_points] \
            loads [geometric $load_min [dict get $grid load_max] $base_points] \
            done 0 capped 0 worst 0.0 where {} rounds 0]]
    }

    while 1 {
        set wanted {}
        dict for {arc grid} $grids {
            if {[dict get $grid done]} {
                continue
            }
            set places [checks [dict get $grid slews] [dict get $grid loads]]
            foreach id [dict get $grid states] {
                set missing {}
                foreach point $places {
                    if {![dict exists $grid points $id [point_key {*}$point]]} {
                        lappend missing $point
                    }
                }
                if {[llength $missing]} {
                    dict set wanted $id $missing
                }
            }
        }
        dict for {id found} [simulate $benches $wanted] {
            set arc [arc_key $id]
            dict set grids $arc points $id [dict merge [dict get $grids $arc points $id] $found]
        }

        set open 0
        dict for {arc grid} $grids {
            if {[dict get $grid done]} {
                continue
            }
            lassign [arc_points $grid] points names
            set grid [refine_grid $grid {*}[judge $points [dict get $grid slews] [dict get $grid loads] $names]]
            dict set grids $arc $grid
            if {![dict get $grid done]} {
                incr open
            }
        }
        if {!$open} {
            break
        }
    }

    set tables {}
    dict for {id bench} $benches {
        dict set tables $id [table $bench [dict get $grids [arc_key $id]] $id]
    }
    return $tables
}

proc ::mazarc::timing::table {bench grid id} {
    set slews [dict get $grid slews]
    set loads [dict get $grid loads]
    set points [dict get $grid points $id]
    set table [dict create bench $bench index_1 $slews index_2 $loads \
        rounds [dict get $grid rounds] worst_midpoint [dict get $grid worst] worst_where [dict get $grid where] capped [dict get $grid capped] \
        simulated [dict size $points] states [llength [dict get $grid states]]]
    foreach quantity {cell_rise rise_transition cell_fall fall_transition supply_rise supply_fall window} {
        set rows {}
        foreach slew $slews {
            lappend rows [lmap load $loads {value $points $slew $load $quantity}]
        }
        dict set table $quantity $rows
    }
    return $table
}

# pin capacitance, charge over swing from the input source

namespace eval ::mazarc::timing {
    variable capacitance_slew 0.05
    variable capacitance_load 0.005
}

proc ::mazarc::timing::capacitance_bench {lib corner graph netlist pin sides} {
    set settings [::mazarc::kit::corner $corner]
    set outputs {}
    dict for {port info} [dict get $graph pins] {
        if {[dict get $info direction] eq "output" && $port ne $pin} {
            lappend outputs $port
        }
    }
    dict create \
        lib $lib corner $corner cell [dict get $graph cell] netlist [file normalize $netlist] \
        ports [dict get $graph ports] supplies [supplies $graph] \
        section [dict get $settings section] vdd [dict get $settings vdd] temp [dict get $settings temp] \
        related_pin $pin pin "" outputs $outputs sides $sides when [::mazarc::arcs::arc_when $sides]
}

proc ::mazarc::timing::capacitance_deck {bench} {
    variable capacitance_slew
    variable capacitance_load
    set vdd [dict get $bench vdd]
    set ramp [expr {$capacitance_slew / 0.6 * 1e-9}]
    set t1 20e-12
    set t2 [expr {$t1 + $ramp + 2e-9}]
    set stop [expr {$t2 + $ramp + 2e-9}]
    set step [expr {$ramp / 20.0}]
    set loads [lmap output [dict get $bench outputs] {
        format "cload_%s %s 0 %s" $output $output [number [expr {$capacitance_load * 1e-12}]]
    }]
    set lines [list \
        "alterparam ramp = [number $ramp]" \
        "alterparam t2 = [number $t2]" \
        reset \
        "tran [number $step] [number $stop] 0 [number $step]" \
        "meas tran charge_rise integ i(vin) from=[number $t1] to=[number $t2]" \
        "meas tran charge_fall integ i(vin) from=[number $t2] to=[number $stop]" \
        "echo \"point = 0 charge_rise = \$&charge_rise charge_fall = \$&charge_fall\" >> measure.txt"]
    set values [common_values $bench]
    dict set values related_pin [dict get $bench related_pin]
    dict set values when [dict get $bench when]
    dict set values side_sources [side_sources $bench]
    dict set values loads [join $loads \n]
    dict set values points [join $lines \n]
    return [::mazarc::deck::fill [::mazarc::deck::template capacitance] $values]
}

# rise and fall capacitance in pF; the source current into the pin is negative while it charges the gate
proc ::mazarc::timing::capacitance_result {bench measured} {
    set vdd [dict get $bench vdd]
    dict create \
        rise_capacitance [expr {-[dict get $measured charge_rise] / $vdd * 1e12}] \
        fall_capacitance [expr {[dict get $measured charge_fall] / $vdd * 1e12}]
}

# leakage power in nW of every input state, from every supply source

# ngspice puts gmin across every junction, which at its default of 1e-12 S gives most of the
# leakage of an inverter, so each state is solved at a lower gmin and again at a tenth of it
namespace eval ::mazarc::timing {
    variable leakage_gmin 1e-17
    variable leakage_settled_pct 1.0
}

# power in nW, refused where a tenfold lower gmin still moves it by 1% or more
proc ::mazarc::timing::leakage_result {name measured} {
    variable leakage_gmin
    variable leakage_settled_pct
    foreach key {leakage leakage_lower} {
        if {![dict exists $measured $key]} {
            error "$name: no $key in the measure"
        }
    }
    set value [dict get $measured leakage]
    set lower [dict get $measured leakage_lower]
    if {!($lower > 0)} {
        error "$name: leakage of [format %.4g $lower] W at gmin [expr {$leakage_gmin / 10.0}] is not positive"
    }
    set moved [expr {100.0 * abs($value - $lower) / $lower}]
    if {$moved >= $leakage_settled_pct} {
        error [format "%s: leakage moves by %.2f%% (%.4g W at gmin %g, %.4g W at %g), so gmin still sets it" \
            $name $moved $value $leakage_gmin $lower [expr {$leakage_gmin / 10.0}]]
    }
    dict create value [expr {$value * 1e9}] moved_pct $moved
}

proc ::mazarc::timing::leakage_deck {lib corner graph netlist inputs} {
    variable leakage_gmin
    set settings [::mazarc::kit::corner $corner]
    set vdd [dict get $settings vdd]
    set bench [dict create cell [dict get $graph cell] netlist [file normalize $netlist] \
        ports [dict get $graph ports] supplies [supplies $graph] \
        section [dict get $settings section] vdd $vdd temp [dict get $settings temp]]
    set parameters [lmap pin $inputs {format "level_%s=0" $pin}]
    set sources [lmap pin $inputs {format "vinput_%s %s 0 {level_%s}" $pin $pin $pin}]
    set lines {}
    set count [expr {1 << [llength $inputs]}]
    for {set state 0} {$state < $count} {incr state} {
        dict for {pin bit} [::mazarc::logic::vector $state $inputs] {
            lappend lines "alterparam level_$pin = [expr {$bit ? $vdd : 0}]"
        }
        lappend lines reset \
            "option gmin=$leakage_gmin" op "let leakage = -(i(vsupply) + i(vnwell)) * $vdd" "set leakage = \$&leakage" \
            "option gmin=[expr {$leakage_gmin / 10.0}]" op "let leakage_lower = -(i(vsupply) + i(vnwell)) * $vdd" \
            "echo \"point = $state leakage = \$leakage leakage_lower = \$&leakage_lower\" >> measure.txt"
    }
    set values [common_values $bench]
    dict set values state_params [join $parameters]
    dict set values input_sources [join $sources \n]
    dict set values points [join $lines \n]
    return [::mazarc::deck::fill [::mazarc::deck::template leakage] $values]
}
