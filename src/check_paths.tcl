namespace eval ::mazarc::check_paths {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable input_transition 0.1
    variable output_load 0.005
    variable wire {base_ff 1.0 per_load_ff 0.5 ohms 10.0}
    variable bound_pct 10.0
    variable sdf_bound_ns 0.0005
    variable least_paths 8
    variable least_kinds 4
    variable step_ps 2
}

# cell data of the mapped design from the transistor netlists: ports, supplies and derived functions
proc ::mazarc::check_paths::cell_data {lib types build} {
    set cells {}
    set prefix "[::mazarc::kit::library_name $lib]__"
    foreach type $types {
        if {[string first $prefix $type] != 0} {
            error "cell $type is not of library $lib"
        }
        set view [::mazarc::flow::cell_view $lib [string range $type [string length $prefix] end] $build 0]
        set graph [dict get $view graph]
        set supplies {}
        dict for {role port} [::mazarc::timing::supplies $graph] {
            dict set supplies $port [expr {$role in {primary_power nwell} ? "power" : "ground"}]
        }
        dict set cells $type [dict create ports [dict get $graph ports] inputs [::mazarc::flow::inputs $graph] \
            outputs [dict get $view functions] supplies $supplies netlist [dict get $view netlist]]
    }
    return $cells
}

# OpenSTA reports

proc ::mazarc::check_paths::report_number {text context} {
    if {![regexp {^-?[0-9]+\.[0-9]+$} $text]} {
        error "$context: '$text' is not a number"
    }
    return [expr {double($text)}]
}

# the reports of one OpenSTA run between its markers; every line must be understood
proc ::mazarc::check_paths::parse_reports {text source} {
    set reports {}
    set marker ""
    set report {}
    set state outside
    set ended 0
    set number 0
    foreach line [split $text \n] {
        incr number
        set where "$source:$number"
        if {$ended && [string trim $line] ne ""} {
            error "$where: text after the end marker: $line"
        }
        switch -regexp -matchvar match -- $line {
            {^mazarc (worst|path [0-9]+ launch (rise|fall))$} {
                if {$state ne "outside"} {
                    error "$where: marker inside a report"
                }
                set marker [lindex $match 1]
            }
            {^mazarc end$} {
                if {$state ne "outside"} {
                    error "$where: end marker inside a report"
                }
                set ended 1
            }
            {^\s*$} {
                if {$state eq "closed"} {
                    set state outside
                }
            }
            {^Startpoint: (\S+) \((.*)\)$} {
                if {$state ne "outside" || $marker eq ""} {
                    error "$where: a report with no marker before it"
                }
                set report [dict create marker $marker startpoint [lindex $match 1] points {} line $number]
                set state head
            }
            {^Endpoint: (\S+) \((.*)\)$} {
                if {$state ne "head"} {
                    error "$where: unexpected endpoint line"
                }
                dict set report endpoint [lindex $match 1]
            }
            {^Path Group: unconstrained$} - {^Path Type: max$} - {^\s+Cap\s+Slew\s+Delay\s+Time\s+Description$} {
                if {$state ne "head"} {
                    error "$where: unexpected line: $line"
                }
            }
            {^-+$} {
                switch -- $state {
                    head {set state body}
                    arrived {set state tail}
                    default {error "$where: unexpected rule"}
                }
            }
            {^\s+(-?[0-9.]+)\s+(-?[0-9.]+) ([v^]) input external delay$} {
                if {$state ne "body"} {
                    error "$where: unexpected line: $line"
                }
            }
            {^\s*(?:([0-9.]+)\s+)?([0-9.]+)\s+(-?[0-9.]+)\s+(-?[0-9.]+) ([v^]) (\S+) \(([^)]+)\)$} {
                if {$state ne "body"} {
                    error "$where: unexpected line: $line"
                }
                lassign $match - cap slew delay time edge pin cell
                dict lappend report points [dict create pin $pin edge [expr {$edge eq "^" ? "rise" : "fall"}] \
                    cap [expr {$cap eq "" ? "" : [report_number $cap $where]}] slew [report_number $slew $where] \
                    delay [report_number $delay $where] time [report_number $time $where] cell $cell]
            }
            {^\s+(-?[0-9.]+)\s+data arrival time$} {
                if {$state ne "body"} {
                    error "$where: unexpected line: $line"
                }
                dict set report arrival [report_number [lindex $match 1] $where]
                set state arrived
            }
            {^\(Path is unconstrained\)$} {
                if {$state ne "tail"} {
                    error "$where: unexpected line: $line"
                }
                if {![llength [dict get $report points]]} {
                    error "$where: a report with no path points"
                }
                lappend reports $report
                set state closed
            }
            default {
                error "$where: cannot read '$line'"
            }
        }
    }
    if {!$ended} {
        error "$source: no end marker, so OpenSTA stopped early"
    }
    if {$state ne "outside" && $state ne "closed"} {
        error "$source: the last report is cut short"
    }
    return $reports
}

