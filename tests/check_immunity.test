source [file join [file dirname [info script]] common.tcl]

set scratch [file join /tmp mazarc-check-immunity-[pid]]
file delete -force $scratch
file mkdir $scratch

# the 5% bound, just inside and just past, above and below
test check_immunity-judge-1 {4.9% passes and 5.1% fails, above and below} -body {
    lmap model {1.049 0.951 1.051 0.949} {
        dict get [mazarc::check_immunity::judge $model 1.0] pass
    }
} -result {1 1 0 0}

test check_immunity-judge-2 {a no-flip entry passes only where the full glitch does not flip, and a height where none flips fails} -body {
    list [dict get [mazarc::check_immunity::judge none none] pass] [dict get [mazarc::check_immunity::judge none 1.7] pass] \
        [dict get [mazarc::check_immunity::judge 1.7 none] pass]
} -result {1 0 0}

test check_immunity-worst-1 {the larger error wins, given first or last, whatever its sign} -body {
    set small {error 1.2 pass 1}
    set large {error -3.4 pass 1}
    list [dict get [mazarc::check_immunity::worst [list $small $large]] error] \
        [dict get [mazarc::check_immunity::worst [list $large $small]] error]
} -result {-3.4 -3.4}

test check_immunity-worst-2 {a no-flip entry that flipped is the worst, in both orders, and no results fail} -body {
    set flipped {error {} pass 0}
    set large {error -3.4 pass 1}
    list [dict get [mazarc::check_immunity::worst [list $large $flipped]] pass] \
        [dict get [mazarc::check_immunity::worst [list $flipped $large]] pass] \
        [catch {mazarc::check_immunity::worst {}} message] $message
} -result {0 0 1 {no playback point was judged}}

# playback points
test check_immunity-fraction-1 {fractions from 0.2 to 0.8 outside 0.45 to 0.55 pass, the rest fail} -body {
    lmap value {0.2 0.3 0.45 0.55 0.8 0.19 0.46 0.5 0.54 0.81 x} {
        expr {[catch {mazarc::check_immunity::fraction $value}] ? "no" : "yes"}
    }
} -result {yes yes yes yes yes no no no no no no}

set table [dict create input_noise_width {0.1 0.2 0.5 1.0 5.0} total_output_net_capacitance {0.01 0.02 0.05} \
    values {{1.5 1.6 1.75} {1.1 1.2 1.35} {0.9 0.95 none} {0.82 0.86 0.91} {0.8 0.81 0.82}}]

test check_immunity-points-1 {points lie off the grid in the first, middle and last intervals, 0.3 and 0.7 of the way in 1/width} -body {
    lmap point [mazarc::check_immunity::table_points $table] {
        lassign $point width load
        format "%.6g %.6g" $width $load
    }
} -result {{0.117647 0.041} {2.27273 0.013} {0.769231 0.029}}

test check_immunity-points-2 {every no-flip entry is played back} -body {
    mazarc::check_immunity::no_flips $table
} -result {{0.5 0.05}}

test check_immunity-points-3 {the Liberty points lie in the middle in width of the first and second intervals, at 0.7 of the last and 0.3 of the first load interval} -body {
    lmap point [mazarc::check_immunity::liberty_table_points $table] {
        lassign $point width load
        format "%.6g %.6g" $width $load
    }
} -result {{0.15 0.041} {0.35 0.013}}

