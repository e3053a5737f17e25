namespace eval ::mazarc::check_immunity {
    variable bound 5.0
    # interval and fraction on the width axis (in 1/width) and on the load axis, for each point of a table
    variable points {{first 0.3 last 0.7} {last 0.7 first 0.3} {middle 0.7 middle 0.3}}
    variable report_widths {0.05 0.2 1.0}
    variable twin_width 0.5
    # the fresh bisections take half the time step of the tables, so a height that moves with the
    # step shows as a miss
    variable step_scale 0.5
}

# a fraction of an interval must lie between 0.2 and 0.8 and outside 0.45 to 0.55, off the ends and
# off the midpoint that the refinement simulated
proc ::mazarc::check_immunity::fraction {value} {
    if {![string is double -strict $value] || $value < 0.2 || $value > 0.8 || ($value > 0.45 && $value < 0.55)} {
        error "a playback fraction must lie between 0.2 and 0.8 and outside 0.45 to 0.55, got '$value'"
    }
    return $value
}

proc ::mazarc::check_immunity::interval {axis which} {
    set count [expr {[llength $axis] - 1}]
    if {$count < 1} {
        error "an axis of [llength $axis] points has no interval"
    }
    switch -- $which {
        first {return 0}
        last {return [expr {$count - 1}]}
        middle {return [expr {$count / 2}]}
        default {error "unknown interval '$which', expected first, last or middle"}
    }
}

# the playback points of one table, each a width in ns and a load in pF
proc ::mazarc::check_immunity::table_points {table} {
    variable points
    set widths [dict get $table input_noise_width]
    set loads [dict get $table total_output_net_capacitance]
    lmap point $points {
        lassign $point width_at width_fraction load_at load_fraction
        set i [interval $widths $width_at]
        set j [interval $loads $load_at]
        set low [lindex $widths $i]
        set high [lindex $widths $i+1]
        set inverse [expr {1.0 / $low - [fraction $width_fraction] * (1.0 / $low - 1.0 / $high)}]
        set c0 [lindex $loads $j]
        list [expr {1.0 / $inverse}] [expr {$c0 + [fraction $load_fraction] * ([lindex $loads $j+1] - $c0)}]
    }
}

# the entries of a table without a height, each a width and a load
proc ::mazarc::check_immunity::no_flips {table} {
    set found {}
    foreach width [dict get $table input_noise_width] row [dict get $table values] {
        foreach load [dict get $table total_output_net_capacitance] height $row {
            if {$height eq "none"} {
                lappend found [list $width $load]
            }
        }
    }
    return $found
}

# a height point against a fresh bisection, or a no-flip entry against a full glitch
proc ::mazarc::check_immunity::judge {model fresh} {
    variable bound
    if {$model eq "none"} {
        return [dict create model none fresh $fresh error "" pass [expr {$fresh eq "none"}]]
    }
    if {$fresh eq "none"} {
        return [dict create model $model fresh none error "" pass 0]
    }
    set error [expr {100.0 * ($model - $fresh) / $fresh}]
    dict create model $model fresh $fresh error $error pass [expr {abs($error) <= $bound}]
}

# the result of largest error size, the first of equals; a no-flip entry that flipped counts first
proc ::mazarc::check_immunity::worst {results} {
    if {![llength $results]} {
        error "no playback point was judged"
    }
    set chosen ""
    foreach result $results {
        if {[dict get $result error] eq ""} {
            if {![dict get $result pass]} {
                return $result
            }
            continue
        }
        if {$chosen eq "" || abs([dict get $result error]) > abs([dict get $chosen error])} {
            set chosen $result
        }
    }
    if {$chosen eq ""} {
        return [lindex $results 0]
    }
    return $chosen
}

