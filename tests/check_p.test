package require tcltest
namespace import ::tcltest::*
set ::root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $::root src]
package require mazarc
source [file join [file dirname [info script]] common.tcl]

set scratch [file join /tmp mazarc-check-p-[pid]]
file delete -force $scratch
file mkdir $scratch
set build [file join $scratch build]

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# the 0.03 bound, just inside and just past, on both sides
test check_p-judge-1 {0.029 passes and 0.031 fails, above and below} -body {
    lmap {analytic simulated} {0.829 0.8 0.771 0.8 0.831 0.8 0.769 0.8} {
        dict get [mazarc::check_p::judge $analytic $simulated] pass
    }
} -result {1 1 0 0}

test check_p-judge-2 {a point outside the window is kept and not judged, and either value inside it judges} -body {
    lmap {analytic simulated} {0.97 0.96 0.55 0.58 0.59 0.61 0.96 0.94} {
        set judged [mazarc::check_p::judge $analytic $simulated]
        list [dict get $judged judged] [dict get $judged pass] [format %.3f [dict get $judged error]]
    }
} -result {{0 {} 0.010} {0 {} -0.030} {1 1 -0.020} {1 1 0.020}}

proc point_record {cell error judged} {
    set simulated 0.8
    dict create cell $cell arc {A to Y} when {} coupling input vdd 0.837 sigma 0.433 sigma_p {} \
        analytic [expr {$simulated + $error}] simulated $simulated error $error judged $judged \
        pass [expr {$judged ? abs($error) <= 0.03 : ""}]
}

test check_p-gate-1 {a check that judges no point fails} -body {
    mazarc::check_p::gate [list [point_record one 0.1 0] [point_record two 0.0 0]]
} -returnCodes error -result {no p point lies inside 0.6 < p < 0.95, so the check judged nothing}

test check_p-gate-2 {the worst miss is named, given first or last} -body {
    set small [point_record small 0.035 1]
    set large [point_record large -0.05 1]
    set passing [point_record passing 0.01 1]
    lmap records [list [list $small $large $passing] [list $passing $large $small]] {
        catch {mazarc::check_p::gate $records} message
        lindex [split $message ,] 0
    }
} -result {{2 of 3 judged p points miss 0.03} {2 of 3 judged p points miss 0.03}}

test check_p-gate-3 {the worst miss is the larger one in both orders} -body {
    set small [point_record small 0.035 1]
    set large [point_record large -0.05 1]
    lmap records [list [list $small $large] [list $large $small]] {
        catch {mazarc::check_p::gate $records} message
        regexp -inline {worst \S+} $message
    }
} -result {{{worst large}} {{worst large}}}

test check_p-gate-4 {judged points within the bound pass} -body {
    mazarc::check_p::gate [list [point_record one 0.029 1] [point_record two 0.1 0]]
} -result 1

# points off the grid
test check_p-off-grid-1 {a point at 0.11 of its interval passes, and at 0.09, outside the axis or garbled fails} -body {
    set axis {0.05 0.1 0.15 0.2}
    lmap value {0.1055 0.1045 0.2 x} {
        catch {mazarc::check_p::off_grid sigma $axis $value} message
        set message
    }
} -result {{} {sigma 0.1045 V lies at 0.09 of the interval 0.1 to 0.15 V, within a tenth of a grid point} {sigma 0.2 V lies outside the open axis 0.05 to 0.2 V} {sigma 'x' is not a number}}

# a small arc of two supplies for the lookups
proc small_arc {} {
    set arc [dict create related_pin A pin Y timing_type combinational when "" sense negative_unate \
        input_capacitance 0.016 output_capacitance 0.007 fo4_capacitance 0.071 vdd {0.8 0.85} no_pair {} \
        sigma {0.3 0.35 0.4 0.45} flip_limit 3.0 vm {0.368 0.391} \
        p_thermal_vdd {0.8 0.85} p_thermal_sigma {0.3 0.35 0.4 0.45} \
        p_supply_vdd {0.8 0.85} p_supply_sigma {0.3 0.325 0.35 0.4 0.45} p_supply_sigma_p {0.2 0.3 0.4}]
    return $arc
}

