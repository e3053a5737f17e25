namespace eval ::mazarc::arcs {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable pending [file join $root signoff pending]
}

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

# comparison with the shipped Liberty

proc ::mazarc::arcs::type_family {timing_type} {
    regsub {_(rise|fall)$} $timing_type {} family
    return $family
}

proc ::mazarc::arcs::when_key {when inputs} {
    if {$when eq ""} {
        return default
    }
    return [join [::mazarc::logic::truth_table $when $inputs] ""]
}

# timing groups of a parsed shipped cell, one entry per related pin
proc ::mazarc::arcs::shipped_timing {cell_group} {
    set cell [dict get $cell_group name]
    set entries {}
    foreach pin [::mazarc::liberty::children $cell_group pin] {
        foreach output [dict get $pin name] {
            foreach timing [::mazarc::liberty::children $pin timing] {
                set related [lindex [::mazarc::liberty::attributes $timing related_pin] 0]
                if {![regexp -all {\S+} $related]} {
                    error "$cell: a timing group of pin $output has no related_pin"
                }

                # Liberty takes a missing timing_type as combinational
                set timing_type [lindex [::mazarc::liberty::attributes $timing timing_type] 0]
                if {$timing_type eq ""} {
                    set timing_type combinational
                }
                set sense [lindex [::mazarc::liberty::attributes $timing timing_sense] 0]
                set when [lindex [::mazarc::liberty::attributes $timing when] 0]
                foreach related_pin [regexp -all -inline {\S+} $related] {
                    lappend entries [dict create related_pin $related_pin pin $output \
                        timing_type $timing_type timing_sense $sense when $when]
                }
            }
        }
    }
    return $entries
}

# a group per state with its when, then the default group
proc ::mazarc::arcs::discovered_entries {arcs} {
    set entries {}
    foreach arc $arcs {
        set common [dict create related_pin [dict get $arc related_pin] pin [dict get $arc pin] \
            timing_type [dict get $arc timing_type]]

        # the one state of a single-input cell has no when, so the default group stands for it
        foreach state [dict get $arc states] {
            if {[dict get $state when] eq ""} {
                continue
            }
            lappend entries [dict merge $common [dict create timing_sense [dict get $state sense] \
                when [dict get $state when] role state]]
        }
        lappend entries [dict merge $common [dict create timing_sense [dict get $arc timing_sense] when "" role default]]
    }
    return $entries
}

# same timing_sense first, then by timing_type and when, so that the order of the candidates does not matter
proc ::mazarc::arcs::pick_candidate {shipped candidates} {
    set ranked [lmap candidate $candidates {
        list [expr {[dict get $candidate timing_sense] ne [dict get $shipped timing_sense]}] \
            [dict get $candidate timing_type] [dict get $candidate when] $candidate
    }]
    set ranked [lsort -index 2 $ranked]
    set ranked [lsort -index 1 $ranked]
    set ranked [lsort -integer -index 0 $ranked]
    return [lindex $ranked 0 3]
}

proc ::mazarc::arcs::difference {entry kind discovered shipped words} {
    return [dict create related_pin [dict get $entry related_pin] pin [dict get $entry pin] \
        timing_type [dict get $entry timing_type] when [dict get $entry when] \
        discovered $discovered shipped $shipped kind $kind words $words]
}

proc ::mazarc::arcs::shown_sense {sense} {
    return [expr {$sense eq "" ? "none" : $sense}]
}

proc ::mazarc::arcs::type_difference {found shipped} {
    set discovered_type [dict get $found timing_type]
    set shipped_type [dict get $shipped timing_type]
    if {$discovered_type eq $shipped_type} {
        return {}
    }
    set words "timing_type differs"
    if {[type_family $shipped_type] eq $discovered_type} {
        set words "the shipped timing_type carries the suffix [string range $shipped_type [string length $discovered_type] end]"
    }
    return [list [difference $found timing_type $discovered_type $shipped_type $words]]
}

