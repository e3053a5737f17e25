namespace eval ::mazarc::sidemodel {
    namespace path ::mazarc::liberty
    variable levels {vm vil vih vol voh nml nmh}
    variable capacitances {input_capacitance output_capacitance fo4_capacitance}
    # keys of each 2-D and 3-D table, its Liberty group and the keys of its axes
    variable surfaces {
        p_thermal {p_thermal {p_thermal_vdd p_thermal_sigma}}
        energy {switching_energy {vdd sigma}}
        p_supply {p_supply {p_supply_vdd p_supply_sigma p_supply_sigma_p}}
    }
}

proc ::mazarc::sidemodel::describe {arc} {
    set text "[dict get $arc related_pin] to [dict get $arc pin]"
    if {[dict get $arc when] ne ""} {
        append text " when [dict get $arc when]"
    }
    return $text
}

proc ::mazarc::sidemodel::count {number noun} {
    expr {$number == 1 ? "$number $noun" : "$number ${noun}s"}
}

proc ::mazarc::sidemodel::positions {count} {
    set found {}
    for {set position 1} {$position <= $count} {incr position} {
        lappend found $position
    }
    return $found
}

# writer

proc ::mazarc::sidemodel::write {path model} {
    set name [dict get $model name]
    set arcs [dict get $model arcs]
    set out {}
    lappend out "library ([quote mazarc_side__${name}__[dict get $model corner]]) {" \
        "  comment : [quote [dict get $model generator]];"

    # units
    # Liberty has no energy unit, so energy_unit is added for the switching_energy tables
    lappend out \
        "  voltage_unit : \"1V\";" \
        "  capacitive_load_unit (1, \"pf\");" \
        "  energy_unit : \"1fJ\";"
    if {[immune $arcs]} {
        lappend out "  time_unit : \"1ns\";"
    }

    # templates
    # Liberty has no table variable for the supply or for either noise sigma, so supply_voltage, input_noise_sigma and supply_noise_sigma are added
    set templates {}
    set noise_templates {}
    set fall_templates {}
    foreach arc $arcs {
        set points [llength [dict get $arc vdd]]
        dict set templates vdd_$points [list $points]
        foreach state {low high} {
            foreach {kind points values} [crossing_tables $arc $state] {
                dict set templates vdd_[llength $points] [list [llength $points]]
            }
        }
        foreach key [surface_keys] {
            set lengths [surface_lengths $arc $key]
            dict set templates [template $lengths] $lengths
        }
        set lengths [fall_lengths $arc]
        dict set fall_templates [fall_template $lengths] $lengths
        foreach group [immunity_groups] {
            if {[dict exists $arc $group]} {
                set lengths [immunity_lengths [dict get $arc $group]]
                dict set noise_templates [immunity_template $lengths] $lengths
            }
        }
    }
    dict for {template lengths} $noise_templates {
        lappend out {*}[immunity_template_lines $template $lengths]
    }
    # nor for the fall of VPWR below the nominal Vdd, so supply_fall is added
    dict for {template lengths} $fall_templates {
        lappend out "  lu_table_template ([quote $template]) {" \
            "    variable_1 : supply_voltage;" \
            "    variable_2 : supply_fall;"
        foreach length $lengths number {1 2} {
            lappend out "    index_$number ([index [positions $length]]);"
        }
        lappend out "  }"
    }
    dict for {template lengths} $templates {
        lappend out "  lu_table_template ([quote $template]) {"
        foreach variable {supply_voltage input_noise_sigma supply_noise_sigma} length $lengths number {1 2 3} {
            if {$length ne ""} {
                lappend out "    variable_$number : $variable;"
            }
        }
        foreach length $lengths number {1 2 3} {
            if {$length ne ""} {
                lappend out "    index_$number ([index [positions $length]]);"
            }
        }
        lappend out "  }"
    }

    # arcs grouped by output pin
    set pins {}
    foreach arc $arcs {
        dict lappend pins [dict get $arc pin] $arc
    }
    lappend out "" "  cell ([quote $name]) {"
    dict for {pin grouped} $pins {
        lappend out "    pin ([quote $pin]) {"
        foreach arc $grouped {
            lappend out {*}[arc_lines $arc]
        }
        lappend out "    }"
    }
    lappend out "  }" "}"

    store $path $out
}

# template of a table by its axis lengths
proc ::mazarc::sidemodel::template {lengths} {
    set prefix [lindex {vdd vdd_sigma vdd_sigma_sigmap} [llength $lengths]-1]
    return ${prefix}_[join $lengths x]
}

# the output under a supply fallen below the nominal Vdd, a table of each output state over Vdd and
# the fall of VPWR
proc ::mazarc::sidemodel::fall_lengths {arc} {
    list [llength [dict get $arc vdd]] [llength [dict get $arc supply_fall]]
}

proc ::mazarc::sidemodel::fall_template {lengths} {
    return vdd_fall_[join $lengths x]
}

proc ::mazarc::sidemodel::fall_table_lines {arc state} {
    list "        supply_fall_$state ([quote [fall_template [fall_lengths $arc]]]) \{" \
        "          index_1 ([index [dict get $arc vdd]]);" \
        "          index_2 ([index [dict get $arc supply_fall]]);" \
        "          values ([rows [dict get $arc fall_$state] {            }]);" \
        "        \}"
}

