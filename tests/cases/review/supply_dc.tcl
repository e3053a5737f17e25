# Supply-noise p of the side models against a DC integration over the transistors: every combinational
# arc state of the twelve noise cells has its output swept against VPWR at each Vdd of its p_supply
# table, and both output states are integrated over the supply noise with the output noise added, at
# every grid point of the table. Prints one row a library and Vdd band, then the totals. Run from the
# repository root:
#     tclsh tests/cases/review/supply_dc.tcl BUILD CORNER
set root [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]]
lappend auto_path [file join $root src]
package require mazarc

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh tests/cases/review/supply_dc.tcl BUILD CORNER"
    exit 2
}
lassign $argv build corner
set build [file normalize $build]
set started [clock milliseconds]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] mazarc-supply-dc-[pid]]
set names {inv_8 xnor2_1 o2bb2ai_1 mux2i_1 nand3b_4 einvp_1}
set chosen [dict create hd $names hdll $names]
set step 0.01
set low_end -2.5
set rise 3.0
set window {0.6 0.95}
set bound 0.03
set bands {{0.35 "0.3 to 0.35 V"} {0.45 "0.4 to 0.45 V"} {0.6 "0.5 to 0.6 V"} {1.0 "0.65 to 1.0 V"} {inf "above 1.0 V"}}

proc fail {message} {
    global scratch
    file delete -force $scratch
    puts stderr "supply_dc: $message"
    exit 1
}

# 0.5 erfc(x) is tabulated from -6 to 6 in steps of 0.001 and read linearly, which keeps it within
# 1e-6 of the function; ::mazarc::noise::erfc takes 10 to 35 us a call, and a corner needs about
# 45 million values
set table_step 0.001
set table_end 6.0
set half_erfc {}
for {set i 0} {$i <= round(2 * $table_end / $table_step)} {incr i} {
    lappend half_erfc [expr {0.5 * [::mazarc::noise::erfc [expr {$i * $table_step - $table_end}]]}]
}

proc half_erfc {x} {
    global half_erfc table_step table_end
    set position [expr {($x + $table_end) / $table_step}]
    set last [expr {[llength $half_erfc] - 1}]
    if {$position <= 0} {
        return [lindex $half_erfc 0]
    }
    if {$position >= $last} {
        return [lindex $half_erfc end]
    }
    set i [expr {int($position)}]
    set fraction [expr {$position - $i}]
    expr {(1.0 - $fraction) * [lindex $half_erfc $i] + $fraction * [lindex $half_erfc [expr {$i + 1}]]}
}

# the chance that each output sample reads on the wrong side of Vm once the output noise is added
proc wrong_list {outputs vm sigma high} {
    set scale [expr {($high ? -1.0 : 1.0) / (sqrt(2.0) * $sigma)}]
    lmap output $outputs {
        half_erfc [expr {($vm - $output) * $scale}]
    }
}

proc sample_count {vdd} {
    global step low_end rise
    expr {round(($vdd + $rise - $low_end) / $step) + 1}
}

# trapezoid weights of the supply noise on the samples within eight sigma_p of Vdd, as the first
# sample and the weights from there
proc noise_weights {vdd sigma_p} {
    global step low_end
    set count [sample_count $vdd]
    set first [expr {max(0, int(ceil(($vdd - 8.0 * $sigma_p - $low_end) / $step)))}]
    set last [expr {min($count - 1, int(floor(($vdd + 8.0 * $sigma_p - $low_end) / $step)))}]
    set scale [expr {1.0 / ($sigma_p * sqrt(2.0 * acos(-1)))}]
    set weights {}
    for {set k $first} {$k <= $last} {incr k} {
        set v [expr {$low_end + $k * $step - $vdd}]
        set width [expr {($k == 0 || $k == $count - 1) ? 0.5 * $step : $step}]
        lappend weights [expr {$width * $scale * exp(-0.5 * ($v / $sigma_p) ** 2)}]
    }
    list $first $weights
}

