namespace eval ::mazarc::check_vm {
    variable bound 0.015
    variable steps 30
    # off the 50 mV grid, the last one inside its last interval
    variable supplies {0.512 1.137 1.537 1.923}
    variable p_bound 0.03
    # sigma and sigma_p off their grids and unequal, the last pair inside both last intervals
    variable noise_points {{0.125 0.55} {0.325 0.15} {0.575 0.35} {0.775 0.75}}
}

# Vm by bisection on the related pin between VIL and VIH of a fresh sweep at the same supply;
# supplies holds a list of supplies for every bench, and the points follow in that order
proc ::mazarc::check_vm::bisection_deck {benches supplies} {
    variable steps
    set lines {}
    set index 0
    foreach bench $benches own $supplies {
        set input [dict get $bench related_pin]
        set output [dict get $bench pin]
        foreach vdd $own {
            lappend lines {*}[::mazarc::noise::sweep_lines $bench $vdd] \
                "set pair = \"\$&pair\"" "set low = \"\$&low_input\"" "set high = \"\$&high_input\""
            foreach end {low high} {
                lappend lines "alter vinput_$input = \$$end" op \
                    "let difference = v($output) - v($input)" "set ${end}_difference = \"\$&difference\""
            }
            lappend lines \
                "repeat $steps" \
                "let middle = (\$low + \$high) / 2" "set middle = \"\$&middle\"" \
                "alter vinput_$input = \$middle" op \
                "let difference = (v($output) - v($input)) * \$low_difference" \
                "if difference > 0" "set low = \$middle" else "set high = \$middle" end \
                end \
                "echo \"point = $index pair = \$pair vm = \$middle low_difference = \$low_difference high_difference = \$high_difference\" >> measure.txt"
            incr index
        }
    }
    ::mazarc::deck::fill [::mazarc::deck::template vm_bisection] [::mazarc::noise::deck_values $benches $lines]
}

# the fresh sweep must find a unity-gain pair, and its bracket one sign change, or the bisection has found nothing
proc ::mazarc::check_vm::bisection_result {name vdd measured} {
    foreach key {pair vm low_difference high_difference} {
        if {![dict exists $measured $key]} {
            error "$name at Vdd $vdd V: no $key in the measure"
        }
    }
    if {[dict get $measured pair] != 1} {
        error "$name at Vdd $vdd V: the gain never reaches unity, so there is no bracket"
    }
    if {[dict get $measured low_difference] * [dict get $measured high_difference] >= 0} {
        error [format "%s at Vdd %g V: Vout - Vin is %.4g V and %.4g V at the ends of the bracket, so it holds no crossing" \
            $name $vdd [dict get $measured low_difference] [dict get $measured high_difference]]
    }
    return [dict get $measured vm]
}

proc ::mazarc::check_vm::judge {model measured} {
    variable bound
    set error [expr {$model - $measured}]
    dict create model $model measured $measured error $error pass [expr {abs($error) <= $bound}]
}

# the fixed supplies that an arc state's Vdd axis holds, each off the grid and inside the axis: a supply
# below the axis, where the state has no unity-gain pair with Vm between its points (hd and hdll at
# ss_n40C_1v44 start at 0.45 V to 0.55 V), is not played back, and at least three must remain, one of
# them in the last interval
proc ::mazarc::check_vm::playback_supplies {axis supplies} {
    set supplies [lmap vdd $supplies {
        if {$vdd < [lindex $axis 0]} continue
        set vdd
    }]
    if {[llength $supplies] < 3} {
        error "Vm playback needs three supplies or more on the axis [lindex $axis 0] to [lindex $axis end] V, got [llength $supplies]"
    }
    set last 0
    foreach vdd $supplies {
        if {$vdd <= [lindex $axis 0] || $vdd >= [lindex $axis end]} {
            error "playback supply $vdd V lies outside the open axis [lindex $axis 0] to [lindex $axis end] V"
        }
        foreach grid $axis {
            if {abs($vdd - $grid) < 0.005} {
                error "playback supply $vdd V lies within 5 mV of the grid supply $grid V"
            }
        }
        if {$vdd > [lindex $axis end-1]} {
            set last 1
        }
    }
    if {!$last} {
        error "no playback supply lies in the last interval [lindex $axis end-1] to [lindex $axis end] V"
    }
    return $supplies
}

