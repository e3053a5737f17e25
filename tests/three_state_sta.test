source [file join [file dirname [info script]] common.tcl]

# OpenSTA on the committed sample Liberty of each library: einvp_1 driving inv_8, 50 fF on Z and
# 5 fF on Y, 0.1 ns on every input, paths from TE falling, which only the disable arc times

set scratch [file join /tmp mazarc-three-state-sta-[pid]]
file delete -force $scratch
file mkdir $scratch
set corner tt_025C_1v80
set cases [file join $::root tests cases three_state]
set input_transition 0.1
set net_load 0.05
set output_load 0.005

proc read_text {path} {
    set channel [open $path r]
    try {
        return [read $channel]
    } finally {
        close $channel
    }
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc sta_report {lib} {
    global scratch cases corner
    set liberty [file join $::root liberty mazarc_${lib}__$corner.lib]
    set prefix "[mazarc::kit::library_name $lib]__"
    set netlist [file join $scratch $lib.v]
    write_text $netlist [mazarc::deck::fill [read_text [file join $cases einvp_inv.v]] [dict create prefix $prefix]]
    set script [file join $scratch $lib.tcl]
    write_text $script [mazarc::deck::fill [read_text [file join $cases einvp_inv.tcl]] [dict create liberty $liberty netlist $netlist]]
    set log [file join $scratch $lib.txt]
    exec sta -no_init -no_splash -threads 1 -exit $script >$log 2>@1
    read_text $log
}

# the lines of one section of the report, between its == heading and the next
proc section {report name} {
    set lines [split $report \n]
    set start [lsearch -exact $lines "== $name"]
    if {$start < 0} {
        error "no section $name in the OpenSTA report"
    }
    set found {}
    foreach line [lrange $lines $start+1 end] {
        if {[string match "== *" $line]} {
            return $found
        }
        lappend found $line
    }
    error "section $name of the OpenSTA report is not closed"
}

# slew, delay and arrival in ns and the edge of one pin's line of a path
proc path_point {lines pin} {
    foreach line $lines {
        if {[regexp {^\s*(-?[0-9.]+)\s+(-?[0-9.]+)\s+(-?[0-9.]+)\s+([v^])\s+(\S+)\s} $line -> slew delay arrival edge name]
                && $name eq $pin} {
            return [dict create slew $slew delay $delay arrival $arrival edge [expr {$edge eq "^" ? "rise" : "fall"}]]
        }
    }
    error "no line for $pin in the path"
}

proc cell_of {liberty lib cell} {
    set name [mazarc::kit::cell_name $lib $cell]
    set found [mazarc::liberty::children $liberty cell $name]
    if {[llength $found] != 1} {
        error "[llength $found] cells $name in the sample Liberty"
    }
    lindex $found 0
}

proc pin_of {cell name} {
    foreach pin [mazarc::liberty::children $cell pin] {
        if {[dict get $pin name] eq $name} {
            return $pin
        }
    }
    error "no pin $name"
}

# the timing groups of a pin, with their related pin and type; a group with a when is a state group
proc groups_of {pin} {
    lmap group [mazarc::liberty::children $pin timing] {
        if {![catch {mazarc::liberty::attribute $group when}]} continue
        set group
    }
}

proc group_of {pin related type} {
    foreach group [groups_of $pin] {
        if {[mazarc::liberty::attribute $group related_pin] eq $related && [mazarc::liberty::attribute $group timing_type] eq $type} {
            return $group
        }
    }
    error "no $type group from $related"
}

proc lookup {group kind slew load} {
    set table [mazarc::check_offgrid::table $group $kind $kind]
    mazarc::timing::lookup [dict get $table index_1] [dict get $table index_2] [dict get $table rows] $slew $load
}

# the hand figures of one library: the slew at Z of each edge as the largest over the arcs that
# drive Z, the disable delays from the slew alone, and inv_8's delay at the slew at Z. The load at
# Z is the net's, inv_8's input and the three-state output's own capacitance of that edge, which
# OpenSTA adds for a pin with a three_state function.
proc by_hand {lib} {
    global corner input_transition net_load output_load
    set liberty [mazarc::liberty::parse [mazarc::liberty::read_file [file join $::root liberty mazarc_${lib}__$corner.lib]]]
    set driver [cell_of $liberty $lib einvp_1]
    set receiver [cell_of $liberty $lib inv_8]
    set z [pin_of $driver Z]
    set receiver_a [pin_of $receiver A]
    set disable [group_of $z TE three_state_disable]
    set inverter [group_of [pin_of $receiver Y] A combinational]
    set figures {}
    foreach edge {rise fall} {
        set load [expr {$net_load + [mazarc::liberty::attribute $receiver_a ${edge}_capacitance]
            + [mazarc::liberty::attribute $z ${edge}_capacitance]}]
        set slews [lmap group [groups_of $z] {
            if {[mazarc::liberty::attribute $group timing_type] eq "three_state_disable"} {
                mazarc::check_offgrid::scalar $group ${edge}_transition disable
            } else {
                lookup $group ${edge}_transition $input_transition $load
            }
        }]
        set slew [tcl::mathfunc::max {*}$slews]
        set table [mazarc::check_offgrid::slew_table $disable cell_$edge disable]
        set delay [mazarc::timing::lookup_slew [dict get $table index_1] [dict get $table values] $input_transition]
        set output_edge [expr {$edge eq "rise" ? "fall" : "rise"}]
        set inverter_delay [lookup $inverter cell_$output_edge $slew $output_load]
        dict set figures $edge [dict create slew $slew slews $slews delay $delay inverter $inverter_delay \
            arrival [expr {$delay + $inverter_delay}]]
    }
    return $figures
}

foreach lib {hd hdll} {
    set reports($lib) [sta_report $lib]
    set hands($lib) [by_hand $lib]
}

foreach lib {hd hdll} {
    foreach {name edge} {{disable rise to y} fall {disable fall to y} rise} {
        set lines [section $reports($lib) $name]
        set z [path_point $lines driver/Z]
        set y [path_point $lines receiver/Y]
        set hand [dict get $hands($lib) $edge]
        puts [format "%s einvp_1 TE fall, Z %s: slew at Z %.2f ps (OpenSTA) and %.2f ps (largest of %s by hand); TE to Z %.2f and %.2f ps; TE to Y %.2f and %.2f ps" \
            $lib $edge [expr {[dict get $z slew] * 1000}] [expr {[dict get $hand slew] * 1000}] \
            [join [lmap value [dict get $hand slews] {format %.2f [expr {$value * 1000}]}] {, }] \
            [expr {[dict get $z delay] * 1000}] [expr {[dict get $hand delay] * 1000}] \
            [expr {[dict get $y arrival] * 1000}] [expr {[dict get $hand arrival] * 1000}]]

        test three-state-sta-$lib-$edge-1 "$lib: Z ${edge}s on the TE fall path, and its slew is the largest of the arcs that drive Z at 50 fF" -body {
            list [dict get $z edge] [expr {abs([dict get $z slew] - [dict get $hand slew]) < 0.001}] [expr {[dict get $z slew] < 1.5}]
        } -result [list $edge 1 1]

        test three-state-sta-$lib-$edge-2 "$lib: OpenSTA's TE to Z delay is the disable table's at 0.1 ns, and TE to Y adds inv_8's delay at that slew" -body {
            list [expr {abs([dict get $z delay] - [dict get $hand delay]) < 0.001}] \
                [expr {abs([dict get $y arrival] - [dict get $z arrival] - [dict get $hand inverter]) < 0.001}] \
                [expr {abs([dict get $y arrival] - [dict get $hand arrival]) < 0.001}]
        } -result {1 1 1}
    }

    test three-state-sta-$lib-slew "$lib: the max_slew check runs, judges Z, and nothing violates 1.5 ns" -body {
        set checks [lsearch -all -inline -regexp [section $reports($lib) {max slew}] {^driver/Z\s}]
        list [llength $checks] [regexp {^driver/Z\s+1\.50000\s+[0-9.]+\s+[0-9.]+ \(MET\)$} [lindex $checks 0]] \
            [string trim [join [section $reports($lib) {max slew violators}] \n]] [regexp -nocase {warning|error} $reports($lib)]
    } -result {1 1 {} 0}
}

# TE cuts the pull-down of einvp_1 directly and the pull-up through an inverter, so the released
# low output (cell_rise) is the faster at every slew of the written table; a swapped edge shows here
foreach lib {hd hdll} {
    test three-state-sta-$lib-order "$lib: the written disable cell_rise lies below cell_fall at every slew" -body {
        set liberty [mazarc::liberty::parse [mazarc::liberty::read_file [file join $::root liberty mazarc_${lib}__$corner.lib]]]
        set disable [group_of [pin_of [cell_of $liberty $lib einvp_1] Z] TE three_state_disable]
        set rise [mazarc::check_offgrid::slew_table $disable cell_rise disable]
        set fall [mazarc::check_offgrid::slew_table $disable cell_fall disable]
        list [expr {[llength [dict get $rise values]] >= 8}] \
            [lsort -unique [lmap low [dict get $rise values] high [dict get $fall values] {expr {$low < $high}}]]
    } -result {1 1}
}

file delete -force $scratch
cleanupTests
