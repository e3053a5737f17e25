package require json

# reports/corners.md: Vm of inv_8 and xnor2_1 of each library at each corner, read from the side
# models of `bin/mazarc noise`, beside the median error against the kit's tables that signoff's
# reference check gave for each library and corner in build/signoff/NAME/report.json
namespace eval ::mazarc::corners {
    variable cells {inv_8 xnor2_1}
    # a supply that every corner's side model holds, below the lowest corner supply
    variable common_vdd 1.0
    # the signoff configuration that judges the full library of each library
    variable configurations {hd hd_full hdll hdll_full}
}

# kit medians of one signoff report.json: a dict of corner to percent, for the corners asked, and
# "left out" for each corner in LEFT, whose Liberty the configuration leaves out of sign-off
proc ::mazarc::corners::kit_medians {path corners {left {}}} {
    if {![file isfile $path]} {
        error "$path is missing: run signoff on the full library first"
    }
    set text [::mazarc::run::read_file $path]
    if {[catch {::json::json2dict $text} report]} {
        error "$path: not JSON: $report"
    }
    if {![dict exists $report verdict] || ![dict exists $report figures]} {
        error "$path: no verdict or figures"
    }
    set medians [dict create verdict [dict get $report verdict]]
    foreach corner $corners {
        set key kit_median_error_${corner}_plain_pct
        if {$corner in $left} {
            if {[dict exists $report figures $key]} {
                error "$path: figure $key for a corner that signoff/pending leaves out"
            }
            dict set medians $corner "left out"
            continue
        }
        if {![dict exists $report figures $key]} {
            error "$path: no figure $key"
        }
        set value [dict get $report figures $key]
        if {![string is double -strict $value] || $value < 0} {
            error "$path: figure $key is not a percentage: $value"
        }
        dict set medians $corner $value
    }
    return $medians
}

# Vm of every arc state of a side model at VDD, as a list of {arc when vm}
proc ::mazarc::corners::vm_rows {model vdd} {
    set rows {}
    foreach arc [dict get $model arcs] {
        lappend rows [list "[dict get $arc related_pin] to [dict get $arc pin]" [dict get $arc when] \
            [::mazarc::sidemodel::vdd_value $arc vm $vdd]]
    }
    return $rows
}

proc ::mazarc::corners::millivolts {value} {
    format %.1f [expr {$value * 1000.0}]
}

