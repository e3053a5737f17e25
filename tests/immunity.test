source [file join [file dirname [info script]] common.tcl]

set scratch [file join /tmp mazarc-immunity-[pid]]
file delete -force $scratch
file mkdir $scratch
set build [file join $scratch build]

proc within {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach want $expected got $actual {
        if {[string is double -strict $want] && [string is double -strict $got]} {
            if {abs($want - $got) > 1e-9 * max(abs($want), 1.0)} {
                return 0
            }
        } elseif {$want ne $got} {
            return 0
        }
    }
    return 1
}
customMatch within within

set view [mazarc::flow::cell_view hd inv_8 $build]
set arc [lindex [dict get $view arcs] 0]
set inverter [mazarc::noise::bench hd tt_025C_1v80 $view $arc [lindex [dict get $arc states] 0]]

# deck text
test immunity-times-1 {a glitch of 0.2 ns starts at 20 ps and reaches its top 10 ps later; its windows end 0.3 ns and 10 ns after its fall, at a step of 2 ps} -body {
    mazarc::immunity::times 0.2
} -result {2e-11 3e-11 2.2e-10 2.3e-10 5.3e-10 1.023e-08 2e-12}

test immunity-times-2 {a glitch narrower than its edges is refused, one of exactly the edge time is not} -body {
    list [catch {mazarc::immunity::times 0.0099} message] $message [llength [mazarc::immunity::times 0.01]]
} -result {1 {a glitch of 0.0099 ns is narrower than its edges of 0.01 ns} 7}

test immunity-deck-1 {a height point simulates both ends, then bisects at most 12 times on the related pin's PWL} -body {
    set text [mazarc::immunity::deck [list $inverter] [list [dict create kind height state 0 level 0 load 0.02 width 0.2 low 0.5 high 1.2]]]
    list [regexp -all -line {^tran 1e-12 5.3e-10 0 2e-12$} $text] [regexp -all -line {^repeat 12$} $text] \
        [regexp -inline -line {^alter @vinput_A\[pwl\] = .*$} $text] [regexp -inline -line {^alter cload = .*$} $text] \
        [regexp -all -line {^set low = 0$} $text]
} -result {5 1 {{alter @vinput_A[pwl] = [ 0 0 2e-11 0 3e-11 $peak 2.2e-10 $peak 2.3e-10 0 ]}} {{alter cload = 2e-14}} 1}

test immunity-deck-2 {a high input glitches down from the supply, and a bracket of the full supply is not widened} -body {
    set text [mazarc::immunity::deck [list $inverter] [list [dict create kind height state 0 level 1 load 0.02 width 0.2 low 0 high 1.8]]]
    list [regexp -inline -line {^let peak = .*$} $text] [regexp -all -line {^set widened = 1$} $text] \
        [regexp -all -line {^let extreme = vecmax\(v\(Y\)\)$} $text]
} -result {{{let peak = 1.8 - $high}} 0 6}

# results
set flipped {low 0.8 high 0.8009 flip_low 0 flip_high 1 widened 0 steps 11 unsettled 0 reruns 0 begin 1.8}

test immunity-result-1 {a bracket narrowed to 1 mV gives its high end} -body {
    mazarc::immunity::height_result point $inverter 0 $flipped
} -result {height 0.8009 widened 0 steps 11}

test immunity-result-2 {no flip at the full supply is no flip, never a height} -body {
    mazarc::immunity::height_result point $inverter 0 [dict replace $flipped low 0 high 1.8 flip_high 0]
} -result {height none widened 0 steps 11}