# launch port, stages and edges of one reported path
proc ::mazarc::check_paths::report_path {report design} {
    set points [dict get $report points]
    set launch [dict get [lindex $points 0] pin]
    set endpoint [dict get [lindex $points end] pin]
    set directions [dict get $design directions]
    if {![dict exists $directions $launch] || [dict get $directions $launch] ne "input"} {
        error "path from $launch: it does not start at an input port"
    }
    if {![dict exists $directions $endpoint] || [dict get $directions $endpoint] ne "output"} {
        error "path to $endpoint: it does not end at an output port"
    }
    set inner [lrange $points 1 end-1]
    if {[llength $inner] % 2} {
        error "path from $launch to $endpoint: [llength $inner] cell pins, expected pairs"
    }
    set stages {}
    set pins {}
    set edges [list [dict get [lindex $points 0] edge]]
    foreach {in out} $inner {
        lassign [split [dict get $in pin] /] instance from
        lassign [split [dict get $out pin] /] other to
        if {$instance ne $other} {
            error "path from $launch to $endpoint: [dict get $in pin] and [dict get $out pin] are not one cell"
        }
        lappend stages [dict create instance $instance from $from to $to cell [dict get $in cell]]
        lappend pins [dict get $in pin]
        lappend edges [dict get $out edge]
    }
    dict create launch $launch endpoint $endpoint stages $stages pins $pins edges $edges \
        arrival [dict get $report arrival] name [path_name $launch $stages $endpoint]
}

proc ::mazarc::check_paths::path_name {launch stages endpoint} {
    set parts [list $launch]
    foreach stage $stages {
        lappend parts "[dict get $stage instance]/[dict get $stage from]-[dict get $stage to]"
    }
    lappend parts $endpoint
    join $parts " > "
}

# running OpenSTA

proc ::mazarc::check_paths::sta {folder settings name} {
    variable root
    file mkdir $folder
    set lines {}
    dict for {key value} $settings {
        lappend lines [list set $key $value]
    }
    lappend lines [list source [file join $root sta paths.tcl]]
    set script [::mazarc::flow::write_text [file join $folder $name.tcl] [join $lines \n]\n]
    set log [file join $folder $name.log]
    if {[catch {exec sta -no_init -no_splash -threads 1 -exit $script >$log 2>@1} message]} {
        error "OpenSTA failed on $script (log $log): $message"
    }
    parse_reports [::mazarc::run::read_file $log] $log
}

proc ::mazarc::check_paths::sta_settings {mapping liberty spef sdf_folder sdf_read mode paths} {
    variable input_transition
    variable output_load
    dict create liberty [file normalize $liberty] netlist [dict get $mapping netlist] top [dict get $mapping top] \
        spef $spef sdf_folder $sdf_folder sdf_read $sdf_read input_transition $input_transition \
        output_load $output_load mode $mode paths $paths
}

