package require math::special

namespace eval ::mazarc::noise {
    variable vdd_low 0.3
    variable vdd_high 1.95
    variable vdd_step 0.05
    variable sigma_low 0.05
    variable sigma_high 0.8
    variable sigma_step 0.05
    variable sweep_step 0.001
    variable sigma_p_low 0.0
    variable sigma_p_high 0.8
    variable sigma_p_step 0.1
    variable flip_limit 3.0
    variable flip_step 0.01
    # the crossings a V_mp run measures, in turn; the side model holds as many
    variable flip_measures {flip back again}
    # VPWR lowered from the nominal Vdd by up to fall_limit in steps of fall_step, the output written
    # at every step
    variable fall_limit 3.0
    variable fall_step 0.02
    variable ac_frequency 1e7
    variable fanout 4
    variable centre_bound 0.005
    variable centre_rounds 6
    variable centre_points 128
}

proc ::mazarc::noise::grid {low high step} {
    set values {}
    set count [expr {round(($high - $low) / $step)}]
    for {set i 0} {$i <= $count} {incr i} {
        lappend values [expr {double([format %.4g [expr {$low + $i * $step}]])}]
    }
    return $values
}

proc ::mazarc::noise::vdd_grid {} {
    variable vdd_low
    variable vdd_high
    variable vdd_step
    return [grid $vdd_low $vdd_high $vdd_step]
}

proc ::mazarc::noise::sigma_grid {} {
    variable sigma_low
    variable sigma_high
    variable sigma_step
    return [grid $sigma_low $sigma_high $sigma_step]
}

proc ::mazarc::noise::sigma_p_grid {} {
    variable sigma_p_low
    variable sigma_p_high
    variable sigma_p_step
    return [grid $sigma_p_low $sigma_p_high $sigma_p_step]
}

# probability and energy

# tcllib's erfc returns 0 from x = 8 on, so the tail takes the continued fraction, which converges
# fast there, and p near 1 keeps its distance from 1
proc ::mazarc::noise::erfc_value {x} {
    if {$x < 0} {
        return [expr {2.0 - [erfc [expr {-$x}]]}]
    }
    if {$x < 3.0} {
        return [expr {1.0 - [::math::special::erf $x]}]
    }
    set fraction $x
    for {set k 60} {$k >= 1} {incr k -1} {
        set fraction [expr {$x + 0.5 * $k / $fraction}]
    }
    return [expr {exp(-$x * $x) / sqrt(acos(-1)) / $fraction}]
}

# during a refinement every argument is worked out once, because most points share terms with
# their neighbours along sigma_p or sigma
proc ::mazarc::noise::erfc {x} {
    variable erfc_memo
    if {![info exists erfc_memo]} {
        return [erfc_value $x]
    }
    if {![dict exists $erfc_memo $x]} {
        dict set erfc_memo $x [erfc_value $x]
    }
    dict get $erfc_memo $x
}

# 1 - p of the thermal formula, with erf(u) = 1 - erfc(u) on both terms
proc ::mazarc::noise::error_probability {vdd vm sigma} {
    if {!($sigma > 0)} {
        error "sigma must be positive, got $sigma"
    }
    set scale [expr {sqrt(2.0) * $sigma}]
    expr {0.25 * ([erfc [expr {$vm / $scale}]] + [erfc [expr {($vdd - $vm) / $scale}]])}
}

proc ::mazarc::noise::p_thermal {vdd vm sigma} {
    expr {1.0 - [error_probability $vdd $vm $sigma]}
}

proc ::mazarc::noise::combined_sigma {sigma sigma_p} {
    expr {sqrt($sigma_p * $sigma_p + $sigma * $sigma)}
}

# the share of supply samples that hold an output past Vm, from the rises of VPWR at which it crosses
# Vm in turn (flip, return, flip again); none, no rise or no supply noise give 0
proc ::mazarc::noise::flipped_share {rises sigma_p} {
    if {$rises eq "none"} {
        set rises {}
    }
    set previous 0.0
    foreach rise $rises {
        if {![string is double -strict $rise] || !($rise > $previous)} {
            error "the crossings of an output must be positive and rising, got '$rises'"
        }
        set previous $rise
    }
    if {$sigma_p == 0} {
        return 0.0
    }
    set share 0.0
    set sign 1.0
    foreach rise $rises {
        set share [expr {$share + $sign * 0.5 * [erfc [expr {$rise / (sqrt(2.0) * $sigma_p)}]]}]
        set sign [expr {-$sign}]
    }
    return $share
}

# error probability of each output state under supply and output noise, Eq. (26) of the reference
# work with the flipped terms taken from the transistors: an output held by its rail sees sigma at a
# low output and sigma_a at a high one, which follows VPWR; a low output past its V_mp has been
# pulled to VPWR, at least Vdd + V_mp, and a high output past its own to VGND, and each reads right
# only where the output noise takes it back across Vm; FALL_LOW and FALL_HIGH are the fall terms of
# the two outputs (fall_terms), which take the outputs under a supply below the nominal Vdd from the
# transistors
proc ::mazarc::noise::supply_errors {vdd vm sigma sigma_p low high {fall_low 0.0} {fall_high 0.0}} {
    if {!($sigma > 0)} {
        error "sigma must be positive, got $sigma"
    }
    if {!($sigma_p >= 0)} {
        error "sigma_p must not be negative, got $sigma_p"
    }
    foreach name {fall_low fall_high} value [list $fall_low $fall_high] {
        if {![string is double -strict $value]} {
            error "the $name term '$value' is not a number"
        }
    }
    set root [expr {sqrt(2.0)}]
    set combined [combined_sigma $sigma $sigma_p]
    set low_share [flipped_share $low $sigma_p]
    set high_share [flipped_share $high $sigma_p]
    set error_low [expr {(1.0 - $low_share) * 0.5 * [erfc [expr {$vm / ($root * $sigma)}]]}]
    if {$low_share > 0} {
        set pulled [expr {$vdd + [lindex $low 0]}]
        set error_low [expr {$error_low + $low_share * (1.0 - 0.5 * [erfc [expr {($pulled - $vm) / ($root * $sigma)}]])}]
    }
    set error_high [expr {(1.0 - $high_share) * 0.5 * [erfc [expr {($vdd - $vm) / ($root * $combined)}]] \
        + $high_share * (1.0 - 0.5 * [erfc [expr {$vm / ($root * $sigma)}]])}]
    dict create low [expr {$error_low + $fall_low}] high [expr {$error_high + $fall_high}]
}