test immunity-result-3 {a zero-height flip, a bracket still wider than 1 mV, an unsettled transient, a wrong start and a missing measure fail} -body {
    set cases [list [dict replace $flipped low 0 flip_low 1] [dict replace $flipped high 0.8011] [dict replace $flipped unsettled 2] \
        [dict replace $flipped begin 0.7] [dict remove $flipped steps]]
    lmap measured $cases {
        catch {mazarc::immunity::height_result point $inverter 0 $measured} message
        set message
    }
} -result {{point: a glitch of zero height flips the output} {point: the bracket is still 1.1 mV wide after 11 steps} {point: 2 transients end before the output has turned back from its extreme, so the window is too short} {point: the output starts at 0.7 V, on the wrong side of its 50% level for a high output} {point: no steps in the measure}}

test immunity-result-4 {no flip short of the full supply is an error, because the deck widens such a bracket} -body {
    catch {mazarc::immunity::height_result point $inverter 0 [dict replace $flipped high 1.2 flip_high 0]} message
    set message
} -result {point: no flip at 1.2 V, short of the full supply}

set width_found {narrow 0.0995 wide 0.1004 flip_narrow 0 flip_wide 1 steps 10 unsettled 0 reruns 0 begin 1.8}

test immunity-width-1 {the narrowest width, none up to 5 ns, the edge time itself, and a bracket wider than 1% fails} -body {
    list [mazarc::immunity::width_result point $inverter 0 $width_found] \
        [mazarc::immunity::width_result point $inverter 0 [dict replace $width_found flip_wide 0]] \
        [mazarc::immunity::width_result point $inverter 0 [dict replace $width_found flip_narrow 1]] \
        [catch {mazarc::immunity::width_result point $inverter 0 [dict replace $width_found wide 0.1006]} message] $message
} -result {0.1004 none 0.01 1 {point: the width bracket 0.0995 to 0.1006 ns is still wider than 1.01 after 10 steps}}

# axes
test immunity-axis-1 {the start rounds up at four digits, and the loads are fanouts 1, 2 and 4} -body {
    list [mazarc::immunity::round_up 0.123412] [mazarc::immunity::round_up 0.1234] [mazarc::immunity::round_up 9.99951] \
        [mazarc::immunity::loads 0.0037816] [catch {mazarc::immunity::loads 0} message] $message
} -result {0.1235 0.1234 10.0 {0.003782 0.007563 0.01513} 1 {an input capacitance must be a positive number of pF, got '0'}}

test immunity-axis-2 {the base axis runs from the start to 5 ns, and a start at 5 ns is refused} -body {
    list [mazarc::immunity::base_axis 0.1377] [catch {mazarc::immunity::base_axis 5.0} message] $message
} -result {{0.1377 0.2824 0.5794 1.188 2.438 5.0} 1 {the width axis starts at 5 ns, not below its end at 5.0 ns}}

test immunity-axis-3 {the midpoint lies halfway in 1/width, and the interpolation is linear there} -body {
    list [mazarc::immunity::midpoint 0.1 0.3] [mazarc::immunity::between 0.1 0.3 1.2 0.8 0.15] \
        [mazarc::immunity::between 0.1 0.3 1.2 0.8 0.1] [mazarc::immunity::between 0.1 0.3 1.2 0.8 0.3]
} -match within -result {0.15 1.0 1.2 0.8}

# brackets and refinement judgements on a hand-made curve
set curve [dict create bench $inverter level 0 widths {0.1 0.2 0.4} loads {0.01 0.02 0.04} heights [dict create \
    {0.1 0.01} 1.2 {0.1 0.02} 1.4 {0.1 0.04} 1.7 \
    {0.2 0.01} 1.0 {0.2 0.02} 1.1 {0.2 0.04} 1.3 \
    {0.4 0.01} 0.9 {0.4 0.02} 0.95 {0.4 0.04} 1.0]]

test immunity-bracket-1 {a new point is bracketed by its neighbours on both axes, 2 mV wider} -body {
    list [mazarc::immunity::bracket $curve 0.1333 0.02] [mazarc::immunity::bracket $curve 0.2 0.03] \
        [mazarc::immunity::bracket $curve 0.05 0.005]
} -match within -result {{1.098 1.402} {1.098 1.302} {0.0 1.8}}

