namespace eval ::mazarc::flow {}

proc ::mazarc::flow::write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# reader, function and arcs of one cell; a check that plays a model back reads the normalised
# netlist that the stages wrote, so that it simulates the netlist as it is in the build
proc ::mazarc::flow::cell_view {lib cell build {write 1}} {
    set name [::mazarc::kit::cell_name $lib $cell]
    set graph [::mazarc::netlist::read_cell [::mazarc::kit::netlist_file $lib] $name]
    set netlist [file join $build netlists $lib $name.spice]
    if {$write} {
        ::mazarc::netlist::write_normalised $graph $netlist
    } elseif {![file isfile $netlist]} {
        error "$netlist: missing, run the characterisation first"
    }
    set functions [::mazarc::logic::cell_functions $graph]
    set arcs [::mazarc::arcs::cell_arcs $graph $functions]
    dict create lib $lib cell $cell name $name graph $graph netlist $netlist functions $functions arcs $arcs
}

proc ::mazarc::flow::inputs {graph} {
    ::mazarc::logic::ports_with $graph direction input
}

# side state for a pin's capacitance: its first sensitising state, else all others low
proc ::mazarc::flow::capacitance_sides {view pin} {
    foreach arc [dict get $view arcs] {
        if {[dict get $arc related_pin] eq $pin && [dict get $arc timing_type] eq "combinational"} {
            return [dict get [lindex [dict get $arc states] 0] sides]
        }
    }
    set sides {}
    foreach other [inputs [dict get $view graph]] {
        if {$other ne $pin} {
            dict set sides $other 0
        }
    }
    return $sides
}

proc ::mazarc::flow::state_text {inputs state} {
    return [::mazarc::arcs::arc_when [::mazarc::logic::vector $state $inputs]]
}

# supply energy less the load's CV2 on a rising output and less leakage over the window
proc ::mazarc::flow::internal_power {table vdd leakage} {
    set loads [dict get $table index_2]
    set power [dict create index_1 [dict get $table index_1] index_2 $loads]
    foreach edge {rise fall} {
        set rows {}
        foreach supply_row [dict get $table supply_$edge] window_row [dict get $table window] {
            set row {}
            foreach supply $supply_row window $window_row load $loads {
                set energy [expr {$supply - $leakage * 1e-9 * $window * 1e-9 * 1e12}]
                if {$edge eq "rise"} {
                    set energy [expr {$energy - $load * $vdd * $vdd}]
                }
                lappend row $energy
            }
            lappend rows $row
        }
        dict set power ${edge}_power $rows
    }
    return $power
}

