package require math::special

namespace eval ::mazarc::pnoise_report {
    variable couplings {input output supply}
    variable bin_low -0.05
    variable bin_high 0.05
    variable bin_width 0.005
    variable bar_limit 50
    variable reference_gap 0.07
    variable data_keys {corner generator bound window instants points energy crosscheck supplies cost}
    variable point_keys {lib cell arc when coupling vdd sigma sigma_p hold copies samples correct simulated analytic
        error judged pass name states}
    variable state_keys {samples correct simulated analytic}
    variable energy_keys {lib cell arc when vdd sigma simulated capacitance e_total e_switching}
    variable crosscheck_keys {lib cell arc when coupling vdd sigma sigma_p source samples simulated analytic}
    variable supply_keys {lib cell vdd hold crossing validated reason}
    variable cost_keys {cpu_seconds decks instants}
}

# histograms

# edges are rounded to 12 digits, so a value typed on an edge lands in the bin that edge opens
proc ::mazarc::pnoise_report::histogram {values low high width} {
    foreach name {low high width} {
        if {![string is double -strict [set $name]]} {
            error "histogram $name must be a number, got '[set $name]'"
        }
    }
    if {!($width > 0) || !($high > $low)} {
        error "histogram needs a positive width and high above low, got $low to $high by $width"
    }
    set count [expr {round(($high - $low) / $width)}]
    if {abs($count * $width - ($high - $low)) > 1e-9 * $width} {
        error "histogram range $low to $high is not a whole number of bins $width wide"
    }
    set edges {}
    for {set i 0} {$i <= $count} {incr i} {
        lappend edges [expr {double([format %.12g [expr {$low + $i * $width}]])}]
    }
    set counts [lrepeat $count 0]
    set under 0
    set over 0
    foreach value $values {
        if {![string is double -strict $value]} {
            error "histogram value '$value' is not a number"
        }
        if {$value < [lindex $edges 0]} {
            incr under
            continue
        }
        if {$value >= [lindex $edges end]} {
            incr over
            continue
        }
        set bin [expr {min($count - 1, max(0, int(floor(($value - $low) / $width))))}]
        while {$value < [lindex $edges $bin]} {
            incr bin -1
        }
        while {$value >= [lindex $edges $bin+1]} {
            incr bin
        }
        lset counts $bin [expr {[lindex $counts $bin] + 1}]
    }
    dict create edges $edges counts $counts under $under over $over
}