# read-back points of sigma and sigma_p must lie off both grids and differ, one pair in both last intervals
proc ::mazarc::check_vm::noise_points {sigma_axis sigma_p_axis points} {
    set last 0
    foreach point $points {
        if {[llength $point] != 2 || ![string is double -strict [lindex $point 0]] || ![string is double -strict [lindex $point 1]]} {
            error "a read-back point is a sigma and a sigma_p, got '$point'"
        }
        lassign $point sigma sigma_p
        if {abs($sigma - $sigma_p) < 0.005} {
            error "read-back point sigma $sigma V and sigma_p $sigma_p V are equal, so a swap of the two would not show"
        }
        foreach name {sigma sigma_p} value [list $sigma $sigma_p] axis [list $sigma_axis $sigma_p_axis] {
            if {$value <= [lindex $axis 0] || $value >= [lindex $axis end]} {
                error "read-back $name $value V lies outside the open axis [lindex $axis 0] to [lindex $axis end] V"
            }
            foreach grid $axis {
                if {abs($value - $grid) < 0.005} {
                    error "read-back $name $value V lies within 5 mV of the grid point $grid V"
                }
            }
        }
        if {$sigma > [lindex $sigma_axis end-1] && $sigma_p > [lindex $sigma_p_axis end-1]} {
            set last 1
        }
    }
    if {!$last} {
        error "no read-back point lies in the last interval of both sigma and sigma_p"
    }
    return $points
}

# p read from both written tables against p computed afresh from the side model's own Vm, crossings
# and outputs under a fallen supply
proc ::mazarc::check_vm::p_readback {arc vdd sigma sigma_p} {
    set vm [::mazarc::sidemodel::vdd_value $arc vm $vdd]
    set thermal [::mazarc::noise::p_thermal $vdd $vm $sigma]
    set falls [::mazarc::noise::fall_terms $arc $vdd $sigma $sigma_p]
    set supply [lmap low [::mazarc::sidemodel::crossing_range $arc low $vdd] high [::mazarc::sidemodel::crossing_range $arc high $vdd] {
        ::mazarc::noise::p_supply $vdd $vm $sigma $sigma_p $low $high $falls
    }]
    set results {}
    foreach table {p_thermal p_supply} read [list [::mazarc::sidemodel::p_value $arc $vdd $sigma] \
            [::mazarc::sidemodel::p_supply_value $arc $vdd $sigma $sigma_p]] fresh [list [list $thermal $thermal] $supply] {
        lappend results [dict merge [p_judge $read {*}$fresh] [dict create table $table vdd $vdd sigma $sigma sigma_p $sigma_p]]
    }
    return $results
}

# FRESH is p at both ends of the crossing range the side model allows there, and the read p must lie
# within the bound of both
proc ::mazarc::check_vm::p_judge {read least {most ""}} {
    variable p_bound
    if {$most eq ""} {
        set most $least
    }
    set error [expr {$read - $least}]
    if {abs($read - $most) > abs($error)} {
        set error [expr {$read - $most}]
    }
    dict create read $read fresh $least error $error pass [expr {abs($error) <= $p_bound}]
}

# the result of largest error size under KEY, the first of equals
proc ::mazarc::check_vm::worst {results {key error}} {
    if {![llength $results]} {
        error "no results to judge"
    }
    set chosen [lindex $results 0]
    foreach result [lrange $results 1 end] {
        if {abs([dict get $result $key]) > abs([dict get $chosen $key])} {
            set chosen $result
        }
    }
    return $chosen
}