# LOW and HIGH are the crossings of the low and of the high output, or none, and FALLS the fall terms
# as a dict of low and high, or empty for none
proc ::mazarc::noise::p_supply {vdd vm sigma sigma_p low high {falls {}}} {
    set terms [expr {[llength $falls] ? [list [dict get $falls low] [dict get $falls high]] : {0.0 0.0}}]
    set errors [supply_errors $vdd $vm $sigma $sigma_p $low $high {*}$terms]
    expr {1.0 - 0.5 * ([dict get $errors low] + [dict get $errors high])}
}

# weights of the supply noise on the falls of VPWR below the nominal Vdd: the integral of its
# Gaussian of RMS sigma_p against the hat function of each point of FALLS, which start at 0 and rise,
# so that a sum over the points of a quantity linear between them is its integral over the falls
proc ::mazarc::noise::fall_weights {falls sigma_p} {
    variable weight_memo
    set key [list $falls $sigma_p]
    if {[info exists weight_memo] && [dict exists $weight_memo $key]} {
        return [dict get $weight_memo $key]
    }
    if {!($sigma_p > 0)} {
        error "sigma_p must be positive for fall weights, got $sigma_p"
    }
    if {[lindex $falls 0] != 0} {
        error "the falls must start at 0, got '[lindex $falls 0]'"
    }
    set root [expr {sqrt(2.0) * $sigma_p}]
    set scale [expr {$sigma_p / sqrt(2.0 * acos(-1))}]
    set weights [lrepeat [llength $falls] 0.0]
    set k 0
    foreach a [lrange $falls 0 end-1] b [lrange $falls 1 end] {
        if {!($b > $a)} {
            error "the falls must rise, got $a then $b"
        }
        # mass and first moment of the Gaussian between a and b
        set mass [expr {0.5 * ([erfc [expr {$a / $root}]] - [erfc [expr {$b / $root}]])}]
        set moment [expr {$scale * (exp(-0.5 * ($a / $sigma_p) ** 2) - exp(-0.5 * ($b / $sigma_p) ** 2))}]
        lset weights $k [expr {[lindex $weights $k] + ($b * $mass - $moment) / ($b - $a)}]
        lset weights $k+1 [expr {[lindex $weights $k+1] + ($moment - $a * $mass) / ($b - $a)}]
        incr k
    }
    if {[info exists weight_memo]} {
        dict set weight_memo $key $weights
    }
    return $weights
}

# the fall term of one output state at one supply of the DC grid: over the falls of VPWR below the
# nominal Vdd, the chance that the output OUTPUTS (one at each fall, taken from the transistors) reads
# on the wrong side of Vm with output noise sigma, less the chance that Eq. (26) gives there, which
# holds a low output on VGND and a high one on VPWR
proc ::mazarc::noise::fall_term {vdd vm sigma sigma_p falls outputs state} {
    if {$sigma_p == 0} {
        return 0.0
    }
    set term 0.0
    foreach weight [fall_weights $falls $sigma_p] wrong [fall_wrong $vdd $vm $sigma $falls $outputs $state] {
        set term [expr {$term + $weight * $wrong}]
    }
    return $term
}

# the difference of the two chances at every fall, which sigma_p does not change, so that a
# refinement works it out once for each supply, sigma and output state
proc ::mazarc::noise::fall_wrong {vdd vm sigma falls outputs state} {
    variable fall_memo
    set key [list $vdd $vm $sigma $state]
    if {[info exists fall_memo] && [dict exists $fall_memo $key]} {
        return [dict get $fall_memo $key]
    }
    if {$state ni {low high}} {
        error "unknown output state $state, expected low or high"
    }
    if {[llength $outputs] != [llength $falls]} {
        error "[llength $outputs] outputs for [llength $falls] falls of VPWR"
    }
    if {!($sigma > 0)} {
        error "sigma must be positive, got $sigma"
    }
    set root [expr {sqrt(2.0) * $sigma}]
    if {$state eq "high"} {
        set wrong [lmap fall $falls output $outputs {
            expr {0.5 * ([erfc_value [expr {($output - $vm) / $root}]] - [erfc_value [expr {($vdd - $fall - $vm) / $root}]])}
        }]
    } else {
        set held [erfc_value [expr {$vm / $root}]]
        set wrong [lmap output $outputs {
            expr {0.5 * ([erfc_value [expr {($vm - $output) / $root}]] - $held)}
        }]
    }
    if {[info exists fall_memo]} {
        dict set fall_memo $key $wrong
    }
    return $wrong
}

# fall terms of both output states at VDD: each supply of the side model's fall rows gives its own,
# with its own Vdd and Vm, and between two supplies of the DC grid they are shared linearly
proc ::mazarc::noise::fall_terms {arc vdd sigma sigma_p} {
    set terms [dict create low 0.0 high 0.0]
    set falls [dict get $arc supply_fall]
    foreach row [::mazarc::sidemodel::fall_rows $arc $vdd] {
        lassign $row share row_vdd vm low high
        foreach state {low high} outputs [list $low $high] {
            dict set terms $state [expr {[dict get $terms $state] + $share * [fall_term $row_vdd $vm $sigma $sigma_p $falls $outputs $state]}]
        }
    }
    return $terms
}

# E = 4 C sigma^2 erfinv(2p - 1)^2 in fJ for C in pF, where erfinv(1 - 2q) = -invnorm(q) / sqrt(2)
proc ::mazarc::noise::energy {capacitance vdd vm sigma} {
    set failure [error_probability $vdd $vm $sigma]
    if {!($failure > 0.0) || !($failure < 0.5)} {
        error [format "p of %.17g at Vdd %g V, Vm %g V, sigma %g V has no switching energy" \
            [expr {1.0 - $failure}] $vdd $vm $sigma]
    }
    set inverse [expr {-[::math::special::invnorm $failure] / sqrt(2.0)}]
    expr {4.0 * $capacitance * $sigma * $sigma * $inverse * $inverse * 1000.0}
}

# benches