# path choice

# the three-state arcs are left to the unseen-point check, because a disabled output has no path delay
proc ::mazarc::check_paths::three_state_stage {path cells} {
    foreach stage [dict get $path stages] {
        set three_state [dict get $cells [dict get $stage cell] outputs [dict get $stage to] three_state]
        if {$three_state ne "" && [dict get $stage from] in [::mazarc::logic::tree_inputs [::mazarc::logic::parse $three_state]]} {
            return 1
        }
    }
    return 0
}

proc ::mazarc::check_paths::by_arrival {left right} {
    set order [expr {[dict get $right arrival] < [dict get $left arrival] ? -1 : [dict get $right arrival] > [dict get $left arrival] ? 1 : 0}]
    if {$order == 0} {
        set order [string compare [dict get $left name] [dict get $right name]]
    }
    return $order
}

# the longest sensitisable path, the longest through each cell kind not yet covered, then the longest
# left until there are enough; returns chosen paths with their case values, and the paths passed over
proc ::mazarc::check_paths::choose {candidates design cells least} {
    set sorted [lsort -command [namespace which by_arrival] $candidates]
    set usable {}
    set passed {}
    set seen {}
    foreach path $sorted {
        if {[dict exists $seen [dict get $path name]]} {
            continue
        }
        dict set seen [dict get $path name] 1
        if {[three_state_stage $path $cells]} {
            lappend passed [dict create path $path reason "through a three-state enable pin"]
            continue
        }
        set found [::mazarc::design::sensitise $design $cells $path]
        if {![dict size $found]} {
            lappend passed [dict create path $path reason "no input vector sensitises it"]
            continue
        }
        lappend usable [dict merge $path [dict create sides [dict get $found sides] sensitised [dict get $found edges]]]
    }
    if {![llength $usable]} {
        error "no reported path can be sensitised"
    }

    set chosen [list [lindex $usable 0]]
    set kinds [lsort -unique [lmap {instance entry} [dict get $design instances] {dict get $entry type}]]
    foreach kind $kinds {
        if {[covers $chosen $kind]} {
            continue
        }
        set through [lsearch -inline -exact -index 1 [lmap path $usable {list $path [covers [list $path] $kind]}] 1]
        if {$through eq ""} {
            error "no sensitisable path runs through a $kind"
        }
        lappend chosen [lindex $through 0]
    }
    foreach path $usable {
        if {[llength $chosen] >= $least} {
            break
        }
        if {[dict get $path name] ni [lmap taken $chosen {dict get $taken name}]} {
            lappend chosen $path
        }
    }
    if {[llength $chosen] < $least} {
        error "only [llength $chosen] sensitisable paths, at least $least are needed"
    }
    list $chosen $passed
}

proc ::mazarc::check_paths::covers {paths kind} {
    foreach path $paths {
        foreach stage [dict get $path stages] {
            if {[dict get $stage cell] eq $kind} {
                return 1
            }
        }
    }
    return 0
}

# arrivals of the timed reports, path by path and launch edge
proc ::mazarc::check_paths::arrivals {reports chosen source} {
    set found {}
    foreach report $reports {
        if {![regexp {^path ([0-9]+) launch (rise|fall)$} [dict get $report marker] -> index edge]} {
            error "$source: report under '[dict get $report marker]' where a path was expected"
        }
        if {$index >= [llength $chosen]} {
            error "$source: report of path $index, but only [llength $chosen] were timed"
        }
        if {[dict exists $found "$index $edge"]} {
            error "$source: two reports of path $index launch $edge"
        }
        set expected [lindex $chosen $index]
        set timed [lmap point [lrange [dict get $report points] 1 end-1] {dict get $point pin}]
        set wanted {}
        foreach stage [dict get $expected stages] {
            lappend wanted "[dict get $stage instance]/[dict get $stage from]" "[dict get $stage instance]/[dict get $stage to]"
        }
        if {$timed ne $wanted || [dict get $report startpoint] ne [dict get $expected launch]
                || [dict get $report endpoint] ne [dict get $expected endpoint]} {
            error "$source: path $index launch $edge was timed through [join $timed {, }], not [join $wanted {, }]"
        }
        if {[dict get [lindex [dict get $report points] 0] edge] ne $edge} {
            error "$source: path $index launch $edge starts with a [dict get [lindex [dict get $report points] 0] edge]"
        }
        dict set found "$index $edge" $report
    }
    for {set index 0} {$index < [llength $chosen]} {incr index} {
        foreach edge {rise fall} {
            if {![dict exists $found "$index $edge"]} {
                error "$source: no report of path $index launch $edge"
            }
        }
    }
    return $found
}

