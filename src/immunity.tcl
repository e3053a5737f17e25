namespace eval ::mazarc::immunity {
    # deck times in s, table widths in ns and loads in pF
    variable edge 10e-12
    variable start 20e-12
    variable tail 0.3e-9
    # 10 ns where 2 ns had been: at ss_n40C_1v44 the output of hdll nand3b_4 B to Y (A_N low, C high)
    # had not turned back 2 ns after a glitch of 0.3188 ns at 15.33 fF near its flip height
    variable long_tail 10e-9
    variable width_end 5.0
    variable resolution 0.001
    variable max_steps 12
    variable width_ratio 1.01
    variable fanouts {1 2 4}
    variable base_points 6
    variable max_points 24
    variable refine_pct 2.5
    variable max_rounds 8
    variable settle_share 0.1
    variable points_per_deck 40
    variable step_share 0.01
    # OpenSTA reads noise_immunity groups under a noise_lut_template with no warning, so the written
    # Liberty carries them as well as the side model; the immunity tests fail when that changes
    variable liberty_groups 1
}

# the output rests high where the related pin's level and the sense say so
proc ::mazarc::immunity::output_high {bench level} {
    ::mazarc::noise::output_high $bench $level
}

proc ::mazarc::immunity::number {value} {
    format %.10g $value
}

# the related pin rests at LEVEL (0 or 1) and the glitch moves it towards the other rail by the
# height held in the deck variable named HEIGHT; times in s
proc ::mazarc::immunity::glitch_alter {bench level height times} {
    set vdd [dict get $bench vdd]
    set rest [expr {$level ? $vdd : 0}]
    lassign $times t0 t1 t2 t3
    set peak [expr {$level ? "[number $vdd] - \$$height" : "\$$height"}]
    list "let peak = $peak" "set peak = \"\$&peak\"" \
        "alter @vinput_[dict get $bench related_pin]\[pwl\] = \[ 0 [number $rest] $t0 [number $rest] $t1 \$peak $t2 \$peak $t3 [number $rest] \]"
}

# every side input held at its level of the state by a PWL of five corners, as the netlist line has
proc ::mazarc::immunity::side_alters {bench} {
    set vdd [dict get $bench vdd]
    set lines {}
    dict for {pin side} [dict get $bench sides] {
        set value [expr {$side ? $vdd : 0}]
        lappend lines [::mazarc::timing::pwl_line vinput_$pin [list 0 $value 1e-9 $value 2e-9 $value 3e-9 $value 4e-9 $value]]
    }
    return $lines
}

# one transient of the glitch whose height the deck variable HEIGHT holds, leaving FLAG at 1 where the
# output crossed its 50% level. The extreme is only an extreme where the output has turned back by
# the settle share of the supply before the window ends. A transient that moved the output by more
# than that and had not turned back runs again over the long window, because the short one saves a
# third of the time, and one that still has not turned back raises the unsettled count, which the
# results refuse.
proc ::mazarc::immunity::transient_lines {bench level height flag times} {
    variable settle_share
    set vdd [dict get $bench vdd]
    set output [dict get $bench pin]
    lassign $times t0 t1 t2 t3 stop long step
    set half [number [expr {0.5 * $vdd}]]
    set share [number [expr {$settle_share * $vdd}]]
    if {[output_high $bench $level]} {
        lassign {vecmin lt} extreme compare
    } else {
        lassign {vecmax gt} extreme compare
    }
    set measures [list \
        "let extreme = ${extreme}(v($output))" \
        "let begin = v($output)\[0\]" \
        "let final = v($output)\[length(v($output)) - 1\]" \
        "let crossed = extreme $compare $half" \
        "let stuck = abs(extreme - begin) gt $share & abs(final - extreme) lt $share"]
    list {*}[glitch_alter $bench $level $height [list $t0 $t1 $t2 $t3]] \
        "tran 1e-12 $stop 0 $step" {*}$measures \
        "if stuck = 1" "destroy all" "tran 1e-12 $long 0 $step" {*}$measures \
        "let reruns = \$reruns + 1" "set reruns = \"\$&reruns\"" end \
        "set $flag = \"\$&crossed\"" \
        "let unsettled = \$unsettled + stuck" "set unsettled = \"\$&unsettled\"" \
        "let begin_$flag = begin" "set begin_$flag = \"\$&begin_$flag\"" \
        "destroy all"
}

