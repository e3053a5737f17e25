source [file join [file dirname [info script]] common.tcl]

set cases [file join $::root tests cases paths]

proc parsed {name} {
    set path [file join $::cases $name]
    ::mazarc::check_paths::parse_reports [::mazarc::run::read_file $path] $name
}

proc failure {script} {
    if {![catch {uplevel 1 $script} message]} {
        return "no error"
    }
    return $message
}

proc row {error {name p}} {
    dict create name $name error_pct $error
}

proc small_design {} {
    dict create top t ports {g3 g2 bus nb3} directions {g3 input g2 input bus output nb3 output}
}

# reading OpenSTA reports

test check_paths-1.1 {two reports with every point, edge and the arrival} -body {
    set reports [parsed worst.txt]
    set first [lindex $reports 0]
    list [llength $reports] [dict get $first marker] [dict get $first startpoint] [dict get $first endpoint] \
        [dict get $first arrival] [lmap point [dict get $first points] {list [dict get $point pin] [dict get $point edge]}] \
        [dict get [lindex [dict get $first points] 2] cap] [dict get [lindex [dict get $first points] 1] cap]
} -result {2 worst g3 bus 0.8022 {{g3 rise} {_12_/A rise} {_12_/Y rise} {_24_/A rise} {_24_/Y fall} {bus_driver/A fall} {bus_driver/Z rise} {bus rise}} 0.0198 {}}

test check_paths-1.2 {a run with no end marker fails} -body {
    failure {parsed no_end.txt}
} -result {no_end.txt: no end marker, so OpenSTA stopped early}

test check_paths-1.3 {a warning in the output fails} -body {
    failure {parsed warning.txt}
} -result {warning.txt:5: cannot read 'Warning: parasitic net foo not found.'}

test check_paths-1.4 {a report cut short fails} -body {
    failure {parsed cut.txt}
} -result {cut.txt:21: end marker inside a report}

test check_paths-1.5 {a garbled number fails with its line} -body {
    failure {parsed garbled.txt}
} -result {garbled.txt:14: cannot read '   0.0021    0.0819    0.2502    0.64x2 v _24_/Y (sky130_fd_sc_hd__xnor2_1)'}

test check_paths-1.6 {no paths found is not a pass} -body {
    failure {parsed no_paths.txt}
} -result {no_paths.txt:2: cannot read 'No paths found.'}

test check_paths-1.7 {a missing report file fails} -body {
    failure {parsed absent.txt}
} -match glob -result {*absent.txt*}

# paths from reports

test check_paths-2.1 {stages, through pins and edges of a reported path} -body {
    set path [::mazarc::check_paths::report_path [lindex [parsed worst.txt] 0] [small_design]]
    list [dict get $path launch] [dict get $path endpoint] [dict get $path pins] [dict get $path edges] \
        [lmap stage [dict get $path stages] {dict get $stage instance}] [dict get $path name]
} -result {g3 bus {_12_/A _24_/A bus_driver/A} {rise rise fall rise} {_12_ _24_ bus_driver} {g3 > _12_/A-Y > _24_/A-Y > bus_driver/A-Z > bus}}

test check_paths-2.2 {a path that does not start at an input port fails} -body {
    set design [small_design]
    dict set design directions g3 output
    failure {::mazarc::check_paths::report_path [lindex [parsed worst.txt] 0] $design}
} -result {path from g3: it does not start at an input port}

# timed reports against the chosen paths

proc chosen {} {
    set path [::mazarc::check_paths::report_path [lindex [parsed worst.txt] 0] [small_design]]
    list $path
}

test check_paths-3.1 {both launch edges of a chosen path} -body {
    set found [::mazarc::check_paths::arrivals [parsed time.txt] [chosen] time.txt]
    list [lsort [dict keys $found]] [dict get $found {0 rise} arrival]
} -result {{{0 fall} {0 rise}} 0.8022}

test check_paths-3.2 {a report through other pins than the chosen ones fails} -body {
    failure {::mazarc::check_paths::arrivals [parsed time_other_path.txt] [chosen] time_other_path.txt}
} -result {time_other_path.txt: path 0 launch fall was timed through _12_/A, _12_/Y, _25_/A, _25_/Y, bus_driver/A, bus_driver/Z, not _12_/A, _12_/Y, _24_/A, _24_/Y, bus_driver/A, bus_driver/Z}