proc read_curve {path vdd} {
    global step low_end rise
    if {![file isfile $path]} {
        fail "$path: missing, ngspice wrote no curve"
    }
    set channel [open $path]
    set numbers [read $channel]
    close $channel
    set count [sample_count $vdd]
    if {[llength $numbers] != 2 * $count} {
        fail "$path: [expr {[llength $numbers] / 2}] samples, expected $count"
    }
    set outputs {}
    foreach {supply output} $numbers {
        lappend outputs $output
    }
    if {abs([lindex $numbers 0] - $low_end) > 1e-6 || abs([lindex $numbers end-1] - $vdd - $rise) > 1e-6} {
        fail "$path: VPWR runs from [lindex $numbers 0] to [lindex $numbers end-1] V, expected $low_end to [expr {$vdd + $rise}] V"
    }
    return $outputs
}

# error of one output state from the wrong readings of its samples, for sigma_p = 0 at VPWR = Vdd
proc state_error {outputs wrong vdd vm sigma sigma_p high} {
    global step low_end weights
    if {$sigma_p == 0} {
        set position [expr {($vdd - $low_end) / $step}]
        set i [expr {min(int($position), [llength $outputs] - 2)}]
        set fraction [expr {$position - $i}]
        set output [expr {(1.0 - $fraction) * [lindex $outputs $i] + $fraction * [lindex $outputs [expr {$i + 1}]]}]
        return [lindex [wrong_list [list $output] $vm $sigma $high] 0]
    }
    if {![dict exists $weights $vdd $sigma_p]} {
        dict set weights $vdd $sigma_p [noise_weights $vdd $sigma_p]
    }
    lassign [dict get $weights $vdd $sigma_p] first near
    set sum 0.0
    foreach weight $near value [lrange $wrong $first [expr {$first + [llength $near] - 1}]] {
        set sum [expr {$sum + $weight * $value}]
    }
    return $sum
}

proc band_of {vdd} {
    global bands
    foreach band $bands {
        if {$vdd <= [lindex $band 0] + 1e-9} {
            return [lindex $band 1]
        }
    }
}

proc point_text {lib cell arc vdd sigma sigma_p} {
    format "%s %s %s at %g V, sigma %g V, sigma_p %g V" $lib $cell [::mazarc::sidemodel::describe $arc] $vdd $sigma $sigma_p
}

proc tally {key miss difference point} {
    global tallies
    if {![dict exists $tallies $key]} {
        dict set tallies $key [dict create judged 0 misses 0 worst 0.0 where ""]
    }
    dict with tallies $key {
        incr judged
        incr misses $miss
        if {abs($difference) > abs($worst)} {
            set worst $difference
            set where $point
        }
    }
}

# side models and the Vdd points of every arc state
set left [::mazarc::noise::left_out [file join $root signoff pending] $corner]
set cells [::mazarc::noise::cells $chosen $corner $build 0]
set absent {}
set work {}
dict for {key entry} $cells {
    lassign $key lib cell
    set path [::mazarc::noise::sidemodel_path $build $lib $corner $cell]
    if {![file isfile $path]} {
        if {![dict exists $left $key]} {
            fail "$path: missing, run bin/mazarc noise at $corner first"
        }
        lappend absent "$lib $cell: no side model at $corner (left out by signoff/pending), not compared"
        continue
    }
    set model [::mazarc::sidemodel::read $path]
    set states {}
    foreach bench [dict get $entry benches] {
        set arc [::mazarc::sidemodel::find_arc $model [dict get $bench related_pin] [dict get $bench pin] [dict get $bench when]]
        set supplies [lmap vdd [dict get $arc vdd] {
            if {[lsearch -exact -real [dict get $arc p_supply_vdd] $vdd] < 0} continue
            set vdd
        }]
        if {![llength $supplies]} {
            fail "$path: [::mazarc::sidemodel::describe $arc] has no Vdd on both its vm and its p_supply axes"
        }
        lappend states [dict create bench $bench arc $arc supplies $supplies]
    }
    dict set work $key $states
}