# the largest time step for a glitch of SECONDS. Where the output's extreme sits near half the supply
# it moves by 0.1 mV for each mV of height (hd mux2i_1 S to Y), so a coarse step moves the height
# found by far more than the bisection resolves: a tenth of the width, at least 5 ps, found 1.742 V
# at 0.33 ns where 1 ps finds 1.607 V. A hundredth of the width between 1 ps and 10 ps lies within
# 0.5% of 1 ps at those points.
proc ::mazarc::immunity::step {seconds {scale 1.0}} {
    variable step_share
    expr {$scale * min(10e-12, max(1e-12, $seconds * $step_share))}
}

# glitch times for a width in ns: the edges take EDGE from rail to top, so the width at half height
# runs from the middle of one edge to the middle of the other; SCALE shrinks the step
proc ::mazarc::immunity::times {width {scale 1.0}} {
    variable edge
    variable start
    variable tail
    variable long_tail
    set seconds [expr {$width * 1e-9}]
    if {$seconds < $edge - 1e-15} {
        error "a glitch of [format %g $width] ns is narrower than its edges of [format %g [expr {$edge * 1e9}]] ns"
    }
    set t2 [expr {$start + $seconds}]
    set t3 [expr {$t2 + $edge}]
    set stop [expr {$t3 + $tail}]
    set long [expr {$t3 + $long_tail}]
    set step [step $seconds $scale]
    lmap value [list $start [expr {$start + $edge}] $t2 $t3 $stop $long $step] {number $value}
}

# the smallest height that carries the output across its 50% level, by bisection from LOW to HIGH;
# both ends are simulated first, and a bracket that holds no flip, or a flip already at its low
# end, is widened to 0 and the full supply once
proc ::mazarc::immunity::height_lines {bench index level width load low high {scale 1.0}} {
    variable resolution
    set vdd [dict get $bench vdd]
    set times [times $width $scale]
    set full [expr {$low <= 0.0 && $high >= $vdd}]
    set lines [list "* point $index: [::mazarc::noise::bench_name $bench] level $level width $width ns load $load pF" \
        {*}[side_alters $bench] "alter cload = [number [expr {$load * 1e-12}]]" \
        "set unsettled = 0" "set reruns = 0" "set widened = 0" "set steps = 0" \
        "set low = [number $low]" "set high = [number $high]"]
    set ends [list {*}[transient_lines $bench $level high flip_high $times] \
        {*}[transient_lines $bench $level low flip_low $times]]
    lappend lines {*}$ends
    if {!$full} {
        lappend lines "if \$flip_high = 0 | \$flip_low = 1" \
            "set low = 0" "set high = [number $vdd]" "set widened = 1" \
            {*}$ends \
            end
    }
    lappend lines "if \$flip_high = 1 & \$flip_low = 0" \
        {*}[bisection_lines low high {$high - $low} $resolution {($low + $high) / 2} \
            [transient_lines $bench $level middle flip_middle $times]] \
        end \
        "echo \"point = $index low = \$low high = \$high flip_low = \$flip_low flip_high = \$flip_high widened = \$widened steps = \$steps unsettled = \$unsettled reruns = \$reruns begin = \$begin_flip_high\" >> measure.txt"
    return $lines
}

# at most MAX_STEPS steps while GAP, an expression of the deck variables LOW and HIGH, exceeds LIMIT;
# each step simulates the MIDDLE expression by the TRANSIENT lines, and a flip there moves HIGH
proc ::mazarc::immunity::bisection_lines {low high gap limit middle transient} {
    variable max_steps
    list "repeat $max_steps" \
        "let gap = $gap" \
        "if gap > [number $limit]" \
        "let middle = $middle" "set middle = \"\$&middle\"" \
        {*}$transient \
        "if \$flip_middle = 1" "set $high = \$middle" else "set $low = \$middle" end \
        "let steps = \$steps + 1" "set steps = \"\$&steps\"" \
        end \
        end
}

# the narrowest width at which a glitch of the full supply flips the output, by bisection on the
# logarithm of the width from the edge time to the end of the width axis
proc ::mazarc::immunity::width_lines {bench index level load} {
    variable edge
    variable width_end
    variable width_ratio
    set vdd [dict get $bench vdd]
    set lines [list "* point $index: [::mazarc::noise::bench_name $bench] level $level narrowest width, load $load pF" \
        {*}[side_alters $bench] "alter cload = [number [expr {$load * 1e-12}]]" \
        "set unsettled = 0" "set reruns = 0" "set steps = 0" "set full = [number $vdd]" \
        "set narrow = [number [expr {$edge * 1e9}]]" "set wide = [number $width_end]"]
    foreach end {wide narrow} {
        lappend lines {*}[width_transient $bench $level $end flip_$end]
    }
    lappend lines "if \$flip_wide = 1 & \$flip_narrow = 0" \
        {*}[bisection_lines narrow wide {$wide / $narrow} $width_ratio {sqrt($narrow * $wide)} \
            [width_transient $bench $level middle flip_middle]] \
        end \
        "echo \"point = $index narrow = \$narrow wide = \$wide flip_narrow = \$flip_narrow flip_wide = \$flip_wide steps = \$steps unsettled = \$unsettled reruns = \$reruns begin = \$begin_flip_wide\" >> measure.txt"
    return $lines
}

