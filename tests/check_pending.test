source [file join [file dirname [info script]] common.tcl]

set cases [file join $::root tests cases pending]

proc problems_of {name} {
    ::mazarc::check_pending::problems [::mazarc::check_pending::rows [file join $::cases $name]]
}

# list reading

test pending-1.1 {rows of a good list, comments and blank lines skipped} -body {
    set rows [::mazarc::check_pending::rows [file join $cases good]]
    list [dict keys $rows] [dict get $rows mazarc:cell:x reason] [dict get $rows mazarc:cell:x line]
} -result {{mazarc:cell:x hd:liberty:sky130_fd_sc_hd__xnor2_1/tt_025C_1v80/present} {not built yet: no timing} 3}

test pending-1.2 {a left-out cell with its measured error may stand} -body {
    problems_of good
} -result {}

# built gate

test pending-2.1 {a built gate by its exact key fails with a measured miss} -body {
    problems_of built_gate
} -result {{line 1: mazarc:check:unseen_points is under the built accuracy gate mazarc:check:unseen_points (delay and slew at unseen points) and cannot stand on the list}}

test pending-2.2 {a built gate by a longer key fails with a measured miss} -body {
    problems_of built_gate_longer
} -result {{line 1: mazarc:check:unseen_points:hdll:inv_8 is under the built accuracy gate mazarc:check:unseen_points (delay and slew at unseen points) and cannot stand on the list}}

test pending-2.3 {a built gate fails even as not built yet} -body {
    problems_of built_gate_not_built
} -result {{line 1: mazarc:check:unseen_points is under the built accuracy gate mazarc:check:unseen_points (delay and slew at unseen points) and cannot stand on the list} {line 2: mazarc:check:unseen_points:hd:inv_8 is under the built accuracy gate mazarc:check:unseen_points (delay and slew at unseen points) and cannot stand on the list}}

# unbuilt gates

# every gate is built now, so the rule for an unbuilt one is tried on the immunity gate marked unbuilt
proc unbuilt_problems {name} {
    set kept $::mazarc::check_pending::gates
    set ::mazarc::check_pending::gates {mazarc:check:immunity_playback {immunity heights against a fresh bisection} 0}
    try {
        problems_of $name
    } finally {
        set ::mazarc::check_pending::gates $kept
    }
}

test pending-2.4 {an unbuilt gate may stand as not built yet by its exact and a longer key} -body {
    unbuilt_problems unbuilt_gates
} -result {}

test pending-2.5 {no unbuilt gate may stand with a measured miss by its exact or a longer key} -body {
    join [unbuilt_problems unbuilt_gates_missed] \n
} -result {line 1: mazarc:check:immunity_playback is under the unbuilt accuracy gate mazarc:check:immunity_playback (immunity heights against a fresh bisection) and can stand only as not built yet
line 2: mazarc:check:immunity_playback:hd:inv_8 is under the unbuilt accuracy gate mazarc:check:immunity_playback (immunity heights against a fresh bisection) and can stand only as not built yet}

test pending-2.12 {the built immunity playback gate fails by its exact and a longer key, as not built yet too} -body {
    join [concat [problems_of unbuilt_gates] [problems_of unbuilt_gates_missed]] \n
} -result {line 1: mazarc:check:immunity_playback is under the built accuracy gate mazarc:check:immunity_playback (immunity heights against a fresh bisection) and cannot stand on the list
line 2: mazarc:check:immunity_playback:hd:inv_8 is under the built accuracy gate mazarc:check:immunity_playback (immunity heights against a fresh bisection) and cannot stand on the list
line 1: mazarc:check:immunity_playback is under the built accuracy gate mazarc:check:immunity_playback (immunity heights against a fresh bisection) and cannot stand on the list
line 2: mazarc:check:immunity_playback:hd:inv_8 is under the built accuracy gate mazarc:check:immunity_playback (immunity heights against a fresh bisection) and cannot stand on the list}

