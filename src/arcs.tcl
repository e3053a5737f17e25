namespace eval ::mazarc::arcs {}

proc ::mazarc::arcs::arc_when {sides} {
    set terms {}
    dict for {pin value} $sides {
        lappend terms [expr {$value ? $pin : "!$pin"}]
    }
    return [join $terms &]
}

proc ::mazarc::arcs::arc_sense {states} {
    set senses [lsort -unique [lmap state $states {dict get $state sense}]]
    if {[llength $senses] == 1} {
        return [lindex $senses 0]
    }
    return non_unate
}

proc ::mazarc::arcs::unate {positive} {
    return [expr {$positive ? "positive_unate" : "negative_unate"}]
}

proc ::mazarc::arcs::side_states {sides} {
    set states {}
    for {set index 0} {$index < (1 << [llength $sides])} {incr index} {
        lappend states [::mazarc::logic::vector $index $sides]
    }
    return $states
}

proc ::mazarc::arcs::output_arcs {output entry} {
    set function [dict get $entry function]
    set three_state [dict get $entry three_state]
    set inputs [dict get $entry inputs]

    set arcs {}
    foreach related $inputs {
        set sides [lsearch -all -inline -exact -not $inputs $related]
        set combinational {}
        set enable {}
        set disable {}
        foreach sides_state [side_states $sides] {
            set low [dict replace $sides_state $related 0]
            set high [dict replace $sides_state $related 1]
            set off_low 0
            set off_high 0
            if {$three_state ne ""} {
                set off_low [::mazarc::logic::evaluate $three_state $low]
                set off_high [::mazarc::logic::evaluate $three_state $high]
            }
            set state [dict create when [arc_when $sides_state] sides $sides_state]

            # boolean difference where the output is driven at both values
            if {!$off_low && !$off_high} {
                set value_low [::mazarc::logic::evaluate $function $low]
                set value_high [::mazarc::logic::evaluate $function $high]
                if {$value_low != $value_high} {
                    lappend combinational [dict replace $state sense [unate $value_high]]
                }
                continue
            }

            # the sense of an enable or disable state follows the edge of the related pin that causes it
            if {$off_low != $off_high} {
                lappend enable [dict replace $state sense [unate $off_low]]
                lappend disable [dict replace $state sense [unate $off_high]]
            }
        }

        foreach {timing_type states} [list combinational $combinational \
                three_state_enable $enable three_state_disable $disable] {
            if {![llength $states]} {
                continue
            }
            lappend arcs [dict create pin $output related_pin $related timing_type $timing_type \
                timing_sense [arc_sense $states] states $states]
        }
    }
    return $arcs
}

proc ::mazarc::arcs::cell_arcs {graph functions} {
    set arcs {}
    foreach port [dict get $graph ports] {
        if {[dict exists $functions $port]} {
            lappend arcs {*}[output_arcs $port [dict get $functions $port]]
        }
    }
    return $arcs
}

proc ::mazarc::arcs::supply_port {graph role} {
    set found {}
    foreach port [dict get $graph ports] {
        if {[dict get $graph pins $port role] eq $role} {
            lappend found $port
        }
    }
    if {[llength $found] != 1} {
        error "[dict get $graph cell]: [llength $found] ports with role $role, expected exactly one"
    }
    return [lindex $found 0]
}

proc ::mazarc::arcs::pin_power {graph} {
    set power [supply_port $graph primary_power]
    set ground [supply_port $graph primary_ground]
    set result {}
    foreach port [dict get $graph ports] {
        if {[dict get $graph pins $port role] eq "signal"} {
            dict set result $port [dict create related_power_pin $power related_ground_pin $ground]
        }
    }
    return $result
}

proc ::mazarc::arcs::pg_pins {graph} {
    supply_port $graph primary_power
    supply_port $graph primary_ground
    set result {}
    foreach port [dict get $graph ports] {
        set role [dict get $graph pins $port role]
        if {$role in {primary_power primary_ground nwell pwell}} {
            lappend result [dict create name $port pg_type $role]
        } elseif {$role ne "signal"} {
            error "[dict get $graph cell]: port $port has unknown role '$role'"
        }
    }
    return $result
}