# one transient of a full-supply glitch whose width in ns the deck variable WIDTH holds; the times
# follow the width as in times
proc ::mazarc::immunity::width_transient {bench level width flag} {
    variable step_share
    variable edge
    variable start
    variable tail
    variable long_tail
    set lines [list \
        "let t2 = [number $start] + \$$width * 1e-9" "set t2 = \"\$&t2\"" \
        "let t3 = \$t2 + [number $edge]" "set t3 = \"\$&t3\"" \
        "let stop = \$t3 + [number $tail]" "set stop = \"\$&stop\"" \
        "let long = \$t3 + [number $long_tail]" "set long = \"\$&long\"" \
        "let step = \$$width * [number [expr {1e-9 * $step_share}]]" \
        "if step > 10e-12" "let step = 10e-12" end \
        "if step < 1e-12" "let step = 1e-12" end \
        "set step = \"\$&step\""]
    set times [list [number $start] [number [expr {$start + $edge}]] {$t2} {$t3} {$stop} {$long} {$step}]
    lappend lines {*}[transient_lines $bench $level full $flag $times]
    return $lines
}

# one deck of a cell's points, each a dict of kind (height or width), state (index into BENCHES),
# level, load and, for a height, width, the bracket low and high and a scale of the time step
proc ::mazarc::immunity::deck {benches points} {
    set first [lindex $benches 0]
    foreach bench $benches {
        foreach key {netlist pin} {
            if {[dict get $bench $key] ne [dict get $first $key]} {
                error "one glitch deck holds one cell and output, not [::mazarc::noise::bench_name $first] and [::mazarc::noise::bench_name $bench]"
            }
        }
    }
    set blocks {}
    foreach point $points index [lsearch -all $points *] {
        set bench [lindex $benches [dict get $point state]]
        if {[dict get $point kind] eq "width"} {
            lappend blocks [join [width_lines $bench $index [dict get $point level] [dict get $point load]] \n]
        } else {
            set scale [expr {[dict exists $point scale] ? [dict get $point scale] : 1.0}]
            lappend blocks [join [height_lines $bench $index [dict get $point level] [dict get $point width] \
                [dict get $point load] [dict get $point low] [dict get $point high] $scale] \n]
        }
    }
    set values [::mazarc::timing::common_values $first]
    dict set values pin [dict get $first pin]
    dict set values input_sources [join [lmap pin [::mazarc::noise::inputs $first] {
        format "vinput_%s %s 0 pwl(0 0 1n 0 2n 0 3n 0 4n 0)" $pin $pin
    }] \n]
    dict set values points [join $blocks \n\n]
    ::mazarc::deck::fill [::mazarc::deck::template glitch] $values
}

# results

proc ::mazarc::immunity::required {name measured keys} {
    foreach key $keys {
        if {![dict exists $measured $key]} {
            error "$name: no $key in the measure"
        }
    }
}

# the output must start on its side of the 50% level, and every transient must have turned back
proc ::mazarc::immunity::start_checks {name bench level measured} {
    set vdd [dict get $bench vdd]
    set begin [dict get $measured begin]
    set high [output_high $bench $level]
    if {$high ? !($begin > 0.5 * $vdd) : !($begin < 0.5 * $vdd)} {
        error [format "%s: the output starts at %.4g V, on the wrong side of its 50%% level for a %s output" \
            $name $begin [expr {$high ? "high" : "low"}]]
    }
    if {[dict get $measured unsettled] > 0} {
        error [format "%s: %d transients end before the output has turned back from its extreme, so the window is too short" \
            $name [expr {round([dict get $measured unsettled])}]]
    }
}