proc ::mazarc::sidemodel::surface_keys {} {
    variable surfaces
    dict keys $surfaces
}

proc ::mazarc::sidemodel::surface_lengths {arc key} {
    variable surfaces
    lmap axis [lindex [dict get $surfaces $key] 1] {llength [dict get $arc $axis]}
}

proc ::mazarc::sidemodel::surface_lines {arc key} {
    variable surfaces
    lassign [dict get $surfaces $key] group axes
    set out [list "        $group ([quote [template [surface_lengths $arc $key]]]) \{"]
    foreach axis $axes number {1 2 3} {
        if {$axis ne ""} {
            lappend out "          index_$number ([index [dict get $arc $axis]]);"
        }
    }
    set rows [dict get $arc $key]
    if {[llength $axes] == 3} {
        set rows [concat {*}$rows]
    }
    lappend out "          values ([rows $rows {            }]);" "        \}"
}

proc ::mazarc::sidemodel::arc_lines {arc} {
    variable levels
    variable capacitances
    set vdd [dict get $arc vdd]
    set out [list "      noise_arc () {" \
        "        related_pin : [quote [dict get $arc related_pin]];" \
        "        timing_type : [dict get $arc timing_type];" \
        "        timing_sense : [dict get $arc sense];"]
    if {[dict get $arc when] ne ""} {
        lappend out "        when : [quote [dict get $arc when]];"
    }
    foreach key $capacitances {
        lappend out "        $key : [value [dict get $arc $key]];"
    }
    lappend out "        no_unity_gain_vdd : [index [dict get $arc no_pair]];"

    foreach level $levels {
        lappend out \
            "        $level ([quote vdd_[llength $vdd]]) {" \
            "          index_1 ([index $vdd]);" \
            "          values ([index [dict get $arc $level]]);" \
            "        }"
    }
    lappend out {*}[surface_lines $arc p_thermal] {*}[surface_lines $arc energy]

    # supply noise
    lappend out "        supply_flip_limit : [value [dict get $arc flip_limit]];"
    foreach state {low high} {
        set none [lmap vdd [dict get $arc vdd] rises [crossings $arc $state] {
            expr {[llength $rises] ? [continue] : $vdd}
        }]
        lappend out "        no_flip_${state}_vdd : [index $none];"
    }
    foreach state {low high} {
        foreach {kind points values} [crossing_tables $arc $state] {
            lappend out \
                "        $kind ([quote vdd_[llength $points]]) {" \
                "          index_1 ([index $points]);" \
                "          values ([index $values]);" \
                "        }"
        }
    }
    foreach state {low high} {
        lappend out {*}[fall_table_lines $arc $state]
    }
    lappend out {*}[surface_lines $arc p_supply]

    # worst cell centres of the p tables
    foreach table {p_thermal p_supply} {
        lappend out \
            "        ${table}_centre_error : [value [dict get $arc ${table}_centre_error]];" \
            "        ${table}_worst_centre : [index [dict get $arc ${table}_worst_centre]];"
    }
    lappend out "        p_supply_range_centres : [dict get $arc p_supply_range_centres];"

    # noise immunity, heights in V by glitch width and output load
    foreach group [immunity_groups] {
        if {[dict exists $arc $group]} {
            lappend out {*}[immunity_lines $group [dict get $arc $group] "        "]
        }
    }
    lappend out "      }"
    return $out
}

proc ::mazarc::sidemodel::immunity_groups {} {
    list noise_immunity_low noise_immunity_high
}

# whether any arc carries a noise immunity table
proc ::mazarc::sidemodel::immune {arcs} {
    foreach arc $arcs {
        foreach group [immunity_groups] {
            if {[dict exists $arc $group]} {
                return 1
            }
        }
    }
    return 0
}

proc ::mazarc::sidemodel::immunity_lengths {table} {
    list [llength [dict get $table input_noise_width]] [llength [dict get $table total_output_net_capacitance]]
}

proc ::mazarc::sidemodel::immunity_template {lengths} {
    return noise_[join $lengths x]
}

proc ::mazarc::sidemodel::immunity_template_lines {template lengths} {
    set out [list "  noise_lut_template ([quote $template]) {" \
        "    variable_1 : input_noise_width;" \
        "    variable_2 : total_output_net_capacitance;"]
    foreach length $lengths number {1 2} {
        lappend out "    index_$number ([index [positions $length]]);"
    }
    lappend out "  }"
}

# a no-flip entry is written as none, because it has no height
proc ::mazarc::sidemodel::immunity_lines {group table indent} {
    set rows [lmap row [dict get $table values] {
        lmap height $row {expr {$height eq "none" ? "none" : [value $height]}}
    }]
    list "$indent$group ([quote [immunity_template [immunity_lengths $table]]]) \{" \
        "$indent  index_1 ([index [dict get $table input_noise_width]]);" \
        "$indent  index_2 ([index [dict get $table total_output_net_capacitance]]);" \
        "$indent  values ([join [lmap row $rows {quote [join $row {, }]}] ", \\\n$indent    "]);" \
        "$indent\}"
}

