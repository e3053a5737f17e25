namespace eval ::mazarc::check_p {
    variable bound 0.03
    variable window {0.6 0.95}
    variable instants 2000
    # energy comes from decks of the noiseless references alone, at ngspice's default tolerances
    variable energy_instants 20
    variable energy_trtol 7
    variable energy_step_share 0.1
    variable overdrive 0.01
    variable least_hold 1e-9
    variable hold_factor 5
    # the longest crossing the hold run looks for, in simulated time
    variable horizon 1e-2
    variable horizon_steps 10000
    # linearised samples per hold; the last one before the next hold is the sample, the one before it
    # bounds the tail over which leakage is read
    variable divisions 10
    variable step_share 0.2
    # ngspice's truncation-error factor at 100 against its default of 7 more than halves the time of
    # a deck and moved no more samples across Vm than the default did (tests/cases/review/p_step.tcl)
    variable trtol 100
    variable delay_share 0.02
    variable edge_share 0.001
    variable chunk 6
}

# points

# a set applies to every arc state of the cells checked, at its Vdd; an extra point names its arc state
proc ::mazarc::check_p::load_points {path} {
    if {![file isfile $path]} {
        error "$path: point list is missing"
    }
    if {[catch {source $path} spec]} {
        error "$path: $spec"
    }
    foreach key {copies sets extra} {
        if {![dict exists $spec $key]} {
            error "$path: no $key in the point list"
        }
    }
    if {![::mazarc::run::positive [dict get $spec copies]]} {
        error "$path: copies must be a positive integer, not '[dict get $spec copies]'"
    }
    foreach set [dict get $spec sets] {
        foreach key {vdd input output supply modes} {
            if {![dict exists $set $key]} {
                error "$path: a set without $key: $set"
            }
        }
        if {![llength [dict get $set supply]]} {
            error "$path: a set without supply points: $set"
        }
        foreach pair [dict get $set supply] {
            if {[llength $pair] != 2} {
                error "$path: a supply point of a set is a sigma and a sigma_p, not '$pair'"
            }
        }
        foreach mode [dict get $set modes] {
            if {$mode ni {sample full}} {
                error "$path: mode '$mode' of a set is neither sample nor full"
            }
        }
    }
    foreach extra [dict get $spec extra] {
        foreach key {name lib cell related_pin pin when coupling vdd sigma sigma_p copies} {
            if {![dict exists $extra $key]} {
                error "$path: extra point without $key: $extra"
            }
        }
    }
    return $spec
}

# the points of one arc state at one Vdd, from the sets of the mode
proc ::mazarc::check_p::state_points {spec mode vdd} {
    set points {}
    foreach set [dict get $spec sets] {
        if {$mode ni [dict get $set modes] || [dict get $set vdd] != $vdd} {
            continue
        }
        lappend points \
            [dict create coupling input sigma [dict get $set input] sigma_p "" copies [dict get $spec copies] name ""] \
            [dict create coupling output sigma [dict get $set output] sigma_p "" copies [dict get $spec copies] name ""]
        foreach pair [dict get $set supply] {
            lassign $pair sigma sigma_p
            lappend points [dict create coupling supply sigma $sigma sigma_p $sigma_p copies [dict get $spec copies] name ""]
        }
    }
    return $points
}

proc ::mazarc::check_p::supplies {spec mode} {
    set found {}
    foreach set [dict get $spec sets] {
        if {$mode in [dict get $set modes]} {
            lappend found [dict get $set vdd]
        }
    }
    return [lsort -real -unique $found]
}

# a point must lie inside an interval of every axis of the table it reads, between a tenth and nine
# tenths of it, so that no axis can be read at a grid point
proc ::mazarc::check_p::off_grid {name axis value} {
    if {![string is double -strict $value]} {
        error "$name '$value' is not a number"
    }
    if {$value <= [lindex $axis 0] || $value >= [lindex $axis end]} {
        error "$name $value V lies outside the open axis [lindex $axis 0] to [lindex $axis end] V"
    }
    set interval [::mazarc::timing::interval $axis $value]
    set low [lindex $axis $interval]
    set high [lindex $axis [expr {$interval + 1}]]
    set share [expr {($value - $low) / double($high - $low)}]
    if {$share < 0.1 || $share > 0.9} {
        error [format "%s %s V lies at %.2f of the interval %s to %s V, within a tenth of a grid point" $name $value $share $low $high]
    }
}