# the height in V, or none where a glitch of the full supply leaves the output in its state
proc ::mazarc::immunity::height_result {name bench level measured} {
    variable resolution
    required $name $measured {low high flip_low flip_high widened steps unsettled reruns begin}
    start_checks $name $bench $level $measured
    dict with measured {}
    if {$flip_high == 0} {
        if {$high < [dict get $bench vdd] - 1e-9} {
            error [format "%s: no flip at %.6g V, short of the full supply" $name $high]
        }
        return [dict create height none widened $widened steps $steps]
    }
    if {$flip_low == 1} {
        if {$low == 0} {
            error "$name: a glitch of zero height flips the output"
        }
        error [format "%s: the bracket's low end %.6g V flips the output after widening" $name $low]
    }
    if {$high - $low > $resolution + 1e-9} {
        error [format "%s: the bracket is still %.4g mV wide after %d steps" $name [expr {($high - $low) * 1000.0}] [expr {round($steps)}]]
    }
    dict create height $high widened $widened steps $steps
}

# the narrowest width in ns at which a full glitch flips, none where none up to the axis end does
proc ::mazarc::immunity::width_result {name bench level measured} {
    variable width_ratio
    variable edge
    required $name $measured {narrow wide flip_narrow flip_wide steps unsettled reruns begin}
    start_checks $name $bench $level $measured
    dict with measured {}
    if {$flip_wide == 0} {
        return none
    }
    if {$flip_narrow == 1} {
        return [expr {$edge * 1e9}]
    }
    if {$wide / $narrow > $width_ratio * (1 + 1e-6)} {
        error [format "%s: the width bracket %.6g to %.6g ns is still wider than %g after %d steps" \
            $name $narrow $wide $width_ratio [expr {round($steps)}]]
    }
    return $wide
}

# axes

proc ::mazarc::immunity::significant {value} {
    ::mazarc::timing::significant $value
}

# a width rounded up at four significant digits, so that a start that flipped still flips
proc ::mazarc::immunity::round_up {value} {
    set rounded [significant $value]
    if {$rounded < $value} {
        set exponent [expr {int(floor(log10($value))) - 3}]
        set rounded [significant [expr {$rounded + pow(10, $exponent)}]]
    }
    return $rounded
}

proc ::mazarc::immunity::loads {capacitance} {
    variable fanouts
    if {![string is double -strict $capacitance] || !($capacitance > 0)} {
        error "an input capacitance must be a positive number of pF, got '$capacitance'"
    }
    lmap fanout $fanouts {significant [expr {$fanout * $capacitance}]}
}

proc ::mazarc::immunity::base_axis {start} {
    variable width_end
    variable base_points
    if {!($start < $width_end)} {
        error "the width axis starts at [format %g $start] ns, not below its end at $width_end ns"
    }
    set count [expr {min($base_points, max(2, int(ceil(log($width_end / $start) / log(1.5))) + 1))}]
    ::mazarc::timing::geometric $start $width_end $count
}

# the middle of an interval in 1/width, the variable the heights are interpolated in
proc ::mazarc::immunity::midpoint {low high} {
    significant [expr {2.0 * $low * $high / ($low + $high)}]
}

# linear between two points of an axis, as a Liberty reader interpolates
proc ::mazarc::immunity::linear {low high below above value} {
    set fraction [expr {($value - $low) / ($high - $low)}]
    expr {(1.0 - $fraction) * $below + $fraction * $above}
}

# linear in 1/width between two widths
proc ::mazarc::immunity::between {low high below above width} {
    linear [expr {1.0 / $low}] [expr {1.0 / $high}] $below $above [expr {1.0 / $width}]
}

# the simulation of a list of points across cells: each entry holds its curve's key, the bench and
# the point of the deck; one batch, decks of one cell each, chunked so the workers share them
proc ::mazarc::immunity::simulate {entries build round} {
    variable points_per_deck
    set groups {}
    foreach entry $entries position [lsearch -all $entries *] {
        dict lappend groups [dict get $entry cell] $position
    }
    set jobs {}
    set plan {}
    dict for {cell positions} $groups {
        set chunks [expr {([llength $positions] + $points_per_deck - 1) / $points_per_deck}]
        for {set chunk 0} {$chunk < $chunks} {incr chunk} {
            set own [lrange $positions [expr {$chunk * $points_per_deck}] [expr {($chunk + 1) * $points_per_deck - 1}]]
            set benches {}
            set points {}
            foreach position $own {
                set entry [lindex $entries $position]
                lappend benches [dict get $entry bench]
                lappend points [dict replace [dict get $entry point] state [expr {[llength $benches] - 1}]]
            }
            set name "$cell/glitch/$round/$chunk"
            lappend jobs [dict create name $name text [deck $benches $points] points [llength $points]]
            dict set plan $name $own
        }
    }
    set measured [::mazarc::run::batch $jobs -root $build]
    set results [lrepeat [llength $entries] {}]
    dict for {name own} $plan {
        foreach position $own point [dict get $measured $name] {
            lset results $position $point
        }
    }
    return $results
}