test pending-2.11 {the built p gate against transient noise fails by its exact and a longer key, whatever the reason} -body {
    join [problems_of built_p_transient] \n
} -result {line 1: mazarc:check:p_transient is under the built accuracy gate mazarc:check:p_transient (p against transient noise) and cannot stand on the list
line 2: mazarc:check:p_transient:hdll:xnor2_1/thermal is under the built accuracy gate mazarc:check:p_transient (p against transient noise) and cannot stand on the list}

test pending-2.10 {the built timed-path gate fails by its exact and a longer key, whatever the reason} -body {
    join [problems_of built_timed_paths] \n
} -result {line 1: mazarc:check:timed_paths is under the built accuracy gate mazarc:check:timed_paths (whole timed paths against ngspice) and cannot stand on the list
line 2: mazarc:check:timed_paths:hd:tt_025C_1v80 is under the built accuracy gate mazarc:check:timed_paths (whole timed paths against ngspice) and cannot stand on the list}

test pending-2.8 {the built Vm playback gate fails by its exact and a longer key, whatever the reason} -body {
    join [problems_of built_vm_playback] \n
} -result {line 1: mazarc:check:vm_playback is under the built accuracy gate mazarc:check:vm_playback (Vm playback against a DC run) and cannot stand on the list
line 2: mazarc:check:vm_playback:hd:inv_8 is under the built accuracy gate mazarc:check:vm_playback (Vm playback against a DC run) and cannot stand on the list}

test pending-2.9 {the built p read-back gate fails by its exact and a longer key, whatever the reason} -body {
    join [problems_of built_p_readback] \n
} -result {line 1: mazarc:check:p_readback is under the built accuracy gate mazarc:check:p_readback (p tables read back against p from the side model's own Vm and V_mp) and cannot stand on the list
line 2: mazarc:check:p_readback:hd:xnor2_1 is under the built accuracy gate mazarc:check:p_readback (p tables read back against p from the side model's own Vm and V_mp) and cannot stand on the list}

# gate boundary

test pending-2.6 {a name that only starts with the letters of a gate is not under it} -body {
    problems_of boundary
} -result {}

test pending-2.7 {a key is under a gate only at a colon} -body {
    lmap key {
        mazarc:check:unseen_points
        mazarc:check:unseen_points:inv_8
        mazarc:check:unseen_points_extra
        mazarc:check:unseen_points_extra:inv_8
        mazarc:check:unseen
        hd:mazarc:check:unseen_points
    } {::mazarc::check_pending::under $key mazarc:check:unseen_points}
} -result {1 1 0 0 0 0}

# malformed lists

test pending-3.1 {a row without a reason fails} -body {
    ::mazarc::check_pending::rows [file join $cases no_reason]
} -returnCodes error -result "[file join $cases no_reason]:1: a row needs a key and a reason: mazarc:cell:x"

test pending-3.2 {a garbled key fails} -body {
    ::mazarc::check_pending::rows [file join $cases garbled_key]
} -returnCodes error -result "[file join $cases garbled_key]:1: garbled key 'not'"

test pending-3.3 {a key listed twice fails} -body {
    ::mazarc::check_pending::rows [file join $cases duplicate]
} -returnCodes error -result "[file join $cases duplicate]:2: key mazarc:cell:x is listed twice"

test pending-3.4 {a missing list fails} -body {
    ::mazarc::check_pending::rows [file join $cases nothing_here]
} -returnCodes error -result "[file join $cases nothing_here]: missing"

# committed list

test pending-4.1 {the committed list holds no disallowed row} -body {
    ::mazarc::check_pending::problems [::mazarc::check_pending::rows [file join $::root signoff pending]]
} -result {}

test pending-4.2 {a disallowed row fails the run after the list is printed} -body {
    ::mazarc::check_pending::run [file join $cases built_gate]
} -returnCodes error -output "signoff/pending holds 1 rows:\n  mazarc:check:unseen_points  worst 6.1% at 1.2 ns\n" -result {pending list: line 1: mazarc:check:unseen_points is under the built accuracy gate mazarc:check:unseen_points (delay and slew at unseen points) and cannot stand on the list}

cleanupTests