proc ::mazarc::flow::characterise {chosen corner build generator} {
    set started [clock milliseconds]
    set settings [::mazarc::kit::corner $corner]
    set vdd [dict get $settings vdd]

    # views and benches
    set views {}
    set benches {}
    set extra_jobs {}
    set extra_plan {}
    dict for {lib cells} $chosen {
        foreach cell $cells {
            set view [cell_view $lib $cell $build]
            dict set views $lib $cell $view
            set graph [dict get $view graph]
            foreach arc [dict get $view arcs] {
                if {[dict get $arc timing_type] ne "combinational"} {
                    error "[dict get $view name]: [dict get $arc timing_type] arcs are not characterised yet"
                }
                foreach state [dict get $arc states] position [lsearch -all [dict get $arc states] *] {
                    set bench [::mazarc::timing::arc_bench $lib $corner $graph [dict get $view netlist] $arc $state]
                    dict set benches "$lib/$cell/[dict get $arc related_pin]/[dict get $arc pin]/$position" $bench
                }
            }
            foreach pin [inputs $graph] {
                set bench [::mazarc::timing::capacitance_bench $lib $corner $graph [dict get $view netlist] \
                    $pin [capacitance_sides $view $pin]]
                set name "$lib/[dict get $view name]/$pin/capacitance"
                lappend extra_jobs [dict create name $name text [::mazarc::timing::capacitance_deck $bench] points 1]
                dict set extra_plan $name [list capacitance $lib $cell $pin $bench]
            }
            set name "$lib/[dict get $view name]/leakage"
            set text [::mazarc::timing::leakage_deck $lib $corner $graph [dict get $view netlist] [inputs $graph]]
            lappend extra_jobs [dict create name $name text $text points [expr {1 << [llength [inputs $graph]]}]]
            dict set extra_plan $name [list leakage $lib $cell]
        }
    }

    # capacitance and leakage
    puts "characterise: [dict size $benches] arc states, [llength $extra_jobs] capacitance and leakage decks at $corner"
    set measured [::mazarc::run::batch $extra_jobs]
    set capacitances {}
    set leakages {}
    dict for {name entry} $extra_plan {
        set kind [lindex $entry 0]
        if {$kind eq "capacitance"} {
            lassign $entry kind lib cell pin bench
            dict set capacitances $lib $cell $pin [::mazarc::timing::capacitance_result $bench [lindex [dict get $measured $name] 0]]
        } else {
            lassign $entry kind lib cell
            set inputs [inputs [dict get $views $lib $cell graph]]
            set states {}
            foreach point [dict get $measured $name] state [lsearch -all [dict get $measured $name] *] {
                set when [state_text $inputs $state]
                lappend states [dict merge [dict create when $when vector [::mazarc::logic::vector $state $inputs]] \
                    [::mazarc::timing::leakage_result "$name $when" $point]]
            }
            dict set leakages $lib $cell $states
        }
    }

    # delay, slew and energy tables
    set tables [::mazarc::timing::characterise $benches]

    # assemble and write
    dict for {lib cells} $chosen {
        set models {}
        foreach cell $cells {
            set view [dict get $views $lib $cell]
            set model [cell_model $view $corner $tables [dict get $capacitances $lib $cell] [dict get $leakages $lib $cell] $vdd]
            lappend models $model
            write_text [file join $build models $lib $corner [dict get $view name].tcl] $model\n
        }
        set name mazarc_${lib}__$corner
        set path [file join $build liberty $name.lib]
        ::mazarc::liberty::write_library $path $name $corner [::mazarc::liberty::matched_header $corner] $models \
            "generated by $generator"
        puts "wrote $path"
    }
    write_text [file join $build reports timing_$corner.md] [timing_report $tables $leakages $corner $generator \
        [expr {([clock milliseconds] - $started) / 1000.0}]]
    puts "wrote [file join $build reports timing_$corner.md]"
    return $tables
}