test check_paths-3.3 {a launch edge with no report fails} -body {
    failure {::mazarc::check_paths::arrivals [parsed time_missing.txt] [chosen] time_missing.txt}
} -result {time_missing.txt: no report of path 0 launch fall}

test check_paths-3.4 {edges that the vector gives pass, and a swapped sense fails} -body {
    set path [lindex [chosen] 0]
    set found [::mazarc::check_paths::arrivals [parsed time.txt] [list $path] time.txt]
    dict set path sensitised {rise rise fall rise}
    set good [::mazarc::check_paths::edges_agree [list $path] $found]
    dict set path sensitised {rise fall rise fall}
    list $good [failure {::mazarc::check_paths::edges_agree [list $path] $found}]
} -result {{} {path 0 launch rise: OpenSTA times the edges rise, rise, fall, rise, where the input vector gives rise, fall, rise, fall}}

# path choice

proc choice_cells {} {
    set supplies {VGND ground VNB ground VPB power VPWR power}
    dict create \
        inv [dict create ports {A VGND VNB VPB VPWR Y} inputs A outputs {Y {function !A three_state {}}} supplies $supplies] \
        xnor2 [dict create ports {A B VGND VNB VPB VPWR Y} inputs {A B} outputs {Y {function {(A&B) | (!A&!B)} three_state {}}} supplies $supplies] \
        nand3b [dict create ports {A_N B C VGND VNB VPB VPWR Y} inputs {A_N B C} outputs {Y {function {(A_N) | (!B) | (!C)} three_state {}}} supplies $supplies] \
        einvp [dict create ports {A TE VGND VNB VPB VPWR Z} inputs {A TE} outputs {Z {function !A three_state !TE}} supplies $supplies]
}

proc candidate {arrival launch stages endpoint} {
    set staged [lmap stage $stages {
        lassign $stage instance from to cell
        dict create instance $instance from $from to $to cell $cell
    }]
    dict create launch $launch endpoint $endpoint stages $staged arrival $arrival \
        name [::mazarc::check_paths::path_name $launch $staged $endpoint]
}

proc candidates {} {
    list \
        [candidate 0.6 c {{u5 TE Z einvp}} bus] \
        [candidate 0.5 a {{u4 A Y xnor2}} w] \
        [candidate 0.3 a {{u1 A Y inv} {u2 A Y xnor2}} y] \
        [candidate 0.25 a {{u3 B Y nand3b}} z] \
        [candidate 0.2 b {{u2 B Y xnor2}} y] \
        [candidate 0.1 b {{u3 C Y nand3b}} z] \
        [candidate 0.05 b {{u5 A Z einvp}} bus]
}

proc chosen_names {least order} {
    set design [::mazarc::design::read_verilog [file join $::cases choose.v]]
    set paths [candidates]
    if {$order eq "reversed"} {
        set paths [lreverse $paths]
    }
    lassign [::mazarc::check_paths::choose $paths $design [choice_cells] $least] chosen passed
    list [lmap path $chosen {list [dict get $path name] [dict get $path sides]}] \
        [lmap entry $passed {list [dict get $entry path name] [dict get $entry reason]}]
}

test check_paths-6.1 {the longest path, then one through each cell kind left, whatever the order of the report} -body {
    set forward [chosen_names 2 forward]
    list [expr {$forward eq [chosen_names 2 reversed]}] {*}$forward
} -result {1 {{{a > u1/A-Y > u2/A-Y > y} {b 0 c 0}} {{b > u5/A-Z > bus} {a 0 c 1}} {{a > u3/B-Y > z} {b 1 c 0}}} {{{c > u5/TE-Z > bus} {through a three-state enable pin}} {{a > u4/A-Y > w} {no input vector sensitises it}}}}

test check_paths-6.2 {the longest paths left fill up to the least count} -body {
    lmap path [lindex [chosen_names 4 forward] 0] {lindex $path 0}
} -result {{a > u1/A-Y > u2/A-Y > y} {b > u5/A-Z > bus} {a > u3/B-Y > z} {b > u2/B-Y > y}}

test check_paths-6.3 {too few sensitisable paths fail} -body {
    failure {chosen_names 6 forward}
} -result {only 5 sensitisable paths, at least 6 are needed}