proc ::mazarc::check_immunity::run {chosen corner build generator} {
    set models [::mazarc::noise::sidemodels $chosen $corner $build]
    set entries {}
    dict for {key entry} [::mazarc::noise::cells $chosen $corner $build 0] {
        lassign $key lib cell
        set model [dict get $models $lib $cell]
        foreach bench [dict get $entry benches] {
            set arc [::mazarc::sidemodel::find_arc $model [dict get $bench related_pin] [dict get $bench pin] [dict get $bench when]]
            foreach level {0 1} {
                set group noise_immunity_[::mazarc::immunity::level_name $level]
                if {![dict exists $arc $group]} {
                    error "[::mazarc::sidemodel::describe $arc] of [dict get $model name]: no $group table, run bin/mazarc immunity first"
                }
                set table [dict get $arc $group]
                set wanted {}
                foreach point [table_points $table] {
                    lassign $point width load
                    lappend wanted [list $width $load [::mazarc::sidemodel::immunity_value $arc [::mazarc::immunity::level_name $level] $width $load] height]
                }
                foreach point [no_flips $table] {
                    lappend wanted [list {*}$point none no_flip]
                }
                foreach item $wanted {
                    lassign $item width load value kind
                    lappend entries [dict create cell "$lib/[::mazarc::kit::cell_name $lib $cell]" bench $bench lib $lib name $cell \
                        level $level width $width load $load value $value kind $kind \
                        point [dict create kind height level $level load $load width $width low 0 high [dict get $bench vdd] \
                            scale $::mazarc::check_immunity::step_scale]]
                }
            }
        }
    }
    if {![llength $entries]} {
        error "no noise immunity point to play back"
    }
    puts "playback: [llength $entries] fresh bisections"
    set results {}
    foreach entry $entries measured [::mazarc::immunity::simulate $entries $build playback] {
        set bench [dict get $entry bench]
        set name [format "%s input %s at %.4g ns and %.4g pF" [::mazarc::noise::bench_name $bench] \
            [::mazarc::immunity::level_name [dict get $entry level]] [dict get $entry width] [dict get $entry load]]
        set fresh [dict get [::mazarc::immunity::height_result $name $bench [dict get $entry level] $measured] height]
        lappend results [dict merge [judge [dict get $entry value] $fresh] [dict create lib [dict get $entry lib] \
            cell [dict get $entry name] arc "[dict get $bench related_pin] to [dict get $bench pin]" when [dict get $bench when] \
            level [::mazarc::immunity::level_name [dict get $entry level]] width [dict get $entry width] load [dict get $entry load] kind [dict get $entry kind]]]
    }

    set path [file join $build reports immunity_$corner.md]
    ::mazarc::flow::write_text $path [report $corner $models $results $build $generator]
    puts "wrote $path"
    set misses [lmap result $results {expr {[dict get $result pass] ? [continue] : $result}}]
    foreach lib [lsort -unique [lmap result $results {dict get $result lib}]] {
        set chosen [worst [lmap result $results {expr {[dict get $result lib] eq $lib ? $result : [continue]}}]]
        puts "playback: worst $lib point [describe $chosen]"
    }
    puts "playback: [llength $misses] of [llength $results] points miss"
    if {[llength $misses]} {
        error "[llength $misses] of [llength $results] noise immunity playback points miss 5% or flip where the table has no flip"
    }
    return $results
}

proc ::mazarc::check_immunity::when_text {when} {
    expr {$when eq "" ? "(none)" : $when}
}

proc ::mazarc::check_immunity::describe {result} {
    set text [format "%s %s %s when %s, input %s, %.4g ns, %.4g pF" [dict get $result lib] [dict get $result cell] \
        [dict get $result arc] [when_text [dict get $result when]] [dict get $result level] [dict get $result width] [dict get $result load]]
    if {[dict get $result error] eq ""} {
        return "$text: table [dict get $result model], fresh [dict get $result fresh]"
    }
    append text [format ": table %.4f V, fresh %.4f V, %+.2f%%" [dict get $result model] [dict get $result fresh] [dict get $result error]]
}