# kind, supplies and rises of every crossing table of an output state, over the supplies where the
# output crossed Vm that often: vmp at its flip, vmp_return where it came back and vmp_again where it
# flipped once more
proc ::mazarc::sidemodel::crossing_tables {arc state} {
    set tables {}
    foreach kind [list vmp_$state vmp_return_$state vmp_again_$state] order {0 1 2} {
        set points {}
        set values {}
        foreach vdd [dict get $arc vdd] rises [crossings $arc $state] {
            if {[llength $rises] > $order} {
                lappend points $vdd
                lappend values [lindex $rises $order]
            }
        }
        if {[llength $points]} {
            lappend tables $kind $points $values
        }
    }
    return $tables
}

# reader

proc ::mazarc::sidemodel::read {path} {
    forget $path
    set library [parse [read_file $path] $path]
    if {[dict get $library type] ne "library"} {
        error "$path:1: expected a library group, found [dict get $library type]"
    }
    set generator [text $path $library comment library]
    set cells [children $library cell]
    if {[llength $cells] != 1} {
        error "$path:[group_line $path $library]: [llength $cells] cell groups, expected one"
    }
    set cell [lindex $cells 0]
    set name [dict get $cell name]

    # corner from the library name
    set prefix mazarc_side__${name}__
    set library_name [dict get $library name]
    if {[string first $prefix $library_name] != 0 || $library_name eq $prefix} {
        error "$path:[group_line $path $library]: library $library_name is not named ${prefix}CORNER"
    }
    set corner [string range $library_name [string length $prefix] end]

    set arcs {}
    foreach pin [children $cell pin] {
        foreach group [children $pin noise_arc] {
            lappend arcs [read_arc $path [dict get $pin name] $group]
        }
    }
    dict create name $name corner $corner generator $generator arcs $arcs
}

proc ::mazarc::sidemodel::read_arc {path pin group} {
    variable levels
    variable capacitances
    set related [text $path $group related_pin "noise_arc of pin $pin"]
    set when ""
    if {[llength [attributes $group when]]} {
        set when [attribute $group when]
    }
    set context "arc [describe [dict create related_pin $related pin $pin when $when]]"
    set arc [dict create related_pin $related pin $pin]
    dict set arc timing_type [text $path $group timing_type $context]
    dict set arc when $when
    dict set arc sense [text $path $group timing_sense $context]

    foreach key $capacitances {
        set found [numbers $path $group $key $context [text $path $group $key $context]]
        if {[llength $found] != 1} {
            error "$path:[attribute_line $path $group $key]: $context $key holds [count [llength $found] number], expected one"
        }
        dict set arc $key [lindex $found 0]
    }
    set no_pair [numbers $path $group no_unity_gain_vdd $context [text $path $group no_unity_gain_vdd $context]]

    # Vdd tables
    set tables {}
    foreach level $levels {
        dict set tables $level [table $path $group $level $context 1]
    }
    set vdd [dict get $tables vm index_1]
    foreach missing $no_pair {
        if {[lsearch -exact -real $vdd $missing] >= 0} {
            error "$path:[attribute_line $path $group no_unity_gain_vdd]: $context lists Vdd [value $missing] V both in its axis and in no_unity_gain_vdd"
        }
    }

    # energy on the base axes, p on axes of its own
    dict set tables energy [table $path $group switching_energy $context 2]
    set sigma [dict get $tables energy index_2]
    dict set tables p_thermal [table $path $group p_thermal $context 2]

    # supply noise
    set limit [numbers $path $group supply_flip_limit $context [text $path $group supply_flip_limit $context]]
    if {[llength $limit] != 1} {
        error "$path:[attribute_line $path $group supply_flip_limit]: $context supply_flip_limit holds [count [llength $limit] number], expected one"
    }
    foreach state {low high} {
        dict set vmp $state [read_vmp $path $group $state $vdd $context]
    }
    set falls [read_falls $path $group $vdd $context]
    dict set tables p_supply [table $path $group p_supply $context 3]

    dict for {key table} $tables {
        set child [dict get $table group]
        if {$key in {p_thermal p_supply}} {
            p_axis $path $child [dict get $table index_1] $vdd $no_pair $context
        } elseif {[dict get $table index_1] ne $vdd} {
            error "$path:[attribute_line $path $child index_1]: $context [dict get $child type] index_1 differs from the vm index_1"
        }
    }
    set thermal [dict get $tables p_thermal]
    foreach point [dict get $thermal index_1] row [dict get $thermal values] number [positions [llength [dict get $thermal index_1]]] {
        foreach noise [dict get $thermal index_2] p $row {
            if {$p < 0.0 || $p > 1.0} {
                error "$path:[row_line $path [dict get $thermal group] $number]: $context p_thermal value [value $p] at Vdd [value $point] V and sigma [value $noise] V lies outside 0 to 1"
            }
        }
    }
    set supply [dict get $tables p_supply]
    set number 0
    foreach point [dict get $supply index_1] plane [dict get $supply values] {
        foreach noise [dict get $supply index_2] row $plane {
            incr number
            foreach supply_noise [dict get $supply index_3] p $row {
                if {$p < 0.0 || $p > 1.0} {
                    error "$path:[row_line $path [dict get $supply group] $number]: $context p_supply value [value $p] at Vdd [value $point] V, sigma [value $noise] V and sigma_p [value $supply_noise] V lies outside 0 to 1"
                }
            }
        }
    }

    # worst cell centres of the p tables
    set centres {}
    foreach table {p_thermal p_supply} dimensions {2 3} {
        set error [numbers $path $group ${table}_centre_error $context [text $path $group ${table}_centre_error $context]]
        if {[llength $error] != 1} {
            error "$path:[attribute_line $path $group ${table}_centre_error]: $context ${table}_centre_error holds [count [llength $error] number], expected one"
        }
        set centre [numbers $path $group ${table}_worst_centre $context [text $path $group ${table}_worst_centre $context]]
        if {[llength $centre] != $dimensions} {
            error "$path:[attribute_line $path $group ${table}_worst_centre]: $context ${table}_worst_centre holds [count [llength $centre] number], expected $dimensions"
        }
        dict set centres ${table}_centre_error [lindex $error 0]
        dict set centres ${table}_worst_centre $centre
    }
    set range [text $path $group p_supply_range_centres $context]
    if {![string is digit -strict $range]} {
        error "$path:[attribute_line $path $group p_supply_range_centres]: $context p_supply_range_centres '$range' is not a count"
    }
    dict set centres p_supply_range_centres [expr {$range + 0}]

    foreach kind [immunity_groups] {
        if {[llength [children $group $kind]]} {
            dict set centres $kind [read_immunity $path $group $kind $context]
        }
    }

    dict set arc vdd $vdd
    dict set arc no_pair $no_pair
    foreach level $levels {
        dict set arc $level [dict get $tables $level values]
    }
    dict set arc sigma $sigma
    dict set arc energy [dict get $tables energy values]
    dict set arc p_thermal_vdd [dict get $thermal index_1]
    dict set arc p_thermal_sigma [dict get $thermal index_2]
    dict set arc p_thermal [dict get $thermal values]
    dict set arc flip_limit [lindex $limit 0]
    foreach state {low high} {
        dict set arc vmp_$state [dict get $vmp $state vmp]
        dict set arc vmp_later_$state [dict get $vmp $state later]
    }
    dict set arc supply_fall [dict get $falls supply_fall]
    foreach state {low high} {
        dict set arc fall_$state [dict get $falls $state]
    }
    dict set arc p_supply_vdd [dict get $supply index_1]
    dict set arc p_supply_sigma [dict get $supply index_2]
    dict set arc p_supply_sigma_p [dict get $supply index_3]
    dict set arc p_supply [dict get $supply values]
    dict merge $arc $centres
}