proc ::mazarc::pnoise_report::text_histogram {histogram {title ""}} {
    variable bar_limit
    set edges [dict get $histogram edges]
    set counts [dict get $histogram counts]
    set under [dict get $histogram under]
    set over [dict get $histogram over]
    set largest [tcl::mathfunc::max $under $over {*}$counts]
    set scale [expr {max(1, ($largest + $bar_limit - 1) / $bar_limit)}]
    set lines [list "```"]
    if {$title ne ""} {
        lappend lines $title
    }
    lappend lines [expr {$scale == 1 ? "one # a point" : "one # for every $scale points or part of them"}]
    set rows [list [list [format "below %+.3f" [lindex $edges 0]] $under]]
    foreach left [lrange $edges 0 end-1] right [lrange $edges 1 end] value $counts {
        lappend rows [list [format "\[%+.3f, %+.3f)" $left $right] $value]
    }
    lappend rows [list [format "%+.3f or above" [lindex $edges end]] $over]
    foreach row $rows {
        lassign $row range value
        lappend lines [string trimright [format "%-17s %5d %s" $range $value \
            [string repeat # [expr {($value + $scale - 1) / $scale}]]]]
    }
    lappend lines "```"
    join $lines \n
}

proc ::mazarc::pnoise_report::error_histogram {points coupling} {
    variable bin_low
    variable bin_high
    variable bin_width
    set values [lmap point $points {
        if {[dict get $point coupling] ne $coupling} continue
        dict get $point error
    }]
    histogram $values $bin_low $bin_high $bin_width
}

# gnuplot

proc ::mazarc::pnoise_report::find_tool {name path} {
    foreach folder [split $path :] {
        if {$folder eq ""} {
            set folder .
        }
        set candidate [file join $folder $name]
        if {[file isfile $candidate] && [file executable $candidate]} {
            return $candidate
        }
    }
    return ""
}

proc ::mazarc::pnoise_report::plot_path {folder corner} {
    file join $folder pnoise_histogram_$corner.png
}

# one PNG with a panel for every coupling, the under and over counts in the panel titles
proc ::mazarc::pnoise_report::plot {data folder} {
    variable couplings
    variable bin_low
    variable bin_high
    variable bin_width
    check_data $data
    set corner [dict get $data corner]
    set path [expr {[info exists ::env(PATH)] ? $::env(PATH) : ""}]
    set gnuplot [find_tool gnuplot $path]
    if {$gnuplot eq ""} {
        error "gnuplot is not on PATH ($path), so the p error histograms at $corner cannot be drawn"
    }
    set png [plot_path $folder $corner]
    set stem [file rootname $png]
    if {[string first ' $png] >= 0} {
        error "$png: a quote in the path cannot be passed to gnuplot"
    }

    set histograms [lmap coupling $couplings {error_histogram [dict get $data points] $coupling}]
    set lines [list "# bin centre, then points in the bin for [join $couplings {, }] coupling"]
    set edges [dict get [lindex $histograms 0] edges]
    set index 0
    foreach left [lrange $edges 0 end-1] right [lrange $edges 1 end] {
        set row [format %.4f [expr {($left + $right) / 2.0}]]
        foreach histogram $histograms {
            append row " [lindex [dict get $histogram counts] $index]"
        }
        lappend lines $row
        incr index
    }
    set table [::mazarc::flow::write_text $stem.dat [join $lines \n]\n]

    set script [list \
        "set terminal png size 1500,520 noenhanced" \
        "set output '$png'" \
        "set multiplot layout 1,[llength $couplings] title 'p error (analytic - simulated) at $corner, bins $bin_width wide'" \
        "set tmargin 4" \
        "set style fill solid 0.6 border -1" \
        "set boxwidth [format %g [expr {0.9 * $bin_width}]]" \
        "set xrange \[$bin_low:$bin_high\]" \
        "set xtics 0.02" \
        "set xlabel 'p error'" \
        "set ylabel 'points'"]
    set column 2
    foreach coupling $couplings histogram $histograms {
        set counts [dict get $histogram counts]
        set run [expr {[tcl::mathop::+ {*}$counts] + [dict get $histogram under] + [dict get $histogram over]}]
        set top [tcl::mathfunc::max 1 {*}$counts]
        lappend script \
            "set yrange \[0:[expr {$top + 1}]\]" \
            "set ytics [expr {max(1, ($top + 9) / 10)}]" \
            "set title '$coupling coupling, $run points, [dict get $histogram under] below, [dict get $histogram over] above'" \
            "plot '$table' using 1:$column with boxes notitle"
        incr column
    }
    lappend script "unset multiplot" "unset output"
    set source [::mazarc::flow::write_text $stem.gp [join $script \n]\n]

    file delete $png
    if {[catch {exec $gnuplot $source 2>@1} output]} {
        error "gnuplot failed on $source: [string trim $output]"
    }
    if {![file isfile $png] || [file size $png] == 0} {
        error "gnuplot wrote no PNG at $png from $source"
    }
    return $png
}

# energy

proc ::mazarc::pnoise_report::energy_analytic {capacitance sigma p} {
    foreach name {capacitance sigma p} {
        if {![string is double -strict [set $name]]} {
            error "E needs a number for $name, got '[set $name]'"
        }
    }
    if {!($p > 0.5) || !($p < 1.0)} {
        error "p of $p at C $capacitance pF, sigma $sigma V has no switching energy, because E is defined only for 0.5 < p < 1"
    }
    if {!($capacitance > 0) || !($sigma > 0)} {
        error "E needs a positive C and sigma, got C $capacitance pF, sigma $sigma V"
    }
    set inverse [expr {-[::math::special::invnorm [expr {1.0 - $p}]] / sqrt(2.0)}]
    expr {4.0 * $capacitance * $sigma * $sigma * $inverse * $inverse * 1000.0}
}

proc ::mazarc::pnoise_report::energy_gap {record} {
    set analytic [energy_analytic [dict get $record capacitance] [dict get $record sigma] [dict get $record simulated]]
    dict create e_analytic $analytic \
        gap_total [expr {([dict get $record e_total] - $analytic) / $analytic}] \
        gap_switching [expr {([dict get $record e_switching] - $analytic) / $analytic}]
}

proc ::mazarc::pnoise_report::worst {records key} {
    ::mazarc::check_vm::worst $records $key
}

# input checks

proc ::mazarc::pnoise_report::require {record keys what} {
    foreach key $keys {
        if {![dict exists $record $key]} {
            error "$what: no $key"
        }
    }
}

proc ::mazarc::pnoise_report::point_name {point} {
    set name "[dict get $point lib] [dict get $point cell] [dict get $point arc]"
    if {[dict get $point when] ne ""} {
        append name " when [dict get $point when]"
    }
    append name " ([dict get $point coupling]) at Vdd [dict get $point vdd] V, sigma [dict get $point sigma] V"
    if {[dict get $point sigma_p] ne ""} {
        append name ", sigma_p [dict get $point sigma_p] V"
    }
    return $name
}

# judged and pass must agree with the window and the bound, or the results table would tell a different story
proc ::mazarc::pnoise_report::check_point {point index bound window} {
    variable point_keys
    variable state_keys
    require $point $point_keys "point $index"
    set name [point_name $point]
    foreach key {vdd sigma samples correct simulated analytic error} {
        if {![string is double -strict [dict get $point $key]]} {
            error "$name: $key '[dict get $point $key]' is not a number"
        }
    }
    if {abs([dict get $point error] - ([dict get $point analytic] - [dict get $point simulated])) > 1e-6} {
        error "$name: error [dict get $point error] is not the analytic p less the simulated p"
    }
    if {[dict get $point coupling] ni {input output supply}} {
        error "$name: coupling '[dict get $point coupling]' is not input, output or supply"
    }
    foreach state {low high} {
        if {![dict exists $point states $state]} {
            error "$name: no $state output state"
        }
        require [dict get $point states $state] $state_keys "$name, $state output"
    }
    if {[dict get $point coupling] eq "supply"} {
        if {![dict exists $point substitution] || ![string is double -strict [dict get $point substitution]]} {
            error "$name: a supply point needs the p of the substitution"
        }
    }
    lassign $window least most
    set inside 0
    foreach key {simulated analytic} {
        if {[dict get $point $key] > $least && [dict get $point $key] < $most} {
            set inside 1
        }
    }
    if {[dict get $point judged] ne $inside} {
        error "$name: judged is '[dict get $point judged]', but the window $least < p < $most gives $inside"
    }
    if {$inside} {
        set expected [expr {abs([dict get $point error]) <= $bound}]
        if {[dict get $point pass] ne $expected} {
            error "$name: pass is '[dict get $point pass]', but an error of [dict get $point error] against $bound gives $expected"
        }
    } elseif {[dict get $point pass] ne ""} {
        error "$name: pass is '[dict get $point pass]' on a point that is not judged"
    }
}

proc ::mazarc::pnoise_report::check_data {data} {
    variable data_keys
    variable energy_keys
    variable crosscheck_keys
    variable supply_keys
    variable cost_keys
    require $data $data_keys "p noise data"
    require [dict get $data cost] $cost_keys "p noise cost"
    if {![llength [dict get $data points]]} {
        error "p noise data at [dict get $data corner]: no point to report"
    }
    set index 0
    foreach point [dict get $data points] {
        check_point $point $index [dict get $data bound] [dict get $data window]
        incr index
    }
    set outputs [lmap point [dict get $data points] {if {[dict get $point coupling] ne "output"} continue; set point}]
    if {[llength $outputs] && ![llength [dict get $data energy]]} {
        error "p noise data at [dict get $data corner]: [llength $outputs] output coupling points but no energy record"
    }
    if {![llength [dict get $data supplies]]} {
        error "p noise data at [dict get $data corner]: no supply record, so the validated supplies cannot be given"
    }
    foreach {name keys what} [list energy $energy_keys "energy record" crosscheck $crosscheck_keys "cross-check record" \
            supplies $supply_keys "supply record"] {
        set index 0
        foreach record [dict get $data $name] {
            require $record $keys "$what $index"
            incr index
        }
    }
    set instants [dict get $data cost instants]
    if {![string is double -strict $instants] || !($instants > 0)} {
        error "p noise cost: instants must be positive, got [dict get $data cost instants]"
    }
}

# report

proc ::mazarc::pnoise_report::short_name {lib cell} {
    regsub "^sky130_fd_sc_${lib}__" $cell ""
}

proc ::mazarc::pnoise_report::when_text {when} {
    expr {$when eq "" ? "(none)" : $when}
}

proc ::mazarc::pnoise_report::blank {value} {
    expr {$value eq "" ? "-" : $value}
}

proc ::mazarc::pnoise_report::nanoseconds {value} {
    if {$value eq ""} {
        return -
    }
    format %.4g [expr {$value * 1e9}]
}

proc ::mazarc::pnoise_report::result_text {point} {
    if {![dict get $point judged]} {
        set text "not judged"
    } elseif {[dict get $point pass]} {
        set text pass
    } else {
        set text MISS
    }
    if {[dict get $point name] ne ""} {
        append text " ([dict get $point name])"
    }
    return $text
}

proc ::mazarc::pnoise_report::point_cells {point} {
    list [dict get $point lib] [short_name [dict get $point lib] [dict get $point cell]] [dict get $point arc] \
        [when_text [dict get $point when]]
}

proc ::mazarc::pnoise_report::row {cells} {
    return "| [join $cells { | }] |"
}

proc ::mazarc::pnoise_report::rule {count} {
    return "|[string repeat ---| $count]"
}

proc ::mazarc::pnoise_report::libraries {data} {
    set libs {}
    foreach record [concat [dict get $data points] [dict get $data supplies]] {
        if {[dict get $record lib] ni $libs} {
            lappend libs [dict get $record lib]
        }
    }
    return $libs
}

proc ::mazarc::pnoise_report::results_table {data} {
    variable couplings
    set lines [list [row {library coupling {points run} {points judged} {worst judged error}
        {at cell, arc, when, Vdd, sigma, sigma_p (V)} misses}] [rule 7]]
    foreach lib [libraries $data] {
        foreach coupling $couplings {
            set own [lmap point [dict get $data points] {
                if {[dict get $point lib] ne $lib || [dict get $point coupling] ne $coupling} continue
                set point
            }]
            set judged [lmap point $own {if {![dict get $point judged]} continue; set point}]
            set misses [llength [lmap point $judged {if {[dict get $point pass]} continue; set point}]]
            if {![llength $own]} {
                lappend lines [row [list $lib $coupling 0 0 "not run" - -]]
            } elseif {![llength $judged]} {
                lappend lines [row [list $lib $coupling [llength $own] 0 "none judged" - 0]]
            } else {
                set chosen [worst $judged error]
                lappend lines [row [list $lib $coupling [llength $own] [llength $judged] \
                    [format %.4f [dict get $chosen error]] \
                    [join [list [short_name $lib [dict get $chosen cell]] [dict get $chosen arc] \
                        [when_text [dict get $chosen when]] [dict get $chosen vdd] [dict get $chosen sigma] \
                        [blank [dict get $chosen sigma_p]]] {, }] \
                    [expr {$misses ? "$misses MISS" : 0}]]]
            }
        }
    }
    return $lines
}

proc ::mazarc::pnoise_report::points_table {data} {
    set lines [list [row {library cell arc when coupling {Vdd (V)} {sigma (V)} {sigma_p (V)} {NT (ns)} samples
        simulated analytic error result}] [rule 14]]
    foreach point [dict get $data points] {
        lappend lines [row [concat [point_cells $point] [list [dict get $point coupling] [dict get $point vdd] \
            [dict get $point sigma] [blank [dict get $point sigma_p]] [nanoseconds [dict get $point hold]] \
            [dict get $point samples] [format %.4f [dict get $point simulated]] [format %.4f [dict get $point analytic]] \
            [format %.4f [dict get $point error]] [result_text $point]]]]
    }
    return $lines
}

proc ::mazarc::pnoise_report::states_table {data} {
    set lines [list [row {library cell arc when coupling {Vdd (V)} {sigma (V)} {sigma_p (V)}
        {low samples} {low simulated} {low analytic} {low error}
        {high samples} {high simulated} {high analytic} {high error}}] [rule 16]]
    foreach point [dict get $data points] {
        set cells [concat [point_cells $point] [list [dict get $point coupling] [dict get $point vdd] \
            [dict get $point sigma] [blank [dict get $point sigma_p]]]]
        foreach state {low high} {
            set own [dict get $point states $state]
            if {[dict get $own samples] == 0} {
                lappend cells 0 "no samples" [format %.4f [dict get $own analytic]] -
                continue
            }
            lappend cells [dict get $own samples] [format %.4f [dict get $own simulated]] \
                [format %.4f [dict get $own analytic]] \
                [format %.4f [expr {[dict get $own analytic] - [dict get $own simulated]}]]
        }
        lappend lines [row $cells]
    }
    return $lines
}

proc ::mazarc::pnoise_report::substitution_table {data} {
    set supply [lmap point [dict get $data points] {if {[dict get $point coupling] ne "supply"} continue; set point}]
    if {![llength $supply]} {
        return [list "No supply coupling point was run, so the substitution was not compared."]
    }
    set lines [list [row {library cell arc when {Vdd (V)} {sigma (V)} {sigma_p (V)} simulated {side model}
        {side model error} substitution {substitution error}}] [rule 12]]
    foreach point $supply {
        set simulated [dict get $point simulated]
        lappend lines [row [concat [point_cells $point] [list [dict get $point vdd] [dict get $point sigma] \
            [dict get $point sigma_p] [format %.4f $simulated] [format %.4f [dict get $point analytic]] \
            [format %.4f [dict get $point error]] [format %.4f [dict get $point substitution]] \
            [format %.4f [expr {[dict get $point substitution] - $simulated}]]]]]
    }
    return $lines
}

proc ::mazarc::pnoise_report::histogram_lines {data} {
    variable couplings
    variable bin_low
    variable bin_high
    variable bin_width
    set lines {}
    foreach coupling $couplings {
        set count [llength [lmap point [dict get $data points] {
            if {[dict get $point coupling] ne $coupling} continue
            set point
        }]]
        lappend lines "### $coupling coupling" ""
        if {!$count} {
            lappend lines "No $coupling coupling point was run." ""
            continue
        }
        lappend lines [text_histogram [error_histogram [dict get $data points] $coupling] \
            "p error (analytic - simulated) of $count points, judged or not"] ""
    }
    lappend lines "Bins are $bin_width wide from $bin_low to $bin_high and closed on the left. The same histograms are drawn in `pnoise_histogram_[dict get $data corner].png` beside this report."
    return $lines
}

proc ::mazarc::pnoise_report::energy_lines {data} {
    variable reference_gap
    if {![llength [dict get $data energy]]} {
        return [list "No output coupling point was run, so no energy was compared."]
    }
    set lines [list [row {library cell arc when {Vdd (V)} {C (pF)} {sigma (V)} {simulated p} {E total (fJ)}
        {E less leakage (fJ)} {E analytic (fJ)} {gap total} {gap less leakage}}] [rule 13]]
    set totals {}
    set switchings {}
    set refused 0
    foreach record [dict get $data energy] {
        set cells [concat [point_cells $record] [list [dict get $record vdd] [dict get $record capacitance] \
            [dict get $record sigma] [format %.4f [dict get $record simulated]] [format %.3f [dict get $record e_total]] \
            [format %.3f [dict get $record e_switching]]]]
        set p [dict get $record simulated]
        if {[string is double -strict $p] && $p > 0.5 && $p < 1.0} {
            set gap [energy_gap $record]
            lappend totals [dict get $gap gap_total]
            lappend switchings [dict get $gap gap_switching]
            lappend cells [format %.3f [dict get $gap e_analytic]] [format %.1f%% [expr {100.0 * [dict get $gap gap_total]}]] \
                [format %.1f%% [expr {100.0 * [dict get $gap gap_switching]}]]
        } else {
            incr refused
            lappend cells "no E at p = $p" - -
        }
        lappend lines [row $cells]
    }
    lappend lines ""
    set text "E analytic is 4 C sigma^2 \[erfinv(2p - 1)\]^2 at the simulated p, with C the fanout-of-four capacitance, and each gap is (E - E analytic) / E analytic. E total is the supply energy of one switching step with the leakage, and E less leakage takes off the leakage over the hold."
    if {[llength $totals]} {
        set mean_total [expr {[tcl::mathop::+ {*}[lmap gap $totals {expr {abs($gap)}}]] / [llength $totals]}]
        set mean_switching [expr {[tcl::mathop::+ {*}[lmap gap $switchings {expr {abs($gap)}}]] / [llength $switchings]}]
        append text [format " The average gap size over %d records is %.1f%% on the total energy and %.1f%% less leakage," \
            [llength $totals] [expr {100.0 * $mean_total}] [expr {100.0 * $mean_switching}]]
        append text [format " against the %.0f%% average difference in E at fixed p between simulation and the analytic model that \"Probabilistic CMOS switch realization by exploiting noise\" (section 4.3.1) reports for an inverter in a 0.25 um process. Note that its simulated energy included the short-circuit and leakage energy, so the total energy is the nearer comparison." \
            [expr {100.0 * $reference_gap}]]
    } else {
        append text " No record has 0.5 < p < 1, so no average gap is given."
    }
    if {$refused} {
        append text " Records with no E at their simulated p ($refused of [llength [dict get $data energy]]) are left out of the average."
    }
    lappend lines $text
    return $lines
}

proc ::mazarc::pnoise_report::crosscheck_table {data} {
    if {![llength [dict get $data crosscheck]]} {
        return [list "No trnoise cross-check was run at this corner."]
    }
    set lines [list [row {library cell arc when coupling {Vdd (V)} {sigma (V)} {sigma_p (V)} source samples
        simulated analytic difference}] [rule 13]]
    foreach record [dict get $data crosscheck] {
        lappend lines [row [concat [point_cells $record] [list [dict get $record coupling] [dict get $record vdd] \
            [dict get $record sigma] [blank [dict get $record sigma_p]] [dict get $record source] \
            [dict get $record samples] [format %.4f [dict get $record simulated]] \
            [format %.4f [dict get $record analytic]] \
            [format %.4f [expr {[dict get $record analytic] - [dict get $record simulated]}]]]]]
    }
    return $lines
}

# a supply is validated for a library when every record of that library at that supply is
proc ::mazarc::pnoise_report::supply_lines {data} {
    set lines [list [row {library cell {Vdd (V)} {NT (ns)} {crossing (ns)} validated reason}] [rule 7]]
    foreach record [dict get $data supplies] {
        lappend lines [row [list [dict get $record lib] [short_name [dict get $record lib] [dict get $record cell]] \
            [dict get $record vdd] [nanoseconds [dict get $record hold]] [nanoseconds [dict get $record crossing]] \
            [expr {[dict get $record validated] ? "yes" : "no"}] [blank [dict get $record reason]]]]
    }
    lappend lines "" [row {library {supplies read} {validated range (V)} {not validated at (V)}}] [rule 4]
    foreach lib [libraries $data] {
        set state [dict create]
        foreach record [dict get $data supplies] {
            if {[dict get $record lib] ne $lib} {
                continue
            }
            set vdd [dict get $record vdd]
            if {![dict exists $state $vdd]} {
                dict set state $vdd 1
            }
            if {![dict get $record validated]} {
                dict set state $vdd 0
            }
        }
        set supplies [lsort -real [dict keys $state]]
        set good [lmap vdd $supplies {if {![dict get $state $vdd]} continue; set vdd}]
        set bad [lmap vdd $supplies {if {[dict get $state $vdd]} continue; set vdd}]
        if {![llength $supplies]} {
            lappend lines [row [list $lib 0 "none read" -]]
        } elseif {![llength $good]} {
            lappend lines [row [list $lib [llength $supplies] "none validated" [join $bad {, }]]]
        } else {
            lappend lines [row [list $lib [llength $supplies] "[lindex $good 0] to [lindex $good end]" \
                [expr {[llength $bad] ? [join $bad {, }] : "-"}]]]
        }
    }
    return $lines
}

proc ::mazarc::pnoise_report::report {data} {
    check_data $data
    set corner [dict get $data corner]
    set bound [dict get $data bound]
    lassign [dict get $data window] least most
    set points [dict get $data points]
    set judged [lmap point $points {if {![dict get $point judged]} continue; set point}]
    set misses [llength [lmap point $judged {if {[dict get $point pass]} continue; set point}]]
    set unjudged [expr {[llength $points] - [llength $judged]}]

    set lines [list "# p against transient noise at $corner" ""]
    lappend lines {*}[results_table $data] ""
    lappend lines "$misses of [llength $judged] judged points miss $bound, and $unjudged of [llength $points] points lie outside the window by both values and are not judged." ""
    lappend lines "Made by `[dict get $data generator]`. Each copy of a deck runs [dict get $data instants] instants of seeded trrandom noise of type 2 (Gaussian), every value held for NT, and the simulated p is the share of instants at which the output reads correct. A point is judged when $least < p < $most by the analytic or the simulated value, and a judged point passes when the analytic p of the side model lies within $bound (absolute) of the simulated p. The error is the analytic p less the simulated p." ""

    lappend lines "## Points" "" {*}[points_table $data] ""
    lappend lines "## Output states" "" {*}[states_table $data] "" \
        "The low and high columns are the two output states of the formula, each the probability that the output reads correct in that state. They are not gated." ""
    lappend lines "## Supply coupling against the substitution" "" {*}[substitution_table $data] "" \
        "The substitution puts sigma_a = sqrt(sigma^2 + sigma_p^2) into both terms of the thermal formula, beside the supply p of the side model (Eq. (26) with the terms of a flipped output from the transistors). Both errors are the analytic p less the simulated p, and neither column of the substitution is gated." ""
    lappend lines "## Error histograms" "" {*}[histogram_lines $data] ""
    lappend lines "## Energy at the simulated p" "" {*}[energy_lines $data] ""
    lappend lines "## Cross-check with trnoise" "" {*}[crosscheck_table $data] "" \
        "The cross-check runs points of the check again with a trnoise source in place of trrandom. It is not gated." ""
    lappend lines "## Validated supplies of input coupling" "" {*}[supply_lines $data] "" \
        "The crossing is the longest time, over the arc states of the cell and both input edges, that the output takes to cross Vm after its related pin steps from a rail to 10 mV beyond Vm. NT is five times the crossing and never below 1 ns. A supply is validated for input coupling when the output crossed within the 10 ms horizon, and a library's range runs from its lowest to its highest validated supply. Every supply that is not validated is listed beside the range." ""

    if {[dict exists $data below] && [llength [dict get $data below]]} {
        lappend lines "## Arc states below their supply axis" "" [row {library cell arc when {Vdd (V)} {axis starts at (V)}}] [rule 6]
        foreach item [dict get $data below] {
            lassign $item lib cell arc when vdd start
            lappend lines [row [list $lib $cell $arc [expr {$when eq "" ? "(none)" : $when}] $vdd $start]]
        }
        lappend lines "" "These arc states have no unity-gain pair around Vm at the Vdd of the set, so the side model holds no Vm there and they are not run at it." ""
    }

    set cost [dict get $data cost]
    lappend lines "## Cost" "" [row {{CPU time (s)} decks instants {CPU time per instant (ms)}}] [rule 4] \
        [row [list [format %.1f [dict get $cost cpu_seconds]] [dict get $cost decks] [dict get $cost instants] \
            [format %.4g [expr {1000.0 * [dict get $cost cpu_seconds] / [dict get $cost instants]}]]]] "" \
        "The CPU time adds the wall time of every p, trnoise and energy deck that ran in this command, each on one ngspice thread, and a deck taken from the cache counts nothing. The instants are those of the copies of the p decks. The hold decks are not counted."
    return [join $lines \n]\n
}