test immunity-bracket-2 {neighbours that cross, or that are no flip, give the full supply} -body {
    set crossed [dict set curve heights {0.2 0.04} 0.9]
    set none [dict set curve heights {0.1 0.02} none]
    list [mazarc::immunity::bracket $crossed 0.2 0.03] [mazarc::immunity::bracket $none 0.1333 0.02]
} -match within -result {{0.0 1.8} {1.098 1.8}}

test immunity-judge-1 {a midpoint 2.6% off splits its interval and 2.4% does not, above and below} -body {
    set results {}
    foreach fresh {1.2948 1.2637 1.3273 1.3598} {
        set check [mazarc::immunity::check widths 0.1 0.2 0.1333 0.02 {1.4 1.1} $fresh 1.2999]
        lappend results [dict get $check split] [format %.2f [dict get $check error]]
    }
    set results
} -result {0 0.39 1 2.86 0 -2.06 1 -4.41}

test immunity-judge-2 {a no-flip midpoint between two heights splits, and an interval with a no-flip end is not judged} -body {
    list [dict get [mazarc::immunity::check loads 0.01 0.02 0.015 0.1 {1.2 1.4} none 1.3] split] \
        [dict get [mazarc::immunity::check loads 0.01 0.02 0.015 0.1 {none 1.4} 1.5 ""] split] \
        [catch {mazarc::immunity::check loads 0.01 0.02 0.015 0.1 {1.2 1.4} "" 1.3} message] $message
} -result {1 0 1 {the midpoint 0.015 of 0.01 to 0.02 on the loads axis was not simulated}}

test immunity-judge-3 {a width midpoint is judged in 1/width and linearly in width, and a miss of either splits} -body {
    set steep [dict create bench $inverter level 0 widths {0.1 0.3} loads {0.01 0.02} heights [dict create \
        {0.1 0.01} 1.2 {0.1 0.015} 1.25 {0.1 0.02} 1.3 {0.15 0.01} 1.0 {0.15 0.02} 1.1 \
        {0.3 0.01} 0.8 {0.3 0.015} 0.85 {0.3 0.02} 0.9]]
    lmap check [mazarc::immunity::judge $steep] {
        format "%s %s %s %.2f %d" [dict get $check axis] [dict get $check read] [dict get $check across] \
            [dict get $check error] [dict get $check split]
    }
} -result {{widths 1/width 0.01 0.00 0} {widths width 0.01 10.00 1} {widths 1/width 0.02 0.00 0} {widths width 0.02 9.09 1} {loads load 0.1 0.00 0} {loads load 0.3 0.00 0}}

test immunity-axis-4 {the linear read lies a quarter of the way at 0.15 ns between 0.1 and 0.3 ns, where 1/width lies halfway} -body {
    list [mazarc::immunity::linear 0.1 0.3 1.2 0.8 0.15] [mazarc::immunity::between 0.1 0.3 1.2 0.8 0.15] \
        [mazarc::immunity::linear 0.1 0.3 1.2 0.8 0.3]
} -match within -result {1.1 1.0 0.8}

# side-model lookup on a table whose corners all differ
set table [dict create input_noise_width {0.1 0.2 0.5 1.0} total_output_net_capacitance {0.01 0.02 0.05} \
    values {{1.5 1.6 1.75} {1.1 1.2 1.35} {0.9 0.95 1.05} {0.82 0.86 0.91}}]
set side [dict create related_pin A pin Y when "" noise_immunity_low $table]

