source [file join [file dirname [info script]] common.tcl]

set cases [file join $::root tests cases netlist]
set scratch [file join /tmp mazarc_netlist_[pid]]
file delete -force $scratch
file mkdir $scratch

proc case {name} {
    return [file join $::cases $name]
}

proc kit_cell {lib cell} {
    return [::mazarc::netlist::read_cell [::mazarc::kit::netlist_file $lib] [::mazarc::kit::cell_name $lib $cell]]
}

proc type_split {items} {
    set split [dict create nmos 0 pmos 0]
    foreach item $items {
        dict incr split [dict get $item type]
    }
    return [list [llength $items] [dict get $split nmos] [dict get $split pmos]]
}

proc devices_of {graph type} {
    return [lmap device [dict get $graph devices] {
        if {[dict get $device type] ne $type} continue
        set device
    }]
}

proc kit_subckt_text {path cell} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set start [string first "\n.subckt $cell " $text]
    set stop [string first "\n.ends" $text $start]
    set stop [string first "\n" $text $stop+1]
    return [string range $text $start+1 $stop-1]
}

# working set counts

# instances {all nmos pmos} and merged devices {all nmos pmos}, read off the kit netlists
set expected_counts {
    hd {
        o2bb2ai_1 {{10 5 5} {10 5 5}}
        mux2i_1   {{10 5 5} {10 5 5}}
        xnor2_1   {{10 5 5} {10 5 5}}
        nand3b_4  {{26 13 13} {8 4 4}}
        einvp_1   {{6 3 3} {6 3 3}}
        inv_8     {{16 8 8} {2 1 1}}
    }
    hdll {
        o2bb2ai_1 {{10 5 5} {10 5 5}}
        mux2i_1   {{10 5 5} {10 5 5}}
        xnor2_1   {{10 5 5} {10 5 5}}
        nand3b_4  {{8 4 4} {8 4 4}}
        einvp_1   {{6 3 3} {6 3 3}}
        inv_8     {{2 1 1} {2 1 1}}
    }
}

dict for {lib cells} $expected_counts {
    dict for {cell counts} $cells {
        test netlist-count-$lib-$cell "$lib $cell instance and device counts" -body {
            set graph [kit_cell $lib $cell]
            list [type_split [dict get $graph instances]] [type_split [dict get $graph devices]]
        } -result $counts
    }
}

test netlist-dialect-1 {the kit netlists are told apart by content} -body {
    list [dict get [kit_cell hd inv_8] dialect] [dict get [kit_cell hdll inv_8] dialect]
} -result {spice cdl}

test netlist-dialect-2 {CDL text under a .spice name is read as CDL} -body {
    set graph [::mazarc::netlist::read_cell [case inverter.spice] cdl_inv]
    list [dict get $graph dialect] [lmap device [dict get $graph devices] {dict get $device w}]
} -result {cdl {2.0 1.3}}

test netlist-nand3b-1 {hd nand3b_4 fingers merge to the hdll m=4 devices} -body {
    lmap lib {hd hdll} {
        set graph [kit_cell $lib nand3b_4]
        lmap type {nmos pmos} {
            lsort -real [lmap device [devices_of $graph $type] {dict get $device count}]
        }
    }
} -result {{{1 4 4 4} {1 4 4 4}} {{1 4 4 4} {1 4 4 4}}}

test netlist-nand3b-2 {hd nand3b_4 merged pmos widths} -body {
    lsort -real [lmap device [devices_of [kit_cell hd nand3b_4] pmos] {dict get $device w}]
} -result {1.0 4.0 4.0 4.0}

# inv_8 ports, roles and sizes

set inv_pins {
    A    {direction input role signal}
    VGND {direction supply role primary_ground}
    VNB  {direction supply role pwell}
    VPB  {direction supply role nwell}
    VPWR {direction supply role primary_power}
    Y    {direction output role signal}
}

foreach lib {hd hdll} {
    test netlist-inv8-ports-$lib "$lib inv_8 ports in .subckt order" -body {
        dict get [kit_cell $lib inv_8] ports
    } -result {A VGND VNB VPB VPWR Y}

    test netlist-inv8-pins-$lib "$lib inv_8 pin directions and roles" -body {
        dict get [kit_cell $lib inv_8] pins
    } -result [list {*}$inv_pins]
}