proc ::mazarc::check_vm::run {chosen corner build generator} {
    variable supplies
    set jobs {}
    set plan {}
    set models [::mazarc::noise::sidemodels $chosen $corner $build]
    dict for {key entry} [::mazarc::noise::cells $chosen $corner $build 0] {
        lassign $key lib cell
        set model [dict get $models $lib $cell]
        set benches [dict get $entry benches]
        set arcs [lmap bench $benches {
            ::mazarc::sidemodel::find_arc $model [dict get $bench related_pin] [dict get $bench pin] [dict get $bench when]
        }]
        set own [lmap arc $arcs {playback_supplies [dict get $arc vdd] $supplies}]
        set name "$lib/[::mazarc::kit::cell_name $lib $cell]/vm_bisection"
        lappend jobs [dict create name $name text [bisection_deck $benches $own] points [llength [concat {*}$own]]]
        dict set plan $name [list $lib $cell $benches $arcs $own]
    }
    if {![llength $jobs]} {
        error "no arc state to play back"
    }
    set measured [::mazarc::run::batch $jobs -root $build]

    set results {}
    dict for {name entry} $plan {
        lassign $entry lib cell benches arcs own
        set points [dict get $measured $name]
        set index 0
        foreach bench $benches arc $arcs vdds $own {
            foreach vdd $vdds {
                set judged [judge [::mazarc::sidemodel::vdd_value $arc vm $vdd] \
                    [bisection_result "$name [::mazarc::noise::bench_name $bench]" $vdd [lindex $points $index]]]
                lappend results [dict merge $judged [dict create lib $lib cell $cell vdd $vdd \
                    arc "[dict get $bench related_pin] to [dict get $bench pin]" when [dict get $bench when]]]
                incr index
            }
        }
    }
    set misses [llength [lmap result $results {if {[dict get $result pass]} continue; set result}]]

    # p read-back at the same supplies
    variable noise_points
    # off the base grids, where a refined p axis can still hold one of the points
    noise_points [::mazarc::noise::sigma_grid] [::mazarc::noise::sigma_p_grid] $noise_points
    set readback {}
    dict for {lib cells} $models {
        dict for {cell model} $cells {
            foreach arc [dict get $model arcs] {
                foreach vdd [playback_supplies [dict get $arc vdd] $supplies] {
                    foreach point $noise_points {
                        foreach result [p_readback $arc $vdd {*}$point] {
                            lappend readback [dict merge $result [dict create lib $lib cell $cell \
                                arc "[dict get $arc related_pin] to [dict get $arc pin]" when [dict get $arc when]]]
                        }
                    }
                }
            }
        }
    }
    set p_misses [llength [lmap result $readback {if {[dict get $result pass]} continue; set result}]]

    foreach cell [lsort -unique [concat {*}[dict values $chosen]]] {
        set path [file join $build reports noise_${cell}_$corner.md]
        ::mazarc::flow::write_text $path [report $cell $corner $models $results $readback $generator]
        puts "wrote $path"
    }
    set libs [dict keys $models]
    if {[llength $libs] == 2} {
        set path [file join $build reports noise_$corner.md]
        ::mazarc::flow::write_text $path [twin_report $corner $models $results $generator]
        puts "wrote $path"
    }
    puts "Vm playback: $misses of [llength $results] points miss 15 mV"
    puts "p read-back: $p_misses of [llength $readback] points miss 0.03"
    set found {}
    if {$misses} {
        lappend found "$misses of [llength $results] Vm playback points miss 15 mV"
    }
    if {$p_misses} {
        lappend found "$p_misses of [llength $readback] p read-back points miss 0.03"
    }
    if {[llength $found]} {
        error [join $found {, }]
    }
    return [dict create vm $results p $readback]
}

proc ::mazarc::check_vm::millivolts {value} {
    format %.2f [expr {$value * 1000.0}]
}