test check_p-point-1 {sigma and sigma_p within 5 mV of each other fail, since a swap would not show} -body {
    mazarc::check_p::check_point [small_arc] 0.837 {coupling supply sigma 0.333 sigma_p 0.336 copies 2 name {}}
} -returnCodes error -result {A to Y, supply coupling at Vdd 0.837 V: sigma 0.333 V and sigma_p 0.336 V are equal, so a swap of the two would not show}

test check_p-point-2 {the Vdd of a point must lie off the grid too} -body {
    mazarc::check_p::check_point [small_arc] 0.803 {coupling output sigma 0.333 sigma_p {} copies 2 name {}}
} -returnCodes error -result {A to Y, output coupling at Vdd 0.803 V: Vdd 0.803 V lies at 0.06 of the interval 0.8 to 0.85 V, within a tenth of a grid point}

test check_p-point-3 {each point is judged on the axes of the table it reads} -body {
    list [catch {mazarc::check_p::check_point [small_arc] 0.837 {coupling output sigma 0.327 sigma_p {} copies 2 name {}}} thermal] \
        [catch {mazarc::check_p::check_point [small_arc] 0.837 {coupling supply sigma 0.327 sigma_p 0.25 copies 2 name {}}} supply] $supply
} -result {0 1 {A to Y, supply coupling at Vdd 0.837 V: sigma 0.327 V lies at 0.08 of the interval 0.325 to 0.35 V, within a tenth of a grid point}}

# output states: Vm 0.38502 V at 0.837 V, so with sigma 0.4 V a low output reads correct with
# 1 - Q(0.9626) = 0.8321 and a high one with 1 - Q(1.1299) = 0.8708 under output noise
test check_p-halves-1 {input noise on a negative arc swaps the two output states, and on a positive one not} -body {
    set point {coupling output sigma 0.4 sigma_p {} copies 2 name {}}
    set output [mazarc::check_p::halves [small_arc] 0.837 $point]
    set negative [mazarc::check_p::halves [small_arc] 0.837 [dict replace $point coupling input]]
    set positive [mazarc::check_p::halves [dict replace [small_arc] sense positive_unate] 0.837 [dict replace $point coupling input]]
    lmap halves [list $output $negative $positive] {
        format "%.4f %.4f" [dict get $halves low] [dict get $halves high]
    }
} -result {{0.8321 0.8708} {0.8708 0.8321} {0.8321 0.8708}}

# the point list
test check_p-points-1 {the committed list loads, with the sample sets at 0.3167 V and 0.837 V, and the full sets at 0.537 V as well} -body {
    set spec [mazarc::check_p::load_points [file join $::root tests cases pnoise_points.tcl]]
    list [dict get $spec copies] [mazarc::check_p::supplies $spec sample] [llength [mazarc::check_p::state_points $spec sample 0.837]] \
        [llength [mazarc::check_p::state_points $spec sample 0.3167]] [mazarc::check_p::supplies $spec full]
} -result {2 {0.3167 0.837} 5 5 {0.3167 0.537 0.837}}