test netlist-inv8-hdll-sizes {hdll inv_8 pfet l and summed widths} -body {
    set graph [kit_cell hdll inv_8]
    lmap type {pmos nmos} {
        set device [lindex [devices_of $graph $type] 0]
        list [dict get $device model] [dict get $device l] [dict get $device w] [dict get $device count] \
            [dict get $device gate] [dict get $device nets] [dict get $device bulk]
    }
} -result {{sky130_fd_pr__pfet_01v8_hvt 0.18 8.0 8 A {VPWR Y} VPB} {sky130_fd_pr__nfet_01v8 0.15 5.2 8 A {VGND Y} VNB}}

test netlist-inv8-hd-sizes {hd inv_8 scaled sizes become microns} -body {
    set graph [kit_cell hd inv_8]
    lmap type {pmos nmos} {
        set device [lindex [devices_of $graph $type] 0]
        list [dict get $device l] [dict get $device w] [dict get $device count]
    }
} -result {{0.15 8.0 8} {0.15 5.2 8}}

test netlist-instance-hdll {raw hdll instance keeps its written parameters and line} -body {
    set instance [lindex [dict get [kit_cell hdll inv_8] instances] 0]
    dict remove $instance text
} -result {name MMIP1 type pmos model sky130_fd_pr__pfet_01v8_hvt gate A drain Y source VPWR bulk VPB w 1.0 l 0.18 m 8 mult 1 params {sa 0.265 sb 0.265 sd 0.28 topography normal area 0.063 perim 1.14} line 6141}

test netlist-instance-hdll-text {raw hdll instance text holds both source lines} -body {
    dict get [lindex [dict get [kit_cell hdll inv_8] instances] 0] text
} -result "MMIP1 Y A VPWR VPB pfet_01v8_hvt m=8 w=1.0 l=0.18 mult=1 sa=0.265\n+ sb=0.265 sd=0.28 topography=normal area=0.063 perim=1.14"

test netlist-instance-hd {raw hd instance} -body {
    lindex [dict get [kit_cell hd inv_8] instances] 0
} -result {name X0 type nmos model sky130_fd_pr__nfet_01v8 gate A drain VGND source Y bulk VNB w 0.65 l 0.15 m 1 mult 1 params {} line 8545 text {X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u}}

# merging

test netlist-merge-1 {fingers listed in both channel orders merge, with w times m times mult} -body {
    set graph [::mazarc::netlist::read_cell [case merge.cdl] merge_inv]
    lmap device [dict get $graph devices] {
        list [dict get $device name] [dict get $device model] [dict get $device nets] \
            [dict get $device bulk] [dict get $device w] [dict get $device l] [dict get $device count]
    }
} -result {{MMP0 sky130_fd_pr__pfet_01v8_hvt {VPWR Y} VPB 3.5 0.18 5} {MMP2 sky130_fd_pr__pfet_01v8_hvt {VPWR Y} VPB 1.0 0.15 1} {MMN0 sky130_fd_pr__nfet_01v8 {VGND Y} VNB 1.3 0.15 2} {MMN2 sky130_fd_pr__nfet_01v8_lvt {VGND Y} VNB 0.65 0.15 1} {MMN3 sky130_fd_pr__nfet_01v8 {VGND Y} VGND 0.65 0.15 1}}

test netlist-merge-2 {a supply that is also the nmos bulk stays primary_ground} -body {
    dict get [::mazarc::netlist::read_cell [case merge.cdl] merge_inv] pins VGND
} -result {direction supply role primary_ground}

# normalised netlists

test netlist-normalised-hd {normalised hd netlists are the kit's subcircuit text} -body {
    set path [::mazarc::kit::netlist_file hd]
    lmap cell [::mazarc::kit::cells] {
        set name [::mazarc::kit::cell_name hd $cell]
        set file [::mazarc::netlist::write_normalised [kit_cell hd $cell] [file join $scratch hd $cell.spice]]
        set channel [open $file r]
        set written [read $channel]
        close $channel
        expr {$written eq "[kit_subckt_text $path $name]\n"}
    }
} -result {1 1 1 1 1 1}