proc ::mazarc::check_p::check_point {arc vdd point} {
    set context "[::mazarc::sidemodel::describe $arc], [dict get $point coupling] coupling at Vdd $vdd V"
    lassign [table_axes $arc [table_of $point]] vdd_axis sigma_axis sigma_p_axis
    if {[catch {
        off_grid Vdd $vdd_axis $vdd
        off_grid sigma $sigma_axis [dict get $point sigma]
        if {[dict get $point coupling] eq "supply"} {
            off_grid sigma_p $sigma_p_axis [dict get $point sigma_p]
            if {abs([dict get $point sigma] - [dict get $point sigma_p]) < 0.005} {
                error "sigma [dict get $point sigma] V and sigma_p [dict get $point sigma_p] V are equal, so a swap of the two would not show"
            }
        }
    } message]} {
        error "$context: $message"
    }
}

proc ::mazarc::check_p::table_of {point} {
    expr {[dict get $point coupling] eq "supply" ? "p_supply" : "p_thermal"}
}

# axes of one p table as the side model holds them, each table on axes of its own
proc ::mazarc::check_p::table_axes {arc table} {
    if {$table eq "p_supply"} {
        return [list [dict get $arc p_supply_vdd] [dict get $arc p_supply_sigma] [dict get $arc p_supply_sigma_p]]
    }
    list [dict get $arc p_thermal_vdd] [dict get $arc p_thermal_sigma] {}
}

# p from the written tables by the side model's own lookups
proc ::mazarc::check_p::analytic {arc vdd point} {
    if {[dict get $point coupling] eq "supply"} {
        return [::mazarc::sidemodel::p_supply_value $arc $vdd [dict get $point sigma] [dict get $point sigma_p]]
    }
    ::mazarc::sidemodel::p_value $arc $vdd [dict get $point sigma]
}

# probability that each output state reads correct, the two halves of the formula, and for supply
# points p with sigma_a in both terms of the thermal formula; input noise acts at the input's level,
# so on a negative arc the low output takes the term of the high input
proc ::mazarc::check_p::halves {arc vdd point} {
    set vm [::mazarc::sidemodel::vdd_value $arc vm $vdd]
    set sigma [dict get $point sigma]
    set root [expr {sqrt(2.0)}]
    if {[dict get $point coupling] ne "supply"} {
        set at_low [expr {1.0 - 0.5 * [::mazarc::noise::erfc [expr {$vm / ($root * $sigma)}]]}]
        set at_high [expr {1.0 - 0.5 * [::mazarc::noise::erfc [expr {($vdd - $vm) / ($root * $sigma)}]]}]
        if {[dict get $point coupling] eq "input" && [dict get $arc sense] eq "negative_unate"} {
            lassign [list $at_high $at_low] at_low at_high
        }
        return [dict create low $at_low high $at_high substitution ""]
    }
    set sigma_p [dict get $point sigma_p]
    set falls [::mazarc::noise::fall_terms $arc $vdd $sigma $sigma_p]
    set errors [::mazarc::noise::supply_errors $vdd $vm $sigma $sigma_p \
        [lindex [::mazarc::sidemodel::crossing_range $arc low $vdd] 0] [lindex [::mazarc::sidemodel::crossing_range $arc high $vdd] 0] \
        [dict get $falls low] [dict get $falls high]]
    dict create low [expr {1.0 - [dict get $errors low]}] high [expr {1.0 - [dict get $errors high]}] \
        substitution [::mazarc::noise::p_thermal $vdd $vm [::mazarc::noise::combined_sigma $sigma $sigma_p]]
}

proc ::mazarc::check_p::judge {analytic simulated} {
    variable bound
    variable window
    lassign $window least most
    set error [expr {$analytic - $simulated}]
    set judged [expr {($analytic > $least && $analytic < $most) || ($simulated > $least && $simulated < $most)}]
    dict create analytic $analytic simulated $simulated error $error judged $judged \
        pass [expr {$judged ? (abs($error) <= $bound) : ""}]
}

# decks

# ports of one copy: its own supply node on VPWR and the n-well, the related pin on INPUT, the side
# inputs on the rails and the output on OUTPUT
proc ::mazarc::check_p::connections {bench power input output} {
    set supplies [dict get $bench supplies]
    set sides [dict get $bench sides]
    lmap port [dict get $bench ports] {
        if {$port in [list [dict get $supplies primary_power] [dict get $supplies nwell]]} {
            set power
        } elseif {$port in [list [dict get $supplies primary_ground] [dict get $supplies pwell]]} {
            string cat rail_ground
        } elseif {$port eq [dict get $bench related_pin]} {
            set input
        } elseif {[dict exists $sides $port]} {
            expr {[dict get $sides $port] ? "rail_power" : "rail_ground"}
        } elseif {$port eq [dict get $bench pin]} {
            set output
        } else {
            error "[::mazarc::noise::bench_name $bench]: port $port is neither a supply, an input nor the output"
        }
    }
}