test check_p-points-2 {a missing list, a set without a key or a supply point, a supply point that is no pair and an unknown mode fail} -setup {
    set broken [file join $scratch broken.tcl]
    set empty [file join $scratch empty.tcl]
    set single [file join $scratch single.tcl]
    set unknown [file join $scratch unknown.tcl]
    write_text $broken {dict create copies 2 sets {{vdd 0.837 input 0.433 output 0.362 modes sample}} extra {}}
    write_text $empty {dict create copies 2 sets {{vdd 0.837 input 0.433 output 0.362 supply {} modes sample}} extra {}}
    write_text $single {dict create copies 2 sets {{vdd 0.837 input 0.433 output 0.362 supply {{0.313 0.347} 0.1833} modes sample}} extra {}}
    write_text $unknown {dict create copies 2 sets {{vdd 0.837 input 0.433 output 0.362 supply {{0.313 0.347}} modes nightly}} extra {}}
} -body {
    lmap path [list [file join $scratch none.tcl] $broken $empty $single $unknown] {
        catch {mazarc::check_p::load_points $path} message
        string map [list $::scratch/ {}] $message
    }
} -result {{none.tcl: point list is missing} {broken.tcl: a set without supply: vdd 0.837 input 0.433 output 0.362 modes sample} {empty.tcl: a set without supply points: vdd 0.837 input 0.433 output 0.362 supply {} modes sample} {single.tcl: a supply point of a set is a sigma and a sigma_p, not '0.1833'} {unknown.tcl: mode 'nightly' of a set is neither sample nor full}}

# plans on the committed side model of hd inv_8
proc inv_plan {extra} {
    set spec [dict replace [mazarc::check_p::load_points [file join $::root tests cases pnoise_points.tcl]] extra [list $extra]]
    set cells [mazarc::noise::cells {hd {inv_8}} tt_025C_1v80 $::build 1]
    set model [mazarc::sidemodel::read [file join $::root sidemodel sky130_fd_sc_hd__inv_8__tt_025C_1v80.lib]]
    mazarc::check_p::plan $spec sample $cells [dict create hd [dict create inv_8 $model]] tt_025C_1v80
}

test check_p-plan-1 {an extra point joins the deck of its arc state and supply, and one that meets no arc state fails} -body {
    set good {name extra lib hd cell inv_8 related_pin A pin Y when {} coupling supply vdd 0.837 sigma 0.283 sigma_p 0.274 copies 8}
    set decks [inv_plan $good]
    set own [lsearch -inline -index 1 [lmap deck $decks {list $deck [dict get $deck vdd]}] 0.837]
    list [llength $decks] [llength [dict get [lindex [dict get [lindex $own 0] states] 0] points]] \
        [catch {inv_plan [dict replace $good related_pin B]} message] $message
} -result {2 6 1 {extra point extra names no arc state of hd inv_8: B to Y when ''}}

test check_p-plan-2 {the fault's own list plans one deck of its eight copies, with no energy deck and no cross-check} -body {
    set spec [mazarc::check_p::load_points [file join $::root tests cases pnoise_fault_points.tcl]]
    set cells [mazarc::noise::cells {hdll {inv_8}} tt_025C_1v80 $::build 1]
    set model [mazarc::sidemodel::read [file join $::root sidemodel sky130_fd_sc_hdll__inv_8__tt_025C_1v80.lib]]
    set decks [mazarc::check_p::plan $spec sample $cells [dict create hdll [dict create inv_8 $model]] tt_025C_1v80]
    set points [dict get [lindex [dict get [lindex $decks 0] states] 0] points]
    list [llength $decks] [lmap point $points {dict get $point name}] [lmap point $points {dict get $point copies}] \
        [mazarc::check_p::has_output [lindex $decks 0]] [mazarc::check_p::crosscheck_deck $spec $decks]
} -result {1 linear_sum_fault 8 0 {}}