# the related pin's level as the side model and Liberty name it
proc ::mazarc::immunity::level_name {level} {
    expr {$level ? "high" : "low"}
}

proc ::mazarc::immunity::curve_name {curve} {
    return "[::mazarc::noise::bench_name [dict get $curve bench]] input [level_name [dict get $curve level]]"
}

# the height known at a width and load, or "" where none was simulated
proc ::mazarc::immunity::known {curve width load} {
    if {[dict exists $curve heights [list $width $load]]} {
        return [dict get $curve heights [list $width $load]]
    }
    return ""
}

# a bracket for a new point from its known neighbours on both axes, since a narrower glitch or a
# larger load needs more height, a little wider than they give; the full supply where none is known
proc ::mazarc::immunity::bracket {curve width load} {
    variable resolution
    set vdd [dict get $curve bench vdd]
    set lows {}
    set highs {}
    foreach {axis value} [list widths $width loads $load] {
        set points [dict get $curve $axis]
        set below [lindex [lmap point $points {expr {$point < $value ? $point : [continue]}}] end]
        set above [lindex [lmap point $points {expr {$point > $value ? $point : [continue]}}] 0]
        foreach neighbour [list $below $above] side {below above} {
            if {$neighbour eq ""} {
                continue
            }
            set height [expr {$axis eq "widths" ? [known $curve $neighbour $load] : [known $curve $width $neighbour]}]
            if {$height eq "" || $height eq "none"} {
                continue
            }
            # a narrower width and a larger load bound the height from above
            if {($axis eq "widths") == ($side eq "below")} {
                lappend highs $height
            } else {
                lappend lows $height
            }
        }
    }
    set low [expr {[llength $lows] ? max(0.0, [tcl::mathfunc::max {*}$lows] - 2 * $resolution) : 0.0}]
    set high [expr {[llength $highs] ? min($vdd, [tcl::mathfunc::min {*}$highs] + 2 * $resolution) : $vdd}]
    if {!($high > $low)} {
        return [list 0.0 $vdd]
    }
    list $low $high
}

# curves keyed by library, cell, state and level, each with its bench and starting loads
proc ::mazarc::immunity::curves {chosen corner build} {
    set models [::mazarc::noise::sidemodels $chosen $corner $build]
    set curves {}
    dict for {key entry} [::mazarc::noise::cells $chosen $corner $build 0] {
        lassign $key lib cell
        foreach bench [dict get $entry benches] state [lsearch -all [dict get $entry benches] *] {
            set arc [::mazarc::sidemodel::find_arc [dict get $models $lib $cell] [dict get $bench related_pin] \
                [dict get $bench pin] [dict get $bench when]]
            foreach level {0 1} {
                dict set curves [list $lib $cell $state $level] [dict create cell "$lib/[::mazarc::kit::cell_name $lib $cell]" \
                    lib $lib name $cell bench $bench level $level loads [loads [dict get $arc input_capacitance]] \
                    widths {} heights {} checked {} transients 0 bisections 0 widened 0]
            }
        }
    }
    list $models $curves
}

# the points of the grid, or with MIDDLES the midpoints of its intervals on both axes, each a
# width and a load
proc ::mazarc::immunity::grid_points {curve {middles 0}} {
    set widths [dict get $curve widths]
    set loads [dict get $curve loads]
    set points {}
    if {!$middles} {
        foreach width $widths {
            foreach load $loads {
                lappend points [list $width $load]
            }
        }
        return $points
    }
    foreach low [lrange $widths 0 end-1] high [lrange $widths 1 end] {
        set middle [midpoint $low $high]
        foreach load $loads {
            lappend points [list $middle $load]
        }
    }
    foreach low [lrange $loads 0 end-1] high [lrange $loads 1 end] {
        set middle [significant [expr {0.5 * ($low + $high)}]]
        foreach width $widths {
            lappend points [list $width $middle]
        }
    }
    return $points
}