# figures of every library against Vdd side by side, then the playback
proc ::mazarc::check_vm::report {cell corner models results readback generator} {
    variable supplies
    set libs [lmap lib [dict keys $models] {
        if {![dict exists $models $lib $cell]} continue
        set lib
    }]
    set lines [list "# Noise margins and Vm of $cell at $corner" ""]
    set first [dict get $models [lindex $libs 0] $cell]
    foreach reference [dict get $first arcs] {
        set arc_name "[dict get $reference related_pin] to [dict get $reference pin]"
        if {[dict get $reference when] ne ""} {
            append arc_name " when [dict get $reference when]"
        }
        set header "| Vdd (V) |"
        set rule "|---|"
        foreach lib $libs {
            foreach key {Vm VIL VIH NML NMH {V_mp low} {V_mp high}} {
                append header " $lib $key (mV) |"
                append rule "---|"
            }
        }
        lappend lines "## $arc_name ([dict get $reference sense])" "" $header $rule
        set arcs [lmap lib $libs {
            ::mazarc::sidemodel::find_arc [dict get $models $lib $cell] [dict get $reference related_pin] \
                [dict get $reference pin] [dict get $reference when]
        }]
        foreach vdd [::mazarc::noise::vdd_grid] {
            set row "| $vdd |"
            foreach arc $arcs {
                set position [lsearch -real [dict get $arc vdd] $vdd]
                foreach key {vm vil vih nml nmh vmp_low vmp_high} {
                    if {$position < 0} {
                        append row " no unity gain |"
                        continue
                    }
                    set value [lindex [dict get $arc $key] $position]
                    if {$value eq "none"} {
                        append row " no flip |"
                    } else {
                        append row " [millivolts $value] |"
                    }
                }
            }
            lappend lines $row
        }
        lappend lines ""
    }

    lappend lines "## Vm playback" "" \
        "| library | arc | when | Vdd (V) | side model (mV) | bisection (mV) | error (mV) | result |" \
        "|---|---|---|---|---|---|---|---|"
    foreach result $results {
        if {[dict get $result cell] ne $cell} {
            continue
        }
        lappend lines [format "| %s | %s | %s | %s | %s | %s | %s | %s |" [dict get $result lib] [dict get $result arc] \
            [expr {[dict get $result when] eq "" ? "(none)" : [dict get $result when]}] [dict get $result vdd] \
            [millivolts [dict get $result model]] [millivolts [dict get $result measured]] \
            [millivolts [dict get $result error]] [expr {[dict get $result pass] ? "pass" : "MISS"}]]
    }
    set worst_lines {}
    foreach lib $libs {
        set own [lmap result $results {
            if {[dict get $result cell] ne $cell || [dict get $result lib] ne $lib} continue
            set result
        }]
        if {[llength $own]} {
            set chosen [worst $own]
            lappend worst_lines [format "The worst %s error is %s mV, on %s at %s V." $lib [millivolts [dict get $chosen error]] \
                [dict get $chosen arc] [dict get $chosen vdd]]
        }
    }
    lappend lines "" [join $worst_lines " "]
    set below {}
    foreach lib $libs {
        foreach arc [dict get $models $lib $cell arcs] {
            set dropped [lmap vdd $supplies {
                if {$vdd >= [lindex [dict get $arc vdd] 0]} continue
                set vdd
            }]
            if {[llength $dropped]} {
                lappend below "$lib [dict get $arc related_pin] to [dict get $arc pin][expr {[dict get $arc when] eq "" ? "" : " when [dict get $arc when]"}] at [join $dropped {, }] V (its axis starts at [lindex [dict get $arc vdd] 0] V)"
            }
        }
    }
    if {[llength $below]} {
        lappend lines "" "Not played back, below the lowest supply with a unity-gain pair around Vm: [join $below {; }]."
    }

    lappend lines "" "## p read-back" "" \
        "| library | arc | when | table | points | worst error | at Vdd, sigma, sigma_p (V) | result |" \
        "|---|---|---|---|---|---|---|---|"
    foreach lib $libs {
        foreach arc [dict get $models $lib $cell arcs] {
            foreach table {p_thermal p_supply} {
                set own [lmap result $readback {
                    if {[dict get $result cell] ne $cell || [dict get $result lib] ne $lib || [dict get $result table] ne $table
                        || [dict get $result arc] ne "[dict get $arc related_pin] to [dict get $arc pin]"
                        || [dict get $result when] ne [dict get $arc when]} continue
                    set result
                }]
                if {![llength $own]} {
                    continue
                }
                set chosen [worst $own]
                set misses [llength [lmap result $own {if {[dict get $result pass]} continue; set result}]]
                lappend lines [format "| %s | %s to %s | %s | %s | %d | %.5f | %s, %s, %s | %s |" $lib \
                    [dict get $arc related_pin] [dict get $arc pin] [expr {[dict get $arc when] eq "" ? "(none)" : [dict get $arc when]}] \
                    $table [llength $own] [dict get $chosen error] [dict get $chosen vdd] [dict get $chosen sigma] \
                    [dict get $chosen sigma_p] [expr {$misses ? "$misses MISS" : "pass"}]]
            }
        }
    }

    lappend lines "" "## p table grids" "" \
        "| library | arc | when | table | grid | worst centre error | at Vdd, sigma, sigma_p (V) | centres on a crossing range |" \
        "|---|---|---|---|---|---|---|---|"
    foreach lib $libs {
        foreach arc [dict get $models $lib $cell arcs] {
            foreach table {p_thermal p_supply} axes {{vdd sigma} {vdd sigma sigma_p}} {
                set range [expr {$table eq "p_supply" ? [dict get $arc p_supply_range_centres] : 0}]
                lappend lines [format "| %s | %s to %s | %s | %s | %s | %.5f | %s | %d |" $lib \
                    [dict get $arc related_pin] [dict get $arc pin] [expr {[dict get $arc when] eq "" ? "(none)" : [dict get $arc when]}] \
                    $table [join [lmap axis $axes {llength [dict get $arc ${table}_$axis]}] " x "] \
                    [dict get $arc ${table}_centre_error] [join [dict get $arc ${table}_worst_centre] ", "] $range]
            }
        }
    }
    lappend lines "" "The p tables start from the Vdd axis of the Vm tables, sigma in 50 mV steps and sigma_p in 0.1 V steps, and each round splits at its midpoint every interval that holds a cell centre more than 0.005 from the formula, along the axes that carry the miss, until linear interpolation holds at every centre. A centre between two supplies whose output crosses Vm unequally often is judged against both ends of its crossing range, and that Vdd interval is not split."

    lappend lines "" "Made by `$generator` from the side models of `bin/mazarc noise`. VIL and VIH are the unity-gain points of a DC sweep of the related pin in 1 mV steps, Vm is the crossing of Vout and Vin between them, NML is VIL - VOL and NMH is VOH - VIH. V_mp is the rise of VPWR and the n-well above the nominal Vdd at which the output leaves its state, read against Vm, with the related pin low or high and the side inputs at their nominal levels, searched up to 3 V. An output that comes back and flips again keeps those later crossings in the side model (vmp_return and vmp_again). The playback solves Vm again by a bisection between VIL and VIH at supplies off the 50 mV grid, and each point must agree with the side model within 15 mV. The p read-back reads both p tables at the same supplies and at sigma, sigma_p of (0.125, 0.55), (0.325, 0.15), (0.575, 0.35) and (0.775, 0.75) V, and each must agree within 0.03 with p computed afresh from the side model's own Vm and crossings."
    return [join $lines \n]\n
}