proc by_hand {width load} {
    set widths {0.1 0.2 0.5 1.0}
    set loads {0.01 0.02 0.05}
    set rows {{1.5 1.6 1.75} {1.1 1.2 1.35} {0.9 0.95 1.05} {0.82 0.86 0.91}}
    set i [mazarc::timing::interval $widths $width]
    set j [mazarc::timing::interval $loads $load]
    set u [expr {(1.0 / [lindex $widths $i] - 1.0 / $width) / (1.0 / [lindex $widths $i] - 1.0 / [lindex $widths $i+1])}]
    set v [expr {($load - [lindex $loads $j]) / ([lindex $loads $j+1] - [lindex $loads $j])}]
    set low [expr {(1 - $v) * [lindex $rows $i $j] + $v * [lindex $rows $i $j+1]}]
    set high [expr {(1 - $v) * [lindex $rows $i+1 $j] + $v * [lindex $rows $i+1 $j+1]}]
    expr {(1 - $u) * $low + $u * $high}
}

test immunity-lookup-1 {off the grid in both axes, in the last interval of both and on a corner} -body {
    set points {{0.15 0.013} {0.8 0.04} {0.2 0.02}}
    list {*}[lmap point $points {mazarc::sidemodel::immunity_value $side low {*}$point}] \
        [mazarc::sidemodel::immunity_value $side low 1.0 0.05]
} -match within -result [list [by_hand 0.15 0.013] [by_hand 0.8 0.04] 1.2 0.91]

test immunity-lookup-2 {the last interval in 1/width: at 0.8 ns it sits 0.75 of the way, not 0.6} -body {
    format %.6f [mazarc::sidemodel::immunity_value $side low 0.8 0.01]
} -result 0.840000

test immunity-lookup-3 {narrower than the start, past an axis end, next to a no flip, an unknown level and a missing table are refused} -body {
    set none [dict set side noise_immunity_low values {{1.5 1.6 1.75} {1.1 1.2 none} {0.9 0.95 1.05} {0.82 0.86 0.91}}]
    set cases [list [list $side low 0.09 0.02] [list $side low 0.3 0.051] [list $none low 0.3 0.03] \
        [list $side middle 0.3 0.02] [list $side high 0.3 0.02]]
    lmap case $cases {
        catch {mazarc::sidemodel::immunity_value {*}$case} message
        set message
    }
} -result {{arc A to Y: noise_immunity_low width 0.09 ns lies outside the axis 0.1 to 1 ns} {arc A to Y: noise_immunity_low load 0.051 pF lies outside the axis 0.01 to 0.05 pF} {arc A to Y: noise_immunity_low at 0.3 ns and 0.03 pF lies next to an entry where the full supply does not flip the output} {unknown input level middle, expected low or high} {arc A to Y: no noise_immunity_high table}}

# side model: written, read back, and refused when garbled
set sample [file join $::root sidemodel sky130_fd_sc_hd__inv_8__tt_025C_1v80.lib]
set model [mazarc::sidemodel::read $sample]

proc with_table {model table} {
    set arc [lindex [dict get $model arcs] 0]
    dict set arc noise_immunity_low $table
    dict set arc noise_immunity_high [dict replace $table values {{1.6 1.7 1.78} {1.2 1.3 none} {1.0 1.05 1.1} {0.92 0.96 0.99}}]
    dict set model arcs [list $arc]
    return $model
}

test immunity-sidemodel-1 {both tables read back as written, a no-flip entry as none, under a noise_lut_template} -body {
    set path [file join $scratch written.lib]
    mazarc::sidemodel::write $path [with_table $model $table]
    set back [lindex [dict get [mazarc::sidemodel::read $path] arcs] 0]
    set text [mazarc::run::read_file $path]
    list [dict get $back noise_immunity_low] [dict get $back noise_immunity_high values] \
        [regexp -all {noise_lut_template \("noise_4x3"\)} $text] [regexp -all {time_unit : "1ns";} $text]
} -result {{input_noise_width {0.1 0.2 0.5 1.0} total_output_net_capacitance {0.01 0.02 0.05} values {{1.5 1.6 1.75} {1.1 1.2 1.35} {0.9 0.95 1.05} {0.82 0.86 0.91}}} {{1.6 1.7 1.78} {1.2 1.3 none} {1.0 1.05 1.1} {0.92 0.96 0.99}} 1 1}