proc ::mazarc::noise::bench {lib corner view arc state} {
    set settings [::mazarc::kit::corner $corner]
    set graph [dict get $view graph]
    dict create \
        lib $lib corner $corner cell [dict get $graph cell] netlist [file normalize [dict get $view netlist]] \
        ports [dict get $graph ports] supplies [::mazarc::timing::supplies $graph] \
        section [dict get $settings section] vdd [dict get $settings vdd] temp [dict get $settings temp] \
        related_pin [dict get $arc related_pin] pin [dict get $arc pin] timing_type [dict get $arc timing_type] \
        sense [dict get $state sense] sides [dict get $state sides] when [dict get $state when]
}

proc ::mazarc::noise::bench_name {bench} {
    ::mazarc::timing::bench_name $bench
}

# inputs of the cell, each driven by its own parameter, in port order
proc ::mazarc::noise::inputs {bench} {
    ::mazarc::timing::bench_inputs $bench
}

# one deck per cell: every arc state of the cell shares its model load
proc ::mazarc::noise::deck_values {benches points} {
    set bench [lindex $benches 0]
    foreach other $benches {
        if {[dict get $other netlist] ne [dict get $bench netlist]} {
            error "one deck holds one cell, not [dict get $bench cell] and [dict get $other cell]"
        }
    }
    set pins [inputs $bench]
    set values [::mazarc::timing::common_values $bench]
    dict set values state_params [join [lmap pin $pins {format "level_%s=0" $pin}]]
    dict set values input_sources [join [lmap pin $pins {format "vinput_%s %s 0 {level_%s}" $pin $pin $pin}] \n]
    dict set values points [join $points \n]
    return $values
}

# side inputs at their levels of the state, the related pin at the level given; the parameters
# take effect at the next reset
proc ::mazarc::noise::state_lines {bench vdd level} {
    level_lines $bench $vdd $level "alterparam level_%s = %s"
}

# one line an input from FORM, which takes the pin and its level
proc ::mazarc::noise::level_lines {bench vdd level form} {
    set lines {}
    dict for {pin side} [dict get $bench sides] {
        lappend lines [format $form $pin [expr {$side ? [number $vdd] : 0}]]
    }
    lappend lines [format $form [dict get $bench related_pin] [number $level]]
    return $lines
}

# the same state set on the sources themselves, which needs no reset; a reset costs about 0.15 s
# on mux2i_1, so a bisection of 30 steps with one reset a step took 5 s a point instead of 0.3 s
proc ::mazarc::noise::state_alters {bench vdd level} {
    list "alter vsupply = [number $vdd]" "alter vnwell = [number $vdd]" {*}[input_alters $bench $vdd $level]
}

proc ::mazarc::noise::input_alters {bench vdd level} {
    level_lines $bench $vdd $level "alter vinput_%s = %s"
}

proc ::mazarc::noise::number {value} {
    return [format %.6g $value]
}

# a sweep of the related pin, with the unity-gain points and Vm between them measured;
# a supply whose gain never reaches unity leaves pair = 0, and so does one where Vout meets Vin
# other than once between VIL and VIH: not at all, so that Vm lies outside the pair (hd inv_8 at
# ss_n40C_1v44 and 0.35 V: VIL 0.273 V, VIH 0.341 V, VOH 0.144 V, and Vout meets Vin below VIL),
# or more than once, where the transfer climbs in steps and has no one switching point (hd xnor2_1
# B to Y with A high at ss_n40C_1v44 and 0.5 V meets Vin five times between VIL 22 mV and VIH 388 mV)
proc ::mazarc::noise::sweep_lines {bench vdd} {
    variable sweep_step
    set input [dict get $bench related_pin]
    set output [dict get $bench pin]
    if {[dict get $bench sense] eq "positive_unate"} {
        lassign {1 vecmax >} unity extreme compare
    } else {
        lassign {-1 vecmin <} unity extreme compare
    }
    list {*}[state_alters $bench $vdd 0] \
        "dc vinput_$input 0 [number $vdd] $sweep_step" \
        "let gain = deriv(v($output))" "let difference = v($output) - v($input)" "let peak = ${extreme}(gain)" \
        "let pair = 0" "let low_input = 0" "let high_input = 0" "let low_output = 0" "let high_output = 0" "let vm = 0" \
        "if peak $compare $unity" \
        "meas dc low_input when gain=$unity cross=1" \
        "meas dc high_input when gain=$unity cross=last" \
        "meas dc low_output find v($output) when gain=$unity cross=1" \
        "meas dc high_output find v($output) when gain=$unity cross=last" \
        "let above = difference gt 0" \
        "let inside = v($input) ge low_input" \
        "let inside = inside * (v($input) le high_input)" \
        "let last = length(above) - 1" \
        "let turns = abs(above\[1,\$&last\] - above\[0,\$&last - 1\]) * inside\[1,\$&last\]" \
        "let crossings = mean(turns) * last" \
        "if abs(crossings - 1) < 0.5" \
        "meas dc vm when difference=0 cross=1 from=\$&low_input to=\$&high_input" \
        "let pair = 1" \
        end \
        end
}

proc ::mazarc::noise::dc_deck {benches} {
    set lines {}
    set count [llength [vdd_grid]]
    foreach bench $benches state [lsearch -all $benches *] {
        foreach vdd [vdd_grid] index [lsearch -all [vdd_grid] *] {
            lappend lines {*}[sweep_lines $bench $vdd] \
                "echo \"point = [expr {$state * $count + $index}] pair = \$&pair peak = \$&peak vil = \$&low_input vih = \$&high_input at_vil = \$&low_output at_vih = \$&high_output vm = \$&vm\" >> measure.txt"
        }
    }
    ::mazarc::deck::fill [::mazarc::deck::template dc_transfer] [deck_values $benches $lines]
}

# figures of one supply; the output at VIL is VOH for a negative arc and VOL for a positive one
proc ::mazarc::noise::dc_result {bench vdd measured} {
    foreach key {pair peak vil vih at_vil at_vih vm} {
        if {![dict exists $measured $key]} {
            error "[bench_name $bench] at Vdd $vdd V: no $key in the measure"
        }
    }
    if {[dict get $measured pair] == 0} {
        return [dict create pair 0 peak [dict get $measured peak]]
    }
    dict with measured {}
    if {[dict get $bench sense] eq "positive_unate"} {
        lassign [list $at_vil $at_vih] vol voh
    } else {
        lassign [list $at_vih $at_vil] vol voh
    }
    if {!($vil < $vm && $vm < $vih)} {
        error [format "%s at Vdd %g V: Vm %.6g V does not lie between VIL %.6g V and VIH %.6g V" \
            [bench_name $bench] $vdd $vm $vil $vih]
    }
    if {!($vol < $voh)} {
        error [format "%s at Vdd %g V: VOL %.6g V is not below VOH %.6g V" [bench_name $bench] $vdd $vol $voh]
    }
    dict create pair 1 peak $peak vil $vil vih $vih vol $vol voh $voh vm $vm \
        nml [expr {$vil - $vol}] nmh [expr {$voh - $vih}]
}