proc ::mazarc::check_p::load {arc} {
    format %.6gp [expr {4.0 * [dict get $arc input_capacitance]}]
}

proc ::mazarc::check_p::noise {sigma kind} {
    if {$kind eq "trnoise"} {
        return "trnoise([::mazarc::noise::number $sigma] {hold} 0 0)"
    }
    return "trrandom(2 {hold} {delay} [::mazarc::noise::number $sigma] 0)"
}

# copies of one deck: a noiseless reference of every state with its own supply source, output
# noise read through sources on the reference's output, and a cell of its own for every input and
# supply copy; an energy deck holds the references alone
proc ::mazarc::check_p::copy_lines {deck kind} {
    set cell [dict get $deck cell]
    set lines {}
    set copy 0
    foreach state [dict get $deck states] index [lsearch -all [dict get $deck states] *] {
        set bench [dict get $state bench]
        set arc [dict get $state arc]
        set load [load $arc]
        lappend lines "" "* [::mazarc::noise::bench_name $bench]" \
            "vsupply_r$index power_r$index 0 {vdd}" \
            "xreference_$index [connections $bench power_r$index drive out_r$index] $cell" \
            "cload_r$index out_r$index 0 $load"
        if {$kind eq "energy"} {
            continue
        }
        foreach point [dict get $state points] {
            set sigma [dict get $point sigma]
            for {set k 0} {$k < [dict get $point copies]} {incr k} {
                switch -- [dict get $point coupling] {
                    output {
                        lappend lines "vnoise_c$copy sample_c$copy out_r$index [noise $sigma $kind]"
                    }
                    input {
                        lappend lines "vnoise_c$copy input_c$copy drive [noise $sigma $kind]" \
                            "xcopy_$copy [connections $bench rail_power input_c$copy sample_c$copy] $cell" \
                            "cload_c$copy sample_c$copy 0 $load"
                    }
                    supply {
                        lappend lines "vsupply_c$copy mean_c$copy 0 {vdd}" \
                            "vsupply_noise_c$copy power_c$copy mean_c$copy [noise [dict get $point sigma_p] $kind]" \
                            "xcopy_$copy [connections $bench power_c$copy drive out_c$copy] $cell" \
                            "cload_c$copy out_c$copy 0 $load" \
                            "vnoise_c$copy sample_c$copy out_c$copy [noise $sigma $kind]"
                    }
                }
                incr copy
            }
        }
    }
    list [join $lines \n] $copy
}

proc ::mazarc::check_p::seed {name} {
    expr {[zlib crc32 $name] % 2147483646 + 1}
}

# template values every p, energy and hold deck shares; the copies bring their own ports and rails
proc ::mazarc::check_p::deck_values {deck} {
    set bench [dict get [lindex [dict get $deck states] 0] bench]
    set values [dict remove [::mazarc::timing::common_values $bench] power ground nwell pwell connections]
    dict set values vdd [::mazarc::noise::number [dict get $deck vdd]]
}