proc ::mazarc::arcs::compare_entry {found shipped} {
    set rows [type_difference $found $shipped]
    set discovered_sense [dict get $found timing_sense]
    set shipped_sense [dict get $shipped timing_sense]
    if {$discovered_sense ne $shipped_sense} {
        lappend rows [difference $found timing_sense $discovered_sense [shown_sense $shipped_sense] "timing_sense differs"]
    }
    return $rows
}

# several shipped groups for one discovered or written entry, each named with the states that carry its sense
proc ::mazarc::arcs::several_differences {found group entries {source discovered}} {
    set count [llength $group]
    set rows {}
    foreach shipped $group {
        set sense [dict get $shipped timing_sense]
        if {[dict get $found role] eq "state"} {
            set words "one of $count shipped groups with this when"
        } else {
            set carriers {}
            foreach entry $entries {
                if {[dict get $entry role] eq "state" && [dict get $entry timing_type] eq [dict get $found timing_type]
                        && [dict get $entry timing_sense] eq $sense} {
                    lappend carriers [dict get $entry when]
                }
            }
            switch -- [llength $carriers] {
                0 {
                    set carried "no $source state carries [shown_sense $sense]"
                }
                1 {
                    set carried "the $source state [lindex $carriers 0] carries $sense"
                }
                default {
                    set carried "the $source states [join $carriers {, }] carry $sense"
                }
            }
            set words "one of $count shipped groups without when, and $carried"
        }
        lappend rows [difference $found several [dict get $found timing_sense] [shown_sense $sense] $words]
        lappend rows {*}[type_difference $found $shipped]
    }
    return $rows
}

# differences of one related pin and output, discovered or written entries first in their order, then unmatched shipped groups
proc ::mazarc::arcs::pair_differences {inputs found shipped {source discovered}} {
    set keyed {}
    foreach entries [list $found $shipped] {
        lappend keyed [lmap entry $entries {
            set when_key [when_key [dict get $entry when] $inputs]
            dict merge $entry [dict create when_key $when_key key [list [type_family [dict get $entry timing_type]] $when_key]]
        }]
    }
    lassign $keyed found shipped
    set rows_of {}
    set used_shipped {}

    # same timing_type family and the same when
    for {set index 0} {$index < [llength $found]} {incr index} {
        set entry [lindex $found $index]
        set group {}
        for {set position 0} {$position < [llength $shipped]} {incr position} {
            if {[dict get [lindex $shipped $position] key] eq [dict get $entry key]} {
                lappend group $position
            }
        }
        if {![llength $group]} {
            continue
        }
        lappend used_shipped {*}$group
        set groups [lmap position $group {lindex $shipped $position}]
        if {[llength $groups] == 1} {
            dict set rows_of $index [compare_entry $entry [lindex $groups 0]]
        } else {
            dict set rows_of $index [several_differences $entry $groups $found $source]
        }
    }

    # same when under another timing_type
    set leftover {}
    for {set position 0} {$position < [llength $shipped]} {incr position} {
        if {$position ni $used_shipped} {
            set item [lindex $shipped $position]
            lappend leftover [list [dict get $item timing_type] [dict get $item timing_sense] [dict get $item when] $position]
        }
    }
    set leftover [lsort -index 0 [lsort -index 1 [lsort -index 2 $leftover]]]

    # where shipped groups compete for one state, a pair of equal senses goes first, then the fixed order above
    while 1 {
        set best {}
        foreach item $leftover {
            set position [lindex $item end]
            set item [lindex $shipped $position]
            set candidates {}
            for {set index 0} {$index < [llength $found]} {incr index} {
                set entry [lindex $found $index]
                if {![dict exists $rows_of $index] && [dict get $entry when_key] eq [dict get $item when_key]} {
                    lappend candidates [dict merge $entry [dict create index $index]]
                }
            }
            if {![llength $candidates]} {
                continue
            }
            set chosen [pick_candidate $item $candidates]
            set miss [expr {[dict get $chosen timing_sense] ne [dict get $item timing_sense]}]
            if {![llength $best] || $miss < [lindex $best 0]} {
                set best [list $miss $position $chosen]
            }
        }
        if {![llength $best]} {
            break
        }
        lassign $best miss position chosen
        dict set rows_of [dict get $chosen index] [compare_entry $chosen [lindex $shipped $position]]
        lappend used_shipped $position
        set leftover [lsearch -all -inline -not -exact -index end $leftover $position]
    }

    # unmatched on either side
    set rows {}
    for {set index 0} {$index < [llength $found]} {incr index} {
        set entry [lindex $found $index]
        if {[dict exists $rows_of $index]} {
            lappend rows {*}[dict get $rows_of $index]
        } elseif {[dict get $entry role] eq "state"} {
            lappend rows [difference $entry not_shipped [dict get $entry timing_sense] none "no shipped group has this when"]
        } else {
            lappend rows [difference $entry not_shipped [dict get $entry timing_sense] none "no shipped group without when"]
        }
    }
    for {set position 0} {$position < [llength $shipped]} {incr position} {
        if {$position in $used_shipped} {
            continue
        }
        set item [lindex $shipped $position]
        if {![llength $found]} {
            set words "no $source arc from [dict get $item related_pin] to [dict get $item pin]"
        } elseif {[dict get $item when] eq ""} {
            set words "no $source arc of this timing_type"
        } else {
            set words "no $source state of this timing_type has this when"
        }
        lappend rows [difference $item not_$source none [shown_sense [dict get $item timing_sense]] $words]
    }
    return $rows
}

