source [file join [file dirname [info script]] common.tcl]

set scratch [file join /tmp mazarc-check-vm-[pid]]
file delete -force $scratch
file mkdir $scratch

# the 15 mV bound, just inside and just past, on both sides
test check_vm-judge-1 {14.9 mV passes and 15.1 mV fails, above and below} -body {
    lmap {model measured} {0.8149 0.8 0.7851 0.8 0.8151 0.8 0.7849 0.8} {
        dict get [mazarc::check_vm::judge $model $measured] pass
    }
} -result {1 1 0 0}

test check_vm-worst-1 {the larger error wins, given first or last, whatever its sign} -body {
    set small {error 0.002}
    set large {error -0.009}
    list [dict get [mazarc::check_vm::worst [list $small $large]] error] [dict get [mazarc::check_vm::worst [list $large $small]] error]
} -result {-0.009 -0.009}

test check_vm-worst-2 {no results fail} -body {
    mazarc::check_vm::worst {}
} -returnCodes error -result {no results to judge}

# playback supplies
set axis [mazarc::noise::vdd_grid]

test check_vm-supplies-1 {the fixed list lies off the grid, with one in the last interval} -body {
    mazarc::check_vm::playback_supplies $axis $mazarc::check_vm::supplies
} -result {0.512 1.137 1.537 1.923}

test check_vm-supplies-2 {too few, on the grid, outside the axis and none in the last interval all fail} -body {
    lmap supplies {{0.512 1.923} {0.512 1.803 1.923} {0.512 1.137 1.96} {0.512 1.137 1.537}} {
        catch {mazarc::check_vm::playback_supplies $::axis $supplies} message
        set message
    }
} -result {{Vm playback needs three supplies or more on the axis 0.3 to 1.95 V, got 2} {playback supply 1.803 V lies within 5 mV of the grid supply 1.8 V} {playback supply 1.96 V lies outside the open axis 0.3 to 1.95 V} {no playback supply lies in the last interval 1.9 to 1.95 V}}

# an axis that starts at 0.55 V, as at ss_n40C_1v44 where the lower supplies have no unity-gain pair around Vm
test check_vm-supplies-3 {a supply below the axis start is not played back, and three must remain} -body {
    set short [mazarc::noise::grid 0.55 1.95 0.05]
    set shorter [mazarc::noise::grid 1.2 1.95 0.05]
    list [mazarc::check_vm::playback_supplies $short $mazarc::check_vm::supplies] \
        [catch {mazarc::check_vm::playback_supplies $shorter $mazarc::check_vm::supplies} message] $message
} -result {{1.137 1.537 1.923} 1 {Vm playback needs three supplies or more on the axis 1.2 to 1.95 V, got 2}}

# bisection results
test check_vm-bisection-1 {no unity gain, a bracket without a sign change and a missing measure fail} -body {
    list [catch {mazarc::check_vm::bisection_result deck 0.3 {pair 0 vm 0 low_difference 0 high_difference 0}} none] $none \
        [catch {mazarc::check_vm::bisection_result deck 1.8 {pair 1 vm 0.8 low_difference 0.3 high_difference 0.2}} same] $same \
        [catch {mazarc::check_vm::bisection_result deck 1.8 {pair 1 vm 0.8 low_difference 0.3}} missing] $missing \
        [mazarc::check_vm::bisection_result deck 1.8 {pair 1 vm 0.8 low_difference 0.3 high_difference -0.2}]
} -result {1 {deck at Vdd 0.3 V: the gain never reaches unity, so there is no bracket} 1 {deck at Vdd 1.8 V: Vout - Vin is 0.3 V and 0.2 V at the ends of the bracket, so it holds no crossing} 1 {deck at Vdd 1.8 V: no high_difference in the measure} 0.8}

test check_vm-deck-1 {each point sweeps afresh for its bracket and then bisects} -body {
    set view [mazarc::flow::cell_view hd inv_8 [file join $scratch build]]
    set arc [lindex [dict get $view arcs] 0]
    set bench [mazarc::noise::bench hd tt_025C_1v80 $view $arc [lindex [dict get $arc states] 0]]
    set text [mazarc::check_vm::bisection_deck [list $bench] {{1.923 0.512}}]
    list [regexp -all -inline -line {^dc .*$} $text] [regexp -all -line {^repeat 30$} $text] \
        [regexp -all -inline -line {^echo .*$} $text]
} -result {{{dc vinput_A 0 1.923 0.001} {dc vinput_A 0 0.512 0.001}} 2 {{echo "point = 0 pair = $pair vm = $middle low_difference = $low_difference high_difference = $high_difference" >> measure.txt} {echo "point = 1 pair = $pair vm = $middle low_difference = $low_difference high_difference = $high_difference" >> measure.txt}}}

