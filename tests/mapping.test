source [file join [file dirname [info script]] common.tcl]

set cases [file join $::root tests cases mapping]
set small [file join $cases small.lib]
set scratch [file join /tmp mazarc_mapping_[pid]]
file delete -force $scratch
file mkdir $scratch

proc failure {script} {
    if {![catch {uplevel 1 $script} message]} {
        return "no error"
    }
    return $message
}

# views

test mapping-1.1 {cells of a written library with function, three_state and capacitance} -body {
    set cells [::mazarc::mapping::library_cells $small]
    list [dict keys $cells] [dict get $cells sky130_fd_sc_hd__einvp_1 outputs Z three_state] \
        [dict get $cells sky130_fd_sc_hd__nand3b_4 inputs] [dict get $cells sky130_fd_sc_hd__inv_8 area]
} -result {{sky130_fd_sc_hd__inv_8 sky130_fd_sc_hd__xnor2_1 sky130_fd_sc_hd__nand3b_4 sky130_fd_sc_hd__einvp_1} !TE {A_N 0.0017 B 0.0088 C 0.0089} 12.5}

test mapping-1.2 {a tied input leaves the function of the others} -body {
    list [::mazarc::mapping::tied_table "(A_N) | (!B) | (!C)" {A_N B C} A_N 0] \
        [::mazarc::mapping::tied_table "(A_N) | (!B) | (!C)" {A_N B C} A_N 1] \
        [::mazarc::mapping::tied_table "(A&B) | (!A&!B)" {A B} A 1] \
        [::mazarc::mapping::tied_table "(A&B) | (!A&!B)" {A B} B 0]
} -result {{{B C} {1 1 1 0}} {{B C} {1 1 1 1}} {B {0 1}} {A {1 0}}}

test mapping-1.2b {a when holds for a tie only when the tie alone makes it true} -body {
    list [::mazarc::mapping::tie_holds A A 1] [::mazarc::mapping::tie_holds A A 0] \
        [::mazarc::mapping::tie_holds "!A&B" A 0] [::mazarc::mapping::tie_holds "!A|B" A 0] [::mazarc::mapping::tie_holds B A 1]
} -result {1 0 0 1 0}

test mapping-1.3 {a buffer from xnor2_1 with A high and a NAND from nand3b_4 with A_N low} -body {
    ::mazarc::mapping::tie_views [::mazarc::mapping::library_cells $small]
} -result {mazarc_view_buffer {shape buffer cell sky130_fd_sc_hd__xnor2_1 output Y tie A level 1 inputs B} mazarc_view_nand2 {shape nand2 cell sky130_fd_sc_hd__nand3b_4 output Y tie A_N level 0 inputs {B C}}}

test mapping-1.4 {a library that cannot give a NAND fails} -body {
    failure {::mazarc::mapping::tie_views [::mazarc::mapping::library_cells [file join $cases no_nand.lib]]}
} -result {no written cell gives ABC a nand2 by tying one input to a rail}

test mapping-1.5 {the views library holds the tied state's timing with no when and reads back} -body {
    set cells [::mazarc::mapping::library_cells $small]
    set views [::mazarc::mapping::tie_views $cells]
    set text [::mazarc::mapping::views_liberty $small $views $cells]
    set library [::mazarc::liberty::parse $text views.lib]
    set buffer [lindex [::mazarc::liberty::children $library cell mazarc_view_buffer] 0]
    set output [lindex [::mazarc::liberty::children $buffer pin Y] 0]
    set timing [lindex [::mazarc::liberty::children $output timing] 0]
    set rise [lindex [::mazarc::liberty::children $timing cell_rise] 0]
    list [dict get $library name] [regexp {when} $text] [::mazarc::liberty::attribute $output function] \
        [::mazarc::liberty::attribute $timing timing_sense] [::mazarc::liberty::attribute $rise values]
} -result {mazarc_views 0 B positive_unate {{0.100, 0.600} {0.300, 1.000}}}

test mapping-1.6 {techmap rules put the cell back with its tied pin on a constant} -body {
    ::mazarc::mapping::views_techmap [::mazarc::mapping::tie_views [::mazarc::mapping::library_cells $small]]
} -result {module mazarc_view_buffer (B, Y);
  input B;
  output Y;
  sky130_fd_sc_hd__xnor2_1 _TECHMAP_REPLACE_ (.A(1'b1), .B(B), .Y(Y));
endmodule

module mazarc_view_nand2 (B, C, Y);
  input B;
  input C;
  output Y;
  sky130_fd_sc_hd__nand3b_4 _TECHMAP_REPLACE_ (.A_N(1'b0), .B(B), .C(C), .Y(Y));
endmodule
}

# mapping and proof

set folder [file join $scratch parity]
set mapped_status [catch {::mazarc::mapping::map hd $small [file join $::root yosys parity_gray.v] $folder} mapped]

test mapping-2.1 {the CI design maps on the written cells alone and is proved equal to its RTL} -body {
    list $mapped_status [lsort [dict keys [dict get $mapped counts]]] \
        [string match "*SAT proof finished - no model found: SUCCESS!*" [::mazarc::run::read_file [file join $folder equiv.log]]]
} -result {0 {sky130_fd_sc_hd__einvp_1 sky130_fd_sc_hd__inv_8 sky130_fd_sc_hd__nand3b_4 sky130_fd_sc_hd__xnor2_1} 1}

test mapping-2.2 {a netlist with one input moved to another net fails the proof} -body {
    set text [::mazarc::run::read_file [dict get $mapped netlist]]
    if {![regsub {\.A\(d0\)} $text {.A(d1)} text]} {
        error "no pin on d0 to move"
    }
    set wrong [::mazarc::flow::write_text [file join $scratch wrong parity_gray.v] $text]
    failure {::mazarc::mapping::prove $small [file join $::root yosys parity_gray.v] parity_gray sky130_fd_sc_hd__einvp_1 $wrong [file join $scratch wrong]}
} -match glob -result {yosys failed on *equiv.ys*}

test mapping-2.3 {a bus driver fed by the wrong net fails the proof} -body {
    set text [::mazarc::run::read_file [dict get $mapped netlist]]
    if {![regsub {(sky130_fd_sc_hd__einvp_1 bus_driver \(\s*\.A\()[^)]+\)} $text {\1d5)} text]} {
        error "no bus driver input to move"
    }
    set wrong [::mazarc::flow::write_text [file join $scratch bus parity_gray.v] $text]
    failure {::mazarc::mapping::prove $small [file join $::root yosys parity_gray.v] parity_gray sky130_fd_sc_hd__einvp_1 $wrong [file join $scratch bus]}
} -match glob -result {yosys failed on *equiv.ys*}

test mapping-2.4 {a missing library fails} -body {
    failure {::mazarc::mapping::map hd [file join $scratch absent.lib] [file join $::root yosys parity_gray.v] [file join $scratch absent]}
} -match glob -result {*absent.lib: Liberty file not found or not readable}

test mapping-2.5 {a library without einvp_1 fails, because the design instantiates it by name} -body {
    set text [::mazarc::run::read_file $small]
    set start [string first {  cell ("sky130_fd_sc_hd__einvp_1")} $text]
    set path [::mazarc::flow::write_text [file join $scratch no_einvp.lib] "[string range $text 0 $start-1]\}\n"]
    failure {::mazarc::mapping::map hd $path [file join $::root yosys parity_gray.v] [file join $scratch no_einvp]}
} -match glob -result {*no_einvp.lib: no sky130_fd_sc_hd__einvp_1, which the design instantiates by name}

file delete -force $scratch
cleanupTests