# V_mp runs

proc ::mazarc::noise::output_high {bench level} {
    expr {$level == ([dict get $bench sense] eq "positive_unate")}
}

# VPWR and the n-well raised from the nominal Vdd with the related pin at LEVEL (0 or 1) and the side
# inputs held at their levels of the nominal Vdd; the output leaves its state where it crosses
# THRESHOLD, the Vm against which p reads it, and may return and leave again higher up
proc ::mazarc::noise::flip_lines {bench vdd level threshold} {
    variable flip_limit
    variable flip_step
    set output [dict get $bench pin]
    set past [expr {[output_high $bench $level] ? "lt" : "gt"}]
    set lines [list {*}[input_alters $bench $vdd [expr {$level ? $vdd : 0}]] \
        "dc vsupply [number $vdd] [number [expr {$vdd + $flip_limit}]] $flip_step" \
        "let start = v($output)\[0\]" \
        "let past = v($output) $past [number $threshold]" \
        "let last = length(past) - 1" \
        "let crossings = mean(abs(past\[1,\$&last\] - past\[0,\$&last - 1\])) * last"]
    variable flip_measures
    foreach name $flip_measures index [lsearch -all $flip_measures *] {
        set count [expr {$index + 1}]
        lappend lines "let $name = 0" "if crossings > [expr {$count - 0.5}]" \
            "meas dc $name when v($output)=[number $threshold] cross=$count" end
    }
    return $lines
}

# VPWR and the n-well lowered from the nominal Vdd by up to fall_limit with the related pin at LEVEL
# (0 or 1) and the side inputs at their levels of the nominal Vdd, the output written at every
# step as out_K; no plot is kept from the run before, so a failed sweep writes no outputs
proc ::mazarc::noise::fall_lines {bench vdd level point} {
    variable fall_limit
    variable fall_step
    set output [dict get $bench pin]
    list "destroy all" {*}[input_alters $bench $vdd [expr {$level ? $vdd : 0}]] \
        "dc vsupply [number $vdd] [number [expr {$vdd - $fall_limit}]] [number [expr {-$fall_step}]]" \
        "let fall = v($output)" \
        "let k = 0" \
        "echo -n \"point = $point\" >> measure.txt" \
        "while k < length(fall)" \
        "let value = fall\[k\]" \
        "echo -n \" out_\$&k = \$&value\" >> measure.txt" \
        "let k = k + 1" \
        end \
        "echo \"\" >> measure.txt"
}

# the falls at which fall_lines writes the output, from 0
proc ::mazarc::noise::fall_axis {} {
    variable fall_limit
    variable fall_step
    grid 0.0 $fall_limit $fall_step
}

# one deck per cell; each run is a dict of state (index into BENCHES), vdd and level, at every
# supply of the grid
proc ::mazarc::noise::fall_deck {benches runs} {
    set lines {}
    foreach run $runs point [lsearch -all $runs *] {
        dict with run {}
        lappend lines {*}[fall_lines [lindex $benches $state] $vdd $level $point]
    }
    ::mazarc::deck::fill [::mazarc::deck::template supply_flip] [deck_values $benches $lines]
}

# the output at every fall of the axis, from the nominal Vdd down
proc ::mazarc::noise::fall_result {bench vdd level measured} {
    set context [format "%s at Vdd %g V, related pin %s" [bench_name $bench] $vdd [expr {$level ? "high" : "low"}]]
    set count [llength [fall_axis]]
    if {[dict size $measured] != $count} {
        error "$context: [dict size $measured] outputs of the fall of VPWR, expected $count"
    }
    set outputs {}
    for {set k 0} {$k < $count} {incr k} {
        if {![dict exists $measured out_$k]} {
            error "$context: no out_$k in the fall of VPWR"
        }
        lappend outputs [dict get $measured out_$k]
    }
    return $outputs
}

# one deck per cell; each run is a dict of state (index into BENCHES), vdd, level and threshold
proc ::mazarc::noise::flip_deck {benches runs} {
    variable flip_measures
    set reads [join [lmap name [list start crossings {*}$flip_measures] {format "%s = \$&%s" $name $name}]]
    set lines {}
    foreach run $runs point [lsearch -all $runs *] {
        dict with run {}
        lappend lines {*}[flip_lines [lindex $benches $state] $vdd $level $threshold] \
            "echo \"point = $point $reads\" >> measure.txt"
    }
    set values [deck_values $benches $lines]
    ::mazarc::deck::fill [::mazarc::deck::template supply_flip] $values
}

# the rises of VPWR above the nominal Vdd at which the output crossed its threshold, in turn, or none
proc ::mazarc::noise::flip_result {bench vdd level threshold measured} {
    variable flip_limit
    variable flip_measures
    foreach key [list start crossings {*}$flip_measures] {
        if {![dict exists $measured $key]} {
            error "[bench_name $bench] at Vdd [format %g $vdd] V: no $key in the V_mp measure"
        }
    }
    dict with measured {}
    set high [output_high $bench $level]
    set state [expr {$high ? "high" : "low"}]
    set context [format "%s at Vdd %g V, related pin %s" [bench_name $bench] $vdd [expr {$level ? "high" : "low"}]]
    if {$high ? !($start > $threshold) : !($start < $threshold)} {
        error [format "%s: the %s output starts at %.6g V, on the wrong side of its threshold %.6g V" \
            $context $state $start $threshold]
    }
    set count [expr {round($crossings)}]
    if {abs($crossings - $count) > 1e-6 || $count < 0} {
        error "$context: '$crossings' crossings of the threshold is not a count"
    }
    set measured_rises [lmap name $flip_measures {dict get $measured $name}]
    if {$count > [llength $flip_measures]} {
        error [format "%s: the %s output crosses its threshold %d times up to VPWR %g V, more than the %d the side model holds" \
            $context $state $count [expr {$vdd + $flip_limit}] [llength $flip_measures]]
    }
    if {!$count} {
        return none
    }
    set rises {}
    foreach value [lrange $measured_rises 0 $count-1] {
        set rise [expr {$value - $vdd}]
        if {!($rise > 0) || $rise > $flip_limit + 1e-9 || ([llength $rises] && !($rise > [lindex $rises end]))} {
            error [format "%s: the %s output crosses its threshold at VPWR %s V, outside the search from %g V to %g V or out of turn" \
                $context $state [join [lmap item $measured_rises {format %.6g $item}] {, }] $vdd [expr {$vdd + $flip_limit}]]
        }
        lappend rises $rise
    }
    return $rises
}

