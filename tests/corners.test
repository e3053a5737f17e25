source [file join [file dirname [info script]] common.tcl]

set scratch [file join /tmp mazarc-corners-[pid]]
file delete -force $scratch
file mkdir $scratch

set committed [file join [file dirname [file dirname [file normalize [info script]]]] sidemodel]

proc write_report {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# a report.json of signoff's form with the figures given
proc signoff_report {path verdict figures} {
    set pairs [lmap {key value} $figures {format {"%s": %s} $key $value}]
    write_report $path "{\"version\": 1, \"name\": \"made\", \"verdict\": \"$verdict\", \"figures\": {[join $pairs {, }]}, \"checks\": \[\]}\n"
}

set corners {tt_025C_1v80 ss_n40C_1v44 ff_100C_1v95}

test corners-medians-1 {the median of each corner asked, and the verdict} -body {
    set path [signoff_report [file join $scratch a report.json] "SIGNOFF PASS" \
        {kit_median_error_tt_025C_1v80_plain_pct 9.43 kit_median_error_ss_n40C_1v44_plain_pct 11.5 kit_median_error_ff_100C_1v95_plain_pct 8.25}]
    mazarc::corners::kit_medians $path $corners
} -result {verdict {SIGNOFF PASS} tt_025C_1v80 9.43 ss_n40C_1v44 11.5 ff_100C_1v95 8.25}

test corners-medians-2 {a corner without its figure fails} -body {
    set path [signoff_report [file join $scratch b report.json] "SIGNOFF PASS" {kit_median_error_tt_025C_1v80_plain_pct 9.43}]
    mazarc::corners::kit_medians $path $corners
} -returnCodes error -match glob -result {*b/report.json: no figure kit_median_error_ss_n40C_1v44_plain_pct}

test corners-medians-3 {a missing report fails} -body {
    mazarc::corners::kit_medians [file join $scratch none report.json] $corners
} -returnCodes error -match glob -result {*none/report.json is missing: run signoff on the full library first}

test corners-medians-4 {a garbled report fails} -body {
    set good [signoff_report [file join $scratch c report.json] "SIGNOFF PASS" {kit_median_error_tt_025C_1v80_plain_pct 9.43}]
    set text [mazarc::run::read_file $good]
    set path [write_report $good [string range $text 0 [expr {[string length $text] / 2}]]]
    mazarc::corners::kit_medians $path $corners
} -returnCodes error -match glob -result {*c/report.json: not JSON: *}

test corners-medians-5 {a figure that is not a percentage fails} -body {
    set path [signoff_report [file join $scratch d report.json] "SIGNOFF PASS" {kit_median_error_tt_025C_1v80_plain_pct "\"n/a\""}]
    mazarc::corners::kit_medians $path tt_025C_1v80
} -returnCodes error -match glob -result {*d/report.json: figure kit_median_error_tt_025C_1v80_plain_pct is not a percentage: n/a}

test corners-medians-6 {a report with no figures fails} -body {
    set path [write_report [file join $scratch e report.json] "{\"verdict\": \"SIGNOFF FAIL\"}"]
    mazarc::corners::kit_medians $path tt_025C_1v80
} -returnCodes error -match glob -result {*e/report.json: no verdict or figures}

# side models of three corners made from the committed tt ones under the other corners' names,
# with the ss copy's Vm raised by 10 mV, so that the columns can be told apart
proc corner_models {build committed} {
    foreach lib {hd hdll} {
        foreach cell {inv_8 xnor2_1} {
            set text [mazarc::run::read_file [file join $committed [mazarc::kit::cell_name $lib $cell]__tt_025C_1v80.lib]]
            foreach corner {tt_025C_1v80 ss_n40C_1v44 ff_100C_1v95} {
                set copy [string map [list tt_025C_1v80 $corner] $text]
                if {$corner eq "ss_n40C_1v44"} {
                    set copy [shift_vm $copy 0.010]
                }
                write_report [mazarc::noise::sidemodel_path $build $lib $corner $cell] $copy
            }
        }
    }
}

proc shift_vm {text shift} {
    set out {}
    set inside 0
    foreach line [split $text \n] {
        if {[regexp {^\s*vm \(} $line]} {
            set inside 1
        } elseif {$inside && [regexp {^(\s*values \(")([^"]*)("\);)$} $line -> head numbers tail]} {
            set line $head[join [lmap number [split $numbers ,] {expr {[string trim $number] + $shift}}] {, }]$tail
            set inside 0
        }
        lappend out $line
    }
    join $out \n
}

proc signoff_reports {build} {
    foreach {lib configuration median} {hd hd_full 9.43 hdll hdll_full 13.73} {
        signoff_report [file join $build signoff $configuration report.json] "SIGNOFF PASS" [concat {*}[lmap corner {tt_025C_1v80 ss_n40C_1v44 ff_100C_1v95} {
            list kit_median_error_${corner}_plain_pct $median
        }]]
    }
}

# Vm of the committed hd inv_8 side model, by hand from its own vm values line
proc hand_vm {path vdd} {
    set text [mazarc::run::read_file $path]
    regexp {vm \("vdd_34"\) \{\s*index_1 \("([^"]*)"\);\s*values \("([^"]*)"\)} $text -> axis values
    set axis [lmap number [split $axis ,] {string trim $number}]
    set values [lmap number [split $values ,] {string trim $number}]
    set low [lindex [lmap value $axis index [lsearch -all $axis *] {if {$value > $vdd + 1e-9} continue; set index}] end]
    set fraction [expr {($vdd - [lindex $axis $low]) / 0.05}]
    if {$fraction < 1e-9} {
        return [lindex $values $low]
    }
    expr {(1.0 - $fraction) * [lindex $values $low] + $fraction * [lindex $values $low+1]}
}

test corners-report-1 {Vm of hd inv_8 at each corner's own supply and at 1.0 V, by hand off the grid at 1.44 V, with the ss column 10 mV up} -body {
    set build [file join $scratch build1]
    corner_models $build $committed
    signoff_reports $build
    set path [mazarc::corners::run {hd hdll} $corners $build "made by the corners test"]
    set text [mazarc::run::read_file $path]
    regexp {\n\| hd \| inv_8 \| A to Y \| \(none\) \|([^\n]*)\|\n} $text -> cells
    set cells [lmap cell [split $cells |] {string trim $cell}]
    set model [file join $committed sky130_fd_sc_hd__inv_8__tt_025C_1v80.lib]
    set expected [list [hand_vm $model 1.8] [expr {[hand_vm $model 1.44] + 0.010}] [hand_vm $model 1.95] \
        [hand_vm $model 1.0] [expr {[hand_vm $model 1.0] + 0.010}] [hand_vm $model 1.0]]
    set differ {}
    foreach cell $cells want $expected {
        if {abs($cell - 1000.0 * $want) > 0.051} {
            lappend differ "$cell against [format %.2f [expr {1000.0 * $want}]]"
        }
    }
    list [llength $cells] $differ [regexp {\| hd \| 9.43% \| 9.43% \| 9.43% \| SIGNOFF PASS \|} $text] \
        [regexp -all {\n\| hdll \| xnor2_1 \|} $text]
} -result {6 {} 1 4}

test corners-report-2 {a missing side model of one corner fails, naming it} -body {
    set build [file join $scratch build2]
    corner_models $build $committed
    signoff_reports $build
    file delete [mazarc::noise::sidemodel_path $build hdll ff_100C_1v95 xnor2_1]
    mazarc::corners::run {hd hdll} $corners $build "made by the corners test"
} -returnCodes error -match glob -result {*sky130_fd_sc_hdll__xnor2_1__ff_100C_1v95.lib is missing: run bin/mazarc noise -corner ff_100C_1v95 first}

test corners-report-6 {a side model left out at a corner by signoff/pending reads left out there, and the other corners keep their Vm} -body {
    set build [file join $scratch build6]
    corner_models $build $committed
    signoff_reports $build
    file delete [mazarc::noise::sidemodel_path $build hdll ff_100C_1v95 xnor2_1]
    set pending [write_report [file join $scratch pending6] "mazarc:noise:hdll:xnor2_1:ff_100C_1v95  misses\n"]
    set path [mazarc::corners::run {hd hdll} $corners $build "made by the corners test" $pending]
    set text [mazarc::run::read_file $path]
    regexp {\n\| hdll \| xnor2_1 \| A to Y \| B \|([^\n]*)\|\n} $text -> cells
    set cells [lmap cell [split $cells |] {string trim $cell}]
    list [lindex $cells 2] [lindex $cells 5] [string is double -strict [lindex $cells 0]] [string is double -strict [lindex $cells 4]] \
        [regexp -all {\n\| hd \| xnor2_1 \|[^\n]*left out} $text]
} -result {{left out} {left out} 1 1 0}

test corners-report-3 {a side model of another corner under a corner's name fails} -body {
    set build [file join $scratch build3]
    corner_models $build $committed
    signoff_reports $build
    file copy -force [mazarc::noise::sidemodel_path $build hd tt_025C_1v80 inv_8] [mazarc::noise::sidemodel_path $build hd ss_n40C_1v44 inv_8]
    mazarc::corners::run {hd hdll} $corners $build "made by the corners test"
} -returnCodes error -match glob -result {*sky130_fd_sc_hd__inv_8__ss_n40C_1v44.lib: side model of corner tt_025C_1v80, expected ss_n40C_1v44}

test corners-report-4 {side models whose arc states differ between corners fail} -body {
    set build [file join $scratch build4]
    corner_models $build $committed
    signoff_reports $build
    set path [mazarc::noise::sidemodel_path $build hd ff_100C_1v95 xnor2_1]
    write_report $path [string map {{when : "!B"} {when : "!A"}} [mazarc::run::read_file $path]]
    mazarc::corners::run {hd hdll} $corners $build "made by the corners test"
} -returnCodes error -result {hd xnor2_1: the side models of the corners hold different arc states}

test corners-report-5 {a missing signoff report fails} -body {
    set build [file join $scratch build5]
    corner_models $build $committed
    signoff_reports $build
    file delete [file join $build signoff hdll_full report.json]
    mazarc::corners::run {hd hdll} $corners $build "made by the corners test"
} -returnCodes error -match glob -result {*hdll_full/report.json is missing: run signoff on the full library first}

# corners left out of sign-off by the pending list
test corners-left-out-1 {a row LIB_full:liberty:CORNER/present leaves that corner out of that configuration alone} -body {
    set path [write_report [file join $scratch pending] "# rows\nhd_full:liberty:ss_n40C_1v44/present  reason\nhd:liberty:ff_100C_1v95/present  reason\nhdll_full:liberty:ff_100C_1v95/present  reason\nhd_full:arcs:x  reason\n"]
    list [mazarc::corners::left_out $path hd_full] [mazarc::corners::left_out $path hdll_full] [mazarc::corners::left_out $path hd]
} -result {ss_n40C_1v44 ff_100C_1v95 ff_100C_1v95}

test corners-left-out-2 {a left-out corner has no median, and a figure for it fails} -body {
    set path [signoff_report [file join $scratch f report.json] "SIGNOFF OPEN" {kit_median_error_tt_025C_1v80_plain_pct 9.43}]
    set both [signoff_report [file join $scratch g report.json] "SIGNOFF OPEN" {kit_median_error_tt_025C_1v80_plain_pct 9.43 kit_median_error_ss_n40C_1v44_plain_pct 26.8}]
    list [mazarc::corners::kit_medians $path {tt_025C_1v80 ss_n40C_1v44} ss_n40C_1v44] \
        [catch {mazarc::corners::kit_medians $both {tt_025C_1v80 ss_n40C_1v44} ss_n40C_1v44} message] [string range $message [string first kit_median $message] end]
} -result {{verdict {SIGNOFF OPEN} tt_025C_1v80 9.43 ss_n40C_1v44 {left out}} 1 {kit_median_error_ss_n40C_1v44_plain_pct for a corner that signoff/pending leaves out}}

test corners-left-out-3 {a pending row naming a corner that the kit does not ship fails} -body {
    set path [write_report [file join $scratch pending_bad] "hd_full:liberty:nokit/present  reason\n"]
    mazarc::corners::left_out $path hd_full
} -returnCodes error -result {unknown corner 'nokit' (known: tt_025C_1v80, ss_n40C_1v44, ff_100C_1v95)}

file delete -force $scratch
cleanupTests
