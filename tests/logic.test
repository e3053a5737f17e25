source [file join [file dirname [info script]] common.tcl]

set cases [file join $::root tests cases logic]
set shipped [dict create]
foreach lib {hd hdll} {
    dict set shipped $lib [::mazarc::kit::liberty_file $lib tt_025C_1v80]
}

# hand-written channel graphs hold only what the function needs, the rest is filled in here
proc case_graph {name} {
    set path [file join $::cases $name.tcl]
    set channel [open $path r]
    set graph [read $channel]
    close $channel
    dict set graph file $path
    dict set graph dialect case
    dict set graph instances {}
    dict set graph devices [lmap device [dict get $graph devices] {
        if {[dict get $device type] eq "pmos"} {
            dict merge {model sky130_fd_pr__pfet_01v8_hvt bulk VPB w 1.0 l 0.15 count 1} $device
        } else {
            dict merge {model sky130_fd_pr__nfet_01v8 bulk VNB w 0.65 l 0.15 count 1} $device
        }
    }]
    return $graph
}

proc kit_functions {lib cell} {
    set graph [::mazarc::netlist::read_cell [::mazarc::kit::netlist_file $lib] [::mazarc::kit::cell_name $lib $cell]]
    return [::mazarc::logic::cell_functions $graph]
}

proc shipped_pin {lib cell pin} {
    set group [::mazarc::liberty::cell_group [dict get $::shipped $lib] [::mazarc::kit::cell_name $lib $cell]]
    return [lindex [::mazarc::liberty::children $group pin $pin] 0]
}

# function and three_state of one output against the shipped tt Liberty, by full truth table
proc matches_shipped {lib cell output} {
    set derived [dict get [kit_functions $lib $cell] $output]
    set pin [shipped_pin $lib $cell $output]
    set inputs [dict get $derived inputs]
    set result [::mazarc::logic::equal_functions [dict get $derived function] \
        [::mazarc::liberty::attribute $pin function] $inputs]
    set shipped_three_state [::mazarc::liberty::attributes $pin three_state]
    if {[llength $shipped_three_state] || [dict get $derived three_state] ne ""} {
        if {![llength $shipped_three_state] || [dict get $derived three_state] eq ""} {
            return 0
        }
        set result [expr {$result && [::mazarc::logic::equal_functions [dict get $derived three_state] \
            [lindex $shipped_three_state 0] $inputs]}]
    }
    return $result
}

proc derived {name output} {
    return [dict get [::mazarc::logic::cell_functions [case_graph $name]] $output]
}

# expressions