proc ::mazarc::arcs::arc_differences {cell inputs arcs shipped} {
    return [entry_differences $cell $inputs [discovered_entries $arcs] $shipped discovered]
}

proc ::mazarc::arcs::entry_differences {cell inputs found shipped source} {
    set pairs {}
    foreach entry [concat $found $shipped] {
        set pair [list [dict get $entry related_pin] [dict get $entry pin]]
        if {$pair ni $pairs} {
            lappend pairs $pair
        }
    }

    set rows {}
    foreach pair $pairs {
        lassign $pair related output
        set selected {}
        foreach entries [list $found $shipped] {
            lappend selected [lmap entry $entries {
                if {[dict get $entry related_pin] ne $related || [dict get $entry pin] ne $output} continue
                set entry
            }]
        }
        try {
            set pair_rows [pair_differences $inputs {*}$selected $source]
        } on error {message} {
            error "$cell, $related to $output: $message"
        }
        foreach row $pair_rows {
            lappend rows [dict merge [dict create cell $cell] $row]
        }
    }
    return $rows
}

# twin comparison

proc ::mazarc::arcs::twin_row {cell arc when first second words} {
    return [dict create cell $cell related_pin [dict get $arc related_pin] pin [dict get $arc pin] \
        timing_type [dict get $arc timing_type] when $when first $first second $second words $words]
}