# KIND is trrandom or trnoise for a p deck, or energy for a deck of the references alone
proc ::mazarc::check_p::deck_text {deck {kind trrandom}} {
    variable divisions
    variable delay_share
    variable edge_share
    variable chunk
    if {$kind ni {trrandom trnoise energy}} {
        error "deck kind '$kind' is neither trrandom, trnoise nor energy"
    }
    lassign [settings $kind] instants trtol step_share
    set hold [dict get $deck hold]
    lassign [copy_lines $deck $kind] copies count

    set charges {}
    set vectors {}
    set reads {}
    set names {}
    foreach state [dict get $deck states] index [lsearch -all [dict get $deck states] *] {
        lappend vectors v(out_r$index)
        lappend reads "let reference_$index = v(out_r$index)\[index\]"
        lappend names reference_$index
        if {$kind eq "energy"} {
            lappend charges "let charge_r$index = integ(i(vsupply_r$index))"
            lappend vectors charge_r$index
            lappend reads \
                "let charge_$index = charge_r$index\[index\] - charge_r$index\[index - $divisions\]" \
                "let tail_$index = charge_r$index\[index\] - charge_r$index\[index - 1\]"
            lappend names charge_$index tail_$index
        }
    }
    for {set copy 0} {$copy < $count} {incr copy} {
        lappend vectors v(sample_c$copy)
        lappend reads "let sample_$copy = v(sample_c$copy)\[index\]"
        lappend names sample_$copy
    }

    # one measure line a hold, written in pieces to keep every control line short
    set pieces {"point = $&instant"}
    set piece {}
    foreach name $names {
        lappend piece "$name = \$&$name"
        if {[llength $piece] == $chunk} {
            lappend pieces [join $piece]
            set piece {}
        }
    }
    if {[llength $piece]} {
        lappend pieces [join $piece]
    }
    set lines {}
    foreach text $pieces position [lsearch -all $pieces *] {
        set ending [expr {$position == [llength $pieces] - 1 ? "" : "-n "}]
        set lead [expr {$position ? " " : ""}]
        lappend lines "echo $ending\"$lead$text\" >> measure.txt"
    }

    set values [deck_values $deck]
    dict set values seed [seed [dict get $deck name]]
    dict set values trtol $trtol
    dict set values hold [::mazarc::noise::number $hold]
    dict set values delay [::mazarc::noise::number [expr {$delay_share * $hold}]]
    dict set values edge [::mazarc::noise::number [expr {$edge_share * $hold}]]
    dict set values copies $copies
    dict set values step [::mazarc::noise::number [expr {$hold / $divisions}]]
    dict set values max_step [::mazarc::noise::number [expr {$hold * $step_share}]]
    dict set values stop [::mazarc::noise::number [expr {$instants * $hold}]]
    dict set values charges [join $charges \n]
    dict set values vectors [join $vectors]
    dict set values instants $instants
    dict set values divisions $divisions
    dict set values reads [join $reads \n]
    dict set values lines [join $lines \n]
    ::mazarc::deck::fill [::mazarc::deck::template p_noise] $values
}

# instants, trtol and step bound of a deck kind
proc ::mazarc::check_p::settings {kind} {
    variable instants
    variable trtol
    variable step_share
    variable energy_instants
    variable energy_trtol
    variable energy_step_share
    if {$kind eq "energy"} {
        return [list $energy_instants $energy_trtol $energy_step_share]
    }
    list $instants $trtol $step_share
}

# hold time

# every state steps its related pin from each rail to Vm plus the overdrive beyond it, and the time
# the output takes to cross Vm is measured where the output reaches it within the horizon
proc ::mazarc::check_p::hold_deck {deck} {
    variable overdrive
    variable horizon
    variable horizon_steps
    set vdd [dict get $deck vdd]
    set start [expr {$horizon / $horizon_steps}]
    set edge [expr {$start / 100.0}]
    set lines {}
    set measures {}
    set point 0
    foreach state [dict get $deck states] index [lsearch -all [dict get $deck states] *] {
        set state_bench [dict get $state bench]
        set arc [dict get $state arc]
        set vm [::mazarc::sidemodel::vdd_value $arc vm $vdd]
        set positive [expr {[dict get $state_bench sense] eq "positive_unate"}]
        lappend lines "" "* [::mazarc::noise::bench_name $state_bench]"
        foreach direction {rise fall} {
            set name ${direction}_$index
            if {$direction eq "rise"} {
                lassign [list 0 [expr {$vm + $overdrive}]] from to
            } else {
                lassign [list $vdd [expr {$vm - $overdrive}]] from to
            }
            set falling [expr {($direction eq "rise") != $positive}]
            lappend lines \
                "vstep_$name input_$name 0 pwl(0 [::mazarc::noise::number $from] [::mazarc::noise::number $start] [::mazarc::noise::number $from] [::mazarc::noise::number [expr {$start + $edge}]] [::mazarc::noise::number $to])" \
                "x$name [connections $state_bench rail_power input_$name out_$name] [dict get $deck cell]" \
                "cload_$name out_$name 0 [load $arc]"
            if {$falling} {
                lassign {vecmin <} extreme compare
            } else {
                lassign {vecmax >} extreme compare
            }
            lappend measures \
                "let crossing = -1" "let reach = ${extreme}(v(out_$name))" \
                "if reach $compare [::mazarc::noise::number $vm]" \
                "meas tran crossing when v(out_$name)=[::mazarc::noise::number $vm] cross=1" \
                end \
                "let crossing = crossing - [::mazarc::noise::number $start]" \
                "echo \"point = $point crossing = \$&crossing reach = \$&reach\" >> measure.txt"
            incr point
        }
    }
    set values [deck_values $deck]
    dict set values copies [join $lines \n]
    dict set values step [::mazarc::noise::number $start]
    dict set values horizon [::mazarc::noise::number $horizon]
    dict set values measures [join $measures \n]
    ::mazarc::deck::fill [::mazarc::deck::template p_hold] $values
}