# a noise immunity table; each value is a height in V above zero, or none where the full supply did not flip
proc ::mazarc::sidemodel::read_immunity {path group kind context} {
    set child [one_table $path $group $kind $context]
    set context "$context $kind"
    set widths [axis $path $child index_1 $context]
    set loads [axis $path $child index_2 $context]
    foreach name {width load} points [list $widths $loads] {
        if {[lindex $points 0] <= 0} {
            error "$path:[attribute_line $path $child index_1]: $context starts at [value [lindex $points 0]], and a $name must be positive"
        }
    }
    required $path $child values $context
    set rows {}
    foreach written [attribute $child values] {
        set number [expr {[llength $rows] + 1}]
        set row {}
        foreach word [split $written ,] {
            set word [string trim $word]
            if {$word eq "none"} {
                lappend row none
                continue
            }
            if {[catch {::mazarc::check_offgrid::numbers $word "$context values"} height]} {
                error "$path:[row_line $path $child $number]: $height"
            }
            if {!($height > 0)} {
                error "$path:[row_line $path $child $number]: $context height [value $height] V is not above zero"
            }
            lappend row [lindex $height 0]
        }
        if {[llength $row] != [llength $loads]} {
            error "$path:[row_line $path $child $number]: $context row $number has [count [llength $row] value] for [count [llength $loads] load]"
        }
        lappend rows $row
    }
    if {[llength $rows] != [llength $widths]} {
        error "$path:[attribute_line $path $child values]: $context has [count [llength $rows] row] for [count [llength $widths] width]"
    }
    dict create input_noise_width $widths total_output_net_capacitance $loads values $rows
}