test check_immunity-points-4 {a Liberty fraction outside 0.2 to 0.8 and a second interval on an axis of one interval are refused} -body {
    set kept $mazarc::check_immunity::liberty_points
    set mazarc::check_immunity::liberty_points {{first 0.85 last 0.7}}
    set outside [catch {mazarc::check_immunity::liberty_table_points $table} message]
    set mazarc::check_immunity::liberty_points $kept
    list $outside $message [catch {mazarc::check_immunity::interval {0.1 0.2} second} short] $short
} -result {1 {a Liberty point's fraction must lie between 0.2 and 0.8, got '0.85'} 1 {an axis of 2 points has no second interval}}

# the written Liberty, read as a Liberty reader reads it
set two_states [file join $::root tests cases check_immunity two_states.lib]
set states [list [dict create related_pin B pin Y when A] [dict create related_pin B pin Y when !A] \
    [dict create related_pin A pin Y when B] [dict create related_pin A pin Y when !B]]

test check_immunity-owner-1 {a group is owned by the state of its when, or by the only state of its arc where it has no when} -body {
    set single [list [dict create related_pin A pin Y when ""]]
    list [dict get [mazarc::check_immunity::owner $states B Y !A] when] [mazarc::check_immunity::owner $states B Y ""] \
        [mazarc::check_immunity::owner $states B Y A&B] [dict get [mazarc::check_immunity::owner $single A Y ""] when] \
        [dict get [mazarc::check_immunity::owner [list [dict create related_pin A pin Y when A_N&C]] A Y ""] when]
} -result {!A {} {} {} A_N&C}

test check_immunity-liberty-1 {the tables of each state are read by its when and level, and the default group holds none} -body {
    set tables [mazarc::check_immunity::liberty_tables $two_states sky130_fd_sc_hd__xnor2_1 $states \
        [mazarc::check_immunity::liberty_templates $two_states]]
    list [dict keys $tables] [dict get $tables {B Y !A high} index_2] [lindex [dict get $tables {B Y A low} rows] 3]
} -result {{{B Y A low} {B Y !A high}} {0.01 0.02 0.05} {0.82 0.86 0.91}}

# bilinear in width and load, by hand, on the table whose corners all differ
proc linear_by_hand {width load} {
    set widths {0.1 0.2 0.5 1.0}
    set loads {0.01 0.02 0.05}
    set rows {{1.5 1.6 1.75} {1.1 1.2 1.35} {0.9 0.95 1.05} {0.82 0.86 0.91}}
    set i [mazarc::timing::interval $widths $width]
    set j [mazarc::timing::interval $loads $load]
    set u [expr {($width - [lindex $widths $i]) / ([lindex $widths $i+1] - [lindex $widths $i])}]
    set v [expr {($load - [lindex $loads $j]) / ([lindex $loads $j+1] - [lindex $loads $j])}]
    set low [expr {(1 - $v) * [lindex $rows $i $j] + $v * [lindex $rows $i $j+1]}]
    set high [expr {(1 - $v) * [lindex $rows $i+1 $j] + $v * [lindex $rows $i+1 $j+1]}]
    expr {(1 - $u) * $low + $u * $high}
}

test check_immunity-liberty-2 {linear reads off the grid in both axes, in the last interval of both and on a corner, and 0.8 ns lies 0.6 of the way, not 0.75} -body {
    set written [dict get $tables {B Y A low}]
    set reads [lmap point {{0.15 0.013} {0.8 0.04} {0.2 0.02} {1.0 0.05} {0.8 0.01}} {
        format %.6f [mazarc::check_immunity::liberty_value $written {*}$point]
    }]
    list $reads [lmap point {{0.15 0.013} {0.8 0.04}} {format %.6f [linear_by_hand {*}$point]}]
} -result {{1.330000 0.942667 1.200000 0.910000 0.852000} {1.330000 0.942667}}

test check_immunity-liberty-3 {a read outside either axis is refused} -body {
    list [catch {mazarc::check_immunity::liberty_value $written 0.09 0.02}] [catch {mazarc::check_immunity::liberty_value $written 0.5 0.051}]
} -result {1 1}

proc garbled {name from to} {
    set text [mazarc::run::read_file $::two_states]
    if {![regsub -- $from $text $to text]} {
        error "the pattern $from is not in the case"
    }
    set path [file join $::scratch $name.lib]
    mazarc::flow::write_text $path $text
    return $path
}

proc liberty_failure {path} {
    set outcome [catch {
        mazarc::check_immunity::liberty_tables $path sky130_fd_sc_hd__xnor2_1 $::states [mazarc::check_immunity::liberty_templates $path]
    } message]
    list $outcome [string range $message [string length [file dirname $path]/] end]
}

test check_immunity-liberty-4 {a missing file, other units, a template on other variables or one not defined fail} -body {
    list [liberty_failure [file join $scratch none.lib]] \
        [liberty_failure [garbled unit {time_unit : "1ns"} {time_unit : "1ps"}]] \
        [liberty_failure [garbled load_unit {capacitive_load_unit \(1, "pf"\)} {capacitive_load_unit (1, "ff")}]] \
        [liberty_failure [garbled swapped {variable_1 : input_noise_width} {variable_1 : input_transition_time}]] \
        [liberty_failure [garbled template {noise_immunity_high \("noise_4x3"\)} {noise_immunity_high ("noise_9x9")}]]
} -result {{1 {none.lib: missing, run bin/mazarc immunity first}} {1 {unit.lib: time_unit is not 1ns, the unit that the noise immunity tables are read in}} {1 {load_unit.lib: capacitive_load_unit is not 1 pf, the unit that the noise immunity tables are read in}} {1 {swapped.lib: noise_lut_template noise_4x3 has no variable_1 : input_noise_width}} {1 {template.lib: sky130_fd_sc_hd__xnor2_1 B to Y when "!A": noise_immunity_high uses the template noise_9x9, which the library does not define}}}

test check_immunity-liberty-5 {a group that no state owns, a no-flip entry and a short row fail} -body {
    list [liberty_failure [garbled owner {when : "!A";} {when : "A\&B";}]] \
        [lindex [liberty_failure [garbled none {"0.72, 0.76, 0.81"} {"0.72, none, 0.81"}]] 0] \
        [lindex [liberty_failure [garbled short {"0.9, 0.95, 1.05"} {"0.9, 0.95"}]] 0]
} -result {{1 {owner.lib: sky130_fd_sc_hd__xnor2_1 B to Y when "A&B": a noise_immunity_high group that no arc state owns}} 1 1}

# the fixed list
test check_immunity-fixed-1 {the committed list holds six points, and a missing, garbled or incomplete list, a wrong level or a width of zero fails} -body {
    set results [list [llength [mazarc::check_immunity::load_points [file join $::root tests cases immunity_liberty_points.tcl]]]]
    foreach {name text} {
        garbled "list \{corner"
        not_a_point "list {corner}"
        no_load "list {corner tt_025C_1v80 lib hd cell inv_8 related_pin A pin Y when {} level low width 0.06}"
        level "list {corner tt_025C_1v80 lib hd cell inv_8 related_pin A pin Y when {} level mid width 0.06 load 0.05}"
        zero "list {corner tt_025C_1v80 lib hd cell inv_8 related_pin A pin Y when {} level low width 0 load 0.05}"
    } {
        set path [file join $scratch $name.tcl]
        mazarc::flow::write_text $path $text\n
        lappend results [catch {mazarc::check_immunity::load_points $path}]
    }
    lappend results [catch {mazarc::check_immunity::load_points [file join $scratch absent.tcl]} message] [file tail $message]
} -result {6 1 1 1 1 1 1 {absent.tcl: point list is missing}}

test check_immunity-fixed-2 {a fixed point belongs to the table of its corner, library, cell, arc state and level alone} -body {
    set points [mazarc::check_immunity::load_points [file join $::root tests cases immunity_liberty_points.tcl]]
    set state [dict create corner ff_100C_1v95 lib hd cell inv_8 level low related_pin A pin Y when ""]
    list [lmap point [mazarc::check_immunity::fixed_of $points $state] {dict get $point width}] \
        [llength [mazarc::check_immunity::fixed_of $points [dict replace $state level high]]] \
        [llength [mazarc::check_immunity::fixed_of $points [dict replace $state corner tt_025C_1v80 lib hdll]]] \
        [llength [mazarc::check_immunity::fixed_of $points [dict replace $state cell xnor2_1 related_pin B when A level high]]]
} -result {0.05912 1 1 0}

# the run
test check_immunity-run-1 {a missing side model fails} -body {
    catch {mazarc::check_immunity::run {hd inv_8} tt_025C_1v80 [file join $scratch empty] test} message
    regsub {^.*/sidemodel/} $message {}
} -result {sky130_fd_sc_hd__inv_8__tt_025C_1v80.lib: missing, run bin/mazarc noise first}

test check_immunity-run-2 {a garbled side model fails} -body {
    set folder [file join $scratch garbled sidemodel]
    file mkdir $folder
    mazarc::flow::write_text [file join $folder sky130_fd_sc_hd__inv_8__tt_025C_1v80.lib] "library (\"x\") \{\n  cell (\n"
    expr {[catch {mazarc::check_immunity::run {hd inv_8} tt_025C_1v80 [file join $scratch garbled] test} message] ? "fails" : "passes"}
} -result fails

test check_immunity-run-3 {a side model without noise immunity tables fails} -body {
    set folder [file join $scratch bare sidemodel]
    file mkdir $folder
    mazarc::flow::cell_view hd inv_8 [file join $scratch bare]
    set model [mazarc::sidemodel::read [file join $::root sidemodel sky130_fd_sc_hd__inv_8__tt_025C_1v80.lib]]
    set arcs [lmap arc [dict get $model arcs] {dict remove $arc noise_immunity_low noise_immunity_high}]
    mazarc::sidemodel::write [file join $folder sky130_fd_sc_hd__inv_8__tt_025C_1v80.lib] [dict replace $model arcs $arcs]
    catch {mazarc::check_immunity::run {hd inv_8} tt_025C_1v80 [file join $scratch bare] test} message
    set message
} -result {A to Y of sky130_fd_sc_hd__inv_8: no noise_immunity_low table, run bin/mazarc immunity first}

test check_immunity-run-4 {a check that judges no point fails} -body {
    catch {mazarc::check_immunity::run {} tt_025C_1v80 [file join $scratch empty] test} message
    set message
} -result {no noise immunity point to play back}

# the committed hd inv_8 side model beside the committed CI sample Liberty, or that Liberty without its groups
proc written_build {name {strip 0}} {
    set build [file join $::scratch $name]
    file mkdir [file join $build sidemodel] [file join $build liberty]
    mazarc::flow::cell_view hd inv_8 $build
    file copy -force [file join $::root sidemodel sky130_fd_sc_hd__inv_8__tt_025C_1v80.lib] [file join $build sidemodel]
    set text [mazarc::run::read_file [file join $::root liberty mazarc_hd__tt_025C_1v80.lib]]
    if {$strip} {
        regsub -all {\n *noise_immunity_(low|high) \([^\n]*\{[^\}]*\}} $text {} text
    }
    mazarc::flow::write_text [file join $build liberty mazarc_hd__tt_025C_1v80.lib] $text
    return $build
}

proc fixed_list {name points} {
    set path [file join $::scratch $name.tcl]
    mazarc::flow::write_text $path "list [join [lmap point $points {list $point}]]\n"
    return $path
}

test check_immunity-run-5 {a written Liberty without the groups of a side-model table fails} -body {
    catch {mazarc::check_immunity::run {hd inv_8} tt_025C_1v80 [written_build stripped 1] test} message
    regsub {^.*/liberty/} $message {}
} -result {mazarc_hd__tt_025C_1v80.lib: no noise_immunity_low group for hd/sky130_fd_sc_hd__inv_8/A-Y input low}

test check_immunity-run-6 {a fixed point of a chosen cell that matches no table, or that lies outside its table, fails} -body {
    set build [written_build fixed]
    set unmatched [fixed_list unmatched {{corner tt_025C_1v80 lib hd cell inv_8 related_pin A pin Y when B level low width 0.1 load 0.03}}]
    set outside [fixed_list outside {{corner tt_025C_1v80 lib hd cell inv_8 related_pin A pin Y when {} level low width 0.01 load 0.03}}]
    set results {}
    foreach path [list $unmatched $outside] {
        catch {mazarc::check_immunity::run {hd inv_8} tt_025C_1v80 $build test $path} message
        lappend results [regsub {^.*: } [file tail $message] {}]
    }
    set results
} -match glob -result {{1 of 1 points of the chosen cells at tt_025C_1v80 match no Liberty table} {value 0.01 lies outside the axis *}}

file delete -force $scratch
cleanupTests