# NT of one deck, or empty where an output never crossed Vm within the horizon
proc ::mazarc::check_p::hold_result {deck measured} {
    variable least_hold
    variable hold_factor
    set longest 0.0
    foreach point $measured {
        foreach key {crossing reach} {
            if {![dict exists $point $key]} {
                error "[dict get $deck name]: no $key in the hold measure"
            }
        }
        set crossing [dict get $point crossing]
        if {$crossing < 0} {
            return [dict create hold "" crossing ""]
        }
        set longest [expr {max($longest, $crossing)}]
    }
    dict create hold [expr {max($least_hold, $hold_factor * $longest)}] crossing $longest
}

# samples

# each instant reads every copy against Vm of its state, and the noiseless reference must read what
# the logic gives for the related pin's level of that instant; an energy deck gives the supply
# energy of each reference a switching step instead of tallies
proc ::mazarc::check_p::count {deck measured {kind trrandom}} {
    variable divisions
    set instants [lindex [settings $kind] 0]
    if {[llength $measured] != $instants} {
        error "[dict get $deck name]: [llength $measured] instants measured, not $instants"
    }
    set vdd [dict get $deck vdd]
    set hold [dict get $deck hold]
    set names {}
    set copies 0
    foreach state [dict get $deck states] index [lsearch -all [dict get $deck states] *] {
        lappend names reference_$index
        if {$kind eq "energy"} {
            lappend names charge_$index tail_$index
            continue
        }
        foreach point [dict get $state points] {
            incr copies [dict get $point copies]
        }
    }
    for {set copy 0} {$copy < $copies} {incr copy} {
        lappend names sample_$copy
    }
    foreach values $measured instant [lsearch -all $measured *] {
        foreach name $names {
            if {![dict exists $values $name]} {
                error "[dict get $deck name]: no $name at instant $instant"
            }
        }
    }

    set results {}
    set copy 0
    foreach state [dict get $deck states] index [lsearch -all [dict get $deck states] *] {
        set bench [dict get $state bench]
        set arc [dict get $state arc]
        set vm [::mazarc::sidemodel::vdd_value $arc vm $vdd]

        # the noiseless output
        set expected {}
        foreach point $measured instant [lsearch -all $measured *] {
            set level [expr {$instant % 2 == 0}]
            set high [::mazarc::noise::output_high $bench $level]
            set read [expr {[dict get $point reference_$index] > $vm}]
            if {$read != $high} {
                error [format "%s, %s at Vdd %s V: the noiseless output reads %.4g V at the end of instant %d, not %s, so it has not settled within the hold of %.4g s" \
                    [dict get $deck name] [::mazarc::noise::bench_name $bench] $vdd [dict get $point reference_$index] $instant \
                    [expr {$high ? "high" : "low"}] $hold]
            }
            lappend expected $high
        }

        # supply energy a switching step, with and without the leakage over the hold
        if {$kind eq "energy"} {
            set total 0.0
            set leakage 0.0
            foreach point $measured {
                set total [expr {$total - $vdd * [dict get $point charge_$index]}]
                set leakage [expr {$leakage - $vdd * $divisions * [dict get $point tail_$index]}]
            }
            lappend results [dict create state $index energy [dict create \
                e_total [expr {1e15 * $total / $instants}] e_switching [expr {1e15 * ($total - $leakage) / $instants}]]]
            continue
        }

        foreach point [dict get $state points] {
            set tally [dict create low {samples 0 correct 0} high {samples 0 correct 0}]
            for {set k 0} {$k < [dict get $point copies]} {incr k} {
                foreach values $measured high $expected {
                    set side [expr {$high ? "high" : "low"}]
                    dict set tally $side samples [expr {[dict get $tally $side samples] + 1}]
                    if {([dict get $values sample_$copy] > $vm) == $high} {
                        dict set tally $side correct [expr {[dict get $tally $side correct] + 1}]
                    }
                }
                incr copy
            }
            lappend results [dict create state $index point $point tally $tally vm $vm]
        }
    }
    return $results
}