# the Vdd axis of a p table runs between the ends of the vm axis through every point of it, so
# that the refusal across a Vdd without a unity-gain pair holds for it too
proc ::mazarc::sidemodel::p_axis {path child axis vdd no_pair context} {
    set kind [dict get $child type]
    set line [attribute_line $path $child index_1]
    if {[lindex $axis 0] != [lindex $vdd 0] || [lindex $axis end] != [lindex $vdd end]} {
        error "$path:$line: $context $kind index_1 runs from [value [lindex $axis 0]] to [value [lindex $axis end]] V, and the vm index_1 from [value [lindex $vdd 0]] to [value [lindex $vdd end]] V"
    }
    foreach point $vdd {
        if {[lsearch -exact -real $axis $point] < 0} {
            error "$path:$line: $context $kind index_1 lacks Vdd [value $point] V of the vm index_1"
        }
    }
    foreach point $axis {
        if {[lsearch -exact -real $vdd $point] >= 0} {
            continue
        }
        set interval [::mazarc::timing::interval $vdd $point]
        set low [lindex $vdd $interval]
        set high [lindex $vdd $interval+1]
        if {[across_gap $no_pair $low $high]} {
            error "$path:$line: $context $kind index_1 point [value $point] V lies between [value $low] and [value $high] V, across a Vdd without a unity-gain pair"
        }
    }
}

# the 1-D table KIND over supplies of the vm axis VDD: its group, and the position on the axis, the
# supply and the value of each entry
proc ::mazarc::sidemodel::axis_entries {path group kind vdd context} {
    set table [table $path $group $kind $context 1]
    set child [dict get $table group]
    set placed {}
    foreach point [dict get $table index_1] value [dict get $table values] {
        set at [lsearch -exact -real $vdd $point]
        if {$at < 0} {
            error "$path:[attribute_line $path $child index_1]: $context $kind index_1 point [value $point] V is not on the vm index_1"
        }
        lappend placed [list $at $point $value]
    }
    list $child $placed
}

# the outputs of both states under a fallen supply, on the vm axis and one fall axis that starts at 0
proc ::mazarc::sidemodel::read_falls {path group vdd context} {
    set found {}
    foreach state {low high} {
        set kind supply_fall_$state
        set table [table $path $group $kind $context 2 {fall point}]
        set child [dict get $table group]
        if {[dict get $table index_1] ne $vdd} {
            error "$path:[attribute_line $path $child index_1]: $context $kind index_1 differs from the vm index_1"
        }
        set falls [dict get $table index_2]
        if {[lindex $falls 0] != 0} {
            error "$path:[attribute_line $path $child index_2]: $context $kind index_2 starts at [value [lindex $falls 0]] V, not at the nominal Vdd (0)"
        }
        if {[dict exists $found supply_fall] && $falls ne [dict get $found supply_fall]} {
            error "$path:[attribute_line $path $child index_2]: $context $kind index_2 differs from that of supply_fall_low"
        }
        dict set found supply_fall $falls
        dict set found $state [dict get $table values]
    }
    return $found
}

# V_mp of one output state over the vm axis, with none where no_flip_STATE_vdd lists the Vdd
proc ::mazarc::sidemodel::read_vmp {path group state vdd context} {
    set kind vmp_$state
    set list_key no_flip_${state}_vdd
    set none [numbers $path $group $list_key $context [text $path $group $list_key $context]]
    set figures {}
    if {[llength [children $group $kind]]} {
        lassign [axis_entries $path $group $kind $vdd $context] child placed
        foreach entry $placed {
            lassign $entry at point vmp
            if {$vmp <= 0.0} {
                error "$path:[attribute_line $path $child values]: $context $kind value [value $vmp] at Vdd [value $point] V is not positive"
            }
            dict set figures $at $vmp
        }
    }

    set listed {}
    foreach point $none {
        set at [lsearch -exact -real $vdd $point]
        if {$at < 0} {
            error "$path:[attribute_line $path $group $list_key]: $context $list_key point [value $point] V is not on the vm index_1"
        }
        if {$at in $listed} {
            error "$path:[attribute_line $path $group $list_key]: $context $list_key lists Vdd [value $point] V twice"
        }
        if {[dict exists $figures $at]} {
            error "$path:[attribute_line $path $group $list_key]: $context lists Vdd [value $point] V both in the $kind index_1 and in $list_key"
        }
        lappend listed $at
    }

    set entries {}
    foreach point $vdd {
        set at [llength $entries]
        if {[dict exists $figures $at]} {
            lappend entries [dict get $figures $at]
        } elseif {$at in $listed} {
            lappend entries none
        } else {
            error "$path:[attribute_line $path $group $list_key]: $context has Vdd [value $point] V neither in the $kind index_1 nor in $list_key"
        }
    }

    # later crossings, each at a supply that crossed once less and above that crossing
    set rises [lmap entry $entries {expr {$entry eq "none" ? {} : [list $entry]}}]
    foreach later [list vmp_return_$state vmp_again_$state] order {1 2} {
        if {![llength [children $group $later]]} {
            continue
        }
        lassign [axis_entries $path $group $later $vdd $context] child placed
        foreach entry $placed {
            lassign $entry at point rise
            set before [lindex $rises $at]
            if {[llength $before] != $order} {
                error "$path:[attribute_line $path $child index_1]: $context $later has Vdd [value $point] V, where the output crosses Vm [count [llength $before] time] before it"
            }
            if {!($rise > [lindex $before end])} {
                error "$path:[attribute_line $path $child values]: $context $later value [value $rise] at Vdd [value $point] V does not lie above the crossing before it, [value [lindex $before end]]"
            }
            lset rises $at [list {*}$before $rise]
        }
    }
    dict create vmp $entries later [lmap list $rises {lrange $list 1 end}]
}