# the committed hd inv_8 model with its Vdd axis cut to start at 0.85 V, above the sample sets' 0.3167 V
# and 0.837 V
test check_p-plan-3 {an arc state whose Vdd axis starts above the set's Vdd is left out of the plan and listed} -body {
    set spec [mazarc::check_p::load_points [file join $::root tests cases pnoise_points.tcl]]
    set cells [mazarc::noise::cells {hd {inv_8}} tt_025C_1v80 $::build 1]
    set model [mazarc::sidemodel::read [file join $::root sidemodel sky130_fd_sc_hd__inv_8__tt_025C_1v80.lib]]
    set arc [lindex [dict get $model arcs] 0]
    set first [lsearch -real -exact [dict get $arc vdd] 0.85]
    foreach key {vdd vm vil vih vol voh nml nmh vmp_low vmp_high vmp_later_low vmp_later_high fall_low fall_high} {
        dict set arc $key [lrange [dict get $arc $key] $first end]
    }
    dict set model arcs [list $arc]
    set decks [mazarc::check_p::plan $spec sample $cells [dict create hd [dict create inv_8 $model]] tt_025C_1v80]
    list [llength $decks] $mazarc::check_p::below
} -result {0 {{hd inv_8 {A to Y} {} 0.3167 0.85} {hd inv_8 {A to Y} {} 0.837 0.85}}}

# hold time
test check_p-hold-1 {five times the longest crossing, in either order, and never below 1 ns} -body {
    set deck {name deck}
    list [dict get [mazarc::check_p::hold_result $deck {{crossing 2e-6 reach 0.1} {crossing 7e-6 reach 0.7}}] hold] \
        [dict get [mazarc::check_p::hold_result $deck {{crossing 7e-6 reach 0.7} {crossing 2e-6 reach 0.1}}] hold] \
        [dict get [mazarc::check_p::hold_result $deck {{crossing 1e-11 reach 0.1} {crossing 2e-11 reach 0.7}}] hold]
} -result {3.5e-5 3.5e-5 1e-9}

test check_p-hold-2 {no crossing within the horizon leaves no hold, and a missing measure fails} -body {
    list [mazarc::check_p::hold_result {name deck} {{crossing 2e-6 reach 0.1} {crossing -1 reach 0.5}}] \
        [catch {mazarc::check_p::hold_result {name deck} {{crossing 2e-6}}} message] $message
} -result {{hold {} crossing {}} 1 {deck: no reach in the hold measure}}

# counting, on a made-up deck of one inverter state with one output point of one copy
proc made_deck {} {
    set bench [dict create lib hd cell sky130_fd_sc_hd__inv_8 related_pin A pin Y sense negative_unate sides {} when {}]
    dict create name made lib hd cell sky130_fd_sc_hd__inv_8 vdd 0.837 hold 3e-5 \
        states [list [dict create bench $bench arc [small_arc] points {{coupling output sigma 0.362 sigma_p {} copies 1 name {}}}]]
}

proc made_instant {reference sample} {
    dict create reference_0 $reference charge_0 -3e-14 tail_0 -1e-18 sample_0 $sample
}

test check_p-count-1 {correct instants counted by output state, the input high on even instants} -body {
    set ::mazarc::check_p::instants 4
    set measured [list [made_instant 0.001 0.2] [made_instant 0.836 0.9] [made_instant 0.0 0.5] [made_instant 0.837 0.3]]
    set result [lindex [mazarc::check_p::count [made_deck] $measured] 0]
    dict get $result tally
} -cleanup {
    set ::mazarc::check_p::instants 2000
} -result {low {samples 2 correct 1} high {samples 2 correct 1}}

# an energy deck: 30 fC a hold from a 0.837 V supply is 25.11 fJ a switching step, and a tail of
# 1 aC over the last tenth of the hold is 0.00837 fJ of leakage over the whole hold
test check_p-count-3 {supply energy a switching step from the charge of every hold, with and without leakage} -body {
    set ::mazarc::check_p::energy_instants 2
    set measured [list [made_instant 0.001 0.2] [made_instant 0.836 0.9]]
    set energy [dict get [lindex [mazarc::check_p::count [made_deck] $measured energy] 0] energy]
    format "%.4f %.4f" [dict get $energy e_total] [dict get $energy e_switching]
} -cleanup {
    set ::mazarc::check_p::energy_instants 20
} -result {25.1100 25.1016}