# output capacitance from the imaginary part of the output admittance, at both levels of the related pin
proc ::mazarc::noise::capacitance_deck {benches} {
    variable ac_frequency
    set pins [lsort -unique [lmap bench $benches {dict get $bench pin}]]
    if {[llength $pins] != 1} {
        error "[dict get [lindex $benches 0] cell]: outputs [join $pins {, }], and the noise stage handles one output a cell"
    }
    set lines {}
    foreach bench $benches state [lsearch -all $benches *] {
        set vdd [dict get $bench vdd]
        set positive [expr {[dict get $bench sense] eq "positive_unate"}]
        foreach level {0 1} {
            set high [expr {$level == $positive}]
            lappend lines {*}[state_lines $bench $vdd [expr {$level ? $vdd : 0}]] \
                "alterparam vout = [expr {$high ? [number $vdd] : 0}]" reset \
                "ac lin 1 $ac_frequency $ac_frequency" \
                "let output_capacitance = abs(imag(i(vprobe))) / (2 * pi * $ac_frequency)" \
                "echo \"point = [expr {2 * $state + $level}] output_capacitance = \$&output_capacitance\" >> measure.txt"
        }
    }
    set values [deck_values $benches $lines]
    dict set values pin [lindex $pins 0]
    ::mazarc::deck::fill [::mazarc::deck::template output_capacitance] $values
}

# pin capacitance of every related pin by the timing stage's own bench, charge over swing
proc ::mazarc::noise::input_jobs {lib corner view pins} {
    set jobs {}
    foreach pin $pins {
        set bench [::mazarc::timing::capacitance_bench $lib $corner [dict get $view graph] [dict get $view netlist] \
            $pin [::mazarc::flow::capacitance_sides $view $pin]]
        lappend jobs [dict create name "$lib/[dict get $view name]/$pin/capacitance" \
            text [::mazarc::timing::capacitance_deck $bench] points 1 bench $bench]
    }
    return $jobs
}

proc ::mazarc::noise::input_capacitance {job measured} {
    set result [::mazarc::timing::capacitance_result [dict get $job bench] [lindex $measured 0]]
    expr {0.5 * ([dict get $result rise_capacitance] + [dict get $result fall_capacitance])}
}

# side-model arc from the sweeps, the V_mp runs, the runs of a fallen supply and the capacitances;
# FLIPS holds a dict of the low and the high output's crossings for every Vdd that has a unity-gain
# pair, and FALLS a dict of the low and the high output's values over the fall axis for every Vdd
proc ::mazarc::noise::arc_model {bench sweeps flips falls input output} {
    variable fanout
    variable flip_limit
    set model [dict create related_pin [dict get $bench related_pin] pin [dict get $bench pin] \
        timing_type [dict get $bench timing_type] when [dict get $bench when] sense [dict get $bench sense] \
        input_capacitance $input output_capacitance $output \
        fo4_capacitance [expr {$fanout * $input + $output}] \
        vdd {} no_pair {} sigma [sigma_grid] flip_limit $flip_limit supply_fall [fall_axis]]
    foreach key {vm vil vih vol voh nml nmh vmp_low vmp_high vmp_later_low vmp_later_high fall_low fall_high energy} {
        dict set model $key {}
    }
    foreach vdd [vdd_grid] sweep $sweeps flip $flips fall $falls {
        if {![dict get $sweep pair]} {
            dict lappend model no_pair $vdd
            continue
        }
        dict lappend model vdd $vdd
        foreach key {vm vil vih vol voh nml nmh} {
            dict lappend model $key [dict get $sweep $key]
        }
        set vm [dict get $sweep vm]
        foreach state {low high} {
            set rises [dict get $flip $state]
            dict lappend model vmp_$state [expr {$rises eq "none" ? "none" : [lindex $rises 0]}]
            dict lappend model vmp_later_$state [lrange $rises 1 end]
            dict lappend model fall_$state [dict get $fall $state]
        }
        dict lappend model energy [lmap sigma [sigma_grid] {energy [dict get $model fo4_capacitance] $vdd $vm $sigma}]
    }
    if {[llength [dict get $model vdd]] < 2} {
        error "[bench_name $bench]: a unity-gain pair at [llength [dict get $model vdd]] supplies of the grid, too few for a table"
    }

    # p tables on axes of their own
    foreach table {p_thermal p_supply} names {{vdd sigma} {vdd sigma sigma_p}} {
        set start [list [dict get $model vdd] [sigma_grid] [sigma_p_grid]]
        set refined [refine_p $model $table [lrange $start 0 [llength $names]-1] [bench_name $bench]]
        foreach name $names axis [dict get $refined axes] {
            dict set model ${table}_$name $axis
        }
        dict set model $table [dict get $refined values]
        dict set model ${table}_centre_error [dict get $refined worst error]
        dict set model ${table}_worst_centre [dict get $refined worst centre]
        if {$table eq "p_supply"} {
            dict set model p_supply_range_centres [dict get $refined range]
        }
    }
    return $model
}

# refinement of the p tables

# p of TABLE from the formula at a point, with Vm and the crossings read from the DC grid as the side
# model's lookups read them, and between supplies that cross Vm unequally often p at both ends of
# the crossing range
proc ::mazarc::noise::p_fresh {arc table point} {
    variable vdd_rows
    set vdd [lindex $point 0]
    if {[info exists vdd_rows] && [dict exists $vdd_rows $vdd]} {
        set row [dict get $vdd_rows $vdd]
    } else {
        set row [p_row $arc $table $vdd]
        if {[info exists vdd_rows]} {
            dict set vdd_rows $vdd $row
        }
    }
    if {$table eq "p_thermal"} {
        return [list [p_thermal $vdd $row [lindex $point 1]]]
    }
    lassign $point vdd sigma sigma_p
    lassign $row vm every_low shared_low every_high shared_high
    set falls [fall_terms $arc $vdd $sigma $sigma_p]
    set found [list [p_supply $vdd $vm $sigma $sigma_p $every_low $every_high $falls]]
    if {$shared_low ne $every_low || $shared_high ne $every_high} {
        lappend found [p_supply $vdd $vm $sigma $sigma_p $shared_low $shared_high $falls]
    }
    return $found
}