proc ::mazarc::sidemodel::required {path group key context} {
    if {![llength [attributes $group $key]]} {
        error "$path:[group_line $path $group]: $context has no $key"
    }
}

proc ::mazarc::sidemodel::text {path group key context} {
    required $path $group $key $context
    attribute $group $key
}

# a quoted simple attribute is passed as TEXT, because attribute_numbers takes a value as a list of arguments and would split it at its spaces
proc ::mazarc::sidemodel::numbers {path group key context args} {
    required $path $group $key $context
    ::mazarc::check_offgrid::attribute_numbers $group $key "$context $key" $path {*}$args
}

proc ::mazarc::sidemodel::axis {path group key context} {
    set points [numbers $path $group $key $context]
    foreach low [lrange $points 0 end-1] high [lrange $points 1 end] {
        if {!($high > $low)} {
            error "$path:[attribute_line $path $group $key]: $context $key does not rise from [value $low] to [value $high]"
        }
    }
    return $points
}

# one table as its group, index_1, index_2 and index_3 as far as it has them, and values
# a 3-D table is written as one row of index_3 values for each index_1 and index_2 pair, index_2 running fastest, and is returned nested as [index_1][index_2][index_3]
proc ::mazarc::sidemodel::one_table {path group kind context} {
    set found [children $group $kind]
    if {[llength $found] != 1} {
        error "$path:[group_line $path $group]: $context has [llength $found] $kind tables, expected one"
    }
    lindex $found 0
}

proc ::mazarc::sidemodel::table {path group kind context dimensions {across_name {sigma point}}} {
    set child [one_table $path $group $kind $context]
    set context "$context $kind"
    set index_1 [axis $path $child index_1 $context]

    if {$dimensions == 1} {
        set values [numbers $path $child values $context]
        if {[llength $values] != [llength $index_1]} {
            error "$path:[attribute_line $path $child values]: $context has [count [llength $values] value] for [count [llength $index_1] {Vdd point}]"
        }
        return [dict create group $child index_1 $index_1 values $values]
    }

    set index_2 [axis $path $child index_2 $context]
    set across $index_2
    set expected [llength $index_1]
    set counted [count [llength $index_1] {Vdd point}]
    if {$dimensions == 3} {
        set index_3 [axis $path $child index_3 $context]
        set across $index_3
        set across_name {sigma_p point}
        set expected [expr {[llength $index_1] * [llength $index_2]}]
        append counted " by [count [llength $index_2] {sigma point}]"
    }

    required $path $child values $context
    set rows {}
    foreach written [attribute $child values] {
        set number [expr {[llength $rows] + 1}]
        if {[catch {::mazarc::check_offgrid::numbers $written "$context values"} row]} {
            error "$path:[row_line $path $child $number]: $row"
        }
        if {[llength $row] != [llength $across]} {
            error "$path:[row_line $path $child $number]: $context row $number has [count [llength $row] value] for [count [llength $across] $across_name]"
        }
        lappend rows $row
    }
    if {[llength $rows] != $expected} {
        error "$path:[attribute_line $path $child values]: $context has [count [llength $rows] row] for $counted"
    }
    if {$dimensions == 2} {
        return [dict create group $child index_1 $index_1 index_2 $index_2 values $rows]
    }

    set planes {}
    set width [llength $index_2]
    for {set first 0} {$first < [llength $rows]} {incr first $width} {
        lappend planes [lrange $rows $first [expr {$first + $width - 1}]]
    }
    dict create group $child index_1 $index_1 index_2 $index_2 index_3 $index_3 values $planes
}

