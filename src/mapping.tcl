namespace eval ::mazarc::mapping {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # the shapes that ABC's mappers cannot do without, as functions of their pins in order
    variable required {
        buffer {inputs 1 table {0 1}}
        nand2  {inputs 2 table {1 1 1 0}}
    }
}

# cell names of a Liberty file in file order
proc ::mazarc::mapping::cell_names {path} {
    set text [::mazarc::liberty::read_file $path]
    set names [lmap {whole name} [regexp -all -inline -line {^[ \t]*cell[ \t]*\([ \t]*"?([^")]+?)"?[ \t]*\)[ \t]*\{} $text] {
        set name
    }]
    if {![llength $names]} {
        error "$path: no cell group"
    }
    return $names
}

# area, input pins with capacitance, and outputs with function and three_state of every cell
proc ::mazarc::mapping::library_cells {path} {
    set cells {}
    foreach name [cell_names $path] {
        set group [::mazarc::liberty::cell_group $path $name]
        set inputs {}
        set outputs {}
        foreach pin [::mazarc::liberty::children $group pin] {
            set direction [::mazarc::liberty::attribute $pin direction]
            switch -- $direction {
                input {
                    dict set inputs [dict get $pin name] [::mazarc::liberty::attribute $pin capacitance]
                }
                output {
                    set three_state [::mazarc::liberty::attributes $pin three_state]
                    dict set outputs [dict get $pin name] [dict create \
                        function [::mazarc::liberty::attribute $pin function] \
                        three_state [lindex $three_state 0] pin $pin]
                }
                default {
                    error "$path: cell $name pin [dict get $pin name] has direction '$direction'"
                }
            }
        }
        dict set cells $name [dict create area [::mazarc::liberty::attribute $group area] \
            inputs $inputs outputs $outputs]
    }
    return $cells
}

# the function left when one input is tied, as a truth table over the other inputs in pin order
proc ::mazarc::mapping::tied_table {function inputs pin level} {
    set others [lsearch -all -inline -exact -not $inputs $pin]
    set tree [::mazarc::logic::parse $function]
    set table {}
    for {set index 0} {$index < (1 << [llength $others])} {incr index} {
        set vector [::mazarc::logic::vector $index $others]
        dict set vector $pin $level
        lappend table [::mazarc::logic::tree_value $tree $vector]
    }
    return [list $others $table]
}

# ABC maps only with a buffer and a two-input NAND in its library, and the working set has neither, so
# each is offered as a view of a written cell with one input tied to a rail; the techmap puts the cell back
proc ::mazarc::mapping::tie_views {cells} {
    variable required
    set views {}
    dict for {shape wanted} $required {
        set found 0
        dict for {cell entry} $cells {
            if {[dict size [dict get $entry outputs]] != 1} {
                continue
            }
            dict for {output details} [dict get $entry outputs] break
            if {[dict get $details three_state] ne ""} {
                continue
            }
            set inputs [dict keys [dict get $entry inputs]]
            if {[llength $inputs] != [dict get $wanted inputs] + 1} {
                continue
            }
            foreach pin $inputs {
                foreach level {0 1} {
                    lassign [tied_table [dict get $details function] $inputs $pin $level] others table
                    if {$table ne [dict get $wanted table]} {
                        continue
                    }
                    dict set views mazarc_view_$shape [dict create shape $shape cell $cell output $output \
                        tie $pin level $level inputs $others]
                    set found 1
                    break
                }
                if {$found} break
            }
            if {$found} break
        }
        if {!$found} {
            error "no written cell gives ABC a $shape by tying one input to a rail"
        }
    }
    return $views
}

proc ::mazarc::mapping::view_function {view} {
    lassign [dict get $view inputs] first second
    switch -- [dict get $view shape] {
        buffer {return $first}
        nand2 {return "!($first&$second)"}
    }
    error "unknown view shape [dict get $view shape]"
}

# a when that the tie alone makes true, whatever the other pins do
proc ::mazarc::mapping::tie_holds {when tie level} {
    set pins [::mazarc::logic::tree_inputs [::mazarc::logic::parse $when]]
    lassign [tied_table $when $pins $tie $level] others table
    expr {0 ni $table}
}

# for each untied pin the timing group of the tied state, else the default one, copied as written
# so that ABC costs the view like the cell
proc ::mazarc::mapping::view_timing {path view cells} {
    set text [::mazarc::liberty::read_file $path]
    set pin [dict get $cells [dict get $view cell] outputs [dict get $view output] pin]
    set groups {}
    foreach related [dict get $view inputs] {
        set tied {}
        set default {}
        foreach timing [::mazarc::liberty::children $pin timing] {
            if {[::mazarc::liberty::attribute $timing related_pin] ne $related} {
                continue
            }
            set when [::mazarc::liberty::attributes $timing when]
            if {![llength $when]} {
                lappend default $timing
            } elseif {[tie_holds [lindex $when 0] [dict get $view tie] [dict get $view level]]} {
                lappend tied $timing
            }
        }
        set chosen [expr {[llength $tied] ? $tied : $default}]
        if {[llength $chosen] != 1} {
            error "$path: cell [dict get $view cell] has [llength $chosen] timing groups from $related for the view with [dict get $view tie] at [dict get $view level], expected one"
        }
        set start [dict get [lindex $chosen 0] offset]
        set open [string first "\{" $text $start]
        set close [::mazarc::liberty::reader::block_end $text $open $path $start]
        # the tied pin is gone from the view, so its when goes too
        lappend groups "      [regsub -all -line {^[ \t]*when[ \t]*:.*\n} [string range $text $start $close] {}]"
    }
    return $groups
}