# every interval of both axes judged at its midpoint against a fresh bisection, on every line of
# the other axis; an interval with a no-flip end is not judged on that line, and a no-flip midpoint
# between two flips splits it. The side model reads the width axis in 1/width and a Liberty reader
# linearly in width, and one table serves both, so each width midpoint is judged in both reads.
proc ::mazarc::immunity::judge {curve} {
    set widths [dict get $curve widths]
    set loads [dict get $curve loads]
    set checks {}
    foreach low [lrange $widths 0 end-1] high [lrange $widths 1 end] {
        set middle [midpoint $low $high]
        foreach load $loads {
            set ends [list [known $curve $low $load] [known $curve $high $load]]
            set fresh [known $curve $middle $load]
            set flips [expr {"none" ni $ends}]
            lappend checks [check widths $low $high $middle $load $ends $fresh \
                [expr {$flips ? [between $low $high {*}$ends $middle] : ""}]]
            lappend checks [check widths $low $high $middle $load $ends $fresh \
                [expr {$flips ? [linear $low $high {*}$ends $middle] : ""}] width]
        }
    }
    foreach low [lrange $loads 0 end-1] high [lrange $loads 1 end] {
        set middle [significant [expr {0.5 * ($low + $high)}]]
        foreach width $widths {
            set ends [list [known $curve $width $low] [known $curve $width $high]]
            set fresh [known $curve $width $middle]
            lappend checks [check loads $low $high $middle $width $ends $fresh \
                [expr {"none" in $ends ? "" : [linear $low $high {*}$ends $middle]}] load]
        }
    }
    return $checks
}

# READ names the variable interpolated in: 1/width (the side model), width (a Liberty reader) or load
proc ::mazarc::immunity::check {axis low high middle across ends fresh predicted {read 1/width}} {
    variable refine_pct
    set check [dict create axis $axis read $read low $low high $high middle $middle across $across fresh $fresh predicted $predicted]
    if {$fresh eq ""} {
        error "the midpoint $middle of $low to $high on the $axis axis was not simulated"
    }
    if {$predicted eq ""} {
        return [dict merge $check {error "" split 0}]
    }
    if {$fresh eq "none"} {
        return [dict merge $check {error "" split 1}]
    }
    set error [expr {100.0 * ($predicted - $fresh) / $fresh}]
    dict merge $check [dict create error $error split [expr {abs($error) > $refine_pct}]]
}

proc ::mazarc::immunity::count_transients {curve measured} {
    set count [expr {2 + round([dict get $measured steps]) + round([dict get $measured reruns])}]
    if {[dict exists $measured widened] && [dict get $measured widened]} {
        incr count 2
        dict incr curve widened
    }
    dict incr curve transients $count
    dict incr curve bisections
    return $curve
}

# curves refined until every midpoint of both axes agrees with a fresh bisection
proc ::mazarc::immunity::refine {curves build} {
    variable max_points
    variable max_rounds
    variable width_end

    # the narrowest width that flips at every load
    set entries {}
    dict for {key curve} $curves {
        foreach load [dict get $curve loads] {
            lappend entries [dict create cell [dict get $curve cell] bench [dict get $curve bench] key $key \
                point [dict create kind width level [dict get $curve level] load $load]]
        }
    }
    puts "immunity: [dict size $curves] curves, [llength $entries] width searches"
    foreach entry $entries measured [simulate $entries $build width] {
        set key [dict get $entry key]
        set curve [dict get $curves $key]
        set load [dict get $entry point load]
        set found [width_result "[curve_name $curve] at $load pF" [dict get $curve bench] [dict get $curve level] $measured]
        if {$found eq "none"} {
            error [format "%s: a glitch of the full supply and %g ns leaves the output in its state at %g pF" \
                [curve_name $curve] $width_end $load]
        }
        dict lappend curves $key starts $found
        dict set curves $key transients [expr {[dict get $curve transients] + 2 + round([dict get $measured steps]) + round([dict get $measured reruns])}]
    }
    dict for {key curve} $curves {
        set start [round_up [tcl::mathfunc::max {*}[dict get $curve starts]]]
        dict set curves $key start $start
        dict set curves $key widths [base_axis $start]
    }

    # the grid and then every midpoint, bracketed by the grid, until none misses
    for {set round 1} {1} {incr round} {
        foreach middles {0 1} {
            set entries {}
            dict for {key curve} $curves {
                foreach point [lsort -unique [grid_points $curve $middles]] {
                    lassign $point width load
                    if {[known $curve $width $load] ne ""} {
                        continue
                    }
                    lassign [bracket $curve $width $load] low high
                    lappend entries [dict create cell [dict get $curve cell] bench [dict get $curve bench] key $key width $width load $load \
                        point [dict create kind height level [dict get $curve level] load $load width $width low $low high $high]]
                }
            }
            if {[llength $entries]} {
                if {$round > $max_rounds} {
                    error "immunity: the axes still grow after $max_rounds rounds"
                }
                puts "immunity: round $round, [llength $entries] [expr {$middles ? "midpoint" : "grid"}] bisections"
                foreach entry $entries measured [simulate $entries $build $round.$middles] {
                    set key [dict get $entry key]
                    set curve [dict get $curves $key]
                    set name "[curve_name $curve] at [dict get $entry width] ns and [dict get $entry load] pF"
                    set result [height_result $name [dict get $curve bench] [dict get $curve level] $measured]
                    set curve [count_transients $curve $measured]
                    dict set curve heights [list [dict get $entry width] [dict get $entry load]] [dict get $result height]
                    dict set curves $key $curve
                }
            }
        }

        # splits of both axes where a midpoint misses
        set grown 0
        dict for {key curve} $curves {
            set checks [judge $curve]
            dict set curve checked $checks
            foreach axis {widths loads} {
                set added [lmap check $checks {
                    expr {[dict get $check axis] eq $axis && [dict get $check split] ? [dict get $check middle] : [continue]}
                }]
                if {![llength $added]} {
                    continue
                }
                set points [lsort -real -unique [concat [dict get $curve $axis] $added]]
                if {[llength $points] > $max_points} {
                    error [format "%s: the %s axis would grow past %d points" [curve_name $curve] [string range $axis 0 end-1] $max_points]
                }
                dict set curve $axis $points
                set grown 1
            }
            dict set curves $key $curve
        }
        if {!$grown} {
            break
        }
    }
    return $curves
}