test check_p-count-2 {a noiseless output on the wrong side, a missing measure and a short run fail} -body {
    set ::mazarc::check_p::instants 2
    set found {}
    foreach measured [list [list [made_instant 0.5 0.2] [made_instant 0.836 0.9]] \
            [list [made_instant 0.001 0.2] [dict remove [made_instant 0.836 0.9] sample_0]] \
            [list [made_instant 0.001 0.2]]] {
        catch {mazarc::check_p::count [made_deck] $measured} message
        lappend found $message
    }
    set found
} -cleanup {
    set ::mazarc::check_p::instants 2000
} -match glob -result {{made, * at Vdd 0.837 V: the noiseless output reads 0.5 V at the end of instant 0, not low, so it has not settled within the hold of 3e-05 s} {made: no sample_0 at instant 1} {made: 1 instants measured, not 2}}

test check_p-run-1 {a missing side model fails} -body {
    mazarc::check_p::run {hd {inv_8}} tt_025C_1v80 [file join $scratch missing] test sample [file join $::root tests cases pnoise_points.tcl]
} -returnCodes error -result "[file join $scratch missing sidemodel sky130_fd_sc_hd__inv_8__tt_025C_1v80.lib]: missing, run bin/mazarc noise first"

# one short p deck of hd inv_8, run twice with its seed and once with another
proc short_deck {seed_name} {
    set cells [mazarc::noise::cells {hd {inv_8}} tt_025C_1v80 $::build 1]
    set bench [lindex [dict get [dict get $cells {hd inv_8}] benches] 0]
    set model [mazarc::sidemodel::read [file join $::root sidemodel sky130_fd_sc_hd__inv_8__tt_025C_1v80.lib]]
    set arc [lindex [dict get $model arcs] 0]
    set points {{coupling input sigma 0.433 sigma_p {} copies 1 name {}} {coupling output sigma 0.362 sigma_p {} copies 1 name {}}}
    dict create name $seed_name lib hd cell sky130_fd_sc_hd__inv_8 vdd 0.837 hold 3.2e-5 \
        states [list [dict create bench $bench arc $arc points $points]]
}

proc short_run {deck root {kind trrandom}} {
    set ::mazarc::check_p::instants 40
    try {
        set text [mazarc::check_p::deck_text $deck $kind]
        set points [lindex [mazarc::check_p::settings $kind] 0]
        set measured [dict get [quiet_batch_in [list [dict create name [dict get $deck name] text $text points $points]] $root] [dict get $deck name]]
        list $text $measured [mazarc::check_p::count $deck $measured $kind]
    } finally {
        set ::mazarc::check_p::instants 2000
    }
}

# progress lines of the runner are kept out of the test log
namespace eval capture {
    proc initialize {handle mode} {
        return {initialize finalize write}
    }
    proc finalize {handle} {}
    proc write {handle bytes} {
        return ""
    }
    namespace export *
    namespace ensemble create
}

proc quiet_batch_in {jobs root} {
    chan push stdout capture
    try {
        return [mazarc::run::batch $jobs -root $root -workers 1]
    } finally {
        chan pop stdout
    }
}