# the edges OpenSTA timed must be those the vector gives, or the sense of an arc was read wrong
proc ::mazarc::check_paths::edges_agree {chosen timed} {
    foreach path $chosen index [lsearch -all $chosen *] {
        foreach edge {rise fall} {
            set report [dict get $timed "$index $edge"]
            set points [dict get $report points]
            set seen [list [dict get [lindex $points 0] edge]]
            foreach {in out} [lrange $points 1 end-1] {
                lappend seen [dict get $out edge]
            }
            set expected [dict get $path sensitised]
            if {$edge eq "fall"} {
                set expected [lmap value $expected {expr {$value eq "rise" ? "fall" : "rise"}}]
            }
            if {$seen ne $expected} {
                error "path $index launch $edge: OpenSTA times the edges [join $seen {, }], where the input vector gives [join $expected {, }]"
            }
        }
    }
}

# ngspice on the transistors of the mapped design

proc ::mazarc::check_paths::path_deck {lib corner mapping cells wires chosen arrivals} {
    variable input_transition
    variable output_load
    variable step_ps
    set settings [::mazarc::kit::corner $corner]
    set vdd [dict get $settings vdd]
    set design [dict get $mapping design]
    set inputs [lmap port [dict get $design ports] {
        if {[dict get $design directions $port] ne "input"} continue
        set port
    }]
    set outputs [lmap port [dict get $design ports] {
        if {[dict get $design directions $port] ne "output"} continue
        set port
    }]

    set ramp [expr {$input_transition / 0.6}]
    set start 0.05
    set half [::mazarc::timing::number [expr {0.5 * $vdd}]]
    set blocks {}
    foreach path $chosen index [lsearch -all $chosen *] {
        set longest [expr {max([dict get $arrivals "$index rise" arrival], [dict get $arrivals "$index fall" arrival])}]
        set window [expr {$ramp + 2.0 * $longest + 0.5}]
        set t2 [expr {$start + $window}]
        set stop [expr {$t2 + $window}]
        set lines {}
        foreach port $inputs {
            if {$port eq [dict get $path launch]} {
                lappend lines "alterparam low_$port = 0" "alterparam high_$port = [::mazarc::timing::number $vdd]"
            } else {
                if {![dict exists $path sides $port]} {
                    error "path $index: no case value for input $port"
                }
                set level [expr {[dict get $path sides $port] ? $vdd : 0}]
                lappend lines "alterparam low_$port = [::mazarc::timing::number $level]" "alterparam high_$port = [::mazarc::timing::number $level]"
            }
        }
        set output [::mazarc::design::node_of $wires [dict get $path endpoint]]
        set launch [::mazarc::design::node_of $wires [dict get $path launch]]
        set last [lindex [dict get $path sensitised] end]
        set other [expr {$last eq "rise" ? "fall" : "rise"}]
        lappend lines \
            "alterparam t2 = [::mazarc::timing::number [expr {$t2 * 1e-9}]]" \
            reset \
            "tran [::mazarc::timing::number [expr {$step_ps * 1e-12}]] [::mazarc::timing::number [expr {$stop * 1e-9}]] 0 [::mazarc::timing::number [expr {$step_ps * 1e-12}]]" \
            "meas tran launch_rise trig v($launch) val=$half rise=1 targ v($output) val=$half $last=1" \
            "meas tran launch_fall trig v($launch) val=$half fall=1 targ v($output) val=$half $other=1" \
            "echo \"point = $index launch_rise = \$&launch_rise launch_fall = \$&launch_fall\" >> measure.txt"
        lappend blocks [join $lines \n]
    }

    set netlists [lsort -unique [lmap {type entry} $cells {dict get $entry netlist}]]
    set values [dict create top [dict get $design top] models [::mazarc::kit::model_file] \
        section [dict get $settings section] temp [dict get $settings temp] vdd [::mazarc::timing::number $vdd] \
        ramp [::mazarc::timing::number [expr {$ramp * 1e-9}]] t1 [::mazarc::timing::number [expr {$start * 1e-9}]] \
        includes [join [lmap path $netlists {format ".include %s" [file normalize $path]}] \n] \
        input_params [join [lmap port $inputs {format "low_%s=0 high_%s=0" $port $port}]] \
        input_sources [join [lmap port $inputs {
            set node [::mazarc::design::node_of $wires $port]
            format "vinput_%s %s vgnd pwl(0 {low_%s} {t1} {low_%s} {t1+ramp} {high_%s} {t2} {high_%s} {t2+ramp} {low_%s})" \
                $port $node $port $port $port $port $port
        }] \n] \
        design [join [::mazarc::design::spice_lines $design $cells $wires] \n] \
        loads [join [lmap port $outputs {
            format "cload_%s %s vgnd %s" $port [::mazarc::design::node_of $wires $port] [::mazarc::timing::number [expr {$output_load * 1e-12}]]
        }] \n] \
        points [join $blocks \n\n]]
    dict create name "$lib/[dict get $design top]/paths.[llength $chosen]" \
        text [::mazarc::deck::fill [::mazarc::deck::template path] $values] points [llength $chosen]
}