proc ::mazarc::check_immunity::height_text {arc level width load} {
    if {[catch {::mazarc::sidemodel::immunity_value $arc $level $width $load} height]} {
        set start [lindex [dict get $arc noise_immunity_$level input_noise_width] 0]
        if {$width < $start} {
            return "below the axis ([format %.4g [expr {$start * 1000.0}]] ps)"
        }
        return "refused"
    }
    format %.1f [expr {$height * 1000.0}]
}

# the curves, the twins, the playback and the cost
proc ::mazarc::check_immunity::report {corner models results build generator} {
    variable report_widths
    variable twin_width
    variable bound
    set lines [list "# Noise immunity at $corner" ""]

    # curves of the report cells side by side
    set libs [dict keys $models]
    set header "| cell | arc | when | input |"
    set rule "|---|---|---|---|"
    foreach lib $libs {
        append header " $lib load (fF) |"
        append rule "---|"
        foreach width $report_widths {
            append header " $lib at [format %g [expr {$width * 1000}]] ps (mV) |"
            append rule "---|"
        }
    }
    lappend lines "## Curves" "" "Height of the smallest glitch on the related pin that carries the output across its 50% level, at the middle of the three starting loads (fanout 2 of the related pin)." "" $header $rule
    set first [lindex $libs 0]
    foreach cell [dict keys [dict get $models $first]] {
        foreach arc [dict get $models $first $cell arcs] {
            foreach level {low high} {
                set row "| $cell | [dict get $arc related_pin] to [dict get $arc pin] | [when_text [dict get $arc when]] | $level |"
                foreach lib $libs {
                    if {![dict exists $models $lib $cell]} {
                        append row [string repeat " |" [expr {1 + [llength $report_widths]}]]
                        continue
                    }
                    set own [::mazarc::sidemodel::find_arc [dict get $models $lib $cell] [dict get $arc related_pin] [dict get $arc pin] [dict get $arc when]]
                    set load [middle_load $own $level]
                    append row " [format %.2f [expr {$load * 1000.0}]] |"
                    foreach width $report_widths {
                        append row " [height_text $own $level $width $load] |"
                    }
                }
                lappend lines $row
            }
        }
    }

    # twins at one width
    if {[llength $libs] == 2} {
        lassign $libs first second
        lappend lines "" "## $first against $second" "" \
            "Heights at [format %g [expr {$twin_width * 1000}]] ps and the middle load of each library." "" \
            "| cell | arc | when | input | $first (mV) | $second (mV) | $second - $first (mV) |" "|---|---|---|---|---|---|---|"
        set largest ""
        dict for {cell model} [dict get $models $first] {
            if {![dict exists $models $second $cell]} {
                continue
            }
            foreach arc [dict get $model arcs] {
                set twin [::mazarc::sidemodel::find_arc [dict get $models $second $cell] [dict get $arc related_pin] [dict get $arc pin] [dict get $arc when]]
                foreach level {low high} {
                    set texts [lmap side [list $arc $twin] {height_text $side $level $twin_width [middle_load $side $level]}]
                    set difference "not comparable"
                    if {[string is double -strict [lindex $texts 0]] && [string is double -strict [lindex $texts 1]]} {
                        set value [expr {[lindex $texts 1] - [lindex $texts 0]}]
                        set difference [format %+.1f $value]
                        if {$largest eq "" || abs($value) > abs([lindex $largest 0])} {
                            set largest [list $value "$cell [dict get $arc related_pin] to [dict get $arc pin] when [when_text [dict get $arc when]], input $level"]
                        }
                    }
                    lappend lines "| $cell | [dict get $arc related_pin] to [dict get $arc pin] | [when_text [dict get $arc when]] | $level | [join $texts { | }] | $difference |"
                }
            }
        }
        if {$largest ne ""} {
            lappend lines "" [format "The largest difference is %+.1f mV, on %s." {*}$largest]
        }
    }

    # playback
    lappend lines "" "## Playback" "" \
        "| library | cell | arc | when | input | width (ns) | load (pF) | table (mV) | bisection (mV) | error | result |" \
        "|---|---|---|---|---|---|---|---|---|---|---|"
    foreach result $results {
        set shown [lmap key {model fresh} {
            expr {[dict get $result $key] eq "none" ? "no flip" : [format %.1f [expr {[dict get $result $key] * 1000.0}]]}
        }]
        set error [expr {[dict get $result error] eq "" ? "" : [format %+.2f%% [dict get $result error]]}]
        lappend lines [format "| %s | %s | %s | %s | %s | %.4g | %.4g | %s | %s | %s | %s |" [dict get $result lib] [dict get $result cell] \
            [dict get $result arc] [when_text [dict get $result when]] [dict get $result level] [dict get $result width] \
            [dict get $result load] {*}$shown $error [expr {[dict get $result pass] ? "pass" : "MISS"}]]
    }
    lappend lines ""
    foreach lib $libs {
        set own [lmap result $results {expr {[dict get $result lib] eq $lib ? $result : [continue]}}]
        if {[llength $own]} {
            lappend lines "The worst $lib point is [describe [worst $own]]."
        }
    }
    set no_flip [llength [lmap result $results {expr {[dict get $result kind] eq "no_flip" ? 1 : [continue]}}]]
    lappend lines "" "$no_flip table entries hold no flip."

    # cost and method
    set record [file join $build immunity $corner.tcl]
    if {![file isfile $record]} {
        error "$record: missing, run bin/mazarc immunity first"
    }
    set cost [dict get [::mazarc::run::read_file $record] cost]
    lappend lines "" "## Cost" "" "| figure | value |" "|---|---|" \
        "| curves | [dict get $cost curves] |" \
        "| bisections | [dict get $cost bisections] |" \
        "| glitch transients | [dict get $cost transients] |" \
        "| brackets from neighbours that had to be widened | [dict get $cost widened] |" \
        "| decks | [dict get $cost decks] |" \
        "| deck CPU time (s) | [format %.0f [dict get $cost deck_seconds]] |" \
        "| stage wall time (s) | [format %.0f [dict get $cost wall]] |" \
        "" "The tables were made by `[dict get $cost generator]`, and decks found in the deck cache count no time."
    if {$::mazarc::immunity::liberty_groups} {
        lappend lines "" "## Liberty" "" "OpenSTA reads noise_immunity_low and noise_immunity_high groups under a noise_lut_template with no warning, so the written Liberty carries the tables of each arc state in its timing group as well. A table with a no-flip entry stays in the side model alone. OpenSTA reads a group with an undefined template or an unknown table variable with no warning either, so its silence shows only that the groups do no harm to it, not that it uses them."
    } else {
        lappend lines "" "## Liberty" "" "The noise immunity tables stay in the side model alone."
    }
    lappend lines "" "Made by `$generator`. Each table starts at the narrowest width at which a glitch of the full supply flips the output at each of three loads (fanout 1, 2 and 4 of the related pin) and ends at 5 ns. Both axes gain the midpoint of every interval whose midpoint misses a fresh bisection by more than 2.5%, in 1/width on the width axis and in load on the load axis, and heights are interpolated in the same variables. A bisection simulates both ends of its bracket first, stops at 1 mV or 12 steps, and records no flip where a glitch of the full supply leaves the output in its state. Each playback point is a fresh bisection from zero to the full supply with half the time step of the tables, at [format %g $bound]% of the table, at 0.3 or 0.7 of a width interval in 1/width and of a load interval, in the first, the middle and the last intervals."
    return [join $lines \n]\n
}

# the middle of the three starting loads, fanout 2, which stays on the axis as it grows
proc ::mazarc::check_immunity::middle_load {arc level} {
    set loads [dict get $arc noise_immunity_$level total_output_net_capacitance]
    set target [expr {2.0 * [lindex $loads 0]}]
    set chosen [lindex $loads 0]
    foreach load $loads {
        if {abs($load - $target) < abs($chosen - $target)} {
            set chosen $load
        }
    }
    return $chosen
}