# line of row NUMBER, counted from 1, of the values of a table group
proc ::mazarc::sidemodel::row_line {path group number} {
    set text [read_file $path]
    if {![regexp -indices -start [dict get $group offset] {\mvalues\s*\(} $text start]} {
        return [group_line $path $group]
    }
    set row [lindex [regexp -all -inline -indices -start [lindex $start 1] {"(?:[^"\\]|\\.)*"} $text] $number-1 0]
    if {$row eq ""} {
        return [attribute_line $path $group values]
    }
    ::mazarc::liberty::reader::line_at $text $row 1
}

# lookups

proc ::mazarc::sidemodel::find_arc {model related pin when} {
    set found [lmap arc [dict get $model arcs] {
        if {[dict get $arc related_pin] ne $related || [dict get $arc pin] ne $pin || [dict get $arc when] ne $when} {
            continue
        }
        set arc
    }]
    if {[llength $found] != 1} {
        set wanted [describe [dict create related_pin $related pin $pin when $when]]
        set matches [expr {[llength $found] ? "[llength $found] arcs" : "no arc"}]
        error "[dict get $model name] at [dict get $model corner] has $matches $wanted"
    }
    return [lindex $found 0]
}

proc ::mazarc::sidemodel::check_axis {arc name axis point} {
    if {![string is double -strict $point]} {
        error "arc [describe $arc]: $name '$point' is not a number"
    }
    if {![llength $axis]} {
        error "arc [describe $arc]: the $name axis is empty"
    }
    if {$point < [lindex $axis 0] || $point > [lindex $axis end]} {
        error "arc [describe $arc]: $name [value $point] V lies outside the axis [value [lindex $axis 0]] to [value [lindex $axis end]] V"
    }
}

proc ::mazarc::sidemodel::across_gap {no_pair low high} {
    foreach missing $no_pair {
        if {$missing > $low && $missing < $high} {
            return 1
        }
    }
    return 0
}

# the axis skips every Vdd without a unity-gain pair, so the interval across such a Vdd has no figures inside it
proc ::mazarc::sidemodel::check_vdd {arc vdd} {
    set axis [dict get $arc vdd]
    check_axis $arc Vdd $axis $vdd
    foreach missing [dict get $arc no_pair] {
        if {$missing <= [lindex $axis 0] || $missing >= [lindex $axis end]} {
            continue
        }
        set interval [::mazarc::timing::interval $axis $missing]
        set low [lindex $axis $interval]
        set high [lindex $axis [expr {$interval + 1}]]
        if {$vdd > $low && $vdd < $high} {
            error "arc [describe $arc]: Vdd [value $vdd] V lies between [value $low] and [value $high] V, across [value $missing] V where no unity-gain pair exists"
        }
    }
}

proc ::mazarc::sidemodel::vdd_value {arc quantity vdd} {
    variable levels
    if {$quantity ni $levels} {
        error "unknown quantity $quantity, expected one of [join $levels {, }]"
    }
    set axis [dict get $arc vdd]
    set values [dict get $arc $quantity]
    if {[llength $values] != [llength $axis]} {
        error "arc [describe $arc]: $quantity has [count [llength $values] value] for [count [llength $axis] {Vdd point}]"
    }
    check_vdd $arc $vdd
    if {[llength $axis] == 1} {
        return [lindex $values 0]
    }
    set interval [::mazarc::timing::interval $axis $vdd]
    set low [lindex $axis $interval]
    set high [lindex $axis [expr {$interval + 1}]]
    set fraction [expr {($vdd - $low) / double($high - $low)}]
    expr {(1.0 - $fraction) * [lindex $values $interval] + $fraction * [lindex $values [expr {$interval + 1}]]}
}

# a 2-D or 3-D table on its own axes, with Vdd checked against the vm axis as well, because that
# axis carries the supplies without a unity-gain pair
proc ::mazarc::sidemodel::surface_value {arc key args} {
    variable surfaces
    check_vdd $arc [lindex $args 0]
    set axes [lmap name [lindex [dict get $surfaces $key] 1] {dict get $arc $name}]
    foreach name {Vdd sigma sigma_p} axis $axes point $args {
        if {$axis ne ""} {
            check_axis $arc $name $axis $point
        }
    }
    lassign $axes index_1 index_2 index_3
    lassign $args vdd sigma sigma_p
    if {$index_3 eq ""} {
        return [::mazarc::timing::lookup $index_1 $index_2 [dict get $arc $key] $vdd $sigma]
    }

    # linear in sigma_p between the bilinear lookups of the two sigma_p slices around it
    set interval [::mazarc::timing::interval $index_3 $sigma_p]
    set slices {}
    foreach k [list $interval [expr {$interval + 1}]] {
        set slice [lmap plane [dict get $arc $key] {
            lmap row $plane {lindex $row $k}
        }]
        lappend slices [::mazarc::timing::lookup $index_1 $index_2 $slice $vdd $sigma]
    }
    set low [lindex $index_3 $interval]
    set high [lindex $index_3 [expr {$interval + 1}]]
    set fraction [expr {($sigma_p - $low) / double($high - $low)}]
    expr {(1.0 - $fraction) * [lindex $slices 0] + $fraction * [lindex $slices 1]}
}

proc ::mazarc::sidemodel::p_value {arc vdd sigma} {
    surface_value $arc p_thermal $vdd $sigma
}

proc ::mazarc::sidemodel::energy_value {arc vdd sigma} {
    surface_value $arc energy $vdd $sigma
}

proc ::mazarc::sidemodel::p_supply_value {arc vdd sigma sigma_p} {
    surface_value $arc p_supply $vdd $sigma $sigma_p
}

# the crossings of Vm by the output in STATE at every Vdd of the Vm axis, each a list of rises of
# VPWR (flip, return, flip again), empty where the output never flipped
proc ::mazarc::sidemodel::crossings {arc state} {
    if {$state ni {low high}} {
        error "unknown output state $state, expected low or high"
    }
    set axis [dict get $arc vdd]
    set found {}
    foreach key [list vmp_$state vmp_later_$state] {
        if {[llength [dict get $arc $key]] != [llength $axis]} {
            error "arc [describe $arc]: $key has [count [llength [dict get $arc $key]] value] for [count [llength $axis] {Vdd point}]"
        }
    }
    foreach vmp [dict get $arc vmp_$state] later [dict get $arc vmp_later_$state] {
        lappend found [expr {$vmp eq "none" ? {} : [list $vmp {*}$later]}]
    }
    return $found
}

# the crossings at VDD, twice: equal on the Vm axis and between supplies that cross Vm equally often,
# where each crossing is linear in Vdd; between supplies that do not, the first holds every crossing
# with the search limit standing in for those missing at one end, and the second only the crossings
# both ends have, and p is judged at both
proc ::mazarc::sidemodel::crossing_range {arc state vdd} {
    set axis [dict get $arc vdd]
    set lists [crossings $arc $state]
    check_vdd $arc $vdd
    set at [lsearch -exact -real $axis $vdd]
    if {$at >= 0} {
        return [list [lindex $lists $at] [lindex $lists $at]]
    }
    set interval [::mazarc::timing::interval $axis $vdd]
    set low [lindex $axis $interval]
    set fraction [expr {($vdd - $low) / double([lindex $axis $interval+1] - $low)}]
    lassign [lrange $lists $interval $interval+1] below above
    set shared [expr {min([llength $below], [llength $above])}]
    set limit [dict get $arc flip_limit]
    set every {}
    foreach k [lsearch -all [expr {[llength $below] > [llength $above] ? $below : $above}] *] {
        set ends [lmap list [list $below $above] {
            expr {$k < [llength $list] ? [lindex $list $k] : $limit}
        }]
        lappend every [expr {(1.0 - $fraction) * [lindex $ends 0] + $fraction * [lindex $ends 1]}]
    }
    list $every [lrange $every 0 $shared-1]
}

# the supplies of the vm axis whose outputs under a fallen supply give the fall terms at VDD, each as
# its share, its Vdd and Vm and the outputs of the low and of the high state over the fall axis: the
# one supply at a point of the axis, else the two around VDD, shared linearly
proc ::mazarc::sidemodel::fall_rows {arc vdd} {
    set axis [dict get $arc vdd]
    set falls [dict get $arc supply_fall]
    foreach state {low high} {
        set rows [dict get $arc fall_$state]
        if {[llength $rows] != [llength $axis]} {
            error "arc [describe $arc]: fall_$state has [count [llength $rows] row] for [count [llength $axis] {Vdd point}]"
        }
        foreach row $rows {
            if {[llength $row] != [llength $falls]} {
                error "arc [describe $arc]: a row of fall_$state has [count [llength $row] value] for [count [llength $falls] {fall point}]"
            }
        }
    }
    check_vdd $arc $vdd
    set at [lsearch -exact -real $axis $vdd]
    if {$at >= 0} {
        set shares [list $at 1.0]
    } else {
        set interval [::mazarc::timing::interval $axis $vdd]
        set low [lindex $axis $interval]
        set fraction [expr {($vdd - $low) / double([lindex $axis $interval+1] - $low)}]
        set shares [list $interval [expr {1.0 - $fraction}] [expr {$interval + 1}] $fraction]
    }
    set found {}
    foreach {index share} $shares {
        lappend found [list $share [lindex $axis $index] [lindex [dict get $arc vm] $index] \
            [lindex [dict get $arc fall_low] $index] [lindex [dict get $arc fall_high] $index]]
    }
    return $found
}

# the height of a glitch on the related pin at LEVEL (low or high) that flips the output, linear in
# 1/width and in load; a lookup narrower than the axis start, outside it or next to a no-flip entry
# is refused
proc ::mazarc::sidemodel::immunity_value {arc level width load} {
    if {$level ni {low high}} {
        error "unknown input level $level, expected low or high"
    }
    if {![dict exists $arc noise_immunity_$level]} {
        error "arc [describe $arc]: no noise_immunity_$level table"
    }
    set table [dict get $arc noise_immunity_$level]
    set widths [dict get $table input_noise_width]
    set loads [dict get $table total_output_net_capacitance]
    foreach name {width load} point [list $width $load] axis [list $widths $loads] unit {ns pF} {
        if {![string is double -strict $point]} {
            error "arc [describe $arc]: $name '$point' is not a number"
        }
        if {$point < [lindex $axis 0] || $point > [lindex $axis end]} {
            error "arc [describe $arc]: noise_immunity_$level $name [value $point] $unit lies outside the axis [value [lindex $axis 0]] to [value [lindex $axis end]] $unit"
        }
    }
    set i [::mazarc::timing::interval $widths $width]
    set j [::mazarc::timing::interval $loads $load]
    set values [dict get $table values]
    set corners [list [lindex $values $i $j] [lindex $values $i [expr {$j + 1}]] \
        [lindex $values [expr {$i + 1}] $j] [lindex $values [expr {$i + 1}] [expr {$j + 1}]]]
    if {"none" in $corners} {
        error "arc [describe $arc]: noise_immunity_$level at [value $width] ns and [value $load] pF lies next to an entry where the full supply does not flip the output"
    }
    lassign $corners f00 f01 f10 f11
    set w0 [lindex $widths $i]
    set w1 [lindex $widths [expr {$i + 1}]]
    set u [expr {(1.0 / $w0 - 1.0 / $width) / (1.0 / $w0 - 1.0 / $w1)}]
    set c0 [lindex $loads $j]
    set v [expr {($load - $c0) / double([lindex $loads [expr {$j + 1}]] - $c0)}]
    expr {(1 - $u) * (1 - $v) * $f00 + (1 - $u) * $v * $f01 + $u * (1 - $v) * $f10 + $u * $v * $f11}
}