# judging

proc ::mazarc::check_paths::error_pct {sta spice} {
    if {!($spice > 0.0)} {
        error "ngspice gave a path delay of $spice ns, which cannot be judged"
    }
    expr {100.0 * ($sta - $spice) / $spice}
}

proc ::mazarc::check_paths::judge {rows} {
    variable bound_pct
    set misses {}
    foreach row $rows {
        if {abs([dict get $row error_pct]) > $bound_pct} {
            lappend misses $row
        }
    }
    return $misses
}

# largest size of the change of an arrival when the SDF is read back, in ns
proc ::mazarc::check_paths::sdf_difference {rows} {
    set largest 0.0
    foreach row $rows {
        set largest [expr {max($largest, abs([dict get $row sdf_ns] - [dict get $row sta_ns]))}]
    }
    return $largest
}

proc ::mazarc::check_paths::sdf_misses {rows} {
    variable sdf_bound_ns
    set misses {}
    foreach row $rows {
        if {abs([dict get $row sdf_ns] - [dict get $row sta_ns]) > $sdf_bound_ns} {
            lappend misses $row
        }
    }
    return $misses
}

# a mapping must use at least four cell kinds, or every kind of a library that holds fewer
proc ::mazarc::check_paths::check_kinds {counts cells} {
    variable least_kinds
    set wanted [expr {min($least_kinds, [dict size $cells])}]
    if {[dict size $counts] < $wanted} {
        error "the mapping uses [dict size $counts] cell kinds ([join [dict keys $counts] {, }]) of [dict size $cells], at least $wanted are needed"
    }
    return [dict size $counts]
}

