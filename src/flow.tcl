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
    if {$pin in [three_state_outputs $view]} {
        return [disabled_sides $view $pin]
    }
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

# outputs with a three_state function, whose capacitance is measured with the driver off
proc ::mazarc::flow::three_state_outputs {view} {
    set found {}
    dict for {port function} [dict get $view functions] {
        if {[dict get $function three_state] ne ""} {
            lappend found $port
        }
    }
    return $found
}

# inputs of the first vector that turns the driver off
proc ::mazarc::flow::disabled_sides {view pin} {
    set inputs [inputs [dict get $view graph]]
    set three_state [dict get $view functions $pin three_state]
    for {set state 0} {$state < (1 << [llength $inputs])} {incr state} {
        set vector [::mazarc::logic::vector $state $inputs]
        if {[::mazarc::logic::evaluate $three_state $vector]} {
            return $vector
        }
    }
    error "[dict get $view name]: no input vector turns $pin off"
}

# load axis end of the three-state arcs of a view: the smallest load end of the combinational
# arcs that drive their output, so that max_capacitance stays that of the combinational arcs
proc ::mazarc::flow::three_state_load_end {view tables} {
    set outputs [lsort -unique [lmap arc [dict get $view arcs] {
        if {[dict get $arc timing_type] eq "combinational"} continue
        dict get $arc pin
    }]]
    set ends {}
    dict for {id table} $tables {
        lassign [split $id /] lib cell related output
        if {$lib eq [dict get $view lib] && $cell eq [dict get $view cell] && $output in $outputs} {
            lappend ends [lindex [dict get $table index_2] end]
        }
    }
    if {![llength $ends]} {
        error "[dict get $view name]: no combinational table on [join $outputs {, }] to take the three-state load end from"
    }
    tcl::mathfunc::min {*}$ends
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
    set three_state {}
    set extra_jobs {}
    set extra_plan {}
    dict for {lib cells} $chosen {
        foreach cell $cells {
            set view [cell_view $lib $cell $build]
            dict set views $lib $cell $view
            set graph [dict get $view graph]
            foreach arc [dict get $view arcs] {
                set type [dict get $arc timing_type]
                if {$type in {three_state_enable three_state_disable}} {
                    dict set three_state $lib $cell 1
                    continue
                }
                if {$type ne "combinational"} {
                    error "[dict get $view name]: $type arcs are not characterised yet"
                }
                foreach state [dict get $arc states] position [lsearch -all [dict get $arc states] *] {
                    set bench [::mazarc::timing::arc_bench $lib $corner $graph [dict get $view netlist] $arc $state]
                    dict set benches "$lib/$cell/[dict get $arc related_pin]/[dict get $arc pin]/$position" $bench
                }
            }
            foreach pin [concat [inputs $graph] [three_state_outputs $view]] {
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

    # three-state arcs on grids of their own, up to the load end of the combinational arcs
    set three_state_views {}
    set load_ends {}
    dict for {lib cells} $three_state {
        foreach cell [dict keys $cells] {
            set view [dict get $views $lib $cell]
            dict set three_state_views "$lib $cell" $view
            dict set load_ends "$lib $cell" [three_state_load_end $view $tables]
        }
    }
    set three_state_arcs {}
    if {[dict size $three_state_views]} {
        puts "characterise: three-state arcs of [dict size $three_state_views] cells"
        set three_state_arcs [::mazarc::tristate::characterise $corner $three_state_views $load_ends]
    }

    # assemble and write
    dict for {lib cells} $chosen {
        set models {}
        foreach cell $cells {
            set view [dict get $views $lib $cell]
            set arcs {}
            if {[dict exists $three_state_arcs "$lib $cell"]} {
                set arcs [dict get $three_state_arcs "$lib $cell"]
            }
            set model [cell_model $view $corner $tables [dict get $capacitances $lib $cell] [dict get $leakages $lib $cell] $vdd $arcs]
            lappend models $model
            write_text [file join $build models $lib $corner [dict get $view name].tcl] $model\n
        }
        set path [write_library $lib $corner $models [file join $build liberty] $generator]
        puts "wrote $path"
    }
    write_text [file join $build reports timing_$corner.md] [timing_report $tables $three_state_arcs $leakages $corner $generator \
        [expr {([clock milliseconds] - $started) / 1000.0}]]
    puts "wrote [file join $build reports timing_$corner.md]"
    return $tables
}

# arcs that signoff/pending names as left out, mazarc:arc:LIB:CELL:RELATED-PIN:TIMING_TYPE
proc ::mazarc::flow::left_out {path} {
    set found {}
    dict for {key row} [::mazarc::check_pending::rows $path] {
        set fields [split $key :]
        if {[lrange $fields 0 1] ne {mazarc arc}} {
            continue
        }
        if {[llength $fields] != 6 || ![regexp {^[^-]+-[^-]+$} [lindex $fields 4]]} {
            error "$path:[dict get $row line]: an arc left out is mazarc:arc:LIB:CELL:RELATED-PIN:TIMING_TYPE, not $key"
        }
        lassign $fields - - lib cell pins type
        lassign [split $pins -] related pin
        dict lappend found "$lib $cell" [dict create related_pin $related pin $pin timing_type $type]
    }
    return $found
}

# the model without the timing groups of the arcs left out; each must match a group
proc ::mazarc::flow::without_arcs {model arcs} {
    foreach arc $arcs {
        set pin [dict get $arc pin]
        if {![dict exists $model pins $pin timing]} {
            error "[dict get $model name]: pin $pin has no timing group to leave out"
        }
        set kept {}
        set dropped 0
        foreach group [dict get $model pins $pin timing] {
            if {[dict get $group related_pin] eq [dict get $arc related_pin] && [dict get $group timing_type] eq [dict get $arc timing_type]} {
                incr dropped
                continue
            }
            lappend kept $group
        }
        if {!$dropped} {
            error "[dict get $model name]: no [dict get $arc timing_type] group from [dict get $arc related_pin] to $pin to leave out"
        }
        dict set model pins $pin timing $kept
    }
    return $model
}

# one Liberty of the given cell models, less the arcs signoff/pending leaves out, with the noise
# immunity tables of the side models that IMMUNITY holds by cell name
proc ::mazarc::flow::write_library {lib corner models folder generator {immunity {}}} {
    variable ::mazarc::run::root
    set left [left_out [file join $root signoff pending]]
    set written [lmap model $models {
        set prefix "[::mazarc::kit::library_name $lib]__"
        set key "$lib [string range [dict get $model name] [string length $prefix] end]"
        if {[dict exists $left $key]} {
            set model [without_arcs $model [dict get $left $key]]
        }
        if {[dict exists $immunity [dict get $model name]]} {
            set model [::mazarc::immunity::with_tables $model [dict get $immunity [dict get $model name]]]
        }
        set model
    }]
    set name mazarc_${lib}__$corner
    set path [file join $folder $name.lib]
    ::mazarc::liberty::write_library $path $name $corner [::mazarc::liberty::matched_header $corner] $written \
        "generated by $generator"
    return $path
}

# the Liberty of a sample of cells from the models a full run saved, with the noise immunity tables
# of the cells that IMMUNE chooses
proc ::mazarc::flow::write_sample {chosen corner build folder generator {immune {}}} {
    set written {}
    dict for {lib cells} $chosen {
        set models [lmap cell $cells {saved_model $build $lib $corner $cell}]
        set immunity {}
        if {$::mazarc::immunity::liberty_groups && [dict exists $immune $lib]} {
            set immunity [::mazarc::immunity::side_tables $lib [dict get $immune $lib] $corner $build]
        }
        lappend written [write_library $lib $corner $models $folder $generator $immunity]
    }
    return $written
}

proc ::mazarc::flow::saved_model {build lib corner cell} {
    set path [file join $build models $lib $corner [::mazarc::kit::cell_name $lib $cell].tcl]
    if {![file isfile $path]} {
        error "$path: missing, run bin/mazarc characterise on $cell first"
    }
    string trim [::mazarc::run::read_file $path]
}

# three_state_arcs holds the cell's three-state arcs as ::mazarc::tristate::characterise gives them
proc ::mazarc::flow::cell_model {view corner tables capacitances leakages vdd {three_state_arcs {}}} {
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
            if {[dict get $function three_state] ne ""} {
                dict set pin rise_capacitance [dict get $capacitances $port rise_capacitance]
                dict set pin fall_capacitance [dict get $capacitances $port fall_capacitance]
            }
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
        set type [dict get $arc timing_type]
        if {$type ne "combinational"} {
            set found [lmap three_state $three_state_arcs {
                set group [dict get $three_state group]
                if {[dict get $group timing_type] ne $type || [dict get $group related_pin] ne $related
                        || [dict get $group pin] ne $output} continue
                dict remove $group pin
            }]
            if {[llength $found] != 1} {
                error "[dict get $view name]: [llength $found] tables for the $type arc $related to $output, expected one"
            }
            dict lappend timings $output [lindex $found 0]
            continue
        }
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
    if {[llength $three_state_arcs]} {
        # a held-high output that the pull takes down gives up the charge of its fall capacitance
        set pin_capacitances [dict map {pin capacitance} $capacitances {dict get $capacitance fall_capacitance}]
        foreach power [::mazarc::tristate::power_groups $three_state_arcs $pin_capacitances $average_leakage] {
            dict lappend powers [dict get $power pin] [dict remove $power pin]
        }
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
    set ends [lmap group $groups {
        if {![llength [dict get $group index_2]]} continue
        lindex [dict get $group index_2] end
    }]
    if {![llength $ends]} {
        error "no timing group with a load axis to take a load end from"
    }
    tcl::mathfunc::min {*}$ends
}

# cold runs of bin/mazarc characterise on the six cells of both libraries with eight workers, beside
# which every report puts its own run. fdcc567 ran on the machine of the run of 2026-12-21.
namespace eval ::mazarc::flow {
    variable earlier_runs {
        {run {ee9c124, 2026-12-20} wall 1046 seconds 7107 decks 217 points 27382 entries 7404 per_point 0.204 load 6.6 load_share 20.2}
        {run {fdcc567, 2026-12-21} wall 1155 seconds 7890 decks 217 points 27382 entries 7404 per_point 0.235 load 8.2 load_share 22.5}
    }
}

# the cost figures of one run
proc ::mazarc::flow::run_cost {wall entries spent fitted} {
    set seconds [dict get $spent seconds]
    dict create run "this run" wall $wall seconds $seconds decks [dict get $spent decks] \
        points [dict get $spent points] entries $entries per_point [dict get $fitted per_point] load [dict get $fitted load] \
        load_share [expr {$seconds > 0 ? 100.0 * [dict get $spent decks] * [dict get $fitted load] / $seconds : 0.0}]
}

# a column for each earlier run and one for this run
proc ::mazarc::flow::cost_table {current} {
    variable earlier_runs
    set runs [concat $earlier_runs [list $current]]
    foreach run $runs {
        foreach key {wall seconds decks points entries per_point load load_share} {
            if {![dict exists $run $key] || ![string is double -strict [dict get $run $key]]} {
                error "cost of run [dict get $run run]: no figure $key"
            }
        }
        if {[dict get $run entries] <= 0 || [dict get $run seconds] <= 0} {
            error "cost of run [dict get $run run]: no grid entries or no CPU time"
        }
    }
    set rows [list \
        [list "wall time (s)" {format %.0f [dict get $run wall]}] \
        [list "CPU time of the decks that ran, ngspice on one thread each (s)" {format %.0f [dict get $run seconds]}] \
        [list "decks" {dict get $run decks}] \
        [list "transient points simulated (delay, three-state and turn-off decks)" {dict get $run points}] \
        [list "grid entries (states x slews x loads of every arc row)" {dict get $run entries}] \
        [list "transient points per grid entry" {format %.2f [expr {double([dict get $run points]) / [dict get $run entries]}]}] \
        [list "CPU per grid entry (s)" {format %.3f [expr {double([dict get $run seconds]) / [dict get $run entries]}]}] \
        [list "cost per transient point, fitted over the delay decks (s)" {format %.3f [dict get $run per_point]}] \
        [list "model load a deck, fitted (s)" {format %.2f [dict get $run load]}] \
        [list "share of the CPU time spent loading models" {format %.1f%% [dict get $run load_share]}]]
    set lines [list "| figure | [join [lmap run $runs {dict get $run run}] { | }] |" "|---[string repeat |--- [llength $runs]]|"]
    foreach row $rows {
        lassign $row label script
        lappend lines "| $label | [join [lmap run $runs {eval $script}] { | }] |"
    }
    return $lines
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

# rows of the written disable delays at the kit's slews beside the kit's own values at its least
# and largest load, both output edges; printed and never judged
proc ::mazarc::flow::disable_comparison {three_state_arcs corner} {
    set lines {}
    dict for {key arcs} $three_state_arcs {
        lassign $key lib cell
        foreach arc $arcs {
            set group [dict get $arc group]
            if {[dict get $group timing_type] ne "three_state_disable"} {
                continue
            }
            foreach kind {cell_rise cell_fall} {
                set table [kit_table $lib $corner $cell $group $kind]
                set axis [dict get $group index_1]
                foreach slew [dict get $table index_1] row [dict get $table rows] {
                    # the kit's slew axis of a corner can end past Mazarc's 1.5 ns (1.775 ns and 5 ns at ss_n40C_1v44)
                    if {$slew < [lindex $axis 0] || $slew > [lindex $axis end]} {
                        lappend lines [format "| %s | %s | %s-%s | %s | %.4g | outside the table | %.1f | %.1f | - |" $lib $cell \
                            [dict get $group related_pin] [dict get $group pin] $kind $slew \
                            [expr {[lindex $row 0] * 1000}] [expr {[lindex $row end] * 1000}]]
                        continue
                    }
                    set own [::mazarc::timing::lookup_slew $axis [dict get $group $kind] $slew]
                    lappend lines [format "| %s | %s | %s-%s | %s | %.4g | %.1f | %.1f | %.1f | %.2f |" $lib $cell \
                        [dict get $group related_pin] [dict get $group pin] $kind $slew [expr {$own * 1000}] \
                        [expr {[lindex $row 0] * 1000}] [expr {[lindex $row end] * 1000}] [expr {$own / [lindex $row 0]}]]
                }
            }
        }
    }
    if {![llength $lines]} {
        return {}
    }
    list "| library | cell | arc | table | slew (ns) | Mazarc (ps) | kit, least load (ps) | kit, largest load (ps) | Mazarc / kit, least load |" \
        "|---|---|---|---|---|---|---|---|---|" {*}$lines "" \
        "A cell_rise of a disable arc is a low output released, and a cell_fall a high one. Mazarc's value is read from its table by linear interpolation in the slew."
}

# the kit's table KIND of the same arc and type as GROUP, from a group of that type or of that
# type with the output edge appended (the hdll Liberty splits three_state_disable into
# three_state_disable_rise and three_state_disable_fall)
proc ::mazarc::flow::kit_table {lib corner cell group kind} {
    set path [::mazarc::kit::liberty_file $lib $corner]
    set cell_group [::mazarc::liberty::cell_group $path [::mazarc::kit::cell_name $lib $cell]]
    set type [dict get $group timing_type]
    set types [list $type ${type}_[lindex [split $kind _] end]]
    set found {}
    foreach pin [::mazarc::liberty::children $cell_group pin] {
        if {[dict get $pin name] ne [dict get $group pin]} {
            continue
        }
        foreach timing [::mazarc::liberty::children $pin timing] {
            if {[::mazarc::liberty::attribute $timing related_pin] eq [dict get $group related_pin]
                    && [::mazarc::liberty::attribute $timing timing_type] in $types
                    && [llength [::mazarc::liberty::children $timing $kind]]} {
                lappend found $timing
            }
        }
    }
    if {[llength $found] != 1} {
        error "$path: [llength $found] $type groups with $kind from [dict get $group related_pin] to [dict get $group pin] of $cell, expected one"
    }
    ::mazarc::check_offgrid::table [lindex $found 0] $kind "kit $lib $cell $type"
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

# every deck that ran in this process, with the transient points of delay and three-state decks
proc ::mazarc::flow::deck_seconds {} {
    set seconds 0.0
    set points 0
    foreach timing $::mazarc::run::timings {
        set seconds [expr {$seconds + [dict get $timing seconds]}]
        set name [dict get $timing name]
        if {[string match */delay.* $name] || [string match */three_state.* $name] || [string match */disable.* $name]} {
            incr points [dict get $timing points]
        }
    }
    dict create decks [llength $::mazarc::run::timings] seconds $seconds points $points
}

proc ::mazarc::flow::timing_report {tables three_state_arcs leakages corner generator seconds} {
    set lines [list "# NLDM grids at $corner" "" \
        "| arc | states | slews | loads | max load (pF) | rounds | simulated points a state | worst midpoint / bound | at (table, slew ns, load pF) |" \
        "|---|---|---|---|---|---|---|---|---|"]
    set seen {}
    set entries 0
    dict for {id table} $tables {
        set arc [::mazarc::timing::arc_key $id]
        if {[dict exists $seen $arc]} {
            continue
        }
        dict set seen $arc 1
        set bench [dict get $table bench]
        incr entries [expr {[dict get $table states] * [llength [dict get $table index_1]] * [llength [dict get $table index_2]]}]
        lappend lines [format "| %s | %d | %d | %d | %.4g | %d | %d | %.2f%s | %s |" \
            "[dict get $bench lib]/[dict get $bench cell]/[dict get $bench related_pin]-[dict get $bench pin]" \
            [dict get $table states] [llength [dict get $table index_1]] [llength [dict get $table index_2]] \
            [lindex [dict get $table index_2] end] [dict get $table rounds] [dict get $table simulated] \
            [dict get $table worst_midpoint] [expr {[dict get $table capped] ? " (axis capped at $::mazarc::timing::max_points points)" : ""}] \
            [join [dict get $table worst_where] {, }]]
    }
    dict for {key arcs} $three_state_arcs {
        lassign $key lib cell
        foreach arc $arcs {
            set group [dict get $arc group]
            set loads [dict get $group index_2]
            set where [dict get $arc worst_where]
            if {[llength $loads]} {
                lassign [list [llength $loads] [format %.4g [lindex $loads end]]] load_count load_end
            } else {
                lassign {none -} load_count load_end
                set where [lrange $where 0 1]
            }
            incr entries [expr {[llength [dict get $arc states]] * [llength [dict get $group index_1]] * max(1, [llength $loads])}]
            lappend lines [format "| %s/%s/%s-%s %s | %d | %d | %s | %s | %d | %d | %.2f%s | %s |" \
                $lib [::mazarc::kit::cell_name $lib $cell] [dict get $group related_pin] [dict get $group pin] [dict get $group timing_type] \
                [llength [dict get $arc states]] [llength [dict get $group index_1]] $load_count \
                $load_end [dict get $arc rounds] [dict get $arc simulated] \
                [dict get $arc worst_midpoint] [expr {[dict get $arc capped] ? " (axis capped at $::mazarc::timing::max_points points)" : ""}] \
                [join $where {, }]]
        }
    }
    lappend lines "" "Made by `$generator` in [format %.0f $seconds] s of wall time."
    set cost [point_cost]
    if {[dict size $cost]} {
        lappend lines "" {*}[cost_table [run_cost $seconds $entries [deck_seconds] $cost]]
    } else {
        lappend lines "" "Cost per transient point: not measured in this run, because too few delay decks ran (the rest came from the cache)."
    }
    lappend lines "" "The worst midpoint column is the largest miss of bilinear interpolation at an interval midpoint, as a share of the refinement bound of 2.5% or 1 ps, in the last round. The states of one arc share a grid, and each quantity is judged for every state (named by its when) and for the slowest state at every entry, which the default timing group holds. A three-state arc (named with its timing type) has a grid of its own on the same base axes, judged on the slowest state of each output edge, which its one timing group holds. A disable arc is timed by the driver's turn-off current over the slew alone, so it has no load axis."

    # disable delays beside the kit's
    set disable_lines [disable_comparison $three_state_arcs $corner]
    if {[llength $disable_lines]} {
        lappend lines "" "## Disable delays beside the kit's" "" {*}$disable_lines
    }

    # leakage beside the kit's
    lappend lines "" "## Leakage at $corner" "" \
        "| library | cell | state | Mazarc (pW) | shipped (pW) | Mazarc / shipped | moved at a tenth of gmin |" \
        "|---|---|---|---|---|---|---|"
    dict for {lib cells} $leakages {
        dict for {cell states} $cells {
            set shipped [kit_leakages $lib $corner $cell]
            foreach state $states {
                lappend lines [leakage_row $lib $cell $state $shipped]
            }
        }
    }
    lappend lines "" "Leakage is the power drawn from VPWR and VPB at DC, solved at gmin $::mazarc::timing::leakage_gmin S and again at a tenth of it, and a state that moves by 1% or more between the two is refused. The shipped column is read from the kit's Liberty of the same corner and gates nothing; where that cell holds no leakage_power group (the hdll Liberty of ss_n40C_1v44 gives every cell a cell_leakage_power of 0 and no states), the row says none shipped."
    return [join $lines \n]\n
}

# one row of the leakage table: a state beside the shipped state whose when holds for its inputs
proc ::mazarc::flow::leakage_row {lib cell state shipped} {
    set value [expr {[dict get $state value] * 1000}]
    if {![llength $shipped]} {
        return [format "| %s | %s | %s | %.4g | none shipped | - | %.2f%% |" $lib $cell [dict get $state when] $value [dict get $state moved_pct]]
    }
    set kit [kit_leakage $shipped [dict get $state vector]]
    format "| %s | %s | %s | %.4g | %.4g | %.2f | %.2f%% |" $lib $cell [dict get $state when] \
        $value [expr {$kit * 1000}] [expr {[dict get $state value] / $kit}] [dict get $state moved_pct]
}