# Vm at one Vdd, and for the supply table the crossing range of both output states after it
proc ::mazarc::noise::p_row {arc table vdd} {
    set vm [::mazarc::sidemodel::vdd_value $arc vm $vdd]
    if {$table eq "p_thermal"} {
        return $vm
    }
    list $vm {*}[::mazarc::sidemodel::crossing_range $arc low $vdd] {*}[::mazarc::sidemodel::crossing_range $arc high $vdd]
}

# every combination of one item of each list, the last list running fastest
proc ::mazarc::noise::product {lists} {
    set found {{}}
    foreach items $lists {
        set next {}
        foreach prefix $found {
            foreach item $items {
                lappend next [list {*}$prefix $item]
            }
        }
        set found $next
    }
    return $found
}

# table value at a grid point, rounded as the side model writes it
proc ::mazarc::noise::p_corner {arc table point memoName} {
    upvar 1 $memoName memo
    if {![dict exists $memo $point]} {
        set fresh [p_fresh $arc $table $point]
        if {[llength $fresh] != 1} {
            error "arc [::mazarc::sidemodel::describe $arc]: $table grid point [join $point {, }] V lies where the crossings of Vm have a range"
        }
        dict set memo $point [expr {double([::mazarc::liberty::value [lindex $fresh 0]])}]
    }
    dict get $memo $point
}

proc ::mazarc::noise::p_values {arc table axes memoName {prefix {}}} {
    upvar 1 $memoName memo
    set depth [llength $prefix]
    if {$depth == [llength $axes] - 1} {
        return [lmap value [lindex $axes $depth] {p_corner $arc $table [list {*}$prefix $value] memo}]
    }
    lmap value [lindex $axes $depth] {p_values $arc $table $axes memo [list {*}$prefix $value]}
}

# the interpolation at the centre of one cell, the mean of its corners, against the formula there,
# with the larger error where the formula gives two values
proc ::mazarc::noise::p_cell {arc table lows highs memoName} {
    variable centre_bound
    upvar 1 $memoName memo
    set sum 0.0
    set corners [product [lmap low $lows high $highs {list $low $high}]]
    foreach corner $corners {
        if {[dict exists $memo $corner]} {
            set sum [expr {$sum + [dict get $memo $corner]}]
        } else {
            set sum [expr {$sum + [p_corner $arc $table $corner memo]}]
        }
    }
    set predicted [expr {$sum / [llength $corners]}]
    set centre [lmap low $lows high $highs {expr {0.5 * ($low + $high)}}]
    set fresh [p_fresh $arc $table $centre]
    set error [expr {$predicted - [lindex $fresh 0]}]
    foreach other [lrange $fresh 1 end] {
        if {abs($predicted - $other) > abs($error)} {
            set error [expr {$predicted - $other}]
        }
    }
    set result [dict create centre $centre predicted $predicted error $error range [expr {[llength $fresh] > 1}] split {}]
    if {abs($error) > $centre_bound} {
        dict set result split [p_split $arc $table $lows $highs $centre $fresh]
    }
    return $result
}

# a missed centre splits the axes whose own error, that of linear interpolation between the centres
# of the two faces across the axis, reaches its share of the bound, or else the axis of the largest
# own error, because the centre error is close to the sum of the own errors (multilinear
# interpolation is exact for the cross terms) and an axis along which p is nearly linear need not
# grow, and a Vdd interval between supplies that cross Vm unequally often is never split
proc ::mazarc::noise::p_split {arc table lows highs centre fresh} {
    variable centre_bound
    set share [expr {$centre_bound / [llength $centre]}]
    set own {}
    foreach axis [lsearch -all $centre *] {
        set faces [lmap end [list [lindex $lows $axis] [lindex $highs $axis]] {
            p_fresh $arc $table [lreplace $centre $axis $axis $end]
        }]
        set largest 0.0
        foreach value $fresh choice [lsearch -all $fresh *] {
            set ends [lmap face $faces {lindex $face [expr {min($choice, [llength $face] - 1)}]}]
            set error [expr {0.5 * ([lindex $ends 0] + [lindex $ends 1]) - $value}]
            if {abs($error) > abs($largest)} {
                set largest $error
            }
        }
        lappend own $largest
    }
    set chosen {}
    set worst 0
    foreach axis [lsearch -all $own *] error $own {
        if {abs($error) >= $share} {
            lappend chosen $axis
        }
        if {abs($error) > abs([lindex $own $worst])} {
            set worst $axis
        }
    }
    if {![llength $chosen]} {
        set chosen [list $worst]
    }
    if {[llength $fresh] > 1} {
        set chosen [lsearch -all -inline -not -exact $chosen 0]
    }
    return $chosen
}

# the result of largest error size, the first of equals
proc ::mazarc::noise::worst_centre {results} {
    if {![llength $results]} {
        error "no cell centre to judge"
    }
    set chosen [lindex $results 0]
    foreach result [lrange $results 1 end] {
        if {abs([dict get $result error]) > abs([dict get $chosen error])} {
            set chosen $result
        }
    }
    return $chosen
}

# every cell of the grid but those across a Vdd without a unity-gain pair, which the lookups refuse
proc ::mazarc::noise::p_judge {arc table axes memoName judgedName} {
    upvar 1 $memoName memo
    upvar 1 $judgedName judged
    set vdd [lindex $axes 0]
    set gaps [lmap low [lrange $vdd 0 end-1] high [lrange $vdd 1 end] {
        ::mazarc::sidemodel::across_gap [dict get $arc no_pair] $low $high
    }]
    set results {}
    foreach cell [product [lmap axis $axes {lsearch -all [lrange $axis 1 end] *}]] {
        if {[lindex $gaps [lindex $cell 0]]} {
            continue
        }
        set lows [lmap axis $axes interval $cell {lindex $axis $interval}]
        set highs [lmap axis $axes interval $cell {lindex $axis $interval+1}]
        set key [list $lows $highs]
        if {![dict exists $judged $key]} {
            dict set judged $key [p_cell $arc $table $lows $highs memo]
        }
        lappend results [dict replace [dict get $judged $key] cell $cell]
    }
    return $results
}