# hd against hdll, one row per arc state at two supplies
namespace eval ::mazarc::check_vm {
    variable twin_supplies {1.8 0.6}
    variable twin_limit 0.05
}

proc ::mazarc::check_vm::twin_report {corner models results generator} {
    variable twin_supplies
    variable twin_limit
    lassign [dict keys $models] first second
    set header "| cell | arc | when | sense |"
    set rule "|---|---|---|---|"
    foreach vdd $twin_supplies {
        foreach lib [list $first $second] {
            foreach key {Vm NML NMH} {
                append header " $lib $key at $vdd V |"
                append rule "---|"
            }
        }
        append header " Vm $second - $first at $vdd V |"
        append rule "---|"
    }
    append header " worst playback error (mV) |"
    append rule "---|"
    set lines [list "# Noise figures of the twins at $corner" "" $header $rule]
    set large {}
    dict for {cell model} [dict get $models $first] {
        if {![dict exists $models $second $cell]} {
            continue
        }
        foreach arc [dict get $model arcs] {
            set twin [::mazarc::sidemodel::find_arc [dict get $models $second $cell] [dict get $arc related_pin] \
                [dict get $arc pin] [dict get $arc when]]
            set name "[dict get $arc related_pin] to [dict get $arc pin]"
            set row "| $cell | $name | [expr {[dict get $arc when] eq "" ? "(none)" : [dict get $arc when]}] | [dict get $arc sense] |"
            foreach vdd $twin_supplies {
                foreach side [list $arc $twin] {
                    foreach key {vm nml nmh} {
                        append row " [millivolts [::mazarc::sidemodel::vdd_value $side $key $vdd]] |"
                    }
                }
                set difference [expr {[::mazarc::sidemodel::vdd_value $twin vm $vdd] - [::mazarc::sidemodel::vdd_value $arc vm $vdd]}]
                append row " [millivolts $difference] |"
                if {abs($difference) > $twin_limit} {
                    lappend large "$cell $name[expr {[dict get $arc when] eq "" ? "" : " when [dict get $arc when]"}] at $vdd V: [millivolts $difference] mV"
                }
            }
            set own [lmap result $results {
                if {[dict get $result cell] ne $cell || [dict get $result arc] ne $name || [dict get $result when] ne [dict get $arc when]} continue
                set result
            }]
            if {[llength $own]} {
                append row " [millivolts [dict get [worst $own] error]] |"
            } else {
                append row " not played back |"
            }
            lappend lines $row
        }
    }
    lappend lines "" "Made by `$generator`. Figures are in mV, read from the side models of both libraries at each supply."
    if {[llength $large]} {
        lappend lines "" "Vm differs by more than [millivolts $twin_limit] mV between the twins on:" ""
        foreach item $large {
            lappend lines "- $item"
        }
    } else {
        lappend lines "" "Vm differs by no more than [millivolts $twin_limit] mV between the twins on any arc state."
    }
    return [join $lines \n]\n
}
