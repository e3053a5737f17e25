namespace eval ::mazarc::check_immunity {
    variable bound 5.0
    # interval and fraction on the width axis (in 1/width) and on the load axis, for each point of a table
    variable points {{first 0.3 last 0.7} {last 0.7 first 0.3} {middle 0.7 middle 0.3}}
    variable report_widths {0.05 0.2 1.0}
    variable twin_width 0.5
    # the fresh bisections take half the time step of the tables, so a height that moves with the
    # step shows as a miss
    variable step_scale 0.5
    # interval and fraction on the width axis (in width) and on the load axis of the points where
    # each Liberty table is read linearly, as a Liberty reader reads it. The middle in width is where
    # that read errs most, and the refinement simulated only the middle in 1/width.
    variable liberty_points {{first 0.5 last 0.7} {second 0.5 first 0.3}}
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
        second {
            if {$count < 2} {
                error "an axis of [llength $axis] points has no second interval"
            }
            return 1
        }
        last {return [expr {$count - 1}]}
        middle {return [expr {$count / 2}]}
        default {error "unknown interval '$which', expected first, second, last or middle"}
    }
}

# a point at SHARE of interval WHICH of AXIS, in 1/value where INVERSE is set
proc ::mazarc::check_immunity::place {axis which share inverse} {
    set i [interval $axis $which]
    set low [lindex $axis $i]
    set high [lindex $axis $i+1]
    if {$inverse} {
        return [expr {1.0 / (1.0 / $low - $share * (1.0 / $low - 1.0 / $high))}]
    }
    expr {$low + $share * ($high - $low)}
}

# a Liberty point's fraction must lie between 0.2 and 0.8, and the middle is allowed, because the
# refinement simulated the middle in 1/width, not in width
proc ::mazarc::check_immunity::liberty_fraction {value} {
    if {![string is double -strict $value] || $value < 0.2 || $value > 0.8} {
        error "a Liberty point's fraction must lie between 0.2 and 0.8, got '$value'"
    }
    return $value
}

# the points of SPECS on one table, each a width in ns and a load in pF, the width placed in
# 1/width where INVERSE is set and each fraction passed through VALIDATE
proc ::mazarc::check_immunity::placed {table specs inverse validate} {
    set widths [dict get $table input_noise_width]
    set loads [dict get $table total_output_net_capacitance]
    lmap point $specs {
        lassign $point width_at width_fraction load_at load_fraction
        list [place $widths $width_at [$validate $width_fraction] $inverse] [place $loads $load_at [$validate $load_fraction] 0]
    }
}

# the playback points of one table
proc ::mazarc::check_immunity::table_points {table} {
    variable points
    placed $table $points 1 fraction
}