# one library: mapping, worst paths, case analysis, SPEF and SDF, and its ngspice deck
proc ::mazarc::check_paths::library {lib corner design_file build} {
    variable wire
    variable least_paths
    set liberty [file join $build liberty mazarc_${lib}__$corner.lib]
    set folder [file join $build paths $lib $corner]
    file delete -force $folder
    set mapping [::mazarc::mapping::map $lib $liberty $design_file $folder]
    check_kinds [dict get $mapping counts] [dict get $mapping cells]
    set design [dict get $mapping design]
    set cells [cell_data $lib [dict keys [dict get $mapping counts]] $build]
    ::mazarc::design::check $design $cells
    puts "paths: $lib mapped [dict get $mapping top] on [file tail $liberty]: [join [lmap {type count} [dict get $mapping counts] {format "%d %s" $count $type}] {, }]"

    # wires as SPEF, for OpenSTA and ngspice alike
    set wires [::mazarc::design::wires $design $cells $wire]
    set spef [::mazarc::flow::write_text [file join $folder [dict get $mapping top].spef] \
        [::mazarc::design::spef $design $cells $wires]]

    # worst paths, then the chosen ones under case analysis, with an SDF each
    set reports [sta $folder [sta_settings $mapping $liberty $spef "" 0 worst {}] worst]
    set candidates [lmap report $reports {report_path $report $design}]
    lassign [choose $candidates $design $cells $least_paths] chosen passed
    set paths [lmap path $chosen index [lsearch -all $chosen *] {
        dict create index $index launch [dict get $path launch] pins [dict get $path pins] \
            endpoint [dict get $path endpoint] sides [dict get $path sides]
    }]
    set sdf_folder [file join $folder sdf]
    file mkdir $sdf_folder
    set timed [arrivals [sta $folder [sta_settings $mapping $liberty $spef $sdf_folder 0 time $paths] time] $chosen \
        [file join $folder time.log]]
    edges_agree $chosen $timed
    set read_back [arrivals [sta $folder [sta_settings $mapping $liberty "" $sdf_folder 1 time $paths] sdf] $chosen \
        [file join $folder sdf.log]]

    set deck [path_deck $lib $corner $mapping $cells $wires $chosen $timed]
    dict create lib $lib mapping $mapping chosen $chosen timed $timed read_back $read_back passed $passed \
        candidates [llength $candidates] deck $deck
}

# rows of one library from ngspice's delays of its chosen paths
proc ::mazarc::check_paths::rows {prepared measured} {
    set lib [dict get $prepared lib]
    set timed [dict get $prepared timed]
    set read_back [dict get $prepared read_back]
    set rows {}
    set chosen [dict get $prepared chosen]
    foreach path $chosen index [lsearch -all $chosen *] {
        foreach edge {rise fall} {
            set report [dict get $timed "$index $edge"]
            set spice [expr {[dict get [lindex $measured $index] launch_$edge] * 1e9}]
            set output_edge [dict get [lindex [dict get $report points] end] edge]
            lappend rows [dict create lib $lib index $index name [dict get $path name] launch_edge $edge \
                output_edge $output_edge sides [dict get $path sides] \
                cells [lmap stage [dict get $path stages] {dict get $stage cell}] \
                sta_ns [dict get $report arrival] sdf_ns [dict get [dict get $read_back "$index $edge"] arrival] \
                spice_ns $spice error_pct [error_pct [dict get $report arrival] $spice]]
        }
    }
    return $rows
}

