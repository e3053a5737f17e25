source [file join [file dirname [info script]] common.tcl]

set cases [file join $::root tests cases logic]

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

proc kit_graph {lib cell} {
    return [::mazarc::netlist::read_cell [::mazarc::kit::netlist_file $lib] [::mazarc::kit::cell_name $lib $cell]]
}

proc arcs_of {graph} {
    return [::mazarc::arcs::cell_arcs $graph [::mazarc::logic::cell_functions $graph]]
}

# related_pin, timing_type and timing_sense of each arc, then when and sense of each state
proc arc_summary {arcs} {
    return [lmap arc $arcs {
        list [dict get $arc related_pin] [dict get $arc pin] [dict get $arc timing_type] [dict get $arc timing_sense] \
            [lmap state [dict get $arc states] {list [dict get $state when] [dict get $state sense]}]
    }]
}

proc state_counts {arcs} {
    set counts {combinational 0 three_state 0}
    foreach arc $arcs {
        set kind [expr {[dict get $arc timing_type] eq "combinational" ? "combinational" : "three_state"}]
        dict incr counts $kind [llength [dict get $arc states]]
    }
    return $counts
}

# hand-written cells

test arcs-1.1 {nand2, one state per input with the side pin high} -body {
    arc_summary [arcs_of [case_graph nand2]]
} -result {{A Y combinational negative_unate {{B negative_unate}}} {B Y combinational negative_unate {{A negative_unate}}}}

test arcs-1.2 {nand2 state sides} -body {
    lmap arc [arcs_of [case_graph nand2]] {lmap state [dict get $arc states] {dict get $state sides}}
} -result {{{B 1}} {{A 1}}}

test arcs-1.3 {xnor2, one positive and one negative state per input} -body {
    arc_summary [arcs_of [case_graph xnor2]]
} -result {{A Y combinational non_unate {{!B negative_unate} {B positive_unate}}} {B Y combinational non_unate {{!A negative_unate} {A positive_unate}}}}

test arcs-1.4 {einvp, A to Z only where Z is driven, TE to Z enable and disable per A} -body {
    arc_summary [arcs_of [case_graph einvp]]
} -result {{A Z combinational negative_unate {{TE negative_unate}}} {TE Z three_state_enable positive_unate {{!A positive_unate} {A positive_unate}}} {TE Z three_state_disable negative_unate {{!A negative_unate} {A negative_unate}}}}

test arcs-1.5 {einvp A to Z has exactly one state, TE high} -body {
    set arc [lindex [arcs_of [case_graph einvp]] 0]
    dict get $arc states
} -result {{when TE sides {TE 1} sense negative_unate}}

test arcs-1.6 {mux2i, select arc is non_unate} -body {
    arc_summary [arcs_of [case_graph mux2i]]
} -result {{A0 Y combinational negative_unate {{!A1&!S negative_unate} {A1&!S negative_unate}}} {A1 Y combinational negative_unate {{!A0&S negative_unate} {A0&S negative_unate}}} {S Y combinational non_unate {{!A0&A1 negative_unate} {A0&!A1 positive_unate}}}}

# functions given directly

test arcs-2.1 {positive unate arc with sides in pin order} -body {
    set graph [case_graph nand2]
    arc_summary [::mazarc::arcs::cell_arcs $graph {Y {function {A|(B&C)} three_state {} inputs {A B C} method series_parallel}}]
} -result {{A Y combinational positive_unate {{!B&!C positive_unate} {!B&C positive_unate} {B&!C positive_unate}}} {B Y combinational positive_unate {{!A&C positive_unate}}} {C Y combinational positive_unate {{!A&B positive_unate}}}}

test arcs-2.2 {an input the function ignores gets no arc} -body {
    set graph [case_graph nand2]
    arc_summary [::mazarc::arcs::cell_arcs $graph {Y {function {A|!A|B} three_state {} inputs {A B} method series_parallel}}]
} -result {}