proc ::mazarc::arcs::twin_differences {cell inputs first_lib first_arcs second_lib second_arcs} {
    set keyed {}
    foreach arcs [list $first_arcs $second_arcs] {
        set table {}
        foreach arc $arcs {
            dict set table [list [dict get $arc related_pin] [dict get $arc pin] [dict get $arc timing_type]] $arc
        }
        lappend keyed $table
    }
    lassign $keyed first second

    set keys [dict keys $first]
    foreach key [dict keys $second] {
        if {$key ni $keys} {
            lappend keys $key
        }
    }
    set rows {}
    foreach key $keys {
        if {![dict exists $second $key]} {
            lappend rows [twin_row $cell [dict get $first $key] "" [dict get $first $key timing_sense] none "no such arc in $second_lib"]
            continue
        }
        if {![dict exists $first $key]} {
            lappend rows [twin_row $cell [dict get $second $key] "" none [dict get $second $key timing_sense] "no such arc in $first_lib"]
            continue
        }
        set arc [dict get $first $key]
        set first_sense [dict get $arc timing_sense]
        set second_sense [dict get $second $key timing_sense]
        if {$first_sense ne $second_sense} {
            lappend rows [twin_row $cell $arc "" $first_sense $second_sense "timing_sense differs"]
        }

        # states by the truth table of their when
        set states {}
        foreach side {first second} arcs [list $first $second] {
            foreach state [dict get $arcs $key states] {
                dict set states [when_key [dict get $state when] $inputs] $side $state
            }
        }
        dict for {when_key pair} $states {
            if {![dict exists $pair second]} {
                set state [dict get $pair first]
                lappend rows [twin_row $cell $arc [dict get $state when] [dict get $state sense] none "no state with this when in $second_lib"]
            } elseif {![dict exists $pair first]} {
                set state [dict get $pair second]
                lappend rows [twin_row $cell $arc [dict get $state when] none [dict get $state sense] "no state with this when in $first_lib"]
            } elseif {[dict get $pair first sense] ne [dict get $pair second sense]} {
                lappend rows [twin_row $cell $arc [dict get $pair first when] [dict get $pair first sense] \
                    [dict get $pair second sense] "state timing_sense differs"]
            }
        }
    }
    return $rows
}

# kit cells

proc ::mazarc::arcs::kit_view {lib cell} {
    set graph [::mazarc::netlist::read_cell [::mazarc::kit::netlist_file $lib] [::mazarc::kit::cell_name $lib $cell]]
    return [dict create inputs [::mazarc::logic::ports_with $graph direction input] \
        arcs [cell_arcs $graph [::mazarc::logic::cell_functions $graph]]]
}

proc ::mazarc::arcs::kit_differences {lib cell corner} {
    set view [kit_view $lib $cell]
    set group [::mazarc::liberty::cell_group [::mazarc::kit::liberty_file $lib $corner] [::mazarc::kit::cell_name $lib $cell]]
    return [arc_differences $cell [dict get $view inputs] [dict get $view arcs] [shipped_timing $group]]
}

proc ::mazarc::arcs::kit_twin_differences {cell} {
    lassign [::mazarc::kit::libraries] first_lib second_lib
    set first [kit_view $first_lib $cell]
    set second [kit_view $second_lib $cell]
    set inputs [dict get $first inputs]
    foreach input [dict get $second inputs] {
        if {$input ni $inputs} {
            lappend inputs $input
        }
    }
    return [twin_differences $cell $inputs $first_lib [dict get $first arcs] $second_lib [dict get $second arcs]]
}

# functions against the shipped Liberty

# equal when function and three_state both have the same truth table, and a three_state on one side only differs
proc ::mazarc::arcs::function_equal {derived shipped inputs} {
    if {![::mazarc::logic::equal_functions [dict get $derived function] [dict get $shipped function] $inputs]} {
        return 0
    }
    set mine [dict get $derived three_state]
    set theirs [dict get $shipped three_state]
    if {$mine eq "" || $theirs eq ""} {
        return [expr {$mine eq $theirs}]
    }
    return [::mazarc::logic::equal_functions $mine $theirs $inputs]
}

proc ::mazarc::arcs::function_rows {lib cell corner} {
    set graph [::mazarc::netlist::read_cell [::mazarc::kit::netlist_file $lib] [::mazarc::kit::cell_name $lib $cell]]
    set group [::mazarc::liberty::cell_group [::mazarc::kit::liberty_file $lib $corner] [::mazarc::kit::cell_name $lib $cell]]
    set rows {}
    dict for {output derived} [::mazarc::logic::cell_functions $graph] {
        set pin [lindex [::mazarc::liberty::children $group pin $output] 0]
        if {$pin eq ""} {
            error "[::mazarc::kit::cell_name $lib $cell]: the shipped Liberty has no pin $output"
        }
        set shipped [dict create function [::mazarc::liberty::attribute $pin function] \
            three_state [lindex [::mazarc::liberty::attributes $pin three_state] 0]]
        lappend rows [dict create cell $cell output $output function [dict get $derived function] \
            three_state [dict get $derived three_state] method [dict get $derived method] \
            shipped_function [dict get $shipped function] shipped_three_state [dict get $shipped three_state] \
            equal [function_equal $derived $shipped [dict get $derived inputs]]]
    }
    return $rows
}