proc ::mazarc::flow::cell_model {view corner tables capacitances leakages vdd} {
    set lib [dict get $view lib]
    set cell [dict get $view cell]
    set graph [dict get $view graph]
    set power_pins [::mazarc::arcs::pin_power $graph]
    set average_leakage 0.0
    foreach leakage $leakages {
        set average_leakage [expr {$average_leakage + [dict get $leakage value] / [llength $leakages]}]
    }

    set pins {}
    foreach port [dict get $graph ports] {
        set info [dict get $graph pins $port]
        if {[dict get $info role] ne "signal"} {
            continue
        }
        set pin [dict create direction [dict get $info direction]]
        if {[dict get $info direction] eq "input"} {
            dict set pin rise_capacitance [dict get $capacitances $port rise_capacitance]
            dict set pin fall_capacitance [dict get $capacitances $port fall_capacitance]
            dict set pin max_transition 1.5
        } else {
            set function [dict get $view functions $port]
            dict set pin function [dict get $function function]
            dict set pin three_state [dict get $function three_state]
        }
        set pin [dict merge $pin [dict get $power_pins $port]]
        dict set pins $port $pin
    }

    # one timing group per state with its when, and a default holding the slowest state at every entry
    set grouped {}
    set timings {}
    set powers {}
    dict for {id table} $tables {
        lassign [split $id /] table_lib table_cell related output position
        if {$table_lib ne $lib || $table_cell ne $cell} {
            continue
        }
        dict lappend grouped "$related/$output" [dict merge $table [internal_power $table $vdd $average_leakage]]
    }
    foreach arc [dict get $view arcs] {
        set related [dict get $arc related_pin]
        set output [dict get $arc pin]
        if {![dict exists $grouped "$related/$output"]} {
            error "[dict get $view name]: no table for the arc $related to $output"
        }
        set states [dict get $grouped "$related/$output"]
        set groups {}
        if {[llength $states] > 1} {
            foreach table $states {
                lappend groups [timing_group $arc $table [dict get $table bench sense] [dict get $table bench when]]
            }
        }
        lappend groups [timing_group $arc [::mazarc::timing::slowest_table $states] [dict get $arc timing_sense] ""]
        foreach group $groups {
            dict lappend timings $output [dict remove $group rise_power fall_power]
            dict lappend powers $output [dict create related_pin $related when [dict get $group when] \
                index_1 [dict get $group index_1] index_2 [dict get $group index_2] \
                rise_power [dict get $group rise_power] fall_power [dict get $group fall_power]]
        }
        dict set pins $output max_transition 1.5
    }
    dict for {output groups} $timings {
        dict set pins $output timing $groups
        dict set pins $output internal_power [dict get $powers $output]
        dict set pins $output max_capacitance [max_capacitance $groups]
    }

    dict create name [dict get $view name] area [::mazarc::liberty::lef_area $lib $cell] \
        leakage $leakages pg_pins [::mazarc::arcs::pg_pins $graph] pins $pins
}

proc ::mazarc::flow::timing_group {arc table sense when} {
    set group [dict create related_pin [dict get $arc related_pin] timing_sense $sense \
        timing_type [dict get $arc timing_type] when $when index_1 [dict get $table index_1] index_2 [dict get $table index_2]]
    foreach kind {cell_rise rise_transition cell_fall fall_transition rise_power fall_power} {
        dict set group $kind [dict get $table $kind]
    }
    return $group
}

# the smallest load end over every timing group of a pin
proc ::mazarc::flow::max_capacitance {groups} {
    if {![llength $groups]} {
        error "no timing group to take a load end from"
    }
    tcl::mathfunc::min {*}[lmap group $groups {lindex [dict get $group index_2] end}]
}

# marginal cost per transient point from the decks of this run: seconds = load + cost * points
proc ::mazarc::flow::point_cost {} {
    set xs {}
    set ys {}
    foreach timing $::mazarc::run::timings {
        if {[string match */delay.* [dict get $timing name]]} {
            lappend xs [dict get $timing points]
            lappend ys [dict get $timing seconds]
        }
    }
    set count [llength $xs]
    if {$count < 2 || [llength [lsort -unique $xs]] < 2} {
        return {}
    }
    set mean_x [expr {[tcl::mathop::+ {*}$xs] / double($count)}]
    set mean_y [expr {[tcl::mathop::+ {*}$ys] / double($count)}]
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $mean_x) ** 2}]
        set sxy [expr {$sxy + ($x - $mean_x) * ($y - $mean_y)}]
    }
    set slope [expr {$sxy / $sxx}]
    dict create decks $count points [tcl::mathop::+ {*}$xs] seconds [tcl::mathop::+ {*}$ys] \
        per_point $slope load [expr {$mean_y - $slope * $mean_x}]
}

# shipped leakage_power groups of a kit cell as when and value in nW
proc ::mazarc::flow::kit_leakages {lib corner cell} {
    set path [::mazarc::kit::liberty_file $lib $corner]
    set unit [::mazarc::liberty::attribute [::mazarc::liberty::library_header $path] leakage_power_unit]
    if {$unit ne "1nW"} {
        error "$path: leakage_power_unit is $unit, expected 1nW"
    }
    set group [::mazarc::liberty::cell_group $path [::mazarc::kit::cell_name $lib $cell]]
    lmap leakage [::mazarc::liberty::children $group leakage_power] {
        dict create when [::mazarc::liberty::attribute $leakage when] value [::mazarc::liberty::attribute $leakage value]
    }
}