proc ::mazarc::check_paths::run {libs corner design_file build generator} {
    variable bound_pct
    set prepared [lmap lib $libs {library $lib $corner $design_file $build}]

    # the chosen paths of every library in ngspice, one deck each
    set measured [::mazarc::run::batch [lmap entry $prepared {dict get $entry deck}]]
    set results [lmap entry $prepared {
        dict merge $entry [dict create rows [rows $entry [dict get $measured [dict get $entry deck name]]]]
    }]
    set top [file rootname [file tail $design_file]]
    set path [::mazarc::flow::write_text [file join $build reports paths_${top}_$corner.md] \
        [report $results $corner $design_file $generator]]
    puts "wrote $path"

    set failures {}
    foreach result $results {
        set rows [dict get $result rows]
        set worst [::mazarc::check_vm::worst $rows error_pct]
        puts [format "paths: %s %d paths timed at both launch edges, worst error %+.2f%% on %s (launch %s), largest SDF difference %.3f ps" \
            [dict get $result lib] [expr {[llength $rows] / 2}] [dict get $worst error_pct] [dict get $worst name] \
            [dict get $worst launch_edge] [expr {1000.0 * [sdf_difference $rows]}]]
        set misses [judge $rows]
        if {[llength $misses]} {
            lappend failures "[dict get $result lib]: [llength $misses] of [llength $rows] timed paths miss ngspice by more than $bound_pct%"
        }
        set sdf [sdf_misses $rows]
        if {[llength $sdf]} {
            lappend failures "[dict get $result lib]: [llength $sdf] of [llength $rows] arrivals move by more than 0.5 ps with the SDF read back"
        }
    }
    if {[llength $failures]} {
        error [join $failures {; }]
    }
}

proc ::mazarc::check_paths::report {results corner design_file generator} {
    variable bound_pct
    variable input_transition
    variable output_load
    variable wire
    set lines [list "# Timed paths at $corner" "" \
        "| library | path | cells | case values | launch | output | OpenSTA (ns) | SDF read back (ns) | ngspice (ns) | error |" \
        "|---|---|---|---|---|---|---|---|---|---|"]
    foreach result $results {
        foreach row [dict get $result rows] {
            lappend lines [format "| %s | %s | %s | %s | %s | %s | %.5f | %.5f | %.5f | %+.2f%% |" \
                [dict get $row lib] [dict get $row name] [join [lmap cell [dict get $row cells] {regsub {^.*__} $cell {}}] {, }] \
                [join [lmap {port level} [dict get $row sides] {format %s=%s $port $level}] { }] \
                [dict get $row launch_edge] [dict get $row output_edge] [dict get $row sta_ns] [dict get $row sdf_ns] \
                [dict get $row spice_ns] [dict get $row error_pct]]
        }
    }
    lappend lines "" "Made by `$generator` on [file tail $design_file]. OpenSTA times each path with the other inputs held by set_case_analysis at the listed values, from an input transition of $input_transition ns to a load of $output_load pF on every output, through the wires of the written SPEF ([dict get $wire base_ff] fF and [dict get $wire per_load_ff] fF a load, [dict get $wire ohms] ohm to each load). ngspice runs the transistor netlists of the same cells with the same wires, a straight ramp of the same transition at the launching input and the same levels on the others. The error is OpenSTA's arrival less ngspice's delay, over ngspice's delay, and its bound is $bound_pct%. The SDF column is the arrival after OpenSTA wrote an SDF under the same case values and read it back on a fresh read of the netlist, with a bound of 0.5 ps."

    lappend lines "" "| library | cells of the mapping | paths reported | paths timed | worst error | largest SDF difference |" \
        "|---|---|---|---|---|---|"
    foreach result $results {
        set worst [::mazarc::check_vm::worst [dict get $result rows] error_pct]
        lappend lines [format "| %s | %s | %d | %d | %+.2f%% (%s, launch %s) | %.3f ps |" [dict get $result lib] \
            [join [lmap {type count} [dict get $result mapping counts] {format "%d %s" $count [regsub {^.*__} $type {}]}] {, }] \
            [dict get $result candidates] [expr {[llength [dict get $result rows]] / 2}] [dict get $worst error_pct] \
            [dict get $worst name] [dict get $worst launch_edge] [expr {1000.0 * [sdf_difference [dict get $result rows]]}]]
    }

    set passed {}
    foreach result $results {
        foreach entry [dict get $result passed] {
            lappend passed "| [dict get $result lib] | [dict get $entry path name] | [dict get $entry reason] |"
        }
    }
    if {[llength $passed]} {
        lappend lines "" "Reported paths that were not timed:" "" "| library | path | reason |" "|---|---|---|" {*}$passed
    }
    return [join $lines \n]\n
}