# written Liberty

proc ::mazarc::arcs::written_file {lib corner} {
    variable root
    return [file join $root build liberty mazarc_${lib}__$corner.lib]
}

# a three-state arc or an arc of one state is written as its default group alone, which holds the slowest state
proc ::mazarc::arcs::written_form {arcs} {
    set entries {}
    foreach arc $arcs {
        set split [expr {[dict get $arc timing_type] eq "combinational" && [llength [dict get $arc states]] > 1}]
        foreach entry [discovered_entries [list $arc]] {
            if {$split || [dict get $entry role] eq "default"} {
                lappend entries $entry
            }
        }
    }
    return $entries
}

proc ::mazarc::arcs::written_entries {timing} {
    return [lmap entry $timing {
        dict set entry role [expr {[dict get $entry when] eq "" ? "default" : "state"}]
    }]
}

proc ::mazarc::arcs::written_row {cell entry kind derived written words} {
    return [dict create cell $cell related_pin [dict get $entry related_pin] pin [dict get $entry pin] \
        timing_type [dict get $entry timing_type] when [dict get $entry when] \
        derived $derived written $written kind $kind words $words]
}

# written groups against the groups the derived arcs call for, matched on arc and the truth table of the when
proc ::mazarc::arcs::written_differences {cell inputs arcs written} {
    set keyed {}
    foreach entries [list [written_form $arcs] [written_entries $written]] {
        lappend keyed [lmap entry $entries {
            set arc [list [dict get $entry related_pin] [dict get $entry pin] [dict get $entry timing_type]]
            try {
                set when_key [when_key [dict get $entry when] $inputs]
            } on error {message} {
                error "$cell, [dict get $entry related_pin] to [dict get $entry pin]: $message"
            }
            dict merge $entry [dict create arc $arc when_key $when_key]
        }]
    }
    lassign $keyed expected written
    set rows_of {}
    set used {}

    # same arc and the same when
    for {set index 0} {$index < [llength $expected]} {incr index} {
        set entry [lindex $expected $index]
        for {set position 0} {$position < [llength $written]} {incr position} {
            set item [lindex $written $position]
            if {$position ni $used && [dict get $item arc] eq [dict get $entry arc]
                    && [dict get $item when_key] eq [dict get $entry when_key]} {
                break
            }
        }
        if {$position == [llength $written]} {
            continue
        }
        lappend used $position
        set rows {}
        if {[dict get $item timing_sense] ne [dict get $entry timing_sense]} {
            lappend rows [written_row $cell $entry timing_sense [dict get $entry timing_sense] \
                [shown_sense [dict get $item timing_sense]] "timing_sense differs"]
        }
        dict set rows_of $index $rows
    }

    # a state written under another when, the same sense first
    for {set index 0} {$index < [llength $expected]} {incr index} {
        set entry [lindex $expected $index]
        if {[dict exists $rows_of $index] || [dict get $entry role] ne "state"} {
            continue
        }
        set candidates {}
        for {set position 0} {$position < [llength $written]} {incr position} {
            set item [lindex $written $position]
            if {$position ni $used && [dict get $item role] eq "state" && [dict get $item arc] eq [dict get $entry arc]} {
                lappend candidates [list [expr {[dict get $item timing_sense] ne [dict get $entry timing_sense]}] $position]
            }
        }
        if {![llength $candidates]} {
            continue
        }
        set position [lindex [lsort -integer -index 0 $candidates] 0 1]
        set item [lindex $written $position]
        lappend used $position
        set rows [list [written_row $cell $entry when [dict get $entry when] [dict get $item when] \
            "the written when differs from the derived state"]]
        if {[dict get $item timing_sense] ne [dict get $entry timing_sense]} {
            lappend rows [written_row $cell $entry timing_sense [dict get $entry timing_sense] \
                [shown_sense [dict get $item timing_sense]] "timing_sense differs"]
        }
        dict set rows_of $index $rows
    }

    # missing groups in the derived order, then extra groups in the written order
    set rows {}
    for {set index 0} {$index < [llength $expected]} {incr index} {
        set entry [lindex $expected $index]
        if {[dict exists $rows_of $index]} {
            lappend rows {*}[dict get $rows_of $index]
        } elseif {[dict get $entry role] eq "state"} {
            lappend rows [written_row $cell $entry missing [dict get $entry timing_sense] none "no written group has this when"]
        } else {
            lappend rows [written_row $cell $entry missing [dict get $entry timing_sense] none "no written group without when"]
        }
    }
    for {set position 0} {$position < [llength $written]} {incr position} {
        if {$position in $used} {
            continue
        }
        set item [lindex $written $position]
        set same_arc [lmap entry $expected {
            if {[dict get $entry arc] ne [dict get $item arc]} continue
            set entry
        }]
        set same_pins [lmap entry $expected {
            if {[lrange [dict get $entry arc] 0 1] ne [lrange [dict get $item arc] 0 1]} continue
            set entry
        }]
        if {![llength $same_pins]} {
            set words "no derived arc from [dict get $item related_pin] to [dict get $item pin]"
        } elseif {![llength $same_arc]} {
            set words "no derived arc of this timing_type"
        } elseif {[dict get $item role] eq "default"} {
            set words "a second written group without when"
        } elseif {[dict get $item when_key] in [lmap entry $same_arc {dict get $entry when_key}]} {
            set words "a second written group with this when"
        } elseif {"state" ni [lmap entry $same_arc {dict get $entry role}]} {
            set words "the derived arc is written as its default group alone"
        } else {
            set words "no derived state has this when"
        }
        lappend rows [written_row $cell $item extra none [shown_sense [dict get $item timing_sense]] $words]
    }
    return $rows
}