test immunity-sidemodel-2 {a garbled height, a height of zero, a short row and a missing row fail with their line} -body {
    set path [file join $scratch written.lib]
    mazarc::sidemodel::write $path [with_table $model $table]
    set text [mazarc::run::read_file $path]
    set results {}
    set row "\"0.9, 0.95, 1.05\", \\\n            "
    foreach {from to} [list {"1.1, 1.2, 1.35"} {"1.1, 1.2x, 1.35"} {"1.1, 1.2, 1.35"} {"1.1, 0, 1.35"} {"1.1, 1.2, 1.35"} {"1.1, 1.2"} \
            $row {}] {
        set broken [file join $scratch broken.lib]
        mazarc::flow::write_text $broken [string map [list $from $to] $text]
        catch {mazarc::sidemodel::read $broken} message
        lappend results [regsub {^.*broken.lib:} $message {}]
    }
    set line [regexp -all \n [string range $text 0 [string first {"1.1, 1.2, 1.35"} $text]]]
    string map [list "[expr {$line + 1}]:" ROW: "$line:" VALUES:] $results
} -result {{ROW: arc A to Y noise_immunity_low values: '1.2x' is not a number} {ROW: arc A to Y noise_immunity_low height 0 V is not above zero} {ROW: arc A to Y noise_immunity_low row 2 has 2 values for 3 loads} {VALUES: arc A to Y noise_immunity_low has 3 rows for 4 widths}}

# Liberty: the groups go into the timing group of their state
test immunity-liberty-1 {the tables join the timing group of their arc state, and a table with a no-flip entry stays out} -body {
    set cell [dict create name sky130_fd_sc_hd__inv_8 pins [dict create Y [dict create timing [list \
        [dict create related_pin A when "" timing_type combinational index_1 {0.01 1} index_2 {0.001 0.1}]]]]]
    set joined [mazarc::immunity::with_tables $cell [with_table $model $table]]
    set timing [lindex [dict get $joined pins Y timing] 0]
    list [dict exists $timing noise_immunity_low] [dict exists $timing noise_immunity_high] \
        [dict get $timing noise_immunity_low input_noise_width]
} -result {1 0 {0.1 0.2 0.5 1.0}}

test immunity-liberty-1b {the one state of an arc goes into the group without a when, and one of two states into the group of its when} -body {
    set arc [lindex [dict get [with_table $model $table] arcs] 0]
    set one [dict create name nand arcs [list [dict replace $arc when "B&C"]]]
    set two [dict create name xnor arcs [list [dict replace $arc when "B"] [dict replace $arc when "!B"]]]
    set groups [list [dict create related_pin A when "" timing_type combinational] \
        [dict create related_pin A when "B" timing_type combinational] [dict create related_pin A when "!B" timing_type combinational]]
    set cell [dict create name cell pins [dict create Y [dict create timing $groups]]]
    list [lmap timing [dict get [mazarc::immunity::with_tables $cell $one] pins Y timing] {dict exists $timing noise_immunity_low}] \
        [lmap timing [dict get [mazarc::immunity::with_tables $cell $two] pins Y timing] {dict exists $timing noise_immunity_low}]
} -result {{1 0 0} {0 1 1}}

test immunity-liberty-2 {an arc state without its timing group fails} -body {
    set cell [dict create name sky130_fd_sc_hd__inv_8 pins [dict create Y [dict create timing [list \
        [dict create related_pin A when "A" timing_type combinational]]]]]
    set arc [lindex [dict get [with_table $model $table] arcs] 0]
    set two [dict create name inv arcs [list $arc [dict replace $arc when "B"]]]
    catch {mazarc::immunity::with_tables $cell $two} message
    set message
} -result {sky130_fd_sc_hd__inv_8: 0 timing groups for the noise immunity of A to Y, expected one}