# the ngspice deck of a chosen path

test check_paths-7.1 {the deck holds the case values, the launching ramp and the output edge of each launch edge} -body {
    set design [::mazarc::design::read_verilog [file join $::cases choose.v]]
    set cells [choice_cells]
    dict for {type entry} $cells {
        dict set cells $type netlist [file join $::cases choose.v]
    }
    set wires [::mazarc::design::wires $design $cells $::mazarc::check_paths::wire]
    set path [dict merge [lindex [candidates] end] [dict create sides {a 0 c 1} sensitised {rise fall}]]
    set arrivals [dict create {0 rise} [dict create arrival 0.2] {0 fall} [dict create arrival 0.3]]
    set deck [::mazarc::check_paths::path_deck hd tt_025C_1v80 [dict create design $design] $cells $wires [list $path] $arrivals]
    set text [dict get $deck text]
    lmap line {
        {alterparam low_b = 0} {alterparam high_b = 1.8} {alterparam low_a = 0} {alterparam high_a = 0}
        {alterparam low_c = 1.8} {alterparam high_c = 1.8}
        {meas tran launch_rise trig v(b) val=0.9 rise=1 targ v(bus) val=0.9 fall=1}
        {meas tran launch_fall trig v(b) val=0.9 fall=1 targ v(bus) val=0.9 rise=1}
        {alterparam t2 = 1.31667e-09}
    } {expr {[string first $line\n $text] >= 0}}
} -result {1 1 1 1 1 1 1 1 1}

test check_paths-7.2 {a mapping on fewer than four cell kinds fails, and a library of three needs all three} -body {
    set six {a 1 b 1 c 1 d 1 e 1 f 1}
    list [::mazarc::check_paths::check_kinds {a 3 b 1 c 2 d 1} $six] \
        [failure {::mazarc::check_paths::check_kinds {a 3 b 1 c 2} $six}] \
        [::mazarc::check_paths::check_kinds {a 3 b 1 c 2} {a 1 b 1 c 1}]
} -result {4 {the mapping uses 3 cell kinds (a, b, c) of 6, at least 4 are needed} 3}

# judging

test check_paths-4.1 {a path just past 10% fails, one just inside passes, in both signs} -body {
    set rows [list [row 9.99 a] [row 10.01 b] [row -9.99 c] [row -10.01 d]]
    lmap miss [::mazarc::check_paths::judge $rows] {dict get $miss name}
} -result {b d}

test check_paths-4.2 {the largest error is picked with unequal errors in both orders} -body {
    list [dict get [::mazarc::check_vm::worst [list [row 3.0 a] [row -7.5 b]] error_pct] name] \
        [dict get [::mazarc::check_vm::worst [list [row -7.5 b] [row 3.0 a]] error_pct] name]
} -result {b b}

test check_paths-4.3 {no rows cannot give a worst} -body {
    failure {::mazarc::check_vm::worst {} error_pct}
} -result {no results to judge}

test check_paths-4.4 {a path that ngspice does not switch is never a zero delay} -body {
    list [failure {::mazarc::check_paths::error_pct 0.5 0.0}] [format %.3f [::mazarc::check_paths::error_pct 0.55 0.5]]
} -result {{ngspice gave a path delay of 0.0 ns, which cannot be judged} 10.000}

test check_paths-4.5 {an SDF arrival just past 0.5 ps fails, and the largest change is picked in both orders} -body {
    set rows [list [dict create name a sta_ns 1.0 sdf_ns 1.00049] [dict create name b sta_ns 1.0 sdf_ns 0.99949]]
    list [lmap miss [::mazarc::check_paths::sdf_misses $rows] {dict get $miss name}] \
        [format %.5f [::mazarc::check_paths::sdf_difference $rows]] [format %.5f [::mazarc::check_paths::sdf_difference [lreverse $rows]]]
} -result {b 0.00051 0.00051}

test check_paths-4.6 {the failed measure of a path that does not switch stops the parse} -body {
    set file [file join [::tcltest::temporaryDirectory] measure_[pid].txt]
    set channel [open $file w]
    puts $channel "point = 0 launch_rise = 1.2e-10 launch_fall = "
    close $channel
    set message [failure {::mazarc::run::parse_measure $file 1}]
    file delete $file
    string match "*failed measure launch_fall at point 0" $message
} -result 1