test logic-1.1 {operators of the shipped files and their precedence} -body {
    set values {}
    foreach {expression assignment} {
        !A {A 0}
        A' {A 1}
        (TE') {TE 0}
        (A&B)' {A 1 B 1}
        {A * B} {A 1 B 1}
        {A B} {A 1 B 0}
        {A+B} {A 0 B 1}
        {A | B} {A 0 B 0}
        {A^B} {A 1 B 1}
        {!A&B} {A 0 B 0}
        {A|B&C} {A 0 B 1 C 0}
        {A&B^C} {A 0 B 0 C 1}
        {(!VPWR + VGND)} {VPWR 1 VGND 0}
        {!(A) | (!B) | (!C)} {A 1 B 1 C 1}
        {1&A} {A 1}
        {0|A} {A 0}
        {A'B'} {A 0 B 0}
        {(A)(B)} {A 1 B 0}
    } {
        lappend values [::mazarc::logic::evaluate $expression $assignment]
    }
    set values
} -result {1 0 1 0 1 0 1 0 0 0 0 0 0 0 1 0 1 0}

test logic-1.2 {garbled expressions are refused} -body {
    set messages {}
    foreach expression {A&&B A& (A A) {} A#B 2 {A B)} !} {
        catch {::mazarc::logic::evaluate $expression {A 1 B 1}} message
        lappend messages [string match "garbled expression*" $message]
    }
    set messages
} -result {1 1 1 1 1 1 1 1 1}

test logic-1.3 {error names the place} -body {
    ::mazarc::logic::evaluate {A&|B} {A 1 B 1}
} -returnCodes error -result {garbled expression "A&|B": unexpected '|' at character 3}

test logic-1.4 {missing pin value} -body {
    ::mazarc::logic::evaluate {A&B} {A 1}
} -returnCodes error -result {no value for pin B}

test logic-1.5 {value other than 0 or 1} -body {
    ::mazarc::logic::evaluate {A} {A 2}
} -returnCodes error -result {pin A has value '2', expected 0 or 1}

test logic-1.6 {truth table in both input orders} -body {
    list [::mazarc::logic::truth_table {A&!B} {A B}] [::mazarc::logic::truth_table {A&!B} {B A}]
} -result {{0 0 1 0} {0 1 0 0}}

test logic-1.7 {truth table on no inputs and on an unused input} -body {
    list [::mazarc::logic::truth_table 1 {}] [::mazarc::logic::truth_table !A {A B}]
} -result {1 {1 1 0 0}}

test logic-1.8 {truth table refuses a pin outside the inputs} -body {
    ::mazarc::logic::truth_table {A&C} {A B}
} -returnCodes error -result {expression uses pin C, which is not among the inputs (A, B)}

test logic-1.9 {equal functions, both outcomes} -body {
    list [::mazarc::logic::equal_functions {(!A&!B) | (A&B)} {(A^B)'} {A B}] \
        [::mazarc::logic::equal_functions {(!A&!B) | (A&B)} {A^B} {A B}] \
        [::mazarc::logic::equal_functions {A_N | !B | !C} {(A_N) | (!B) | (!C)} {A_N B C}]
} -result {1 0 1}

# hand-written stages

test logic-2.1 {nand2} -body {
    derived nand2 Y
} -result {function !(A&B) three_state {} inputs {A B} method series_parallel}

test logic-2.2 {xnor2 through an internal nand} -body {
    set entry [derived xnor2 Y]
    list [::mazarc::logic::equal_functions [dict get $entry function] {!(A^B)} {A B}] [dict get $entry inputs]
} -result {1 {A B}}

test logic-2.3 {mux2i is complementary once the select inverse is substituted} -body {
    set entry [derived mux2i Y]
    list [::mazarc::logic::equal_functions [dict get $entry function] {(!A0&!S) | (!A1&S)} {A0 A1 S}] \
        [dict get $entry three_state] [dict get $entry inputs]
} -result {1 {} {A0 A1 S}}

test logic-2.4 {einvp three-state output} -body {
    derived einvp Z
} -result {function !A three_state !TE inputs {A TE} method series_parallel}

test logic-2.5 {pseudo-NMOS stage is refused} -body {
    derived pseudo_nmos Y
} -returnCodes error -result {pseudo_nmos: ratioed or broken stage at net Y, pull-up and pull-down both conduct (A=1 B=1)}

test logic-2.6 {bridge network falls back to path enumeration} -body {
    set entry [derived bridge Y]
    list [::mazarc::logic::equal_functions [dict get $entry function] \
            {!((A&C) | (B&D) | (A&E&D) | (B&E&C))} {A B C D E}] \
        [dict get $entry method]
} -result {1 path_enumeration}

test logic-2.7 {floating internal net is refused} -body {
    derived floating_node Y
} -returnCodes error -result {floating_node: internal net held floats (A=0 TE=1), dynamic or three-state internal nodes are not supported}

test logic-2.8 {feedback loop is refused} -body {
    derived latch_loop Y
} -returnCodes error -result {latch_loop: no stage order for gate nets feedback, Y, a feedback loop or an undriven gate}

test logic-2.9 {undriven gate is refused} -body {
    set graph [case_graph nand2]
    set devices [dict get $graph devices]
    lset devices 3 [dict replace [lindex $devices 3] gate nowhere]
    dict set graph devices $devices
    ::mazarc::logic::cell_functions $graph
} -returnCodes error -result {nand2: no stage order for gate nets nowhere, a feedback loop or an undriven gate}

test logic-2.10 {device order and channel order do not change the result} -body {
    set graph [case_graph xnor2]
    dict set graph devices [lreverse [lmap device [dict get $graph devices] {
        dict set device nets [lreverse [dict get $device nets]]
    }]]
    set entry [dict get [::mazarc::logic::cell_functions $graph] Y]
    ::mazarc::logic::equal_functions [dict get $entry function] {!(A^B)} {A B}
} -result 1

test logic-2.11 {series pull-up on a single input inverter} -body {
    set graph [case_graph nand2]
    dict set graph devices [list \
        {name MP0 type pmos gate A nets {VPWR Y}} \
        {name MN0 type nmos gate A nets {Y VGND}}]
    dict get [::mazarc::logic::cell_functions $graph] Y
} -result {function !A three_state {} inputs A method series_parallel}

# kit cells against the shipped tt Liberty

foreach lib {hd hdll} {
    foreach {cell output} {inv_8 Y xnor2_1 Y nand3b_4 Y o2bb2ai_1 Y mux2i_1 Y einvp_1 Z} {
        test logic-3.$lib.$cell "$lib $cell function equals the shipped Liberty" -body {
            matches_shipped $lib $cell $output
        } -result 1
    }
}

test logic-3.1 {inv_8 in both libraries} -body {
    list [kit_functions hd inv_8] [kit_functions hdll inv_8]
} -result {{Y {function !A three_state {} inputs A method series_parallel}} {Y {function !A three_state {} inputs A method series_parallel}}}

test logic-3.2 {einvp_1 three_state in both libraries} -body {
    list [dict get [kit_functions hd einvp_1] Z three_state] [dict get [kit_functions hdll einvp_1] Z three_state]
} -result {!TE !TE}

test logic-3.3 {a wrong function is caught by the comparison} -body {
    ::mazarc::logic::equal_functions {!A} [::mazarc::liberty::attribute [shipped_pin hd einvp_1 Z] three_state] {A TE}
} -result 0

cleanupTests