# OpenSTA decides whether the groups go into the Liberty: they do only while it reads them with no warning
proc sta_read {path} {
    set script [file join $::scratch read_noise.tcl]
    mazarc::flow::write_text $script "read_liberty $path\nreport_lib_cell mazarc_hd__tt_025C_1v80/sky130_fd_sc_hd__inv_8\n"
    exec sta -no_init -no_splash -threads 1 -exit $script 2>@1
}

proc with_groups {template_name} {
    set path [file join $::root liberty mazarc_hd__tt_025C_1v80.lib]
    set text [mazarc::run::read_file $path]
    set lines [list "  noise_lut_template (\"noise_4x3\") \{" "    variable_1 : input_noise_width;" \
        "    variable_2 : total_output_net_capacitance;" "    index_1 (\"1, 2, 3, 4\");" "    index_2 (\"1, 2, 3\");" "  \}"]
    set start [string first "  lu_table_template" $text]
    set text [string replace $text $start $start-1 "[join $lines \n]\n"]
    set groups {}
    foreach group {noise_immunity_low noise_immunity_high} {
        lappend groups {*}[string map [list "\"noise_4x3\"" "\"$template_name\""] \
            [mazarc::sidemodel::immunity_lines $group $::table "        "]]
    }
    set cell [string first {cell ("sky130_fd_sc_hd__inv_8")} $text]
    set timing [string first "      timing () \{\n" $text $cell]
    set after [expr {[string first \n $text $timing] + 1}]
    set text [string replace $text $after $after-1 "[join $groups \n]\n"]
    set copy [file join $::scratch noise_$template_name.lib]
    mazarc::flow::write_text $copy $text
    return $copy
}

test immunity-liberty-3 {OpenSTA reads the groups of inv_8 in a copy of the written Liberty with no warning, as the writer assumes} -body {
    set output [sta_read [with_groups noise_4x3]]
    list [lindex [split $output \n] 0] [expr {([regexp -nocase {warning|error} $output] ? 0 : 1) == $::mazarc::immunity::liberty_groups}]
} -result {{Cell sky130_fd_sc_hd__inv_8} 1}

test immunity-liberty-4 {OpenSTA reads groups under a template it does not have with no warning too, so it does not use them} -body {
    set output [sta_read [with_groups no_such_template]]
    list [lindex [split $output \n] 0] [regexp -nocase {warning|error} $output]
} -result {{Cell sky130_fd_sc_hd__inv_8} 0}

test immunity-liberty-5 {the writer puts a noise_lut_template and the groups into the timing group, and OpenSTA reads the file with no warning} -body {
    set timing [dict create related_pin A timing_sense negative_unate timing_type combinational when "" \
        index_1 {0.01 0.5} index_2 {0.001 0.01 0.1} \
        cell_rise {{0.01 0.02 0.03} {0.04 0.05 0.06}} rise_transition {{0.011 0.021 0.031} {0.041 0.051 0.061}} \
        cell_fall {{0.012 0.022 0.032} {0.042 0.052 0.062}} fall_transition {{0.013 0.023 0.033} {0.043 0.053 0.063}} \
        noise_immunity_low $table]
    set power [dict create related_pin A when "" index_1 {0.01 0.5} index_2 {0.001 0.01 0.1} \
        rise_power {{1 2 3} {4 5 6}} fall_power {{1.1 2.1 3.1} {4.1 5.1 6.1}}]
    set pins [dict create \
        A [dict create direction input rise_capacitance 0.002 fall_capacitance 0.002 max_transition 1.5 related_power_pin VPWR related_ground_pin VGND] \
        Y [dict create direction output function !A three_state "" max_capacitance 0.1 max_transition 1.5 \
            related_power_pin VPWR related_ground_pin VGND timing [list $timing] internal_power [list $power]]]
    set cell [dict create name test_inv area 1.0 leakage {{when !A value 1.0} {when A value 2.0}} \
        pg_pins {{name VGND pg_type primary_ground} {name VNB pg_type pwell} {name VPB pg_type nwell} {name VPWR pg_type primary_power}} \
        pins $pins]
    set path [mazarc::liberty::write_library [file join $scratch noise_writer.lib] noise_writer tt_025C_1v80 \
        [mazarc::liberty::matched_header tt_025C_1v80] [list $cell] "generated by the immunity test"]
    set library [mazarc::liberty::parse [mazarc::liberty::read_file $path] $path]
    set template [lindex [mazarc::liberty::children $library noise_lut_template] 0]
    set group [lindex [mazarc::liberty::children [lindex [mazarc::liberty::children [lindex [mazarc::liberty::children \
        [lindex [mazarc::liberty::children $library cell] 0] pin Y] 0] timing] 0] noise_immunity_low] 0]
    set script [file join $scratch read_writer.tcl]
    mazarc::flow::write_text $script "read_liberty $path\n"
    list [dict get $template name] [mazarc::liberty::attribute $template variable_1] [mazarc::liberty::attribute $template index_1] \
        [dict get $group name] [mazarc::liberty::attribute $group index_1] [lindex [mazarc::liberty::attribute $group values] 3] \
        [exec sta -no_init -no_splash -threads 1 -exit $script 2>@1]
} -result {noise_4x3 input_noise_width {{1, 2, 3, 4}} noise_4x3 {{0.1, 0.2, 0.5, 1}} {0.82, 0.86, 0.91} {}}

