# run by OpenSTA after a settings file that sets liberty, netlist, top, spef, sdf_folder, sdf_read,
# input_transition, output_load, mode and paths

proc path_report {launch edge pins endpoint} {
    set through {}
    foreach pin $pins {
        lappend through -through [get_pins $pin]
    }
    report_checks -unconstrained -path_delay max -${edge}_from [get_ports $launch] {*}$through \
        -to [get_ports $endpoint] -fields {slew cap input_pins} -digits 6
}

# OpenSTA 3.1 keeps the slews of edges that case analysis disables in its delay calculation, so a
# side input's arcs and the other states' when groups would set the slew on the path; those edges
# are disabled outright, so that each cell is timed in its own state
proc disable_constant_edges {} {
    set disabled {}
    foreach edge [join [get_timing_edges -of_objects [get_cells *]]] {
        if {[$edge is_disabled_constant]} {
            set_disable_timing $edge
            lappend disabled $edge
        }
    }
    return $disabled
}

read_liberty $liberty
read_verilog $netlist
link_design $top
if {$spef ne ""} {
    read_spef $spef
}
set_input_transition $input_transition [all_inputs]
set_load $output_load [all_outputs]

switch -- $mode {
    worst {
        puts "mazarc worst"
        report_checks -unconstrained -path_delay max -group_path_count 1000 -endpoint_path_count 1000 \
            -unique_paths_to_endpoint -fields {slew cap input_pins} -digits 6
    }
    time {
        foreach path $paths {
            dict with path {
                if {$sdf_read} {
                    read_sdf [file join $sdf_folder path_$index.sdf]
                }
                dict for {port level} $sides {
                    set_case_analysis $level [get_ports $port]
                }
                set disabled [disable_constant_edges]
                foreach edge {rise fall} {
                    puts "mazarc path $index launch $edge"
                    path_report $launch $edge $pins $endpoint
                }
                if {!$sdf_read && $sdf_folder ne ""} {
                    write_sdf -digits 6 [file join $sdf_folder path_$index.sdf]
                }
                foreach edge $disabled {
                    unset_disable_timing $edge
                }
                dict for {port level} $sides {
                    unset_case_analysis [get_ports $port]
                }
            }
        }
    }
    default {
        error "unknown mode '$mode'"
    }
}
puts "mazarc end"