# the table of one curve, heights by width and then load, with its worst midpoint
proc ::mazarc::immunity::table {curve} {
    set values [lmap width [dict get $curve widths] {
        lmap load [dict get $curve loads] {known $curve $width $load}
    }]
    set worst ""
    foreach check [dict get $curve checked] {
        if {[dict get $check error] eq ""} {
            continue
        }
        if {$worst eq "" || abs([dict get $check error]) > abs([dict get $worst error])} {
            set worst $check
        }
    }
    dict create input_noise_width [dict get $curve widths] total_output_net_capacitance [dict get $curve loads] \
        values $values start [dict get $curve start] worst $worst midpoints [llength [dict get $curve checked]] \
        transients [dict get $curve transients] bisections [dict get $curve bisections] widened [dict get $curve widened]
}

# Liberty

# the side models' noise immunity tables of CELLS of one library, by full cell name; each must hold them
proc ::mazarc::immunity::side_tables {lib cells corner build} {
    set found {}
    foreach cell $cells {
        set path [::mazarc::noise::sidemodel_path $build $lib $corner $cell]
        if {![file isfile $path]} {
            error "$path: missing, run bin/mazarc noise and bin/mazarc immunity first"
        }
        set model [::mazarc::sidemodel::read $path]
        if {![::mazarc::sidemodel::immune [dict get $model arcs]]} {
            error "$path: no noise immunity tables, run bin/mazarc immunity first"
        }
        dict set found [dict get $model name] $model
    }
    return $found
}

# the cell model with the tables of every side-model arc in the timing group of its state, which is
# the group without a when where the arc has one state alone; a table that holds a no-flip entry
# stays in the side model alone, because a Liberty table takes numbers only
proc ::mazarc::immunity::with_tables {model side} {
    foreach arc [dict get $side arcs] {
        set pin [dict get $arc pin]
        if {![dict exists $model pins $pin timing]} {
            error "[dict get $model name]: pin $pin has no timing group for the noise immunity of [::mazarc::sidemodel::describe $arc]"
        }
        set states [llength [lmap other [dict get $side arcs] {
            expr {[dict get $other related_pin] eq [dict get $arc related_pin] && [dict get $other pin] eq $pin ? 1 : [continue]}
        }]]
        set when [expr {$states == 1 ? "" : [dict get $arc when]}]
        set groups [dict get $model pins $pin timing]
        set matched 0
        foreach timing $groups position [lsearch -all $groups *] {
            if {[dict get $timing related_pin] ne [dict get $arc related_pin] || [dict get $timing when] ne $when
                    || [dict get $timing timing_type] ne [dict get $arc timing_type]} {
                continue
            }
            foreach group [::mazarc::sidemodel::immunity_groups] {
                if {![dict exists $arc $group]} {
                    continue
                }
                set table [dict get $arc $group]
                if {"none" in [concat {*}[dict get $table values]]} {
                    continue
                }
                dict set timing $group [dict filter $table key input_noise_width total_output_net_capacitance values]
            }
            lset groups $position $timing
            incr matched
        }
        if {$matched != 1} {
            error "[dict get $model name]: $matched timing groups for the noise immunity of [::mazarc::sidemodel::describe $arc], expected one"
        }
        dict set model pins $pin timing $groups
    }
    return $model
}