proc ::mazarc::check_p::record {deck result} {
    set state [lindex [dict get $deck states] [dict get $result state]]
    set arc [dict get $state arc]
    set point [dict get $result point]
    set vdd [dict get $deck vdd]
    set tally [dict get $result tally]
    set samples [expr {[dict get $tally low samples] + [dict get $tally high samples]}]
    set correct [expr {[dict get $tally low correct] + [dict get $tally high correct]}]
    set simulated [expr {double($correct) / $samples}]
    set judged [judge [analytic $arc $vdd $point] $simulated]
    set halves [halves $arc $vdd $point]
    set states {}
    foreach side {low high} {
        set count [dict get $tally $side samples]
        dict set states $side [dict create samples $count correct [dict get $tally $side correct] \
            simulated [expr {$count ? double([dict get $tally $side correct]) / $count : ""}] \
            analytic [dict get $halves $side]]
    }
    dict merge $judged [dict create lib [dict get $deck lib] cell [dict get $deck cell] \
        arc "[dict get $arc related_pin] to [dict get $arc pin]" when [dict get $arc when] \
        coupling [dict get $point coupling] vdd $vdd sigma [dict get $point sigma] sigma_p [dict get $point sigma_p] \
        hold [dict get $deck hold] copies [dict get $point copies] samples $samples correct $correct \
        name [dict get $point name] states $states substitution [dict get $halves substitution] \
        capacitance [dict get $arc fo4_capacitance]]
}

# NT of one deck; where an output never crossed Vm within the horizon, input coupling is not
# validated at that Vdd, and the other couplings, whose inputs swing from rail to rail, take the
# longest hold the horizon gives
proc ::mazarc::check_p::hold_of {result} {
    variable horizon
    variable hold_factor
    if {[dict get $result hold] ne ""} {
        return [dict get $result hold]
    }
    expr {$hold_factor * $horizon}
}

# the arc states left out of the plan because the set's Vdd lies below their Vdd axis, as
# {lib cell arc when vdd start}, filled by plan
namespace eval ::mazarc::check_p {
    variable below {}
}

# decks of one mode: one a cell and Vdd, holding every arc state that has a point there
proc ::mazarc::check_p::plan {spec mode cells models corner} {
    variable below
    set below {}
    set decks {}
    set matched {}
    dict for {key entry} $cells {
        lassign $key lib cell
        set model [dict get $models $lib $cell]
        set name [::mazarc::kit::cell_name $lib $cell]
        set vdds [supplies $spec $mode]
        foreach extra [dict get $spec extra] {
            if {[dict get $extra lib] eq $lib && [dict get $extra cell] eq $cell} {
                lappend vdds [dict get $extra vdd]
            }
        }
        foreach vdd [lsort -real -unique $vdds] {
            set states {}
            foreach bench [dict get $entry benches] {
                set arc [::mazarc::sidemodel::find_arc $model [dict get $bench related_pin] [dict get $bench pin] [dict get $bench when]]
                # a supply below the state's lowest supply with a unity-gain pair around Vm has no Vm
                # to read p from (hd and hdll at ss_n40C_1v44 start at 0.45 V to 0.55 V, above 0.537 V)
                if {$vdd < [lindex [dict get $arc vdd] 0]} {
                    lappend below [list $lib $cell "[dict get $bench related_pin] to [dict get $bench pin]" \
                        [dict get $bench when] $vdd [lindex [dict get $arc vdd] 0]]
                    continue
                }
                set points [state_points $spec $mode $vdd]
                foreach extra [dict get $spec extra] {
                    if {[dict get $extra lib] eq $lib && [dict get $extra cell] eq $cell && [dict get $extra vdd] == $vdd
                            && [dict get $extra related_pin] eq [dict get $bench related_pin]
                            && [dict get $extra pin] eq [dict get $bench pin] && [dict get $extra when] eq [dict get $bench when]} {
                        lappend points [dict filter $extra key coupling sigma sigma_p copies name]
                        dict set matched [dict get $extra name] 1
                    }
                }
                if {![llength $points]} {
                    continue
                }
                foreach point $points {
                    check_point $arc $vdd $point
                }
                lappend states [dict create bench $bench arc $arc points $points]
            }
            if {[llength $states]} {
                lappend decks [dict create name "$lib/$name/p_noise_[::mazarc::noise::number $vdd]" lib $lib cell $name vdd $vdd states $states]
            }
        }
    }

    # an extra point of a cell checked here must meet one of its arc states
    foreach extra [dict get $spec extra] {
        if {[dict exists $cells [list [dict get $extra lib] [dict get $extra cell]]] && ![dict exists $matched [dict get $extra name]]} {
            error "extra point [dict get $extra name] names no arc state of [dict get $extra lib] [dict get $extra cell]: [dict get $extra related_pin] to [dict get $extra pin] when '[dict get $extra when]'"
        }
    }
    return $decks
}