# DC curves, one deck a cell
set env(OMP_NUM_THREADS) 1
file mkdir $scratch
set curves {}
dict for {key states} $work {
    lassign $key lib cell
    set folder [file join $scratch $lib $cell]
    file mkdir $folder
    # every sweep starts with no plot kept, so that a failed dc leaves its curve unwritten instead of
    # writing the one before
    set lines {}
    set files {}
    foreach state $states index [lsearch -all $states *] {
        set bench [dict get $state bench]
        foreach vdd [dict get $state supplies] {
            foreach level {0 1} {
                set name curve_[llength $files].txt
                lappend files [list $index $vdd $level [file join $folder $name]]
                lappend lines "destroy all" {*}[::mazarc::noise::input_alters $bench $vdd [expr {$level ? $vdd : 0}]] \
                    "dc vsupply $low_end [::mazarc::noise::number [expr {$vdd + $rise}]] $step" \
                    "wrdata $name v([dict get $bench pin])"
            }
        }
    }
    set values [::mazarc::noise::deck_values [lmap state $states {dict get $state bench}] $lines]
    set deck [file join $folder supply_dc.sp]
    set channel [open $deck w]
    puts -nonewline $channel [::mazarc::deck::fill [::mazarc::deck::template supply_flip] $values]
    close $channel
    cd $folder
    set status [catch {exec ngspice -b $deck >& [file join $folder ngspice.log]} message]
    cd $root
    if {$status} {
        set channel [open [file join $folder ngspice.log]]
        set log [split [string trim [read $channel]] \n]
        close $channel
        set errors [lsearch -all -inline -nocase $log *error*]
        if {![llength $errors]} {
            set errors [lrange $log end-9 end]
        }
        fail "ngspice failed on $lib $cell ($message):\n[join [lrange $errors 0 9] \n]"
    }
    foreach file $files {
        lassign $file index vdd level path
        dict set curves $key $index $vdd $level [read_curve $path $vdd]
    }
}

# integration and comparison at every grid point
set tallies {}
set weights {}
dict for {key states} $work {
    lassign $key lib cell
    foreach state $states index [lsearch -all $states *] {
        set arc [dict get $state arc]
        set low_level [expr {[dict get $arc sense] eq "positive_unate" ? 0 : 1}]
        foreach vdd [dict get $state supplies] {
            set vm [::mazarc::sidemodel::vdd_value $arc vm $vdd]
            set low [dict get $curves $key $index $vdd $low_level]
            set high [dict get $curves $key $index $vdd [expr {1 - $low_level}]]
            set row [list $corner $lib [band_of $vdd]]
            foreach sigma [dict get $arc p_supply_sigma] {
                set wrong_low [wrong_list $low $vm $sigma 0]
                set wrong_high [wrong_list $high $vm $sigma 1]
                foreach sigma_p [dict get $arc p_supply_sigma_p] {
                    set error_low [state_error $low $wrong_low $vdd $vm $sigma $sigma_p 0]
                    set error_high [state_error $high $wrong_high $vdd $vm $sigma $sigma_p 1]
                    set dc [expr {1.0 - 0.5 * ($error_low + $error_high)}]
                    set table [::mazarc::sidemodel::p_supply_value $arc $vdd $sigma $sigma_p]
                    set judged 0
                    foreach p [list $dc $table] {
                        if {$p > [lindex $window 0] && $p < [lindex $window 1]} {
                            set judged 1
                        }
                    }
                    if {!$judged} {
                        continue
                    }
                    set error [expr {$table - $dc}]
                    set where [point_text $lib $cell $arc $vdd $sigma $sigma_p]
                    set miss [expr {abs($error) > $bound}]
                    tally $row $miss $error $where
                    tally $corner $miss $error $where
                }
            }
        }
    }
}
file delete -force $scratch

puts "| corner | library | Vdd | judged points | misses over $bound | worst error (table - DC) | at |"
puts "|---|---|---|---|---|---|---|"
foreach lib [dict keys $chosen] {
    foreach band $bands {
        set row [list $corner $lib [lindex $band 1]]
        if {![dict exists $tallies $row]} {
            continue
        }
        dict with tallies $row {
            puts [format "| %s | %s | %s | %d | %d | %+.4f | %s |" $corner $lib [lindex $band 1] $judged $misses $worst $where]
        }
    }
}
puts ""
foreach line $absent {
    puts $line
}
if {[dict exists $tallies $corner]} {
    dict with tallies $corner {
        puts [format "%s: %d judged points, %d misses over %g, worst %+.4f at %s" $corner $judged $misses $bound $worst $where]
    }
} else {
    puts "$corner: no judged point"
}
puts [format "wall time %.0f s" [expr {([clock milliseconds] - $started) / 1000.0}]]
