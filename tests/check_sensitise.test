source [file join [file dirname [info script]] common.tcl]

set scratch [file join /tmp mazarc-sensitise-[pid]]
file delete -force $scratch
file mkdir $scratch

# progress lines of the runner are kept out of the test log
namespace eval capture {
    proc initialize {handle mode} {
        return {initialize finalize write}
    }
    proc finalize {handle} {}
    proc write {handle bytes} {
        return ""
    }
    namespace export *
    namespace ensemble create
}

proc quietly {script} {
    chan push stdout capture
    try {
        return [uplevel 1 $script]
    } finally {
        chan pop stdout
    }
}

# what each arc state says
test sensitise-expected-1 {combinational states by sense and level} -body {
    set arc {timing_type combinational}
    lmap {sense level} {positive_unate 0 positive_unate 1 negative_unate 0 negative_unate 1} {
        mazarc::check_sensitise::expected $arc [dict create sense $sense] $level
    }
} -result {low high high low}

test sensitise-expected-2 {enable and disable states by sense and level} -body {
    set results {}
    foreach type {three_state_enable three_state_disable} {
        foreach {sense level} {positive_unate 0 positive_unate 1 negative_unate 0 negative_unate 1} {
            lappend results [mazarc::check_sensitise::expected [dict create timing_type $type] [dict create sense $sense] $level]
        }
    }
    set results
} -result {off driven driven off driven off off driven}

test sensitise-expected-3 {an unknown timing_type fails} -body {
    mazarc::check_sensitise::expected {timing_type setup_rising} {sense positive_unate} 1
} -returnCodes error -result {timing_type setup_rising has no expected output}

# what the transistors did, just inside and just past each limit at 1.8 V
test sensitise-observed-1 {10% of the rail on both rails} -body {
    lmap level {1.621 1.619 0.179 0.181 1.8 0.0} {
        mazarc::check_sensitise::observed 1.8 [dict create level $level drive 1e-4]
    }
} -result {high {between rails (1.619 V)} low {between rails (0.181 V)} high low}

test sensitise-observed-2 {drive limits of 10 nA and 1 uA, in both directions of current} -body {
    lmap drive {0.99e-8 -0.99e-8 1.01e-8 0.99e-6 1.01e-6 -1.01e-6} {
        mazarc::check_sensitise::observed 1.8 [dict create level 1.8 drive $drive]
    }
} -result {off off {undecided (1.01e-08 A into vdd/2)} {undecided (9.9e-07 A into vdd/2)} high high}

test sensitise-observed-3 {a missing value fails} -body {
    list [catch {mazarc::check_sensitise::observed 1.8 {drive 1e-4}} level] $level \
        [catch {mazarc::check_sensitise::observed 1.8 {level 1.8}} drive] $drive
} -result {1 {no level in the measure} 1 {no drive in the measure}}

test sensitise-agrees-1 {driven takes either rail, the rest must be equal} -body {
    list [mazarc::check_sensitise::agrees driven high] [mazarc::check_sensitise::agrees driven low] \
        [mazarc::check_sensitise::agrees driven off] [mazarc::check_sensitise::agrees off off] \
        [mazarc::check_sensitise::agrees high low] [mazarc::check_sensitise::agrees low {between rails (0.9 V)}]
} -result {1 1 0 1 0 0}

# plan and deck
set einvp [quietly {mazarc::flow::cell_view hd einvp_1 [file join $scratch build]}]
set inv [quietly {mazarc::flow::cell_view hd inv_8 [file join $scratch build]}]

test sensitise-plan-1 {einvp_1 has one A state and two enable and two disable states, each at both levels} -body {
    lmap point [mazarc::check_sensitise::plan $einvp] {
        list [dict get $point arc timing_type] [dict get $point levels]
    }
} -result {{combinational {TE 1 A 0}} {combinational {TE 1 A 1}} {three_state_enable {A 0 TE 0}} {three_state_enable {A 0 TE 1}} {three_state_enable {A 1 TE 0}} {three_state_enable {A 1 TE 1}} {three_state_disable {A 0 TE 0}} {three_state_disable {A 0 TE 1}} {three_state_disable {A 1 TE 0}} {three_state_disable {A 1 TE 1}}}

test sensitise-deck-1 {both copies, the forced output and the levels of every point} -body {
    set text [mazarc::check_sensitise::deck hd tt_025C_1v80 $inv [mazarc::check_sensitise::plan $inv]]
    list [regexp -all -inline -line {^x\S+ .*$} $text] [regexp -all -inline -line {^vforce.*$} $text] \
        [regexp -all -inline -line {^alterparam.*$} $text] [regexp -all -inline -line {^echo.*$} $text]
} -result {{{xopen A VGND VNB VPB VPWR open_Y sky130_fd_sc_hd__inv_8} {xforced A VGND VNB VPB VPWR forced_Y sky130_fd_sc_hd__inv_8}} {{vforce_Y forced_Y 0 {vdd/2}}} {{alterparam level_A = 0} {alterparam level_A = 1.8}} {{echo "point = 0 level = $&v(open_Y) drive = $&i(vforce_Y)" >> measure.txt} {echo "point = 1 level = $&v(open_Y) drive = $&i(vforce_Y)" >> measure.txt}}}

test sensitise-deck-2 {a point without a level on an input fails} -body {
    set points [mazarc::check_sensitise::plan $einvp]
    lset points 0 [dict replace [lindex $points 0] levels {A 0}]
    mazarc::check_sensitise::deck hd tt_025C_1v80 $einvp $points
} -returnCodes error -result {sky130_fd_sc_hd__einvp_1: point 0 sets no level on TE}

test sensitise-run-1 {an empty selection fails} -body {
    mazarc::check_sensitise::run {hd {}} tt_025C_1v80 [file join $scratch build] test
} -returnCodes error -result {no cell to sensitise}

# ngspice on hd inv_8 and einvp_1: a static CMOS output sits on its rail, so the levels are known by hand
test sensitise-run-2 {inv_8 sits on the rails and einvp_1 is off with TE low} -setup {
    set count [quietly {mazarc::check_sensitise::run {hd {inv_8 einvp_1}} tt_025C_1v80 [file join $scratch build] test}]
    set channel [open [file join $scratch build reports sensitise_tt_025C_1v80.md]]
    set rows [lmap line [split [read $channel] \n] {
        if {![string match {| hd |*} $line]} continue
        lmap field [lrange [split $line |] 1 end-1] {string trim $field}
    }]
    close $channel
} -body {
    set inverter [lmap row [lrange $rows 0 1] {expr {abs([lindex $row 9] - ([lindex $row 6] eq "A=0" ? 1.8 : 0.0)) < 0.001}}]
    set off [lmap row $rows {
        if {[lindex $row 8] ne "off"} continue
        expr {abs([lindex $row 10]) < 1e-8}
    }]
    list $count $inverter $off [lsort -unique [lmap row $rows {lindex $row end}]]
} -result {12 {1 1} {1 1 1 1} pass}

file delete -force $scratch
cleanupTests