# p read-back
test check_vm-p-judge-1 {0.0299 passes and 0.0301 fails, above and below} -body {
    lmap {read fresh} {0.9299 0.9 0.8701 0.9 0.9301 0.9 0.8699 0.9} {
        dict get [mazarc::check_vm::p_judge $read $fresh] pass
    }
} -result {1 1 0 0}

test check_vm-p-judge-2 {between two fresh values the farther one is judged, whichever comes first} -body {
    list [format %.4f [dict get [mazarc::check_vm::p_judge 0.9 0.92 0.935] error]] \
        [format %.4f [dict get [mazarc::check_vm::p_judge 0.9 0.935 0.92] error]] \
        [dict get [mazarc::check_vm::p_judge 0.9 0.935 0.92] pass] [dict get [mazarc::check_vm::p_judge 0.9 0.92 0.929] pass]
} -result {-0.0350 -0.0350 0 1}

test check_vm-noise-points-1 {the fixed list lies off both grids, unequal, with one pair in both last intervals} -body {
    mazarc::check_vm::noise_points [mazarc::noise::sigma_grid] [mazarc::noise::sigma_p_grid] $mazarc::check_vm::noise_points
} -result {{0.125 0.55} {0.325 0.15} {0.575 0.35} {0.775 0.75}}

test check_vm-noise-points-2 {equal, on a grid, outside an axis, garbled and none in both last intervals all fail} -body {
    lmap points {{{0.325 0.325} {0.775 0.75}} {{0.15 0.55} {0.775 0.75}} {{0.125 0.35} {0.775 0.702}}
                 {{0.125 0.85} {0.775 0.75}} {{0.125 x} {0.775 0.75}} {{0.125 0.55} {0.775 0.65}}} {
        catch {mazarc::check_vm::noise_points [mazarc::noise::sigma_grid] [mazarc::noise::sigma_p_grid] $points} message
        set message
    }
} -result {{read-back point sigma 0.325 V and sigma_p 0.325 V are equal, so a swap of the two would not show} {read-back sigma 0.15 V lies within 5 mV of the grid point 0.15 V} {read-back sigma_p 0.702 V lies within 5 mV of the grid point 0.7 V} {read-back sigma_p 0.85 V lies outside the open axis 0.0 to 0.8 V} {a read-back point is a sigma and a sigma_p, got '0.125 x'} {no read-back point lies in the last interval of both sigma and sigma_p}}

# a side model written and read back, with sigma and sigma_p on axes of the same length so that a
# writer that swaps them keeps the shape of the table and only its values tell
proc square_arc {swap} {
    set sigma {0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8}
    set sigma_p {0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8}
    set vdd {0.9 1.0 1.1 1.2}
    set arc [dict create related_pin A pin Y timing_type combinational when "" sense negative_unate \
        input_capacitance 0.016 output_capacitance 0.007 fo4_capacitance 0.071 vdd $vdd no_pair {0.3} \
        sigma $sigma flip_limit 3.0 supply_fall {0 0.5 3.0} p_thermal_vdd $vdd p_thermal_sigma $sigma \
        p_supply_vdd $vdd p_supply_sigma $sigma p_supply_sigma_p $sigma_p \
        p_thermal_centre_error -0.0031 p_thermal_worst_centre {1.05 0.15} \
        p_supply_centre_error 0.0046 p_supply_worst_centre {1.05 0.25 0.15} p_supply_range_centres 3]
    foreach key {vm vil vih vol voh nml nmh vmp_low vmp_high vmp_later_low vmp_later_high fall_low fall_high p_thermal energy p_supply} {
        dict set arc $key {}
    }
    foreach supply $vdd {
        set vm [expr {0.46 * $supply}]
        set low [expr {1.2 * $supply}]
        foreach key {vm vil vih vol voh nml nmh} value [list $vm [expr {$vm - 0.05}] [expr {$vm + 0.05}] 0.01 \
                [expr {$supply - 0.01}] [expr {$vm - 0.06}] [expr {$supply - $vm - 0.06}]] {
            dict lappend arc $key $value
        }
        dict lappend arc vmp_low $low
        dict lappend arc vmp_high none
        dict lappend arc vmp_later_low {}
        dict lappend arc vmp_later_high {}
        # a high output that sags below a fallen VPWR and a low output that rises a little
        set fall_low {0.0 0.01 -0.3}
        set fall_high [list $supply [expr {$supply - 0.62}] -2.4]
        dict lappend arc fall_low $fall_low
        dict lappend arc fall_high $fall_high
        dict lappend arc p_thermal [lmap noise $sigma {mazarc::noise::p_thermal $supply $vm $noise}]
        dict lappend arc energy [lmap noise $sigma {mazarc::noise::energy 0.071 $supply $vm $noise}]
        dict lappend arc p_supply [lmap first $sigma {
            lmap second $sigma_p {
                if {$swap} {
                    lassign [list $second $first] noise supply_noise
                } else {
                    lassign [list $first $second] noise supply_noise
                }
                set falls [dict create \
                    low [mazarc::noise::fall_term $supply $vm $noise $supply_noise {0 0.5 3.0} $fall_low low] \
                    high [mazarc::noise::fall_term $supply $vm $noise $supply_noise {0 0.5 3.0} $fall_high high]]
                mazarc::noise::p_supply $supply $vm $noise $supply_noise $low none $falls
            }
        }]
    }
    set path [file join $::scratch square_$swap.lib]
    mazarc::sidemodel::write $path [dict create name sky130_fd_sc_hd__inv_8 corner tt_025C_1v80 generator test arcs [list $arc]]
    lindex [dict get [mazarc::sidemodel::read $path] arcs] 0
}