# cells of the working set by their kit names, and every other cell the file holds
proc ::mazarc::arcs::written_library {path lib} {
    ::mazarc::liberty::forget $path
    set library [::mazarc::liberty::parse [::mazarc::liberty::read_file $path] $path]
    set known {}
    foreach cell [::mazarc::kit::cells] {
        dict set known [::mazarc::kit::cell_name $lib $cell] $cell
    }
    set cells {}
    set others {}
    set seen {}
    foreach group [::mazarc::liberty::children $library cell] {
        set name [dict get $group name]
        if {$name in $seen} {
            error "$path:[::mazarc::liberty::group_line $path $group]: cell $name is written twice"
        }
        lappend seen $name
        if {[dict exists $known $name]} {
            dict set cells [dict get $known $name] $group
        } else {
            lappend others $name
        }
    }
    return [dict create name [dict get $library name] cells $cells others $others]
}

proc ::mazarc::arcs::shown_path {path} {
    variable root
    set full [file normalize $path]
    if {[string first $root/ $full] == 0} {
        return [string range $full [string length $root/] end]
    }
    return $path
}

proc ::mazarc::arcs::written_lines {lib corner path} {
    set name [::mazarc::kit::library_name $lib]
    set shown [shown_path $path]
    set lines [list "## Written Liberty" ""]
    if {![file isfile $path]} {
        lappend lines "The written Liberty $shown was not found, so it is compared with neither the derived arcs nor\
            the shipped file. It is written by `bin/mazarc characterise`."
        return $lines
    }

    set library [written_library $path $lib]
    lappend lines "The written Liberty $shown (library [dict get $library name]) is compared with the derived arcs\
        and with $name. It must hold a default group without when for every derived arc, and a group per state\
        with its when where a combinational arc has several states. A three-state arc and an arc of one state\
        are written as their default group alone. The written groups are compared with the shipped file\
        in the same way as the derived arcs above." ""
    set absent [lmap cell [::mazarc::kit::cells] {
        if {[dict exists $library cells $cell]} continue
        set cell
    }]
    if {[llength $absent]} {
        lappend lines "Not in the written Liberty: [join $absent {, }]." ""
    }
    if {[llength [dict get $library others]]} {
        lappend lines "Outside the working set and not compared: [join [dict get $library others] {, }]." ""
    }
    if {![dict size [dict get $library cells]]} {
        lappend lines "No cell of the working set is in the written Liberty, so nothing was compared."
        return $lines
    }

    # both comparisons per cell, less the arcs that the pending list leaves out
    variable pending
    set left [::mazarc::flow::left_out $pending]
    set derived_rows {}
    set shipped_rows {}
    set counts {}
    set left_lines {}
    foreach cell [::mazarc::kit::cells] {
        if {![dict exists $library cells $cell]} {
            continue
        }
        set group [dict get $library cells $cell]
        set view [kit_view $lib $cell]
        set arcs [dict get $view arcs]
        if {[dict exists $left "$lib $cell"]} {
            foreach out [dict get $left "$lib $cell"] {
                lappend left_lines "- $cell [dict get $out related_pin] to [dict get $out pin] ([dict get $out timing_type])"
                set arcs [lmap arc $arcs {
                    if {[dict get $arc related_pin] eq [dict get $out related_pin] && [dict get $arc pin] eq [dict get $out pin]
                        && [dict get $arc timing_type] eq [dict get $out timing_type]} continue
                    set arc
                }]
            }
        }
        try {
            set written [written_entries [shipped_timing $group]]
            set against_derived [written_differences $cell [dict get $view inputs] $arcs $written]
        } on error {message} {
            error "$path:[::mazarc::liberty::group_line $path $group]: $message"
        }
        set shipped [shipped_timing [::mazarc::liberty::cell_group [::mazarc::kit::liberty_file $lib $corner] \
            [::mazarc::kit::cell_name $lib $cell]]]
        set against_shipped [entry_differences $cell [dict get $view inputs] $written $shipped written]
        lappend derived_rows {*}$against_derived
        lappend shipped_rows {*}$against_shipped
        dict set counts $cell [list [llength $against_derived] [llength $against_shipped]]
    }

    if {[llength $left_lines]} {
        lappend lines "Arcs left out of the written Liberty by signoff/pending, so not compared:" "" {*}$left_lines ""
    }
    lappend lines "### Written against the derived arcs" ""
    lappend lines {*}[difference_lines $derived_rows {derived written} {derived written} \
        "The written Liberty holds exactly the groups of the derived arcs."]
    lappend lines "" "### Written against $name" ""
    lappend lines {*}[difference_lines $shipped_rows {written shipped} {discovered shipped} "No difference was found."]
    lappend lines "" "| cell | against the derived arcs | against $name |" "|---|---|---|"
    set totals {0 0}
    dict for {cell pair} $counts {
        lappend lines "| $cell | [join $pair { | }] |"
        set totals [lmap total $totals count $pair {expr {$total + $count}}]
    }
    lappend lines "| total | [join $totals { | }] |"
    return $lines
}