# the written Liberty of each library again, its cells from their saved models, with the noise
# immunity of the cells of CHOSEN that it holds
proc ::mazarc::immunity::rewrite_libraries {chosen corner build generator} {
    variable liberty_groups
    set written {}
    if {!$liberty_groups} {
        return $written
    }
    dict for {lib cells} $chosen {
        set path [file join $build liberty mazarc_${lib}__$corner.lib]
        if {![file isfile $path]} {
            puts "immunity: no $path to add the tables to"
            continue
        }
        set text [::mazarc::run::read_file $path]
        if {![regexp {comment : "([^"]*)";} $text -> comment]} {
            error "$path: no comment naming its generator"
        }
        regsub {; noise immunity by .*$} $comment {} comment
        set prefix "[::mazarc::kit::library_name $lib]__"
        set names {}
        foreach {- name} [regexp -all -inline {\n  cell \("([^"]+)"\)} $text] {
            if {[string first $prefix $name] != 0} {
                error "$path: cell $name is not of library $lib"
            }
            lappend names [string range $name [string length $prefix] end]
        }
        set immune [lmap cell $cells {expr {$cell in $names ? $cell : [continue]}}]
        set models [lmap cell $names {::mazarc::flow::saved_model $build $lib $corner $cell}]
        set immunity [side_tables $lib $immune $corner $build]
        set comment [string range $comment [string length "generated by "] end]
        ::mazarc::flow::write_library $lib $corner $models [file dirname $path] "$comment; noise immunity by $generator" $immunity
        puts "wrote $path with the noise immunity of [join $immune {, }]"
        lappend written $path
    }
    return $written
}

# stage

proc ::mazarc::immunity::characterise {chosen corner build generator} {
    set started [clock milliseconds]
    set ::mazarc::run::timings {}
    lassign [curves $chosen $corner $build] models curves
    if {![dict size $curves]} {
        error "no arc state to characterise for noise immunity"
    }
    set curves [refine $curves $build]

    # side models with their tables
    set cost [dict create curves [dict size $curves] transients 0 bisections 0 widened 0]
    dict for {key curve} $curves {
        lassign $key lib cell state level
        set table [table $curve]
        foreach item {transients bisections widened} {
            dict incr cost $item [dict get $table $item]
        }
        dict set found $lib $cell $state $level $table
    }
    set written {}
    dict for {lib cells} $found {
        dict for {cell states} $cells {
            set model [dict get $models $lib $cell]
            set arcs [dict get $model arcs]
            dict for {state levels} $states {
                set bench [dict get $curves [list $lib $cell $state 0] bench]
                set position [arc_position $model $bench]
                set arc [lindex $arcs $position]
                dict for {level table} $levels {
                    dict set arc noise_immunity_[level_name $level] \
                        [dict filter $table key input_noise_width total_output_net_capacitance values]
                }
                lset arcs $position $arc
            }
            dict set model arcs $arcs
            regsub {; noise immunity by .*$} [dict get $model generator] {} base
            dict set model generator "$base; noise immunity by $generator"
            set path [::mazarc::noise::sidemodel_path $build $lib $corner $cell]
            ::mazarc::sidemodel::write $path $model
            puts "wrote $path"
            lappend written $path
        }
    }

    # tables and cost for the report
    set seconds [tcl::mathop::+ 0.0 {*}[lmap timing $::mazarc::run::timings {dict get $timing seconds}]]
    dict set cost deck_seconds $seconds
    dict set cost decks [llength $::mazarc::run::timings]
    dict set cost wall [expr {([clock milliseconds] - $started) / 1000.0}]
    dict set cost generator $generator
    set record [file join $build immunity $corner.tcl]
    ::mazarc::flow::write_text $record [list cost $cost tables $found]\n
    puts "immunity: [dict get $cost transients] glitch transients in [dict get $cost bisections] bisections, [format %.0f $seconds] s of deck time"

    lappend written {*}[rewrite_libraries $chosen $corner $build $generator]
    return $written
}

proc ::mazarc::immunity::arc_position {model bench} {
    set found {}
    foreach arc [dict get $model arcs] position [lsearch -all [dict get $model arcs] *] {
        if {[dict get $arc related_pin] eq [dict get $bench related_pin] && [dict get $arc pin] eq [dict get $bench pin]
                && [dict get $arc when] eq [dict get $bench when]} {
            lappend found $position
        }
    }
    if {[llength $found] != 1} {
        error "[dict get $model name]: [llength $found] side-model arcs for [::mazarc::noise::bench_name $bench], expected one"
    }
    lindex $found 0
}