# the shipped value whose when holds for an input vector
proc ::mazarc::flow::kit_leakage {shipped vector} {
    set found [lmap leakage $shipped {
        if {![::mazarc::logic::evaluate [dict get $leakage when] $vector]} continue
        dict get $leakage value
    }]
    if {[llength $found] != 1} {
        error "[llength $found] shipped leakage states hold for the inputs $vector, expected one"
    }
    return [lindex $found 0]
}

proc ::mazarc::flow::timing_report {tables leakages corner generator seconds} {
    set lines [list "# NLDM grids at $corner" "" \
        "| arc | states | slews | loads | max load (pF) | rounds | simulated points a state | worst midpoint / bound | at (table, slew ns, load pF) |" \
        "|---|---|---|---|---|---|---|---|---|"]
    set seen {}
    dict for {id table} $tables {
        set arc [::mazarc::timing::arc_key $id]
        if {[dict exists $seen $arc]} {
            continue
        }
        dict set seen $arc 1
        set bench [dict get $table bench]
        lappend lines [format "| %s | %d | %d | %d | %.4g | %d | %d | %.2f%s | %s |" \
            "[dict get $bench lib]/[dict get $bench cell]/[dict get $bench related_pin]-[dict get $bench pin]" \
            [dict get $table states] [llength [dict get $table index_1]] [llength [dict get $table index_2]] \
            [lindex [dict get $table index_2] end] [dict get $table rounds] [dict get $table simulated] \
            [dict get $table worst_midpoint] [expr {[dict get $table capped] ? " (axis capped at 16 points)" : ""}] \
            [join [dict get $table worst_where] {, }]]
    }
    lappend lines "" "Made by `$generator` in [format %.0f $seconds] s of wall time."
    set cost [point_cost]
    if {[dict size $cost]} {
        lappend lines "" [format "Cost per transient point: %.3f s on one core (plan target 0.2 s), fitted over %d delay decks of %d points in all that ran in this run, with %.1f s of model load per deck." \
            [dict get $cost per_point] [dict get $cost decks] [dict get $cost points] [dict get $cost load]]
    } else {
        lappend lines "" "Cost per transient point: not measured in this run, because too few delay decks ran (the rest came from the cache)."
    }
    lappend lines "" "The worst midpoint column is the largest miss of bilinear interpolation at an interval midpoint, as a share of the refinement bound of 2.5% or 1 ps, in the last round. The states of one arc share a grid, and each quantity is judged for every state (named by its when) and for the slowest state at every entry, which the default timing group holds."

    # leakage beside the kit's
    lappend lines "" "## Leakage at $corner" "" \
        "| library | cell | state | Mazarc (pW) | shipped (pW) | Mazarc / shipped | moved at a tenth of gmin |" \
        "|---|---|---|---|---|---|---|"
    dict for {lib cells} $leakages {
        dict for {cell states} $cells {
            set shipped [kit_leakages $lib $corner $cell]
            foreach state $states {
                set kit [kit_leakage $shipped [dict get $state vector]]
                lappend lines [format "| %s | %s | %s | %.4g | %.4g | %.2f | %.2f%% |" $lib $cell [dict get $state when] \
                    [expr {[dict get $state value] * 1000}] [expr {$kit * 1000}] [expr {[dict get $state value] / $kit}] \
                    [dict get $state moved_pct]]
            }
        }
    }
    lappend lines "" "Leakage is the power drawn from VPWR and VPB at DC, solved at gmin $::mazarc::timing::leakage_gmin S and again at a tenth of it, and a state that moves by 1% or more between the two is refused. The shipped column is read from the kit's Liberty of the same corner and gates nothing."
    return [join $lines \n]\n
}