# report

proc ::mazarc::arcs::table_cell {text} {
    if {$text eq ""} {
        return none
    }
    return [string map {| \\|} $text]
}

proc ::mazarc::arcs::arc_name {row} {
    return "[dict get $row related_pin] to [dict get $row pin]"
}

# a table of difference rows under two column headings read from two keys of each row, or EMPTY
proc ::mazarc::arcs::difference_lines {rows headings keys empty} {
    if {![llength $rows]} {
        return [list $empty]
    }
    lassign $headings first second
    set lines [list "| cell | arc | timing_type | when | $first | $second | difference |" "|---|---|---|---|---|---|---|"]
    foreach row $rows {
        lappend lines [table_line [list [dict get $row cell] [arc_name $row] [dict get $row timing_type] [dict get $row when] \
            {*}[lmap key $keys {dict get $row $key}] [dict get $row words]]]
    }
    return $lines
}

proc ::mazarc::arcs::table_line {values} {
    return "| [join [lmap value $values {table_cell $value}] { | }] |"
}

proc ::mazarc::arcs::shipped_report {lib corner command {written ""}} {
    ::mazarc::kit::corner $corner
    set name [::mazarc::kit::library_name $lib]
    set liberty [string cat {$PDK_ROOT/} [format [dict get [::mazarc::kit::library $lib] liberty] $corner]]
    set netlists [lmap twin [::mazarc::kit::libraries] {string cat {$PDK_ROOT/} [dict get [::mazarc::kit::library $twin] netlist]}]
    lassign [::mazarc::kit::libraries] first_lib second_lib

    set lines [list "# Discovered arcs of $name against its shipped Liberty" ""]
    lappend lines "This report is written by `$command`, which reads the netlists [join $netlists { and }]\
        and the shipped Liberty $liberty." ""
    lappend lines "Every discovered arc is compared as a timing group per state with its when, and a default group\
        without when that carries the timing_sense of the arc.\
        A shipped when matches the state whose when has the same truth table over the cell's inputs.\
        A timing_type matches once a `_rise` or `_fall` suffix is dropped, and the suffix is still listed as a difference." ""

    # functions by full truth table
    lappend lines "## Functions" "" \
        "| cell | pin | function | three_state | derived by | shipped function | shipped three_state | equal by truth table |" \
        "|---|---|---|---|---|---|---|---|"
    set unequal 0
    foreach cell [::mazarc::kit::cells] {
        foreach row [function_rows $lib $cell $corner] {
            if {![dict get $row equal]} {
                incr unequal
            }
            lappend lines [table_line [list $cell [dict get $row output] [dict get $row function] [dict get $row three_state] \
                [string map {_ " "} [dict get $row method]] [dict get $row shipped_function] [dict get $row shipped_three_state] \
                [expr {[dict get $row equal] ? "yes" : "NO"}]]]
        }
    }
    lappend lines "" "[llength [::mazarc::kit::cells]] cells were compared, and $unequal outputs differ from the shipped file." ""

    # differences from the shipped file
    set counts {}
    set rows {}
    foreach cell [::mazarc::kit::cells] {
        set differences [kit_differences $lib $cell $corner]
        dict set counts $cell [llength $differences]
        lappend rows {*}$differences
    }
    lappend lines "## Differences from $name" ""
    lappend lines {*}[difference_lines $rows {discovered shipped} {discovered shipped} "No difference was found."]
    lappend lines "" "| cell | differences |" "|---|---|"
    dict for {cell count} $counts {
        lappend lines "| $cell | $count |"
    }
    lappend lines "| total | [llength $rows] |" ""

    # twins
    set twins {}
    foreach cell [::mazarc::kit::cells] {
        lappend twins {*}[kit_twin_differences $cell]
    }
    lappend lines "## $first_lib against $second_lib" ""
    if {[llength $twins]} {
        lappend lines "| cell | arc | timing_type | when | $first_lib | $second_lib | difference |" "|---|---|---|---|---|---|---|"
        foreach row $twins {
            lappend lines [table_line [list [dict get $row cell] [arc_name $row] [dict get $row timing_type] [dict get $row when] \
                [dict get $row first] [dict get $row second] [dict get $row words]]]
        }
    } else {
        lappend lines "The discovered arcs of $first_lib and $second_lib agree for every cell in related_pin, timing_type\
            and timing_sense, and in the when and sense of every state. There is no twin difference."
    }

    # written Liberty
    if {$written eq ""} {
        set written [written_file $lib $corner]
    }
    lappend lines "" {*}[written_lines $lib $corner $written]
    return [join $lines \n]\n
}
