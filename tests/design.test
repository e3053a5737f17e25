source [file join [file dirname [info script]] common.tcl]

set cases [file join $::root tests cases design]

proc case {name} {
    return [file join $::cases $name]
}

proc cell {inputs outputs} {
    dict create \
        ports [concat $inputs {VGND VNB VPB VPWR} [dict keys $outputs]] \
        inputs $inputs \
        outputs $outputs \
        supplies {VGND ground VNB ground VPB power VPWR power}
}

set cells [dict create \
    sky130_fd_sc_hd__inv_1 [cell A {Y {function !A three_state {}}}] \
    sky130_fd_sc_hd__inv_8 [cell A {Y {function !A three_state {}}}] \
    sky130_fd_sc_hd__nand2_1 [cell {A B} {Y {function {(!A) | (!B)} three_state {}}}] \
    sky130_fd_sc_hd__xnor2_1 [cell {A B} {Y {function {(A&B) | (!A&!B)} three_state {}}}] \
    sky130_fd_sc_hd__nand3b_1 [cell {A_N B C} {Y {function {(A_N) | (!B) | (!C)} three_state {}}}] \
    sky130_fd_sc_hd__nand3b_4 [cell {A_N B C} {Y {function {(A_N) | (!B) | (!C)} three_state {}}}] \
    sky130_fd_sc_hd__einvp_1 [cell {A TE} {Z {function !A three_state !TE}}] \
    sky130_fd_sc_hd__mux2i_1 [cell {A0 A1 S} {Y {function {(!A0&!S) | (!A1&S)} three_state {}}}]]

proc checked {name} {
    ::mazarc::design::check [::mazarc::design::read_verilog [case $name]] $::cells
}

proc altered {args} {
    set copy $::cells
    dict set copy {*}$args
    return $copy
}

proc path {launch endpoint args} {
    set stages [lmap {instance from to} $args {dict create instance $instance from $from to $to}]
    dict create launch $launch stages $stages endpoint $endpoint
}

proc text_of {name} {
    set channel [open [case $name]]
    set text [read $channel]
    close $channel
    return $text
}

set wire {base_ff 1 per_load_ff 0.5 ohms 12.5}

# reading

test design-1.1 {a Yosys netlist reads into ports, directions, nets and instances} -body {
    set design [::mazarc::design::read_verilog [case parity_gray.v]]
    list [dict get $design top] [dict get $design ports] [dict get $design directions] [dict get $design nets]
} -result {parity_gray {g0 g1 d0 en b0 bus} {g0 input g1 input d0 input en input b0 output bus output} {g0 g1 d0 en b0 bus _00_}}