# a Liberty of the views alone, under the written library's header so that its templates hold
proc ::mazarc::mapping::views_liberty {path views cells} {
    set text [::mazarc::liberty::read_file $path]
    if {![regexp -indices -line {^[ \t]*cell[ \t]*\(} $text first]} {
        error "$path: no cell group"
    }
    set header [string range $text 0 [lindex $first 0]-1]
    if {![regsub {library\s*\(\s*"?[^")]*"?\s*\)} $header {library ("mazarc_views")} header]} {
        error "$path: no library group"
    }
    set lines [list [string trimright $header]]
    dict for {name view} $views {
        set cell [dict get $cells [dict get $view cell]]
        lappend lines "  cell (\"$name\") \{" "    area : [dict get $cell area];"
        foreach input [dict get $view inputs] {
            lappend lines "    pin (\"$input\") \{" "      direction : input;" \
                "      capacitance : [dict get $cell inputs $input];" "    \}"
        }
        lappend lines "    pin (\"[dict get $view output]\") \{" "      direction : output;" \
            "      function : \"[view_function $view]\";" {*}[view_timing $path $view $cells] "    \}" "  \}"
    }
    lappend lines "\}"
    return [join $lines \n]\n
}

# Yosys techmap rules that put each written cell back with its tied pin on a constant
proc ::mazarc::mapping::views_techmap {views} {
    set lines {}
    dict for {name view} $views {
        set ports [concat [dict get $view inputs] [list [dict get $view output]]]
        lappend lines "module $name ([join $ports {, }]);"
        foreach input [dict get $view inputs] {
            lappend lines "  input $input;"
        }
        lappend lines "  output [dict get $view output];"
        set connections [list ".[dict get $view tie](1'b[dict get $view level])"]
        foreach port $ports {
            lappend connections ".$port\($port\)"
        }
        lappend lines "  [dict get $view cell] _TECHMAP_REPLACE_ ([join $connections {, }]);" endmodule ""
    }
    return [join $lines \n]
}

# yosys in a short temporary folder of its own, because abc hangs on a long TMPDIR and its
# liberty cache in a shared folder can be left locked by another run
proc ::mazarc::mapping::yosys {script log} {
    set temporary [exec mktemp -d /tmp/mazarc.XXXXXX]
    try {
        set status [catch {exec env TMPDIR=$temporary TERM=xterm yosys -q -l $log -s $script </dev/null >/dev/null 2>@1} output]
    } finally {
        file delete -force $temporary
    }
    if {$status} {
        set reason [string trim $output]
        if {[file isfile $log] && [regexp -line {^ERROR:.*$} [::mazarc::run::read_file $log] line]} {
            set reason $line
        }
        error "yosys failed on $script (log $log): $reason"
    }
    return [::mazarc::run::read_file $log]
}

proc ::mazarc::mapping::template {name values} {
    variable root
    set path [file join $root yosys $name.ys]
    ::mazarc::deck::fill [::mazarc::run::read_file $path] $values
}

# maps the design on the written library alone, then proves the mapped netlist equal to the RTL
proc ::mazarc::mapping::map {lib liberty design folder} {
    set top [file rootname [file tail $design]]
    set cells [library_cells $liberty]
    set einvp [::mazarc::kit::cell_name $lib einvp_1]
    if {![dict exists $cells $einvp]} {
        error "$liberty: no $einvp, which the design instantiates by name"
    }
    set views [tie_views $cells]
    file mkdir $folder
    set values [dict create liberty [file normalize $liberty] design [file normalize $design] top $top einvp $einvp \
        views [::mazarc::flow::write_text [file join $folder views.lib] [views_liberty $liberty $views $cells]] \
        techmap [::mazarc::flow::write_text [file join $folder views_map.v] [views_techmap $views]] \
        netlist [file normalize [file join $folder $top.v]]]
    set log [yosys [::mazarc::flow::write_text [file join $folder map.ys] [template map $values]] [file join $folder map.log]]
    if {![regexp {Yosys 0\.69\M} $log]} {
        error "[file join $folder map.log]: not written by Yosys 0.69"
    }

    # only written cells, each tied input on a rail
    set netlist [::mazarc::design::read_verilog [dict get $values netlist]]
    set counts {}
    dict for {instance entry} [dict get $netlist instances] {
        set type [dict get $entry type]
        if {![dict exists $cells $type]} {
            error "[dict get $values netlist]: instance $instance is a $type, which is not in $liberty"
        }
        dict incr counts $type
    }

    prove $liberty $design $top $einvp [dict get $values netlist] $folder
    dict create top $top netlist [dict get $values netlist] design $netlist counts $counts views $views cells $cells
}

# the mapped netlist proved equal to the RTL by a miter, with functions from the written library
proc ::mazarc::mapping::prove {liberty design top einvp netlist folder} {
    set values [dict create liberty [file normalize $liberty] design [file normalize $design] top $top \
        einvp $einvp netlist [file normalize $netlist]]
    set log [file join $folder equiv.log]
    set proof [yosys [::mazarc::flow::write_text [file join $folder equiv.ys] [template equiv $values]] $log]
    if {![string match "*SAT proof finished - no model found: SUCCESS!*" $proof]} {
        error "$log: no successful equivalence proof"
    }
    return $log
}