test arcs-2.3 {active-low enable reverses the three-state senses} -body {
    set graph [case_graph einvp]
    arc_summary [::mazarc::arcs::cell_arcs $graph {Z {function !A three_state TE inputs {A TE} method series_parallel}}]
} -result {{A Z combinational negative_unate {{!TE negative_unate}}} {TE Z three_state_enable negative_unate {{!A negative_unate} {A negative_unate}}} {TE Z three_state_disable positive_unate {{!A positive_unate} {A positive_unate}}}}

test arcs-2.4 {garbled function string stops the enumeration} -body {
    set graph [case_graph nand2]
    ::mazarc::arcs::cell_arcs $graph {Y {function {A&&B} three_state {} inputs {A B} method series_parallel}}
} -returnCodes error -match glob -result {garbled expression*}

# kit cells

test arcs-3.1 {inv_8 in both libraries} -body {
    lmap lib {hd hdll} {arcs_of [kit_graph $lib inv_8]}
} -result {{{pin Y related_pin A timing_type combinational timing_sense negative_unate states {{when {} sides {} sense negative_unate}}}} {{pin Y related_pin A timing_type combinational timing_sense negative_unate states {{when {} sides {} sense negative_unate}}}}}

test arcs-3.2 {inv_8 power pins in both libraries} -body {
    lmap lib {hd hdll} {
        set graph [kit_graph $lib inv_8]
        list [::mazarc::arcs::pin_power $graph] [::mazarc::arcs::pg_pins $graph]
    }
} -result [lrepeat 2 {{A {related_power_pin VPWR related_ground_pin VGND} Y {related_power_pin VPWR related_ground_pin VGND}} {{name VGND pg_type primary_ground} {name VNB pg_type pwell} {name VPB pg_type nwell} {name VPWR pg_type primary_power}}}]

# from the functions: inv_8 1, xnor2_1 2+2, nand3b_4 1+1+1, o2bb2ai_1 3 per input, mux2i_1 2+2+2, einvp_1 1 and 2+2 three-state
foreach lib {hd hdll} {
    foreach {cell combinational three_state} {
        inv_8 1 0
        xnor2_1 4 0
        nand3b_4 3 0
        o2bb2ai_1 12 0
        mux2i_1 6 0
        einvp_1 1 4
    } {
        test arcs-3.$lib.$cell "$lib $cell arc state count" -body {
            state_counts [arcs_of [kit_graph $lib $cell]]
        } -result [list combinational $combinational three_state $three_state]
    }
}

test arcs-3.3 {nand3b_4 senses and when in both libraries} -body {
    lmap lib {hd hdll} {arc_summary [arcs_of [kit_graph $lib nand3b_4]]}
} -result [lrepeat 2 {{A_N Y combinational positive_unate {{B&C positive_unate}}} {B Y combinational negative_unate {{!A_N&C negative_unate}}} {C Y combinational negative_unate {{!A_N&B negative_unate}}}}]

test arcs-3.4 {einvp_1 A to Z has exactly one state in both libraries} -body {
    lmap lib {hd hdll} {
        set arc [lindex [arcs_of [kit_graph $lib einvp_1]] 0]
        list [dict get $arc related_pin] [dict get $arc states]
    }
} -result [lrepeat 2 {A {{when TE sides {TE 1} sense negative_unate}}}]

# power pins

test arcs-4.1 {two primary_power ports are refused} -body {
    set graph [case_graph nand2]
    dict set graph pins VPB role primary_power
    ::mazarc::arcs::pin_power $graph
} -returnCodes error -result {nand2: 2 ports with role primary_power, expected exactly one}

test arcs-4.2 {missing primary_ground is refused} -body {
    set graph [case_graph nand2]
    dict set graph pins VGND role pwell
    ::mazarc::arcs::pg_pins $graph
} -returnCodes error -result {nand2: 0 ports with role primary_ground, expected exactly one}

test arcs-4.3 {unknown role is refused} -body {
    set graph [case_graph nand2]
    dict set graph pins VNB role substrate
    ::mazarc::arcs::pg_pins $graph
} -returnCodes error -result {nand2: port VNB has unknown role 'substrate'}

cleanupTests