test check_p-deck-1 {one seed option, a trrandom source a copy held for the hold, and one measure line a hold} -body {
    set text [mazarc::check_p::deck_text [short_deck hd/inv_8/p_noise_0.837]]
    list [regexp -all -line {^\.options seed=[0-9]+ trtol=100$} $text] [regexp -all {trrandom\(2 \{hold\} \{delay\} } $text] \
        [regexp -all -line {^xcopy_} $text] [regexp -all -line {^xreference_} $text] [regexp -inline -line {^while .*$} $text] \
        [regexp -all {integ} $text]
} -result {1 2 1 1 {{while instant < 2000}} 0}

test check_p-deck-2 {an energy deck holds the references alone, at the default trtol, and integrates their supply current} -body {
    set text [mazarc::check_p::deck_text [short_deck hd/inv_8/p_noise_0.837] energy]
    list [regexp -all -line {^\.options seed=[0-9]+ trtol=7$} $text] [regexp -all {trrandom\(} $text] \
        [regexp -all -line {^xcopy_} $text] [regexp -all -line {^xreference_} $text] [regexp -inline -line {^while .*$} $text] \
        [regexp -all -line {^let charge_r0 = integ\(i\(vsupply_r0\)\)$} $text]
} -result {1 0 0 1 {{while instant < 20}} 1}

test check_p-deck-3 {an unknown deck kind fails} -body {
    mazarc::check_p::deck_text [short_deck hd/inv_8/p_noise_0.837] gaussian
} -returnCodes error -result {deck kind 'gaussian' is neither trrandom, trnoise nor energy}

test check_p-repeat-1 {one p deck run twice gives identical samples, and another seed different ones} -body {
    lassign [short_run [short_deck hd/inv_8/p_noise_0.837] [file join $scratch first]] first_text first first_results
    lassign [short_run [short_deck hd/inv_8/p_noise_0.837] [file join $scratch second]] second_text second second_results
    lassign [short_run [short_deck other/seed] [file join $scratch third]] third_text third
    set tallies [lmap results [list $first_results $second_results] {
        lmap result $results {dict get $result tally}
    }]
    list [expr {$first eq $second}] [expr {$first eq $third}] [expr {[lindex $tallies 0] eq [lindex $tallies 1]}]
} -result {1 0 1}

# hand count from the raw sample file: the input is high on even instants, so inv_8's output is
# low there, and a sample is correct when it lies on the same side of Vm
test check_p-hand-1 {correct instants counted from measure.txt by hand equal the check's count} -body {
    set deck [short_deck hd/inv_8/p_noise_0.837]
    lassign [short_run $deck [file join $scratch hand]] text measured results
    set vm [mazarc::sidemodel::vdd_value [dict get [lindex [dict get $deck states] 0] arc] vm 0.837]
    set files [glob [file join $scratch hand cache * measure.txt]]
    set hand {0 0}
    foreach line [split [string trim [read_text [lindex $files 0]]] \n] {
        regexp {point = (\d+) } $line -> instant
        regexp {sample_0 = (\S+)} $line -> input_copy
        regexp {sample_1 = (\S+)} $line -> output_copy
        set low [expr {$instant % 2 == 0}]
        foreach value [list $input_copy $output_copy] position {0 1} {
            if {($value < $vm) == $low} {
                lset hand $position [expr {[lindex $hand $position] + 1}]
            }
        }
    }
    set counted [lmap result $results {
        set tally [dict get $result tally]
        expr {[dict get $tally low correct] + [dict get $tally high correct]}
    }]
    list [llength $files] [expr {$hand eq $counted}] [expr {[lindex $hand 0] < 40 && [lindex $hand 1] < 40}]
} -result {1 1 1}

# E of the noiseless reference against half of C_fo4 Vdd^2 by hand: 0.5 * 72.47 fF * 0.837^2 = 25.38 fJ
test check_p-energy-1 {supply energy a switching step within 10% of half C_fo4 Vdd^2} -body {
    set deck [short_deck hd/inv_8/p_noise_0.837]
    lassign [short_run $deck [file join $scratch energy] energy] text measured results
    set arc [dict get [lindex [dict get $deck states] 0] arc]
    set hand [expr {0.5 * [dict get $arc fo4_capacitance] * 1e3 * 0.837 * 0.837}]
    set energy [dict get [lindex $results 0] energy]
    list [format %.2f $hand] [expr {abs([dict get $energy e_total] / $hand - 1.0) < 0.1}] \
        [expr {[dict get $energy e_switching] <= [dict get $energy e_total]}]
} -result {25.38 1 1}

file delete -force $scratch
cleanupTests