test netlist-normalised-hdll-text {normalised hdll inv_8 text} -body {
    set file [::mazarc::netlist::write_normalised [kit_cell hdll inv_8] [file join $scratch deep hdll inv_8.spice]]
    set channel [open $file r]
    set written [read $channel]
    close $channel
    set written
} -result ".subckt sky130_fd_sc_hdll__inv_8 A VGND VNB VPB VPWR Y
XMIP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.18 m=8 mult=1 sa=0.265 sb=0.265 sd=0.28
XMIN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=8 mult=1 sa=0.265 sb=0.265 sd=0.28
.ends
"

test netlist-normalised-hdll-params {every CDL parameter but topography, area and perim reaches the X lines} -body {
    set problems {}
    foreach cell [::mazarc::kit::cells] {
        set graph [kit_cell hdll $cell]
        set file [::mazarc::netlist::write_normalised $graph [file join $scratch hdll $cell.spice]]
        set reread [::mazarc::netlist::read_cell $file [dict get $graph cell]]
        if {[dict get $reread dialect] ne "spice"} {
            lappend problems "$cell read back as [dict get $reread dialect]"
        }
        if {[llength [dict get $reread instances]] != [llength [dict get $graph instances]]} {
            lappend problems "$cell instance count changed"
        }
        foreach before [dict get $graph instances] after [dict get $reread instances] {
            set kept [dict remove [dict get $before params] topography area perim]
            if {[dict get $after params] ne $kept} {
                lappend problems "$cell [dict get $before name]: [dict get $after params] against $kept"
            }
            foreach key {drain gate source bulk model w l m mult} {
                if {[dict get $after $key] ne [dict get $before $key]} {
                    lappend problems "$cell [dict get $before name] $key"
                }
            }
            if {"X[string range [dict get $before name] 1 end]" ne [dict get $after name]} {
                lappend problems "$cell [dict get $after name]"
            }
        }
        set unnamed [lmap device [dict get $graph devices] {dict remove $device name}]
        if {[lmap device [dict get $reread devices] {dict remove $device name}] ne $unnamed} {
            lappend problems "$cell devices changed"
        }
        set channel [open $file r]
        set written [read $channel]
        close $channel
        foreach word {topography area= perim= " M"} {
            if {[string first $word $written] >= 0} {
                lappend problems "$cell holds '$word'"
            }
        }
        foreach word {sa=0.265 sb=0.265 sd=0.28} {
            if {[regexp -all $word $written] != [llength [dict get $graph instances]]} {
                lappend problems "$cell lacks $word on some line"
            }
        }
    }
    set problems
} -result {}

test netlist-normalised-extra {a parameter other than the dropped three is kept in its place} -body {
    set graph [::mazarc::netlist::read_cell [case inverter.spice] cdl_inv]
    set file [::mazarc::netlist::write_normalised $graph [file join $scratch extra cdl_inv.spice]]
    set channel [open $file r]
    set written [read $channel]
    close $channel
    lindex [split $written \n] 2
} -result {XMN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=2 mult=1 sa=0.265 sb=0.265 sd=0.28 nf=1}

test netlist-mult-width {mult multiplies the width and the finger count} -body {
    set device [lindex [devices_of [::mazarc::netlist::read_cell [case sizes.cdl] double_mult] pmos] 0]
    list [dict get $device w] [dict get $device count]
} -result {2.0 2}