proc ::mazarc::noise::centre_text {centre} {
    set names [lrange {Vdd sigma sigma_p} 0 [llength $centre]-1]
    join [lmap name $names value $centre {format "%s %.6g V" $name $value}] ", "
}

# the intervals of each axis that a round's misses split, at their midpoints
proc ::mazarc::noise::p_round {axes misses} {
    set splits {}
    foreach miss $misses {
        foreach axis [dict get $miss split] {
            dict set splits $axis [lindex [dict get $miss cell] $axis] 1
        }
    }
    lmap axis $axes position [lsearch -all $axes *] {
        if {![dict exists $splits $position]} {
            set axis
        } else {
            set middles [::mazarc::timing::midpoints $axis]
            set refined {}
            foreach value $axis index [lsearch -all $axis *] {
                lappend refined $value
                if {[dict exists $splits $position $index]} {
                    lappend refined [lindex $middles $index]
                }
            }
            set refined
        }
    }
}

# axes of one p table refined from AXES until linear interpolation holds at every cell centre, with
# the values on them and the worst centre, and NAME for the arc state in a failure
# the erfc values, Vdd rows, fall differences and fall weights are dropped after every table, even
# one that fails, because a row or a fall difference is keyed by Vdd and sigma alone and would give
# the next arc state the Vm or the outputs of this one
proc ::mazarc::noise::refine_p {arc table axes name} {
    variable erfc_memo
    variable vdd_rows
    variable fall_memo
    variable weight_memo
    set erfc_memo {}
    set vdd_rows {}
    set fall_memo {}
    set weight_memo {}
    try {
        refine_rounds $arc $table $axes $name
    } finally {
        unset erfc_memo vdd_rows fall_memo weight_memo
    }
}

proc ::mazarc::noise::refine_rounds {arc table axes name} {
    variable centre_bound
    variable centre_rounds
    variable centre_points
    set memo {}
    set judged {}
    for {set round 1} {1} {incr round} {
        set results [p_judge $arc $table $axes memo judged]
        if {![llength $results]} {
            error "$name: $table has no cell centre to judge, because every Vdd interval lies across a Vdd without a unity-gain pair"
        }
        set misses [lmap result $results {
            expr {abs([dict get $result error]) > $centre_bound ? $result : [continue]}
        }]
        if {![llength $misses]} {
            break
        }
        set worst [worst_centre $misses]
        set where [format "%s: %s centre at %s misses the formula by %.5f" $name $table \
            [centre_text [dict get $worst centre]] [dict get $worst error]]
        if {$round >= $centre_rounds} {
            error "$where after $round rounds, the limit of the refinement"
        }
        foreach miss $misses {
            if {![llength [dict get $miss split]]} {
                error [format "%s: %s centre at %s misses the formula by %.5f, and only its Vdd interval, between supplies that cross Vm unequally often, would take a split" \
                    $name $table [centre_text [dict get $miss centre]] [dict get $miss error]]
            }
        }
        set axes [p_round $axes $misses]
        foreach axis $axes axis_name [lrange {Vdd sigma sigma_p} 0 [llength $axes]-1] {
            if {[llength $axis] > $centre_points} {
                error "$where, and its $axis_name axis would grow to [llength $axis] points, past the $centre_points a table takes"
            }
            foreach low [lrange $axis 0 end-1] high [lrange $axis 1 end] {
                if {!($high > $low)} {
                    error "$where, and its $axis_name axis no longer rises at four significant digits between $low and $high V"
                }
            }
        }
    }
    set worst [worst_centre $results]
    dict create axes $axes values [p_values $arc $table $axes memo] rounds $round \
        worst $worst range [llength [lmap result $results {expr {[dict get $result range] ? 1 : [continue]}}]]
}

# views and arc states of the chosen cells, combinational only
proc ::mazarc::noise::cells {chosen corner build {write 1}} {
    set found {}
    dict for {lib names} $chosen {
        foreach cell $names {
            set view [::mazarc::flow::cell_view $lib $cell $build $write]
            set benches {}
            foreach arc [dict get $view arcs] {
                if {[dict get $arc timing_type] ne "combinational"} {
                    continue
                }
                foreach state [dict get $arc states] {
                    lappend benches [bench $lib $corner $view $arc $state]
                }
            }
            dict set found "$lib $cell" [dict create view $view benches $benches]
        }
    }
    return $found
}

proc ::mazarc::noise::sidemodel_path {build lib corner cell} {
    file join $build sidemodel [::mazarc::kit::cell_name $lib $cell]__$corner.lib
}

# the written side models of the chosen cells, by library and cell
proc ::mazarc::noise::sidemodels {chosen corner build} {
    set models {}
    dict for {lib cells} $chosen {
        foreach cell $cells {
            set path [sidemodel_path $build $lib $corner $cell]
            if {![file isfile $path]} {
                error "$path: missing, run bin/mazarc noise first"
            }
            dict set models $lib $cell [::mazarc::sidemodel::read $path]
        }
    }
    return $models
}

# the cells whose side model of CORNER is left out by the pending list PATH, as a dict keyed by
# {lib cell}; a row mazarc:noise:LIB:CELL:CORNER carries the measured miss as its reason
proc ::mazarc::noise::left_out {path corner} {
    set found {}
    dict for {key row} [::mazarc::check_pending::rows $path] {
        set fields [split $key :]
        if {[lrange $fields 0 1] ne {mazarc noise}} {
            continue
        }
        if {[llength $fields] != 5} {
            error "$path:[dict get $row line]: a side model left out is mazarc:noise:LIB:CELL:CORNER, not $key"
        }
        lassign $fields - - lib cell row_corner
        ::mazarc::kit::library $lib
        ::mazarc::kit::corner $row_corner
        if {$row_corner eq $corner} {
            dict set found [list $lib $cell] [dict get $row reason]
        }
    }
    return $found
}