# simulations
proc glitch {bench level width load} {
    set point [dict create kind height state 0 level $level load $load width $width low 0 high [dict get $bench vdd]]
    set text [mazarc::immunity::deck [list $bench] [list $point]]
    set measured [mazarc::run::batch [list [dict create name glitch text $text points 1]] -root $::build -workers 1]
    mazarc::immunity::height_result glitch $bench $level [lindex [dict get $measured glitch] 0]
}

test immunity-sim-1 {inv_8 at 20 ps with 1.035 pF: a glitch of the full supply leaves Y high, so no flip} -body {
    dict get [glitch $inverter 0 0.02 1.035] height
} -result none

test immunity-sim-2 {inv_8 at 5 ns with 1.035 pF flips, below the supply and above 0.7 V} -body {
    set height [dict get [glitch $inverter 0 5.0 1.035] height]
    expr {$height > 0.7 && $height < 1.8}
} -result 1

test immunity-sim-3 {hd mux2i_1 S to Y with A0 high, S low: the table's step and half of it agree within 1% where the extreme sits near half the supply} -body {
    set view [mazarc::flow::cell_view hd mux2i_1 $build]
    set arc [lindex [lmap arc [dict get $view arcs] {expr {[dict get $arc related_pin] eq "S" ? $arc : [continue]}}] 0]
    set state [lindex [lmap state [dict get $arc states] {expr {[dict get $state when] eq "A0&!A1" ? $state : [continue]}}] 0]
    set bench [mazarc::noise::bench hd tt_025C_1v80 $view $arc $state]
    set points [lmap scale {1.0 0.5} {
        dict create kind height state 0 level 0 load 0.01861 width 0.3298 low 0 high 1.8 scale $scale
    }]
    set text [mazarc::immunity::deck [list $bench] $points]
    set measured [mazarc::run::batch [list [dict create name steps text $text points 2]] -root $build -workers 1]
    lassign [lmap point [dict get $measured steps] {dict get [mazarc::immunity::height_result steps $bench 0 $point] height}] full half
    puts "hd mux2i_1 S to Y at 0.3298 ns and 18.61 fF: [format %.4f $full] V at the table's step, [format %.4f $half] V at half of it"
    expr {abs($full - $half) / $half < 0.01}
} -result 1

