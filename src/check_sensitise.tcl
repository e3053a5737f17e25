namespace eval ::mazarc::check_sensitise {
    # an output within 10% of a rail is at that level
    variable rail_share 0.1
    # current into an output held at vdd/2: driven above, off below
    variable driven_amps 1e-6
    variable off_amps 1e-8
}

# one point per arc state and level of the related pin
proc ::mazarc::check_sensitise::plan {view} {
    set points {}
    foreach arc [dict get $view arcs] {
        foreach state [dict get $arc states] {
            foreach level {0 1} {
                lappend points [dict create arc $arc state $state level $level \
                    levels [dict replace [dict get $state sides] [dict get $arc related_pin] $level]]
            }
        }
    }
    return $points
}

proc ::mazarc::check_sensitise::deck {lib corner view points} {
    set settings [::mazarc::kit::corner $corner]
    set vdd [dict get $settings vdd]
    set graph [dict get $view graph]
    set inputs [::mazarc::flow::inputs $graph]
    set outputs [::mazarc::logic::ports_with $graph direction output]
    set bench [dict create cell [dict get $graph cell] netlist [file normalize [dict get $view netlist]] \
        ports [dict get $graph ports] supplies [::mazarc::timing::supplies $graph] \
        section [dict get $settings section] vdd $vdd temp [dict get $settings temp]]

    set open [lmap port [dict get $graph ports] {expr {$port in $outputs ? "open_$port" : $port}}]
    set forced [lmap port [dict get $graph ports] {expr {$port in $outputs ? "forced_$port" : $port}}]
    set lines {}
    foreach point $points index [lsearch -all $points *] {
        foreach pin $inputs {
            if {![dict exists $point levels $pin]} {
                error "[dict get $graph cell]: point $index sets no level on $pin"
            }
            lappend lines "alterparam level_$pin = [expr {[dict get $point levels $pin] ? $vdd : 0}]"
        }
        set pin [dict get $point arc pin]
        lappend lines reset op "echo \"point = $index level = \$&v(open_$pin) drive = \$&i(vforce_$pin)\" >> measure.txt"
    }

    set values [::mazarc::timing::common_values $bench]
    dict unset values connections
    dict set values state_params [join [lmap pin $inputs {format "level_%s=0" $pin}]]
    dict set values input_sources [join [lmap pin $inputs {format "vinput_%s %s 0 {level_%s}" $pin $pin $pin}] \n]
    dict set values open_connections $open
    dict set values forced_connections $forced
    dict set values force_sources [join [lmap pin $outputs {format "vforce_%s forced_%s 0 {vdd/2}" $pin $pin}] \n]
    dict set values points [join $lines \n]
    return [::mazarc::deck::fill [::mazarc::deck::template sensitise] $values]
}

# what the arc state says of its output at each level of the related pin
proc ::mazarc::check_sensitise::expected {arc state level} {
    set type [dict get $arc timing_type]
    set positive [expr {[dict get $state sense] eq "positive_unate"}]
    switch -- $type {
        combinational {
            return [expr {$positive == $level ? "high" : "low"}]
        }
        three_state_enable {
            return [expr {$positive == $level ? "driven" : "off"}]
        }
        three_state_disable {
            return [expr {$positive == $level ? "off" : "driven"}]
        }
    }
    error "timing_type $type has no expected output"
}

# what the transistors did: high, low, driven (a rail, with drive) or off (no drive)
proc ::mazarc::check_sensitise::observed {vdd measured} {
    variable rail_share
    variable driven_amps
    variable off_amps
    foreach key {level drive} {
        if {![dict exists $measured $key]} {
            error "no $key in the measure"
        }
    }
    set level [dict get $measured level]
    set drive [expr {abs([dict get $measured drive])}]
    if {$drive < $off_amps} {
        return off
    }
    if {$drive <= $driven_amps} {
        return [format "undecided (%.3g A into vdd/2)" $drive]
    }
    if {abs($level - $vdd) <= $rail_share * $vdd} {
        return high
    }
    if {abs($level) <= $rail_share * $vdd} {
        return low
    }
    return [format "between rails (%.3f V)" $level]
}

proc ::mazarc::check_sensitise::agrees {expected observed} {
    if {$expected eq "driven"} {
        return [expr {$observed in {high low}}]
    }
    return [expr {$expected eq $observed}]
}

proc ::mazarc::check_sensitise::run {chosen corner build generator} {
    set vdd [dict get [::mazarc::kit::corner $corner] vdd]
    set jobs {}
    set plans {}
    dict for {lib cells} $chosen {
        foreach cell $cells {
            set view [::mazarc::flow::cell_view $lib $cell $build]
            set points [plan $view]
            if {![llength $points]} {
                error "[dict get $view name]: no arc state to sensitise"
            }
            set name "$lib/[dict get $view name]/sensitise"
            lappend jobs [dict create name $name text [deck $lib $corner $view $points] points [llength $points]]
            dict set plans $name [list $lib $cell $points]
        }
    }
    if {![llength $jobs]} {
        error "no cell to sensitise"
    }
    set measured [::mazarc::run::batch $jobs -root $build]

    set rows {}
    set misses 0
    set count 0
    dict for {name entry} $plans {
        lassign $entry lib cell points
        foreach point $points result [dict get $measured $name] {
            set arc [dict get $point arc]
            set state [dict get $point state]
            set want [expected $arc $state [dict get $point level]]
            set got [observed $vdd $result]
            set pass [agrees $want $got]
            incr count
            if {!$pass} {
                incr misses
            }
            lappend rows [format "| %s | %s | %s to %s | %s | %s | %s | %s=%d | %s | %s | %.3f | %.3g | %s |" \
                $lib $cell [dict get $arc related_pin] [dict get $arc pin] [dict get $arc timing_type] \
                [expr {[dict get $state when] eq "" ? "(none)" : [dict get $state when]}] [dict get $state sense] \
                [dict get $arc related_pin] [dict get $point level] $want $got \
                [dict get $result level] [dict get $result drive] [expr {$pass ? "pass" : "MISS"}]]
        }
    }
    set lines [list "# Arc sensitisation at $corner" "" \
        "| library | cell | arc | timing_type | when | sense | related pin | expected | ngspice | output (V) | current into vdd/2 (A) | result |" \
        "|---|---|---|---|---|---|---|---|---|---|---|---|" {*}$rows "" \
        "Made by `$generator`. Each arc state is solved at DC with its side inputs at the levels of its when and the related pin low and then high, on one copy of the cell with its output open and one with its output held at vdd/2. An output is high or low within 10% of the rail, driven above 1 uA into vdd/2 and off below 10 nA. $misses of $count points disagree with the derived arcs."]
    ::mazarc::flow::write_text [file join $build reports sensitise_$corner.md] [join $lines \n]\n
    puts "arc sensitisation: $misses of $count points disagree with the derived arcs; wrote [file join $build reports sensitise_$corner.md]"
    if {$misses} {
        error "$misses of $count sensitisation points disagree with the derived arcs"
    }
    return $count
}