# CHOSEN without the cells that the pending list PATH leaves out at CORNER
proc ::mazarc::noise::without_left_out {chosen corner path} {
    set left [left_out $path $corner]
    set kept {}
    dict for {lib cells} $chosen {
        set own [lmap cell $cells {
            if {[dict exists $left [list $lib $cell]]} continue
            set cell
        }]
        if {[llength $own]} {
            dict set kept $lib $own
        }
    }
    return $kept
}

# what to do with a cell's side model: write it, or skip one that the pending list leaves out, which
# may build and miss a later check (the Vm playback) or fail here; an unlisted one that fails stops
# the stage
proc ::mazarc::noise::settle {name listed failed message} {
    if {$failed && !$listed} {
        error $message
    }
    expr {$listed ? "skip" : "write"}
}

proc ::mazarc::noise::characterise {chosen corner build generator {pending ""}} {
    set left [expr {$pending eq "" ? {} : [left_out $pending $corner]}]
    set cells [cells $chosen $corner $build]
    set jobs {}
    set plan {}
    dict for {key entry} $cells {
        lassign $key lib cell
        set benches [dict get $entry benches]
        if {![llength $benches]} {
            error "[::mazarc::kit::cell_name $lib $cell]: no combinational arc state to characterise for noise"
        }
        set name "$lib/[::mazarc::kit::cell_name $lib $cell]"
        lappend jobs [dict create name $name/dc_transfer text [dc_deck $benches] points [expr {[llength $benches] * [llength [vdd_grid]]}]]
        lappend jobs [dict create name $name/output_capacitance text [capacitance_deck $benches] points [expr {2 * [llength $benches]}]]
        set fall_runs {}
        foreach bench $benches state [lsearch -all $benches *] {
            foreach vdd [vdd_grid] {
                foreach level {0 1} {
                    lappend fall_runs [dict create state $state vdd $vdd level $level]
                }
            }
        }
        lappend jobs [dict create name $name/supply_fall text [fall_deck $benches $fall_runs] points [llength $fall_runs]]
        set inputs [input_jobs $lib $corner [dict get $entry view] [lsort -unique [lmap bench $benches {dict get $bench related_pin}]]]
        lappend jobs {*}[lmap job $inputs {dict remove $job bench}]
        dict set plan $key [dict create name $name inputs $inputs fall_runs $fall_runs]
    }
    if {![llength $jobs]} {
        error "no cell to characterise for noise"
    }
    puts "noise: [llength $jobs] decks for [dict size $cells] cells at $corner"
    set measured [::mazarc::run::batch $jobs -root $build]

    # DC figures, then the V_mp runs read against each Vm
    set count [llength [vdd_grid]]
    set figures {}
    set flip_jobs {}
    dict for {key entry} $cells {
        set name [dict get $plan $key name]
        set sweeps [dict get $measured $name/dc_transfer]
        set benches [dict get $entry benches]
        set runs {}
        foreach bench $benches state [lsearch -all $benches *] {
            set own [lrange $sweeps [expr {$state * $count}] [expr {($state + 1) * $count - 1}]]
            set found [lmap vdd [vdd_grid] point $own {dc_result $bench $vdd $point}]
            dict set figures $key $state $found
            foreach vdd [vdd_grid] result $found {
                if {[dict get $result pair]} {
                    foreach level {0 1} {
                        lappend runs [dict create state $state vdd $vdd level $level threshold [dict get $result vm]]
                    }
                }
            }
        }
        dict set plan $key runs $runs
        lappend flip_jobs [dict create name $name/supply_flip text [flip_deck $benches $runs] points [llength $runs]]
    }
    puts "noise: [llength $flip_jobs] V_mp decks"
    set flipped [::mazarc::run::batch $flip_jobs -root $build]

    set written {}
    dict for {key entry} $cells {
        lassign $key lib cell
        set name [dict get $plan $key name]
        set capacitances {}
        foreach job [dict get $plan $key inputs] {
            dict set capacitances [dict get $job bench related_pin] [input_capacitance $job [dict get $measured [dict get $job name]]]
        }
        set benches [dict get $entry benches]
        set outputs [dict get $measured $name/output_capacitance]

        # crossings of each state and supply, by the output state they were found in
        set rises {}
        foreach run [dict get $plan $key runs] point [dict get $flipped $name/supply_flip] {
            dict with run {}
            set bench [lindex $benches $state]
            set side [expr {[output_high $bench $level] ? "high" : "low"}]
            dict set rises $state $vdd $side [flip_result $bench $vdd $level $threshold $point]
        }

        # outputs of each state and supply under a fallen supply, by output state
        set fallen {}
        foreach run [dict get $plan $key fall_runs] point [dict get $measured $name/supply_fall] {
            dict with run {}
            set bench [lindex $benches $state]
            set side [expr {[output_high $bench $level] ? "high" : "low"}]
            dict set fallen $state $vdd $side [fall_result $bench $vdd $level $point]
        }

        set failed [catch {
            set arcs {}
            foreach bench $benches state [lsearch -all $benches *] {
                set own [dict get $figures $key $state]
                set flips [lmap vdd [vdd_grid] result $own {
                    if {![dict get $result pair]} {
                        list
                    } else {
                        dict get $rises $state $vdd
                    }
                }]
                set falls [lmap vdd [vdd_grid] {dict get $fallen $state $vdd}]
                set output [expr {0.5e12 * ([dict get [lindex $outputs [expr {2 * $state}]] output_capacitance] \
                    + [dict get [lindex $outputs [expr {2 * $state + 1}]] output_capacitance])}]
                lappend arcs [arc_model $bench $own $flips $falls [dict get $capacitances [dict get $bench related_pin]] $output]
            }
        } message options]
        set listed [dict exists $left [list $lib $cell]]
        if {[settle "$lib $cell at $corner" $listed $failed $message] eq "skip"} {
            puts "noise: $lib $cell at $corner is left out by signoff/pending ([dict get $left [list $lib $cell]]), and [expr {$failed ? "fails here: $message" : "builds here; no side model is written"}]"
            # a side model of an earlier run would otherwise stand in for the one left out
            file delete [sidemodel_path $build $lib $corner $cell]
            continue
        }
        set path [sidemodel_path $build $lib $corner $cell]
        ::mazarc::sidemodel::write $path [dict create name [::mazarc::kit::cell_name $lib $cell] corner $corner \
            generator "generated by $generator" arcs $arcs]
        puts "wrote $path"
        lappend written $path
    }
    return $written
}