proc ::mazarc::check_p::without_input {deck} {
    set states {}
    foreach state [dict get $deck states] {
        set points [lmap point [dict get $state points] {
            if {[dict get $point coupling] eq "input"} continue
            set point
        }]
        if {[llength $points]} {
            dict set state points $points
            lappend states $state
        }
    }
    dict set deck states $states
}

# one copy of each coupling on the first state of the named deck, with trnoise in place of trrandom
proc ::mazarc::check_p::crosscheck_deck {spec decks} {
    if {![dict exists $spec crosscheck]} {
        return ""
    }
    set wanted [dict get $spec crosscheck]
    foreach deck $decks {
        if {[dict get $deck lib] ne [dict get $wanted lib] || [dict get $deck vdd] != [dict get $wanted vdd]
                || [dict get $deck cell] ne [::mazarc::kit::cell_name [dict get $wanted lib] [dict get $wanted cell]]} {
            continue
        }
        set state [lindex [dict get $deck states] 0]
        set points {}
        foreach coupling {input output supply} {
            foreach point [dict get $state points] {
                if {[dict get $point coupling] eq $coupling && [dict get $point name] eq ""} {
                    lappend points [dict replace $point copies 1]
                    break
                }
            }
        }
        dict set state points $points
        return [dict replace $deck name "[dict get $deck lib]/[dict get $deck cell]/p_trnoise_[::mazarc::noise::number [dict get $deck vdd]]" \
            states [list $state]]
    }
    return ""
}

# energy is reported at the output points alone, so a deck without one needs no energy deck
proc ::mazarc::check_p::has_output {deck} {
    foreach state [dict get $deck states] {
        foreach point [dict get $state points] {
            if {[dict get $point coupling] eq "output"} {
                return 1
            }
        }
    }
    return 0
}

proc ::mazarc::check_p::energy_name {deck} {
    string map {/p_noise_ /p_energy_} [dict get $deck name]
}

# the largest decks start first, so that no worker is left with one at the end; a deck costs about
# its device count, the cells in it times the devices of the cell
proc ::mazarc::check_p::size {text} {
    set cells [regexp -all -line {^x} $text]
    regexp -line {^\.include (\S+)$} $text -> netlist
    set devices [regexp -all -line {^[MmXx]} [::mazarc::run::read_file $netlist]]
    expr {$cells * $devices}
}