# one path recomputed from the Liberty tables at the slews and loads OpenSTA reports

proc hand_group {cell_group from to sides} {
    set output [lindex [::mazarc::liberty::children $cell_group pin $to] 0]
    set default {}
    foreach timing [::mazarc::liberty::children $output timing] {
        if {[::mazarc::liberty::attribute $timing related_pin] ne $from} {
            continue
        }
        set when [::mazarc::liberty::attributes $timing when]
        if {![llength $when]} {
            set default $timing
        } elseif {[::mazarc::logic::evaluate [lindex $when 0] $sides]} {
            return $timing
        }
    }
    return $default
}

proc hand_arrival {liberty design cells path report} {
    set fixed [dict merge [dict get $path sides] [dict create [dict get $path launch] 0]]
    set values [dict get [::mazarc::design::masks $design $cells {} $fixed] values]
    set points [dict get $report points]
    set total 0.0
    set stages {}
    foreach stage [dict get $path stages] {in out} [lrange $points 1 end-1] {
        set instance [dict get $design instances [dict get $stage instance]]
        set sides {}
        foreach pin [dict get $cells [dict get $instance type] inputs] {
            if {$pin eq [dict get $stage from]} continue
            set net [dict get $instance pins $pin]
            dict set sides $pin [expr {$net eq "1'b1" ? 1 : $net eq "1'b0" ? 0 : [dict get $values $net]}]
        }
        set group [hand_group [::mazarc::liberty::cell_group $liberty [dict get $instance type]] \
            [dict get $stage from] [dict get $stage to] $sides]
        set looked {}
        foreach kind [list cell_[dict get $out edge] [dict get $out edge]_transition] {
            set table [::mazarc::check_offgrid::table $group $kind hand]
            lappend looked [::mazarc::timing::lookup [dict get $table index_1] [dict get $table index_2] [dict get $table rows] \
                [dict get $in slew] [dict get $out cap]]
        }
        lassign $looked delay transition
        set total [expr {$total + [dict get $in delay] + $delay}]
        lappend stages [list [dict get $stage instance] $delay [dict get $out delay] $transition [dict get $out slew]]
    }
    list $total $stages
}

# stages whose delay by hand misses OpenSTA's by more than 1 ps, or whose transition misses by more
# than 10%; OpenSTA's delay calculator takes the driver's slew from its own driver model on the reduced
# RC load, which lay up to 2.3% from the table at the total capacitance on this path, while another
# state's transition differs by a factor of about two (0.258 ns against 0.116 ns on hdll xnor2_1 A to
# Y at 0.1 ns and 10.8 fF)
proc hand_misses {stages} {
    lmap stage $stages {
        lassign $stage instance delay timed transition slew
        if {abs($delay - $timed) <= 0.001 && abs($transition - $slew) <= 0.1 * $slew} continue
        set stage
    }
}

set hand_root [file join /tmp mazarc_paths_hand_[pid]]
file delete -force $hand_root
set hand_liberty [file join $::root liberty mazarc_hd__tt_025C_1v80.lib]
set hand_status [catch {
    set mapping [::mazarc::mapping::map hd $hand_liberty [file join $::root yosys parity_gray.v] [file join $hand_root map]]
    foreach type [dict keys [dict get $mapping counts]] {
        ::mazarc::flow::cell_view hd [regsub {^sky130_fd_sc_hd__} $type {}] $hand_root
    }
    set design [dict get $mapping design]
    set cells [::mazarc::check_paths::cell_data hd [dict keys [dict get $mapping counts]] $hand_root]
    set wires [::mazarc::design::wires $design $cells $::mazarc::check_paths::wire]
    set spef [::mazarc::flow::write_text [file join $hand_root parity_gray.spef] [::mazarc::design::spef $design $cells $wires]]
    set reports [::mazarc::check_paths::sta $hand_root \
        [::mazarc::check_paths::sta_settings $mapping $hand_liberty $spef "" 0 worst {}] worst]
    set chosen [lindex [::mazarc::check_paths::choose [lmap report $reports {::mazarc::check_paths::report_path $report $design}] \
        $design $cells 1] 0]
    set path [lindex $chosen 0]
    set settings [::mazarc::check_paths::sta_settings $mapping $hand_liberty $spef "" 0 time \
        [list [dict create index 0 launch [dict get $path launch] pins [dict get $path pins] endpoint [dict get $path endpoint] sides [dict get $path sides]]]]
    set timed [::mazarc::check_paths::arrivals [::mazarc::check_paths::sta $hand_root $settings time] [list $path] time]
} hand_message]