test design-1.2 {instances keep the file order with their pins} -body {
    dict get [::mazarc::design::read_verilog [case parity_gray.v]] instances
} -result {_10_ {type sky130_fd_sc_hd__inv_8 pins {A g1 Y _00_}} _11_ {type sky130_fd_sc_hd__nand3b_4 pins {A_N 1'b0 B _00_ C d0 Y b0}} bus_driver {type sky130_fd_sc_hd__einvp_1 pins {A g0 TE en Z bus}}}

test design-1.3 {every spelling of a one-bit constant is normalised, and port declarations declare nets} -body {
    set design [::mazarc::design::read_verilog [case constants.v]]
    list [lmap {instance entry} [dict get $design instances] {dict get $entry pins}] [dict get $design nets]
} -result {{{A_N 1'b0 B 1'b1 C a Y y0} {A_N 1'b1 B 1'b1 C a Y y1} {A_N 1'b0 B a C 1'b1 Y y2} {A a Y y3}} {a y0 y1 y2 y3}}

test design-1.4 {a checked design is returned unchanged} -body {
    set design [::mazarc::design::read_verilog [case parity_gray.v]]
    expr {[::mazarc::design::check $design $cells] eq $design}
} -result 1

# netlist errors

test design-2.1 {a bus declaration fails} -body {
    ::mazarc::design::read_verilog [case bus.v]
} -returnCodes error -result "[case bus.v]:2: bus declaration, only single-bit nets are supported"

test design-2.2 {an assign statement fails} -body {
    ::mazarc::design::read_verilog [case assign.v]
} -returnCodes error -result "[case assign.v]:6: the path check does not model assign statements"

test design-2.3 {positional connections fail} -body {
    ::mazarc::design::read_verilog [case positional.v]
} -returnCodes error -result "[case positional.v]:6: instance u1 connects its pins by position, only named connections are supported"

test design-2.4 {a port with no direction fails at its place in the header} -body {
    ::mazarc::design::read_verilog [case no_direction.v]
} -returnCodes error -result "[case no_direction.v]:2: port y has no direction"

test design-2.5 {a net that is not declared fails} -body {
    ::mazarc::design::read_verilog [case undeclared.v]
} -returnCodes error -result "[case undeclared.v]:8: net _01_ on pin Y of u1 is not declared"

test design-2.6 {a second module fails} -body {
    ::mazarc::design::read_verilog [case second_module.v]
} -returnCodes error -result "[case second_module.v]:7: second module second, only one flat module is read"

test design-2.7 {a module that never ends fails} -body {
    ::mazarc::design::read_verilog [case no_end.v]
} -returnCodes error -result "[case no_end.v]:1: module no_end has no endmodule before the end of the file (line 4)"

test design-2.8 {an unparsed statement fails} -body {
    ::mazarc::design::read_verilog [case unparsed.v]
} -returnCodes error -result "[case unparsed.v]:4: unexpected 'reg', expected a declaration, a cell instance or endmodule"

test design-2.9 {an escaped identifier fails} -body {
    ::mazarc::design::read_verilog [case escaped.v]
} -returnCodes error -result "[case escaped.v]:4: escaped identifier \\u1.y is not supported"

test design-2.10 {an undefined constant fails} -body {
    ::mazarc::design::read_verilog [case undefined_constant.v]
} -returnCodes error -result "[case undefined_constant.v]:4: constant 1'bx is neither 0 nor 1"

test design-2.11 {a comment that never closes fails} -body {
    ::mazarc::design::read_verilog [case open_comment.v]
} -returnCodes error -result "[case open_comment.v]:3: comment never closes"

test design-2.12 {a file without a module fails} -body {
    ::mazarc::design::read_verilog [case empty.v]
} -returnCodes error -result "[case empty.v]:1: no module in the file"

test design-2.13 {a missing file fails} -body {
    ::mazarc::design::read_verilog [case nothing_here.v]
} -returnCodes error -match glob -result "[case nothing_here.v]: cannot read the netlist (*"

# connectivity

test design-3.1 {drivers are the input ports and then cell outputs} -body {
    ::mazarc::design::drivers [checked parity_gray.v] $cells
} -result {g0 {port g0} g1 {port g1} d0 {port d0} en {port en} _00_ {pin _10_ Y} b0 {pin _11_ Y} bus {pin bus_driver Z}}

test design-3.2 {loads list cell inputs in file order, then output ports, and skip constants} -body {
    ::mazarc::design::loads [checked pair.v] $cells
} -result {a {{pin u1 B} {pin {u$2} B}} b {{pin u1 C}} n1 {{pin {u$2} A}} y {{port y}}}

test design-3.3 {an instance type without cell data fails} -body {
    ::mazarc::design::check [::mazarc::design::read_verilog [case parity_gray.v]] [dict remove $cells sky130_fd_sc_hd__einvp_1]
} -returnCodes error -result "[case parity_gray.v]:27: instance bus_driver has cell type sky130_fd_sc_hd__einvp_1, which has no cell data"

test design-3.4 {an unconnected pin fails} -body {
    checked unconnected.v
} -returnCodes error -result "[case unconnected.v]:4: pin B of u1 (sky130_fd_sc_hd__xnor2_1) is not connected"

test design-3.5 {a pin the cell does not have fails} -body {
    checked unknown_pin.v
} -returnCodes error -result "[case unknown_pin.v]:6: pin VPWR of u1 is not a signal pin of sky130_fd_sc_hd__inv_1"

test design-3.6 {a net with loads and no driver fails} -body {
    checked no_driver.v
} -returnCodes error -result "[case no_driver.v]:7: net _00_ has loads but no driver"

test design-3.7 {a net driven by two outputs fails} -body {
    checked two_drivers.v
} -returnCodes error -result "[case two_drivers.v]:8: net y is driven by both pin Y of u1 and pin Y of u2"

test design-3.8 {a cell output on an input port fails} -body {
    checked drives_input.v
} -returnCodes error -result "[case drives_input.v]:4: net a is driven by both input port a and pin Y of u1"

test design-3.9 {an undriven primary output fails} -body {
    checked undriven_output.v
} -returnCodes error -result "[case undriven_output.v]:1: output port z has no driver"

test design-3.10 {an output pin tied to a constant fails} -body {
    checked output_constant.v
} -returnCodes error -result "[case output_constant.v]:5: output pin Y of u2 is tied to the constant 1'b0"

test design-3.11 {a function over a pin that is not an input fails} -body {
    ::mazarc::design::check [::mazarc::design::read_verilog [case pair.v]] \
        [altered sky130_fd_sc_hd__xnor2_1 outputs Y function {(A&C) | (!A&!B)}]
} -returnCodes error -result {cell data of sky130_fd_sc_hd__xnor2_1: function of Y uses C, which is not an input}

test design-3.12 {a port that is neither signal nor supply fails} -body {
    ::mazarc::design::check [::mazarc::design::read_verilog [case pair.v]] \
        [altered sky130_fd_sc_hd__xnor2_1 ports {A B KAPWR VGND VNB VPB VPWR Y}]
} -returnCodes error -result {cell data of sky130_fd_sc_hd__xnor2_1: port KAPWR must be exactly one of an input, an output or a supply}

# evaluation

test design-4.1 {mux2i masks against its truth table, first free input most significant} -body {
    dict get [::mazarc::design::masks [checked mux.v] $cells {d0 d1 s} {}] values y
} -result [expr {0b00100111}]

test design-4.2 {masks follow the order of the free list, with the other input fixed} -body {
    dict get [::mazarc::design::masks [checked mux.v] $cells {s d1} {d0 1}] values
} -result {d0 15 d1 10 s 12 y 4}

test design-4.3 {a three-state output is disabled where its enable is off} -body {
    set masks [::mazarc::design::masks [checked parity_gray.v] $cells {g1 d0 en} {g0 1}]
    list [dict get $masks values _00_] [dict get $masks values b0] [dict get $masks values bus] \
        [dict get $masks disabled b0] [dict get $masks disabled bus] [dict get $masks floating bus]
} -result [lmap mask {0b00001111 0b11110011 0 0 0b01010101 0b01010101} {expr {$mask}}]

test design-4.4 {a floating net floats the logic it feeds} -body {
    set masks [::mazarc::design::masks [checked enable.v] $cells {c en} {a 1}]
    list [dict get $masks floating f] [dict get $masks floating y] [dict get $masks disabled y] \
        [dict get $masks values w] [dict get $masks floating w]
} -result {5 5 0 3 0}

test design-4.5 {an input neither free nor fixed fails} -body {
    ::mazarc::design::masks [checked mux.v] $cells {d0 d1} {}
} -returnCodes error -result {input s is neither free nor fixed}

test design-4.6 {a fixed level other than 0 or 1 fails} -body {
    ::mazarc::design::masks [checked mux.v] $cells {d0 d1} {s high}
} -returnCodes error -result {fixed input s has level 'high', expected 0 or 1}

test design-4.7 {a free input that is not an input port fails} -body {
    ::mazarc::design::masks [checked mux.v] $cells {d0 d1 y} {s 0}
} -returnCodes error -result {free input y is not an input port of mux}

test design-4.8 {a combinational loop fails} -body {
    ::mazarc::design::masks [checked loop.v] $cells {a} {}
} -returnCodes error -result "[case loop.v]:6: a combinational loop leaves instances u1, u2, u3 without an evaluation order"

# sensitisation

test design-5.1 {the least sensitising vector is not the first where a side input reconverges from the launch} -body {
    ::mazarc::design::sensitise [checked reconverge.v] $cells [path a y u4 A Y u5 A Y]
} -result {sides {s 0 t 1 u 1} edges {rise rise fall}}

test design-5.2 {a side input on the launch net leaves no sensitising vector} -body {
    ::mazarc::design::sensitise [checked reconverge.v] $cells [path a y u3 A_N Y u4 B Y u5 A Y]
} -result {}

test design-5.3 {a three-state stage is passed only where it is enabled} -body {
    ::mazarc::design::sensitise [checked enable.v] $cells [path a z u1 A Z]
} -result {sides {c 0 en 1} edges {rise fall}}

test design-5.4 {a floating side input does not sensitise} -body {
    ::mazarc::design::sensitise [checked enable.v] $cells [path a y u3 A Y]
} -result {sides {c 0 en 1} edges {rise rise}}

test design-5.5 {a three-state stage disabled before the launch edge leaves no vector} -body {
    ::mazarc::design::sensitise [checked enable.v] $cells [path a w u4 TE Z]
} -result {}

test design-5.6 {a from pin off the previous net fails} -body {
    ::mazarc::design::sensitise [checked reconverge.v] $cells [path a y u4 B Y u5 A Y]
} -returnCodes error -result {stage 1: pin B of u4 is on n, not on a}

test design-5.7 {a last stage off the endpoint fails} -body {
    ::mazarc::design::sensitise [checked reconverge.v] $cells [path a y u3 A_N Y]
} -returnCodes error -result {stage 1: pin Y of u3 drives n, not the endpoint y}

test design-5.8 {an output pin as a from pin fails} -body {
    ::mazarc::design::sensitise [checked reconverge.v] $cells [path a y u4 Y A]
} -returnCodes error -result {stage 1: pin Y of u4 is not an input}

test design-5.9 {a launch that is not an input port fails} -body {
    ::mazarc::design::sensitise [checked reconverge.v] $cells [path n y u4 B Y u5 A Y]
} -returnCodes error -result {path launch n is not an input port of reconverge}

# wires

test design-6.1 {a net with three loads splits its capacitance equally} -body {
    set wires [::mazarc::design::wires [checked fanout.v] $cells $wire]
    set entry [dict get $wires a]
    list [dict keys $wires] [dict get $entry total_ff] [dict get $entry driver] [dict get $entry loads] \
        [lmap {node ff} [dict get $entry caps] {format "%s %.4f" $node $ff}] [dict get $entry resistors]
} -result {{a y1 y3} 2.5 a {u1:A u2:A u3:A} {{u1:A 0.8333} {u2:A 0.8333} {u3:A 0.8333}} {{a u1:A 12.5} {a u2:A 12.5} {a u3:A 12.5}}}

test design-6.2 {a wire without a resistance fails} -body {
    ::mazarc::design::wires [checked fanout.v] $cells {base_ff 1 per_load_ff 0.5}
} -returnCodes error -result {wire needs a number for ohms}

test design-6.3 {a wire of zero resistance fails} -body {
    ::mazarc::design::wires [checked fanout.v] $cells {base_ff 1 per_load_ff 0.5 ohms 0}
} -returnCodes error -result {wire resistance must be positive, got 0 ohms}

# SPEF and SPICE

test design-7.1 {SPEF of a two-cell netlist} -body {
    set design [checked pair.v]
    ::mazarc::design::spef $design $cells [::mazarc::design::wires $design $cells $wire]
} -result [text_of pair.spef]

test design-7.2 {SPICE lines of a two-cell netlist} -body {
    set design [checked pair.v]
    join [::mazarc::design::spice_lines $design $cells [::mazarc::design::wires $design $cells $wire]] \n
} -result [string trimright [text_of pair.sp] \n]

test design-7.3 {a pin on a net without a wire gets a node of its net, and a tied pin a rail} -body {
    set design [checked fanout.v]
    lrange [::mazarc::design::spice_lines $design $cells [::mazarc::design::wires $design $cells $wire]] 1 2
} -result {{xu2 n_u2_A vgnd vgnd vpwr vpwr n_dangling sky130_fd_sc_hd__inv_1} {xu3 n_u3_A vpwr vgnd vgnd vpwr vpwr n_u3_Y sky130_fd_sc_hd__xnor2_1}}

test design-7.4 {node_of gives the SPICE node of a port} -body {
    set design [checked pair.v]
    set wires [::mazarc::design::wires $design $cells $wire]
    list [::mazarc::design::node_of $wires a] [::mazarc::design::node_of $wires y]
} -result {a y}

test design-7.5 {node_of fails for a port on no wire} -body {
    set design [checked pair.v]
    ::mazarc::design::node_of [::mazarc::design::wires $design $cells $wire] c
} -returnCodes error -result {port c is on no wire}

test design-7.6 {ports that differ only in case fail, because ngspice folds them together} -body {
    set design [checked folded.v]
    ::mazarc::design::spice_lines $design $cells [::mazarc::design::wires $design $cells $wire]
} -returnCodes error -result {node a and node A both become the SPICE name A}

test design-7.7 {a port named like a pin node fails} -body {
    set design [checked clash.v]
    ::mazarc::design::spice_lines $design $cells [::mazarc::design::wires $design $cells $wire]
} -returnCodes error -result {node u1:A and node n_u1_A both become the SPICE name n_u1_A}

test design-7.8 {a net with a driver and loads but no wire fails} -body {
    set design [checked pair.v]
    ::mazarc::design::spice_lines $design $cells [dict remove [::mazarc::design::wires $design $cells $wire] n1]
} -returnCodes error -result "[case pair.v]:13: net n1 has a driver and loads but no wire"

cleanupTests
