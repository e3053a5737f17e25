source [file join [file dirname [info script]] common.tcl]

set cases [file join $::root tests cases pending]

proc problems_of {name} {
    ::mazarc::check_pending::problems [::mazarc::check_pending::rows [file join $::cases $name]]
}

test pending-1.1 {rows of a good list, comments and blank lines skipped} -body {
    set rows [::mazarc::check_pending::rows [file join $cases good]]
    list [dict keys $rows] [dict get $rows mazarc:cell:x reason] [dict get $rows mazarc:cell:x line]
} -result {{mazarc:cell:x hd:liberty:sky130_fd_sc_hd__xnor2_1/tt_025C_1v80/present} {not built yet: no timing} 3}

test pending-1.2 {a left-out cell with its measured error may stand} -body {
    problems_of good
} -result {}

test pending-2.1 {a built accuracy gate never stands on the list} -body {
    problems_of built_gate
} -match glob -result {{line 1: mazarc:check:unseen_points is an accuracy gate*}}

test pending-2.2 {the kit median never stands on the list} -body {
    problems_of kit_median
} -match glob -result {{line 1: hd:reference:tt_025C_1v80/plain is an accuracy gate (kit median*}}

test pending-2.3 {a missed delay never stands on the list} -body {
    problems_of arcs_delay
} -match glob -result {*delay against ngspice*}

test pending-2.4 {an unbuilt gate may stand as not built yet} -body {
    problems_of unbuilt_gate
} -result {}

test pending-2.5 {an unbuilt gate with a measured miss may not stand} -body {
    problems_of unbuilt_gate_missed
} -match glob -result {*whole timed paths*only as not built yet*}

test pending-3.1 {a row without a reason fails} -body {
    ::mazarc::check_pending::rows [file join $cases no_reason]
} -returnCodes error -match glob -result {*no_reason:1: a row needs a key and a reason*}

test pending-3.2 {a garbled key fails} -body {
    ::mazarc::check_pending::rows [file join $cases garbled_key]
} -returnCodes error -match glob -result {*garbled_key:1: garbled key 'not'}

test pending-3.3 {a key listed twice fails} -body {
    ::mazarc::check_pending::rows [file join $cases duplicate]
} -returnCodes error -match glob -result {*duplicate:2: key mazarc:cell:x is listed twice}

test pending-3.4 {a missing list fails} -body {
    ::mazarc::check_pending::rows [file join $cases nothing_here]
} -returnCodes error -match glob -result {*nothing_here: missing}

test pending-4.1 {the committed list holds no accuracy gate} -body {
    ::mazarc::check_pending::problems [::mazarc::check_pending::rows [file join $::root signoff pending]]
} -result {}

cleanupTests