test check_paths-5.1 {the longest path of the CI design recomputed by hand within 1 ps at both launch edges, each stage from its own state's tables} -body {
    if {$hand_status} {
        error $hand_message
    }
    lmap edge {rise fall} {
        set report [dict get $timed "0 $edge"]
        lassign [hand_arrival $hand_liberty $design $cells $path $report] total stages
        set misses [hand_misses $stages]
        puts [format "longest CI path, launch %s: %.5f ns by hand, %.5f ns by OpenSTA" $edge $total [dict get $report arrival]]
        expr {abs($total - [dict get $report arrival]) <= 0.001 && ![llength $misses]
            ? "ok" : "$edge: by hand $total ns, OpenSTA [dict get $report arrival] ns, stages off by more than 1 ps: $misses"}
    }
} -result {ok ok}

test check_paths-5.2 {a factor of two on one stage's delay and a transition half as large again both show} -body {
    if {$hand_status} {
        error $hand_message
    }
    set report [dict get $timed "0 rise"]
    lassign [hand_arrival $hand_liberty $design $cells $path $report] total stages
    set first [lindex $stages 0]
    lset stages 0 1 [expr {2.0 * [lindex $first 1]}]
    lset stages end 3 [expr {1.5 * [lindex $stages end 4]}]
    list [expr {abs($total + [lindex $first 1] - [dict get $report arrival]) > 0.001}] \
        [lmap stage [hand_misses $stages] {lindex $stage 0}]
} -result {1 {_08_ bus_driver}}

test check_paths-5.3 {a SPEF that OpenSTA warns about fails the check} -body {
    if {$hand_status} {
        error $hand_message
    }
    set text [::mazarc::run::read_file $spef]
    append text "\n*D_NET no_such_net 1.0\n*CONN\n*P no_such_port I\n*CAP\n1 no_such_port 1.0\n*END\n"
    set wrong [::mazarc::flow::write_text [file join $hand_root wrong.spef] $text]
    set message [failure {::mazarc::check_paths::sta $hand_root \
        [::mazarc::check_paths::sta_settings $mapping $hand_liberty $wrong "" 0 worst {}] wrong_spef}]
    string match "*cannot read 'Warning*" $message
} -result 1

test check_paths-5.4 {an SDF read back clean, and one that OpenSTA warns about fails the check} -body {
    if {$hand_status} {
        error $hand_message
    }
    set folder [file join $hand_root sdf]
    file mkdir $folder
    set path_settings [list [dict create index 0 launch [dict get $path launch] pins [dict get $path pins] \
        endpoint [dict get $path endpoint] sides [dict get $path sides]]]
    ::mazarc::check_paths::sta $hand_root [::mazarc::check_paths::sta_settings $mapping $hand_liberty $spef $folder 0 time $path_settings] write_sdf
    set clean [llength [::mazarc::check_paths::sta $hand_root \
        [::mazarc::check_paths::sta_settings $mapping $hand_liberty "" $folder 1 time $path_settings] read_sdf]]
    set sdf [file join $folder path_0.sdf]
    set text [::mazarc::run::read_file $sdf]
    set index [string last ")" $text]
    set text "[string range $text 0 $index-1] (CELL\n  (CELLTYPE \"sky130_fd_sc_hd__inv_8\")\n  (INSTANCE no_such_cell)\n  (DELAY\n   (ABSOLUTE\n    (IOPATH A Y (0.1::0.1) (0.1::0.1))\n   )\n  )\n )\n)\n"
    ::mazarc::flow::write_text $sdf $text
    set message [failure {::mazarc::check_paths::sta $hand_root \
        [::mazarc::check_paths::sta_settings $mapping $hand_liberty "" $folder 1 time $path_settings] wrong_sdf}]
    list $clean [string match "*cannot read '*no_such_cell*" $message]
} -result {2 1}

file delete -force $hand_root
cleanupTests