test netlist-normalised-mult {a mult other than 1 is refused by the writer} -body {
    set graph [::mazarc::netlist::read_cell [case sizes.cdl] double_mult]
    ::mazarc::netlist::write_normalised $graph [file join $scratch mult double_mult.spice]
} -returnCodes error -match glob -result {*sizes.cdl:15: instance MMP1 has mult=2, which the kit's ngspice models do not apply as a multiplier}

test netlist-normalised-mult-file {a refused netlist leaves no file} -body {
    file exists [file join $scratch mult double_mult.spice]
} -result 0

# bad input

test netlist-error-ends-1 {missing .ENDS before the next .SUBCKT} -body {
    ::mazarc::netlist::read_cell [case missing_ends.cdl] open_inv
} -returnCodes error -match glob -result {*missing_ends.cdl:2: .subckt open_inv has no .ends before the .subckt at line 5}

test netlist-error-ends-2 {a closed cell after an open one still reads} -body {
    dict get [::mazarc::netlist::read_cell [case missing_ends.cdl] closed_inv] ports
} -result {A VGND VNB VPB VPWR Y}

test netlist-error-ends-3 {missing .ends at the end of the file} -body {
    ::mazarc::netlist::read_cell [case missing_ends_eof.spice] last_inv
} -returnCodes error -match glob -result {*missing_ends_eof.spice:2: .subckt last_inv has no .ends before the end of the file (line 4)}

test netlist-error-ends-4 {.ends naming another cell} -body {
    ::mazarc::netlist::read_cell [case structure.spice] misnamed
} -returnCodes error -match glob -result {*structure.spice:10: .ends names twice at line 13 but the open .subckt is misnamed}

test netlist-error-twice {a cell defined twice} -body {
    ::mazarc::netlist::read_cell [case structure.spice] twice
} -returnCodes error -match glob -result {*structure.spice:6: .subckt twice is defined again (lines 2, 6)}

test netlist-error-model-1 {unknown full model name} -body {
    ::mazarc::netlist::read_cell [case unknown_model.spice] g5v0_inv
} -returnCodes error -match glob -result {*unknown_model.spice:3: unknown device model 'sky130_fd_pr__nfet_g5v0d10v5' on instance X0}

test netlist-error-model-2 {a bare model name is not a SPICE model} -body {
    ::mazarc::netlist::read_cell [case unknown_model.spice] bare_inv
} -returnCodes error -match glob -result {*unknown_model.spice:8: unknown device model 'pfet_01v8_hvt' on instance X1}

test netlist-error-model-3 {unknown bare CDL model} -body {
    ::mazarc::netlist::read_cell [case unknown_model.cdl] nch_inv
} -returnCodes error -match glob -result {*unknown_model.cdl:4: unknown device model 'nch' on instance MMN1}

test netlist-error-device {a device that is not a MOS} -body {
    ::mazarc::netlist::read_cell [case structure.spice] resistor
} -returnCodes error -match glob -result {*structure.spice:17: device R1 is not a MOS instance*}

test netlist-error-cell {a cell not in the file} -body {
    ::mazarc::netlist::read_cell [case merge.cdl] nand2
} -returnCodes error -match glob -result {*merge.cdl:11: end of file reached with no .subckt nand2}

test netlist-error-cell-kit {a kit cell asked for in the other library} -body {
    ::mazarc::netlist::read_cell [::mazarc::kit::netlist_file hd] sky130_fd_sc_hdll__inv_8
} -returnCodes error -match glob -result {*sky130_fd_sc_hd.spice:*: end of file reached with no .subckt sky130_fd_sc_hdll__inv_8}

test netlist-error-file {a netlist that does not exist} -body {
    ::mazarc::netlist::read_cell [case absent.cdl] inv
} -returnCodes error -match glob -result {*absent.cdl: cannot read the netlist*}

test netlist-error-dangling-1 {continuation on the first line of the file} -body {
    ::mazarc::netlist::read_cell [case dangling_first.spice] first_inv
} -returnCodes error -match glob -result {*dangling_first.spice:1: continuation line with nothing to continue*}

test netlist-error-dangling-2 {continuation after a comment line} -body {
    ::mazarc::netlist::read_cell [case dangling_comment.cdl] comment_inv
} -returnCodes error -match glob -result {*dangling_comment.cdl:4: continuation line with nothing to continue*}

test netlist-continuation {continuation lines after a statement are joined} -body {
    set instance [lindex [dict get [::mazarc::netlist::read_cell [case inverter.spice] cdl_inv] instances] 1]
    list [dict get $instance line] [dict get $instance params]
} -result {6 {sa 0.265 sb 0.265 sd 0.28 nf 1 topography normal area 0.063 perim 1.14}}

test netlist-error-nodes-1 {three nodes before the model} -body {
    ::mazarc::netlist::read_cell [case node_count.spice] three_nodes
} -returnCodes error -match glob -result {*node_count.spice:3: instance X0 has 3 nodes before its model, a MOS needs 4*}

test netlist-error-nodes-2 {five nodes before the model} -body {
    ::mazarc::netlist::read_cell [case node_count.spice] five_nodes
} -returnCodes error -match glob -result {*node_count.spice:8: instance X1 has 5 nodes before its model, a MOS needs 4*}

test netlist-error-supply-1 {one bulk port for both wells} -body {
    ::mazarc::netlist::read_cell [case power_ground.cdl] shared_bulk
} -returnCodes error -match glob -result {*power_ground.cdl:2: port VB is both power and ground (pmos bulk of MMP1 at line 3, nmos bulk of MMN1 at line 4)}

test netlist-error-supply-2 {a pmos-only supply that is also the nmos bulk} -body {
    ::mazarc::netlist::read_cell [case power_ground.cdl] power_as_pwell
} -returnCodes error -match glob -result {*power_ground.cdl:6: port VPWR is both power and ground (pmos channel of MMP1 at line 7, nmos bulk of MMN1 at line 8)}

test netlist-error-role-1 {a port that reaches nothing} -body {
    ::mazarc::netlist::read_cell [case roles.cdl] loose_port
} -returnCodes error -match glob -result {*roles.cdl:2: port NC reaches no device}

test netlist-error-role-2 {a port on pmos channels only that drives a gate} -body {
    ::mazarc::netlist::read_cell [case roles.cdl] pull_up_gate
} -returnCodes error -match glob -result {*roles.cdl:6: port P is on pmos channels only and also drives the gate of MMP1 at line 8*}

test netlist-error-role-3 {a cell with no ground} -body {
    ::mazarc::netlist::read_cell [case roles.cdl] no_ground
} -returnCodes error -match glob -result {*roles.cdl:11: no port of the cell is primary_ground}

test netlist-error-pininfo-1 {PININFO input on an output} -body {
    ::mazarc::netlist::read_cell [case pininfo.cdl] output_as_input
} -returnCodes error -match glob -result {*pininfo.cdl:3: *.PININFO gives Y:I but the netlist makes port Y an output}

test netlist-error-pininfo-2 {PININFO output on an input} -body {
    ::mazarc::netlist::read_cell [case pininfo.cdl] input_as_output
} -returnCodes error -match glob -result {*pininfo.cdl:8: *.PININFO gives A:O but the netlist makes port A an input}

test netlist-error-pininfo-3 {PININFO inout on an output} -body {
    ::mazarc::netlist::read_cell [case pininfo.cdl] output_as_inout
} -returnCodes error -match glob -result {*pininfo.cdl:13: *.PININFO gives Y:B but the netlist makes port Y an output}

test netlist-error-pininfo-4 {PININFO without the output} -body {
    ::mazarc::netlist::read_cell [case pininfo.cdl] output_unlisted
} -returnCodes error -match glob -result {*pininfo.cdl:18: *.PININFO gives no direction for port Y (inferred output)}

test netlist-error-pininfo-5 {PININFO naming a port the cell lacks} -body {
    ::mazarc::netlist::read_cell [case pininfo.cdl] stranger
} -returnCodes error -match glob -result {*pininfo.cdl:24: *.PININFO names B, which is not a port of the cell}

test netlist-pininfo-split {PININFO over two lines agrees} -body {
    dict get [::mazarc::netlist::read_cell [case pininfo.cdl] split_pininfo] pins Y
} -result {direction output role signal}

test netlist-error-mixed {X and M devices in one file} -body {
    ::mazarc::netlist::read_cell [case mixed.spice] x_inv
} -returnCodes error -match glob -result {*mixed.spice:7: the file mixes X instances (line 3) and M devices (line 7)}

test netlist-error-size-1 {width with an unknown suffix} -body {
    ::mazarc::netlist::read_cell [case sizes.cdl] bad_width
} -returnCodes error -match glob -result {*sizes.cdl:3: instance MMP1 has w=1.0x, '1.0x' has an unknown scale suffix}

test netlist-error-size-2 {half a finger} -body {
    ::mazarc::netlist::read_cell [case sizes.cdl] half_finger
} -returnCodes error -match glob -result {*sizes.cdl:8: instance MMN1 has m=1.5, which is not a whole number}

test netlist-error-size-3 {no length} -body {
    ::mazarc::netlist::read_cell [case sizes.cdl] no_length
} -returnCodes error -match glob -result {*sizes.cdl:11: instance MMP1 has no l}

test netlist-nokit {an unknown library name} -body {
    ::mazarc::kit::netlist_file nokit
} -returnCodes error -match glob -result {unknown library 'nokit'*}

# file cache

test netlist-cache {a changed file is read again} -body {
    set path [file join $scratch cache.cdl]
    file copy -force [case merge.cdl] $path
    set before [llength [dict get [::mazarc::netlist::read_cell $path merge_inv] instances]]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel [string map [list "MMN3 Y A VGND VGND nfet_01v8 m=1 w=0.65 l=0.15 mult=1\n" ""] $text]
    close $channel
    list $before [llength [dict get [::mazarc::netlist::read_cell $path merge_inv] instances]]
} -result {7 6}

test netlist-names {every subcircuit name in file order} -body {
    list [::mazarc::netlist::cell_names [case structure.spice]] \
        [llength [::mazarc::netlist::cell_names [::mazarc::kit::netlist_file hd]]] \
        [llength [::mazarc::netlist::cell_names [::mazarc::kit::netlist_file hdll]]]
} -result {{twice twice misnamed resistor} 437 332}

# twins

test netlist-twins-table {every working cell has both twins} -body {
    ::mazarc::netlist::twins_table
} -result {{cell o2bb2ai_1 hd 1 hdll 1} {cell mux2i_1 hd 1 hdll 1} {cell xnor2_1 hd 1 hdll 1} {cell nand3b_4 hd 1 hdll 1} {cell einvp_1 hd 1 hdll 1} {cell inv_8 hd 1 hdll 1}}

test netlist-twins-report {twins report names its command, the netlists under PDK_ROOT and every cell} -body {
    set text [::mazarc::netlist::twins_report]
    list [string match "# *" $text] \
        [string match "*`bin/mazarc twins`*" $text] \
        [string match {*netlist $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice *} $text] \
        [string match {*netlist $PDK_ROOT/sky130_fd_sc_hdll/cdl/sky130_fd_sc_hdll.cdl.*} $text] \
        [string first [::mazarc::kit::pdk_root] $text] \
        [string match "*| cell | sky130_fd_sc_hd | sky130_fd_sc_hdll |*" $text] \
        [regexp -all -line {^\| [a-z0-9_]+ \| present \| present \|$} $text] \
        [string match "*No cell of the working set is missing from either library.\n" $text]
} -result {1 1 1 1 -1 1 6 1}

test netlist-twins-missing {a missing twin is listed} -setup {
    set saved [set ::mazarc::kit::cells]
    set ::mazarc::kit::cells [linsert $saved end inv_99]
} -body {
    set text [::mazarc::netlist::twins_report]
    list [regexp -line {^\| inv_99 \| missing \| missing \|$} $text] \
        [string match "*The cells missing from a library are sky130_fd_sc_hd__inv_99, sky130_fd_sc_hdll__inv_99.\n" $text]
} -cleanup {
    set ::mazarc::kit::cells $saved
} -result {1 1}

# ngspice load of the normalised hdll inv_8

test netlist-ngspice {normalised hdll inv_8 inverts in ngspice with the kit models} -body {
    set folder [file join $scratch ngspice]
    set include [::mazarc::netlist::write_normalised [kit_cell hdll inv_8] [file join $folder inv_8.spice]]
    set deck [file join $folder inv_8_dc.sp]
    set channel [open $deck w]
    puts $channel [join [list \
        "* normalised hdll inv_8 dc levels" \
        ".lib [::mazarc::kit::model_file] tt" \
        ".include $include" \
        "vdd vpwr 0 1.8" \
        "vss vgnd 0 0" \
        "va a 0 0" \
        "xinv a vgnd vgnd vpwr vpwr y sky130_fd_sc_hdll__inv_8" \
        ".control" \
        "set num_threads=1" \
        "op" \
        "let level = v(y)" \
        "echo \"level low \$&level\"" \
        "alter va dc=1.8" \
        "op" \
        "let level = v(y)" \
        "echo \"level high \$&level\"" \
        ".endc" \
        ".end"] \n]
    close $channel
    set ::env(OMP_NUM_THREADS) 1
    cd $folder
    set output [exec ngspice -b $deck 2>@1]
    if {![regexp {level low (\S+)} $output -> low] || ![regexp {level high (\S+)} $output -> high]} {
        error "no levels in the ngspice output:\n$output"
    }
    list [expr {$low > 1.7}] [expr {$high < 0.1}]
} -cleanup {
    cd $::root
} -result {1 1}

file delete -force $scratch
cleanupTests