# MODELS: lib -> cell -> corner -> side model; MEDIANS: lib -> dict of verdict and corner -> percent
proc ::mazarc::corners::report {libs corners models medians generator} {
    variable cells
    variable common_vdd
    set lines [list "# Corners" "" "## Median error against the kit's tables" "" \
        "| library | [join $corners { | }] | signoff verdict |" "|---|[string repeat ---| [llength $corners]]---|"]
    foreach lib $libs {
        set row "| $lib |"
        foreach corner $corners {
            set median [dict get $medians $lib $corner]
            append row [expr {$median eq "left out" ? " left out of sign-off |" : " [format %.2f $median]% |"}]
        }
        append row " [dict get $medians $lib verdict] |"
        lappend lines $row
    }
    lappend lines "" "The median error of delays and slews against the kit's tables of the same corner, from signoff's reference check of the full library (signoff/LIB_full.toml, figure kit_median_error_CORNER_plain_pct of build/signoff/LIB_full/report.json); the specification's bound for plain netlists is 25%. A corner left out of sign-off has a row LIB_full:liberty:CORNER/present in signoff/pending, which gives its reason and measured errors."

    set header "| library | cell | arc | when |"
    set rule "|---|---|---|---|"
    foreach corner $corners {
        set vdd [dict get [::mazarc::kit::corner $corner] vdd]
        append header " $corner at [format %g $vdd] V |"
        append rule "---|"
    }
    foreach corner $corners {
        append header " $corner at [format %g $common_vdd] V |"
        append rule "---|"
    }
    lappend lines "" "## Vm (mV)" "" $header $rule
    foreach lib $libs {
        foreach cell $cells {
            # a side model left out at a corner is empty, and its columns read "left out"
            set columns {}
            foreach vdd_of {own common} {
                foreach corner $corners {
                    set model [dict get $models $lib $cell $corner]
                    set vdd [expr {$vdd_of eq "own" ? [dict get [::mazarc::kit::corner $corner] vdd] : $common_vdd}]
                    lappend columns [expr {$model eq "" ? "left" : [vm_rows $model $vdd]}]
                }
            }
            set built [lmap column $columns {expr {$column eq "left" ? [continue] : $column}}]
            if {![llength $built]} {
                error "$lib $cell: every corner's side model is left out by signoff/pending"
            }
            set first [lindex $built 0]
            foreach column [lrange $built 1 end] {
                if {[lmap row $column {lrange $row 0 1}] ne [lmap row $first {lrange $row 0 1}]} {
                    error "$lib $cell: the side models of the corners hold different arc states"
                }
            }
            foreach row $first index [lsearch -all $first *] {
                lassign $row arc when
                set line "| $lib | $cell | $arc | [expr {$when eq "" ? "(none)" : $when}] |"
                foreach column $columns {
                    append line [expr {$column eq "left" ? " left out |" : " [millivolts [lindex $column $index 2]] |"}]
                }
                lappend lines $line
            }
        }
    }
    lappend lines "" "Vm of each arc state, read from the side model of its corner (made by `bin/mazarc noise -corner CORNER`, the supply axis 0.3 V to 1.95 V in 50 mV steps, read linearly between its points), at the corner's own supply and at [format %g $common_vdd] V, where the three corners differ by process and temperature alone. A side model left out at a corner by a row mazarc:noise:LIB:CELL:CORNER of signoff/pending reads left out." \
        "" "Made by `$generator`."
    return [join $lines \n]\n
}

# the corners that the pending list PATH leaves out of the sign-off configuration CONFIGURATION
proc ::mazarc::corners::left_out {path configuration} {
    set found {}
    dict for {key row} [::mazarc::check_pending::rows $path] {
        lassign [split $key :] name check item
        if {$name ne $configuration || $check ne "liberty" || ![string match */present $item]} {
            continue
        }
        set corner [string range $item 0 end-[string length /present]]
        ::mazarc::kit::corner $corner
        lappend found $corner
    }
    return $found
}

proc ::mazarc::corners::run {libs corners build generator {pending ""}} {
    variable cells
    variable configurations
    set models {}
    set medians {}
    set noise_left {}
    foreach corner $corners {
        dict set noise_left $corner [expr {$pending eq "" ? {} : [::mazarc::noise::left_out $pending $corner]}]
    }
    foreach lib $libs {
        foreach cell $cells {
            foreach corner $corners {
                # a side model that signoff/pending leaves out at a corner has no Vm there
                if {[dict exists $noise_left $corner [list $lib $cell]]} {
                    dict set models $lib $cell $corner {}
                    continue
                }
                set path [::mazarc::noise::sidemodel_path $build $lib $corner $cell]
                if {![file isfile $path]} {
                    error "$path is missing: run bin/mazarc noise -corner $corner first"
                }
                set model [::mazarc::sidemodel::read $path]
                if {[dict get $model corner] ne $corner} {
                    error "$path: side model of corner [dict get $model corner], expected $corner"
                }
                dict set models $lib $cell $corner $model
            }
        }
        if {![dict exists $configurations $lib]} {
            error "no full signoff configuration for library $lib"
        }
        set configuration [dict get $configurations $lib]
        set left [expr {$pending eq "" ? {} : [left_out $pending $configuration]}]
        dict set medians $lib [kit_medians [file join $build signoff $configuration report.json] $corners $left]
    }
    set path [file join $build reports corners.md]
    ::mazarc::flow::write_text $path [report $libs $corners $models $medians $generator]
    puts "wrote $path"
    return $path
}