# the Liberty points of one table, linear on both axes
proc ::mazarc::check_immunity::liberty_table_points {table} {
    variable liberty_points
    placed $table $liberty_points 0 liberty_fraction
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

# Liberty

# the written Liberty must give its tables in ns and pF under templates on input_noise_width and
# total_output_net_capacitance; the names of those templates
proc ::mazarc::check_immunity::liberty_templates {path} {
    if {![file isfile $path]} {
        error "$path: missing, run bin/mazarc immunity first"
    }
    set header [::mazarc::liberty::library_header $path]
    foreach {key expected} {time_unit 1ns capacitive_load_unit {1 pf}} {
        if {[catch {::mazarc::liberty::attribute $header $key} value] || $value ne $expected} {
            error "$path: $key is not $expected, the unit that the noise immunity tables are read in"
        }
    }
    set names {}
    foreach template [::mazarc::liberty::children $header noise_lut_template] {
        foreach {key expected} {variable_1 input_noise_width variable_2 total_output_net_capacitance} {
            if {[catch {::mazarc::liberty::attribute $template $key} value] || $value ne $expected} {
                error "$path: noise_lut_template [dict get $template name] has no $key : $expected"
            }
        }
        lappend names [dict get $template name]
    }
    return $names
}

# the arc state of BENCHES that owns a timing group: the one of its when, or the only state of its arc
# for a group without a when
proc ::mazarc::check_immunity::owner {benches related pin when} {
    set states [lmap bench $benches {
        expr {[dict get $bench related_pin] eq $related && [dict get $bench pin] eq $pin ? $bench : [continue]}
    }]
    if {$when eq ""} {
        return [expr {[llength $states] == 1 ? [lindex $states 0] : ""}]
    }
    foreach bench $states {
        if {[dict get $bench when] eq $when} {
            return $bench
        }
    }
    return ""
}

# the noise immunity tables of CELL in the written Liberty as index_1, index_2 and rows, keyed by
# related pin, pin, the owning state's when and level; a group that no arc state owns fails
proc ::mazarc::check_immunity::liberty_tables {path cell benches templates} {
    set found {}
    set group [::mazarc::liberty::cell_group $path $cell]
    foreach pin [::mazarc::liberty::children $group pin] {
        set name [dict get $pin name]
        foreach timing [::mazarc::liberty::children $pin timing] {
            set related [::mazarc::liberty::attribute $timing related_pin]
            set when [expr {[catch {::mazarc::liberty::attribute $timing when} text] ? "" : $text}]
            foreach level {low high} {
                set kind noise_immunity_$level
                set children [::mazarc::liberty::children $timing $kind]
                if {![llength $children]} {
                    continue
                }
                set where "$path: $cell $related to $name when \"$when\""
                set bench [owner $benches $related $name $when]
                if {$bench eq ""} {
                    error "$where: a $kind group that no arc state owns"
                }
                foreach child $children {
                    if {[dict get $child name] ni $templates} {
                        error "$where: $kind uses the template [dict get $child name], which the library does not define"
                    }
                }
                dict set found [list $related $name [dict get $bench when] $level] [::mazarc::check_offgrid::table $timing $kind $where $path]
            }
        }
    }
    return $found
}

# a Liberty table read linearly in width and load
proc ::mazarc::check_immunity::liberty_value {table width load} {
    ::mazarc::timing::lookup [dict get $table index_1] [dict get $table index_2] [dict get $table rows] $width $load
}

# the fixed Liberty points, each a dict of corner, lib, cell, related_pin, pin, when, level, width in
# ns and load in pF
proc ::mazarc::check_immunity::load_points {path} {
    if {![file isfile $path]} {
        error "$path: point list is missing"
    }
    if {[catch {source $path} points]} {
        error "$path: $points"
    }
    foreach point $points {
        if {[catch {dict size $point}]} {
            error "$path: '$point' is not a point"
        }
        foreach key {corner lib cell related_pin pin when level width load} {
            if {![dict exists $point $key]} {
                error "$path: no $key in the point '$point'"
            }
        }
        if {[dict get $point level] ni {low high}} {
            error "$path: level '[dict get $point level]' is not low or high"
        }
        foreach key {width load} {
            set value [dict get $point $key]
            if {![string is double -strict $value] || !($value > 0)} {
                error "$path: $key '$value' is not a positive number"
            }
        }
    }
    return $points
}

# the fixed points of one table, named by the corner, lib, cell, related_pin, pin, when and level of STATE
proc ::mazarc::check_immunity::fixed_of {points state} {
    lmap point $points {
        dict for {key value} $state {
            if {[dict get $point $key] ne $value} {
                set point ""
                break
            }
        }
        expr {$point eq "" ? [continue] : $point}
    }
}

proc ::mazarc::check_immunity::run {chosen corner build generator {fixed ""}} {
    set models [::mazarc::noise::sidemodels $chosen $corner $build]
    set fixed_points [expr {$fixed eq "" ? {} : [load_points $fixed]}]
    set judged_fixed 0
    set entries {}
    dict for {key entry} [::mazarc::noise::cells $chosen $corner $build 0] {
        lassign $key lib cell
        set model [dict get $models $lib $cell]
        set name [::mazarc::kit::cell_name $lib $cell]
        set path [file join $build liberty mazarc_${lib}__$corner.lib]
        set benches [dict get $entry benches]
        set arcs [lmap bench $benches {
            set arc [::mazarc::sidemodel::find_arc $model [dict get $bench related_pin] [dict get $bench pin] [dict get $bench when]]
            foreach group [::mazarc::sidemodel::immunity_groups] {
                if {![dict exists $arc $group]} {
                    error "[::mazarc::sidemodel::describe $arc] of [dict get $model name]: no $group table, run bin/mazarc immunity first"
                }
            }
            set arc
        }]
        set liberty [liberty_tables $path $name $benches [liberty_templates $path]]
        foreach bench $benches arc $arcs {
            foreach level {0 1} {
                set level_name [::mazarc::immunity::level_name $level]
                set group noise_immunity_$level_name
                set table [dict get $arc $group]
                set where "[::mazarc::noise::bench_name $bench] input $level_name"
                set liberty_key [list [dict get $bench related_pin] [dict get $bench pin] [dict get $bench when] $level_name]
                set written [expr {[dict exists $liberty $liberty_key] ? [dict get $liberty $liberty_key] : ""}]
                set expected [expr {$::mazarc::immunity::liberty_groups && ![llength [no_flips $table]]}]
                if {$expected && $written eq ""} {
                    error "$path: no $group group for $where"
                }
                if {!$expected && $written ne ""} {
                    error "$path: a $group group for $where, which the writer keeps in the side model alone"
                }

                # side-model points, read in both where the Liberty has the table
                set points {}
                foreach point [table_points $table] {
                    lassign $point width load
                    dict lappend points [list $width $load] [list "side model" [::mazarc::sidemodel::immunity_value $arc $level_name $width $load] height table]
                    if {$written ne ""} {
                        dict lappend points [list $width $load] [list Liberty [liberty_value $written $width $load] height table]
                    }
                }
                foreach point [no_flips $table] {
                    dict lappend points $point [list "side model" none no_flip table]
                }
                if {$written ne ""} {
                    set axes [dict create input_noise_width [dict get $written index_1] total_output_net_capacitance [dict get $written index_2]]
                    foreach point [liberty_table_points $axes] {
                        dict lappend points $point [list Liberty [liberty_value $written {*}$point] height table]
                    }
                    set state [dict create corner $corner lib $lib cell $cell level $level_name]
                    foreach key {related_pin pin when} {
                        dict set state $key [dict get $bench $key]
                    }
                    foreach point [fixed_of $fixed_points $state] {
                        set width [dict get $point width]
                        set load [dict get $point load]
                        if {[catch {liberty_value $written $width $load} value]} {
                            error "$fixed: the point at $width ns and $load pF of $where: $value"
                        }
                        dict lappend points [list $width $load] [list Liberty $value height fixed]
                        incr judged_fixed
                    }
                }

                dict for {point reads} $points {
                    lassign $point width load
                    lappend entries [dict create cell "$lib/$name" bench $bench lib $lib name $cell \
                        level $level width $width load $load reads $reads \
                        point [dict create kind height level $level load $load width $width low 0 high [dict get $bench vdd] \
                            scale $::mazarc::check_immunity::step_scale]]
                }
            }
        }
    }
    if {![llength $entries]} {
        error "no noise immunity point to play back"
    }

    # a fixed point of this corner and selection that no table took is not a point of any arc state
    set wanted [llength [lmap point $fixed_points {
        expr {[dict get $point corner] eq $corner && [dict exists $chosen [dict get $point lib]]
            && [dict get $point cell] in [dict get $chosen [dict get $point lib]] ? 1 : [continue]}
    }]]
    if {$wanted != $judged_fixed} {
        error "$fixed: [expr {$wanted - $judged_fixed}] of $wanted points of the chosen cells at $corner match no Liberty table"
    }

    puts "playback: [llength $entries] fresh bisections"
    set results {}
    foreach entry $entries measured [::mazarc::immunity::simulate $entries $build playback] {
        set bench [dict get $entry bench]
        set name [format "%s input %s at %.4g ns and %.4g pF" [::mazarc::noise::bench_name $bench] \
            [::mazarc::immunity::level_name [dict get $entry level]] [dict get $entry width] [dict get $entry load]]
        set fresh [dict get [::mazarc::immunity::height_result $name $bench [dict get $entry level] $measured] height]
        foreach read [dict get $entry reads] {
            lassign $read reader value kind origin
            lappend results [dict merge [judge $value $fresh] [dict create lib [dict get $entry lib] \
                cell [dict get $entry name] arc "[dict get $bench related_pin] to [dict get $bench pin]" when [dict get $bench when] \
                level [::mazarc::immunity::level_name [dict get $entry level]] width [dict get $entry width] load [dict get $entry load] \
                kind $kind read $reader origin $origin]]
        }
    }

    set path [file join $build reports immunity_$corner.md]
    ::mazarc::flow::write_text $path [report $corner $models $results $build $generator [llength $fixed_points] $judged_fixed]
    puts "wrote $path"
    set misses [lmap result $results {expr {[dict get $result pass] ? [continue] : $result}}]
    foreach reader {"side model" Liberty} {
        foreach lib [lsort -unique [lmap result $results {dict get $result lib}]] {
            set own [lmap result $results {expr {[dict get $result lib] eq $lib && [dict get $result read] eq $reader ? $result : [continue]}}]
            if {[llength $own]} {
                puts "playback: worst $lib point read from the $reader [describe [worst $own]]"
            }
        }
    }
    puts "playback: [llength $misses] of [llength $results] reads miss"
    if {[llength $misses]} {
        error "[llength $misses] of [llength $results] noise immunity reads miss 5% or flip where the table has no flip"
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
proc ::mazarc::check_immunity::report {corner models results build generator fixed_count judged_fixed} {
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

    # playback in the side model and in the Liberty
    set side [lmap result $results {expr {[dict get $result read] eq "side model" ? $result : [continue]}}]
    set written [lmap result $results {expr {[dict get $result read] eq "Liberty" ? $result : [continue]}}]
    lappend lines "" "## Playback" "" "The side model read in 1/width and linearly in load." "" {*}[result_rows $side 0] "" \
        {*}[worst_lines $side $libs]
    set no_flip [llength [lmap result $side {expr {[dict get $result kind] eq "no_flip" ? 1 : [continue]}}]]
    lappend lines "" "$no_flip table entries hold no flip."

    lappend lines "" "## Liberty read linearly" "" \
        "The noise_immunity groups of the written Liberty (build/liberty) read linearly in width and in load, as a Liberty reader interpolates them, against the same fresh bisections. The table points are the side model's playback points and, in every table, the middle in width of the first width interval at 0.7 of the last load interval and of the second width interval at 0.3 of the first load interval. The fixed points come from the fixed list, $judged_fixed of whose $fixed_count points lie on the tables judged here." "" \
        {*}[result_rows $written 1] "" {*}[worst_lines $written $libs]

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
    lappend lines "" "Made by `$generator`. Each table starts at the narrowest width at which a glitch of the full supply flips the output at each of three loads (fanout 1, 2 and 4 of the related pin) and ends at 5 ns. Both axes gain the midpoint of every interval whose midpoint misses a fresh bisection by more than 2.5%, the middle in 1/width on the width axis and the middle in load on the load axis. A width midpoint is judged in 1/width, as the side model reads the table, and linearly in width, as a Liberty reader reads the same table. A bisection simulates both ends of its bracket first, stops at 1 mV or 12 steps, and records no flip where a glitch of the full supply leaves the output in its state. Each playback point is a fresh bisection from zero to the full supply with half the time step of the tables, at [format %g $bound]% of the table, at 0.3 or 0.7 of a width interval in 1/width and of a load interval, in the first, the middle and the last intervals."
    return [join $lines \n]\n
}

# a sentence naming the worst of RESULTS in each library of LIBS that has one
proc ::mazarc::check_immunity::worst_lines {results libs} {
    set lines {}
    foreach lib $libs {
        set own [lmap result $results {expr {[dict get $result lib] eq $lib ? $result : [continue]}}]
        if {[llength $own]} {
            lappend lines "The worst $lib point is [describe [worst $own]]."
        }
    }
    return $lines
}

# the playback table of RESULTS, with the origin of each point where ORIGIN is set
proc ::mazarc::check_immunity::result_rows {results origin} {
    set header "| library | cell | arc | when | input | width (ns) | load (pF) |[expr {$origin ? " point |" : ""}] table (mV) | bisection (mV) | error | result |"
    set lines [list $header "|[string repeat ---| [expr {$origin ? 12 : 11}]]"]
    foreach result $results {
        set shown [lmap key {model fresh} {
            expr {[dict get $result $key] eq "none" ? "no flip" : [format %.1f [expr {[dict get $result $key] * 1000.0}]]}
        }]
        set error [expr {[dict get $result error] eq "" ? "" : [format %+.2f%% [dict get $result error]]}]
        set row [format "| %s | %s | %s | %s | %s | %.4g | %.4g |" [dict get $result lib] [dict get $result cell] \
            [dict get $result arc] [when_text [dict get $result when]] [dict get $result level] [dict get $result width] [dict get $result load]]
        if {$origin} {
            append row " [dict get $result origin] |"
        }
        append row [format " %s | %s | %s | %s |" {*}$shown $error [expr {[dict get $result pass] ? "pass" : "MISS"}]]
        lappend lines $row
    }
    return $lines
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