test check_vm-p-readback-1 {both tables read back within 0.03 of p afresh, and a writer that swaps sigma and sigma_p misses} -body {
    set found {}
    foreach swap {0 1} {
        set arc [square_arc $swap]
        set results [concat {*}[lmap point {{0.15 0.55} {0.45 0.25}} {mazarc::check_vm::p_readback $arc 1.05 {*}$point}]]
        lappend found [lmap result $results {format "%s %d" [dict get $result table] [dict get $result pass]}]
    }
    set found
} -result {{{p_thermal 1} {p_supply 1} {p_thermal 1} {p_supply 1}} {{p_thermal 1} {p_supply 0} {p_thermal 1} {p_supply 0}}}

test check_vm-report-1 {the noise report lists the grid and the worst centre of both p tables} -body {
    set models [dict create hd [dict create inv_8 [dict create arcs [list [square_arc 0]]]]]
    set text [mazarc::check_vm::report inv_8 tt_025C_1v80 $models {} {} test]
    regexp -all -inline -line {^\| hd \| A to Y \| \(none\) \| p_\w+ \| \d+ x .*$} $text
} -result {{| hd | A to Y | (none) | p_thermal | 4 x 8 | -0.00310 | 1.05, 0.15 | 0 |} {| hd | A to Y | (none) | p_supply | 4 x 8 x 8 | 0.00460 | 1.05, 0.25, 0.15 | 3 |}}

# missing and garbled side models
test check_vm-run-1 {a missing side model fails} -body {
    mazarc::check_vm::run {hd {inv_8}} tt_025C_1v80 [file join $scratch missing] test
} -returnCodes error -result "[file join $scratch missing sidemodel sky130_fd_sc_hd__inv_8__tt_025C_1v80.lib]: missing, run bin/mazarc noise first"

test check_vm-run-2 {a garbled side model fails} -setup {
    set build [file join $scratch garbled]
    file mkdir [file join $build sidemodel]
    file copy -force [file join $::root tests cases sidemodel garbled_number.lib] \
        [file join $build sidemodel sky130_fd_sc_hd__inv_8__tt_025C_1v80.lib]
} -body {
    mazarc::check_vm::run {hd {inv_8}} tt_025C_1v80 $build test
} -returnCodes error -result "[file join $scratch garbled sidemodel sky130_fd_sc_hd__inv_8__tt_025C_1v80.lib]:29: arc B to Y when !A_N&C vih values: '0.5z2' is not a number"

test check_vm-run-3 {no cell to play back fails} -body {
    mazarc::check_vm::run {hd {}} tt_025C_1v80 [file join $scratch none] test
} -returnCodes error -result {no arc state to play back}

# twin report on two made-up side models
proc flat_arc {vm_at_low vm_at_high} {
    set vdd {0.3 1.95}
    dict create related_pin A pin Y timing_type combinational when "" sense negative_unate vdd $vdd no_pair {} \
        vm [list $vm_at_low $vm_at_high] vil {0.1 0.7} vih {0.2 0.9} vol {0.01 0.01} voh {0.29 1.94} \
        nml {0.09 0.69} nmh {0.09 1.04}
}

test check_vm-twin-1 {a Vm difference past 50 mV is listed and one inside it is not, with the worst playback error} -body {
    set models [dict create \
        hd [dict create inv_8 [dict create arcs [list [flat_arc 0.1 0.9]]]] \
        hdll [dict create inv_8 [dict create arcs [list [flat_arc 0.12 1.0]]]]]
    set results {{cell inv_8 arc {A to Y} when {} error 0.0002} {cell inv_8 arc {A to Y} when {} error -0.0007}}
    set text [mazarc::check_vm::twin_report tt_025C_1v80 $models $results test]
    list [regexp -all -inline -line {^\| inv_8 .*$} $text] [regexp -all -inline -line {^- .*$} $text]
} -result {{{| inv_8 | A to Y | (none) | negative_unate | 827.27 | 635.45 | 953.64 | 920.00 | 635.45 | 953.64 | 92.73 | 245.45 | 199.09 | 262.73 | 280.00 | 199.09 | 262.73 | 34.55 | -0.70 |}} {{- inv_8 A to Y at 1.8 V: 92.73 mV}}}

file delete -force $scratch
cleanupTests