proc ::mazarc::check_p::run {chosen corner build generator mode points_path} {
    variable instants
    variable bound
    variable window
    set spec [load_points $points_path]
    if {$mode ni {sample full}} {
        error "mode '$mode' is neither sample nor full"
    }

    # side models and arc states
    set models [::mazarc::noise::sidemodels $chosen $corner $build]
    set cells [::mazarc::noise::cells $chosen $corner $build 0]
    set decks [plan $spec $mode $cells $models $corner]
    if {![llength $decks]} {
        error "no p point to run in mode $mode"
    }

    # hold times
    set jobs [lmap deck $decks {
        dict create name [dict get $deck name]/hold text [hold_deck $deck] \
            points [expr {2 * [llength [dict get $deck states]]}]
    }]
    puts "pnoise: [llength $jobs] hold decks"
    set measured [::mazarc::run::batch $jobs -root $build]
    set supplies {}
    set timed {}
    foreach deck $decks {
        set result [hold_result $deck [dict get $measured [dict get $deck name]/hold]]
        set validated [expr {[dict get $result hold] ne ""}]
        lappend supplies [dict create lib [dict get $deck lib] cell [dict get $deck cell] vdd [dict get $deck vdd] \
            hold [dict get $result hold] crossing [dict get $result crossing] validated $validated \
            reason [expr {$validated ? "" : "an output did not cross Vm within [::mazarc::noise::number $::mazarc::check_p::horizon] s of a step to Vm and 10 mV beyond"}]]
        dict set deck hold [hold_of $result]
        if {!$validated} {
            set deck [without_input $deck]
        }
        lappend timed $deck
    }

    # p runs, with the trnoise cross-check beside them
    set jobs {}
    set count 0
    foreach deck $timed {
        lappend jobs [dict create name [dict get $deck name] text [deck_text $deck] points $instants]
        foreach state [dict get $deck states] {
            foreach point [dict get $state points] {
                incr count [dict get $point copies]
            }
        }
    }
    set cross [crosscheck_deck $spec $timed]
    if {$cross ne ""} {
        lappend jobs [dict create name [dict get $cross name] text [deck_text $cross trnoise] points $instants]
    }
    set energy_instants [lindex [settings energy] 0]
    foreach deck $timed {
        if {[has_output $deck]} {
            lappend jobs [dict create name [energy_name $deck] text [deck_text $deck energy] points $energy_instants]
        }
    }
    set sized [lmap job $jobs {list [size [dict get $job text]] $job}]
    set jobs [lmap pair [lsort -integer -decreasing -index 0 $sized] {lindex $pair 1}]
    puts "pnoise: [llength $jobs] decks, $count copies of $instants instants and the references' energy"
    set measured [::mazarc::run::batch $jobs -root $build]

    set records {}
    set energy {}
    foreach deck $timed {
        set supply_energy [dict create]
        if {[has_output $deck]} {
            foreach result [count $deck [dict get $measured [energy_name $deck]] energy] {
                dict set supply_energy [dict get $result state] [dict get $result energy]
            }
        }
        foreach result [count $deck [dict get $measured [dict get $deck name]]] {
            set entry [record $deck $result]
            lappend records [dict remove $entry capacitance]
            if {[dict get $entry coupling] eq "output"} {
                lappend energy [dict merge [dict filter $entry key lib cell arc when vdd sigma simulated capacitance] \
                    [dict get $supply_energy [dict get $result state]]]
            }
        }
    }
    set crosscheck {}
    if {$cross ne ""} {
        foreach result [count $cross [dict get $measured [dict get $cross name]]] {
            set entry [record $cross $result]
            lappend crosscheck [dict merge [dict filter $entry key lib cell arc when coupling vdd sigma sigma_p samples simulated analytic] \
                [dict create source trnoise]]
        }
    }

    # cost of the decks run here; cached decks count nothing
    set seconds 0.0
    foreach timing $::mazarc::run::timings {
        if {[regexp {/p_(noise|trnoise|energy)_[^/]*$} [dict get $timing name]]} {
            set seconds [expr {$seconds + [dict get $timing seconds]}]
        }
    }
    variable below
    set data [dict create corner $corner generator $generator bound $bound window $window instants $instants \
        points $records energy $energy crosscheck $crosscheck supplies $supplies below $below \
        cost [dict create cpu_seconds $seconds decks [llength $jobs] instants [expr {$count * $instants}]]]
    set path [file join $build reports pnoise_$corner.md]
    ::mazarc::flow::write_text $path [::mazarc::pnoise_report::report $data]
    puts "wrote $path"
    foreach written [::mazarc::pnoise_report::plot $data [file join $build reports]] {
        puts "wrote $written"
    }

    gate $records
    return $data
}

# every judged point within the bound, and at least one judged
proc ::mazarc::check_p::gate {records} {
    variable bound
    variable window
    set judged [lmap record $records {if {![dict get $record judged]} continue; set record}]
    set misses [lmap record $judged {if {[dict get $record pass]} continue; set record}]
    puts "p check: [llength $misses] of [llength $judged] judged points miss [::mazarc::noise::number $bound] ([llength $records] points run)"
    if {![llength $judged]} {
        error "no p point lies inside [lindex $window 0] < p < [lindex $window 1], so the check judged nothing"
    }
    if {[llength $misses]} {
        set worst [::mazarc::check_vm::worst $misses]
        error [format "%d of %d judged p points miss %s, worst %s %s%s, %s coupling at Vdd %s V, sigma %s V%s: table %.4f, simulated %.4f" \
            [llength $misses] [llength $judged] [::mazarc::noise::number $bound] [dict get $worst cell] [dict get $worst arc] \
            [expr {[dict get $worst when] eq "" ? "" : " when [dict get $worst when]"}] [dict get $worst coupling] \
            [dict get $worst vdd] [dict get $worst sigma] \
            [expr {[dict get $worst sigma_p] eq "" ? "" : ", sigma_p [dict get $worst sigma_p] V"}] \
            [dict get $worst analytic] [dict get $worst simulated]]
    }
    return [llength $judged]
}