# hand check: a glitch 2% above the side model's height flips inv_8 and one 2% below does not, in a
# deck written here with a PULSE source, whose width at half height is its top plus one edge
proc pulse_flips {width load height} {
    set folder [file join $::scratch hand]
    file mkdir $folder
    set deck [file join $folder hand.sp]
    set top [expr {($width - 0.01) * 1e-9}]
    set text [join [list "* hand check of one noise immunity height" \
        ".lib [mazarc::kit::model_file] tt" ".include [dict get $::inverter netlist]" ".temp 25" \
        "vpwr VPWR 0 1.8" "vpb VPB 0 1.8" "vgnd VGND 0 0" "vnb VNB 0 0" \
        "va A 0 pulse(0 $height 20p 10p 10p $top 1)" \
        "xinv A VGND VNB VPB VPWR Y sky130_fd_sc_hd__inv_8" "cload Y 0 ${load}p" \
        ".control" "set num_threads=1" "tran 1p [expr {($width + 1.1) * 1e-9}] 0 5p" \
        "let least = vecmin(v(Y))" "echo \"least = \$&least\" > $folder/least.txt" ".endc" ".end"] \n]
    mazarc::flow::write_text $deck $text\n
    exec ngspice -b $deck > [file join $folder log.txt] 2>@1
    regexp {least = (\S+)} [mazarc::run::read_file [file join $folder least.txt]] -> least
    expr {$least < 0.9}
}

test immunity-hand-1 {the committed hd inv_8 height at its third width and second load, 2% above flips and 2% below does not} -body {
    set arc [lindex [dict get $model arcs] 0]
    set low [dict get $arc noise_immunity_low]
    set width [lindex [dict get $low input_noise_width] 2]
    set load [lindex [dict get $low total_output_net_capacitance] 1]
    set height [lindex [dict get $low values] 2 1]
    puts "hand check of hd inv_8 at $width ns and $load pF: table $height V"
    list [pulse_flips $width $load [expr {1.02 * $height}]] [pulse_flips $width $load [expr {0.98 * $height}]]
} -result {1 0}

test immunity-liberty-6 {at the hd inv_8 fixed point a fresh bisection finds the table of 95304ba, refined in 1/width alone, more than 5% high when read linearly, and the committed sample within 5%} -body {
    set fresh [dict get [glitch $inverter 0 0.06326 0.05567] height]
    set results {}
    foreach path [list [file join $::root tests cases check_immunity inv_8_inverse_only.lib] [file join $::root liberty mazarc_hd__tt_025C_1v80.lib]] {
        set tables [mazarc::check_immunity::liberty_tables $path sky130_fd_sc_hd__inv_8 [list $inverter] \
            [mazarc::check_immunity::liberty_templates $path]]
        set read [mazarc::check_immunity::liberty_value [dict get $tables {A Y {} low}] 0.06326 0.05567]
        set judged [mazarc::check_immunity::judge $read $fresh]
        puts [format "hd inv_8 at 0.06326 ns and 0.05567 pF in %s: linear read %.4f V, fresh %.4f V, %+.2f%%" \
            [file tail $path] $read $fresh [dict get $judged error]]
        lappend results [dict get $judged pass]
    }
    set results
} -result {0 1}

test immunity-hand-2 {the committed hd CI sample Liberty read linearly at the first fixed point, 2% above flips and 2% below does not} -body {
    set path [file join $::root liberty mazarc_hd__tt_025C_1v80.lib]
    set timing [lindex [mazarc::liberty::children [lindex [mazarc::liberty::children \
        [mazarc::liberty::cell_group $path sky130_fd_sc_hd__inv_8] pin Y] 0] timing] 0]
    set table [mazarc::check_offgrid::table $timing noise_immunity_low "hd inv_8 A to Y" $path]
    set height [mazarc::check_immunity::liberty_value $table 0.06326 0.05567]
    puts "hand check of the hd Liberty at 0.06326 ns and 0.05567 pF: linear read $height V"
    list [pulse_flips 0.06326 0.05567 [expr {1.02 * $height}]] [pulse_flips 0.06326 0.05567 [expr {0.98 * $height}]]
} -result {1 0}

file delete -force $scratch
cleanupTests
