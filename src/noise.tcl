package require math::special

namespace eval ::mazarc::noise {
    variable vdd_low 0.3
    variable vdd_high 1.95
    variable vdd_step 0.05
    variable sigma_low 0.05
    variable sigma_high 0.8
    variable sigma_step 0.05
    variable sweep_step 0.001
    variable ac_frequency 1e7
    variable fanout 4
}

proc ::mazarc::noise::grid {low high step} {
    set values {}
    set count [expr {round(($high - $low) / $step)}]
    for {set i 0} {$i <= $count} {incr i} {
        lappend values [expr {double([format %.4g [expr {$low + $i * $step}]])}]
    }
    return $values
}

proc ::mazarc::noise::vdd_grid {} {
    variable vdd_low
    variable vdd_high
    variable vdd_step
    return [grid $vdd_low $vdd_high $vdd_step]
}

proc ::mazarc::noise::sigma_grid {} {
    variable sigma_low
    variable sigma_high
    variable sigma_step
    return [grid $sigma_low $sigma_high $sigma_step]
}

# probability and energy

# tcllib's erfc returns 0 from x = 8 on, so the tail takes the continued fraction, which converges
# fast there, and p near 1 keeps its distance from 1
proc ::mazarc::noise::erfc {x} {
    if {$x < 0} {
        return [expr {2.0 - [erfc [expr {-$x}]]}]
    }
    if {$x < 3.0} {
        return [expr {1.0 - [::math::special::erf $x]}]
    }
    set fraction $x
    for {set k 60} {$k >= 1} {incr k -1} {
        set fraction [expr {$x + 0.5 * $k / $fraction}]
    }
    return [expr {exp(-$x * $x) / sqrt(acos(-1)) / $fraction}]
}

# 1 - p of the thermal formula, with erf(u) = 1 - erfc(u) on both terms
proc ::mazarc::noise::error_probability {vdd vm sigma} {
    if {!($sigma > 0)} {
        error "sigma must be positive, got $sigma"
    }
    set scale [expr {sqrt(2.0) * $sigma}]
    expr {0.25 * ([erfc [expr {$vm / $scale}]] + [erfc [expr {($vdd - $vm) / $scale}]])}
}

proc ::mazarc::noise::p_thermal {vdd vm sigma} {
    expr {1.0 - [error_probability $vdd $vm $sigma]}
}

# E = 4 C sigma^2 erfinv(2p - 1)^2 in fJ for C in pF, where erfinv(1 - 2q) = -invnorm(q) / sqrt(2)
proc ::mazarc::noise::energy {capacitance vdd vm sigma} {
    set failure [error_probability $vdd $vm $sigma]
    if {!($failure > 0.0) || !($failure < 0.5)} {
        error [format "p of %.17g at Vdd %g V, Vm %g V, sigma %g V has no switching energy" \
            [expr {1.0 - $failure}] $vdd $vm $sigma]
    }
    set inverse [expr {-[::math::special::invnorm $failure] / sqrt(2.0)}]
    expr {4.0 * $capacitance * $sigma * $sigma * $inverse * $inverse * 1000.0}
}

# benches

proc ::mazarc::noise::bench {lib corner view arc state} {
    set settings [::mazarc::kit::corner $corner]
    set graph [dict get $view graph]
    dict create \
        lib $lib corner $corner cell [dict get $graph cell] netlist [file normalize [dict get $view netlist]] \
        ports [dict get $graph ports] supplies [::mazarc::timing::supplies $graph] \
        section [dict get $settings section] vdd [dict get $settings vdd] temp [dict get $settings temp] \
        related_pin [dict get $arc related_pin] pin [dict get $arc pin] timing_type [dict get $arc timing_type] \
        sense [dict get $state sense] sides [dict get $state sides] when [dict get $state when]
}

proc ::mazarc::noise::bench_name {bench} {
    ::mazarc::timing::bench_name $bench
}

# side inputs follow the swept supply
proc ::mazarc::noise::side_sources {bench} {
    set lines {}
    dict for {pin level} [dict get $bench sides] {
        lappend lines "vside_$pin $pin 0 [expr {$level ? "{vdd}" : 0}]"
    }
    return [join $lines \n]
}

proc ::mazarc::noise::deck_values {bench points} {
    set values [::mazarc::timing::common_values $bench]
    dict set values related_pin [dict get $bench related_pin]
    dict set values pin [dict get $bench pin]
    dict set values when [dict get $bench when]
    dict set values side_sources [side_sources $bench]
    dict set values points [join $points \n]
    return $values
}

proc ::mazarc::noise::number {value} {
    return [format %.6g $value]
}

# one dc sweep of the related pin per supply; a supply whose gain never reaches unity echoes pair = 0
proc ::mazarc::noise::dc_deck {bench} {
    variable sweep_step
    set input [dict get $bench related_pin]
    set output [dict get $bench pin]
    if {[dict get $bench sense] eq "positive_unate"} {
        lassign {1 vecmax >} unity extreme compare
    } else {
        lassign {-1 vecmin <} unity extreme compare
    }
    set lines {}
    foreach vdd [vdd_grid] index [lsearch -all [vdd_grid] *] {
        lappend lines \
            "alterparam vdd = [number $vdd]" reset "dc vin 0 [number $vdd] $sweep_step" \
            "let gain = deriv(v($output))" "let difference = v($output) - v($input)" "let peak = ${extreme}(gain)" \
            "if peak $compare $unity" \
            "meas dc low_input when gain=$unity cross=1" \
            "meas dc high_input when gain=$unity cross=last" \
            "meas dc low_output find v($output) when gain=$unity cross=1" \
            "meas dc high_output find v($output) when gain=$unity cross=last" \
            "meas dc vm when difference=0 cross=1 from=\$&low_input to=\$&high_input" \
            "echo \"point = $index pair = 1 peak = \$&peak vil = \$&low_input vih = \$&high_input at_vil = \$&low_output at_vih = \$&high_output vm = \$&vm\" >> measure.txt" \
            else \
            "echo \"point = $index pair = 0 peak = \$&peak vil = 0 vih = 0 at_vil = 0 at_vih = 0 vm = 0\" >> measure.txt" \
            end
    }
    ::mazarc::deck::fill [::mazarc::deck::template dc_transfer] [deck_values $bench $lines]
}

# figures of one supply; the output at VIL is VOH for a negative arc and VOL for a positive one
proc ::mazarc::noise::dc_result {bench vdd measured} {
    foreach key {pair peak vil vih at_vil at_vih vm} {
        if {![dict exists $measured $key]} {
            error "[bench_name $bench] at Vdd $vdd V: no $key in the measure"
        }
    }
    if {[dict get $measured pair] == 0} {
        return [dict create pair 0 peak [dict get $measured peak]]
    }
    dict with measured {}
    if {[dict get $bench sense] eq "positive_unate"} {
        lassign [list $at_vil $at_vih] vol voh
    } else {
        lassign [list $at_vih $at_vil] vol voh
    }
    if {!($vil < $vm && $vm < $vih)} {
        error [format "%s at Vdd %g V: Vm %.6g V does not lie between VIL %.6g V and VIH %.6g V" \
            [bench_name $bench] $vdd $vm $vil $vih]
    }
    if {!($vol < $voh)} {
        error [format "%s at Vdd %g V: VOL %.6g V is not below VOH %.6g V" [bench_name $bench] $vdd $vol $voh]
    }
    dict create pair 1 peak $peak vil $vil vih $vih vol $vol voh $voh vm $vm \
        nml [expr {$vil - $vol}] nmh [expr {$voh - $vih}]
}

# output capacitance from the imaginary part of the output admittance, at both levels of the related pin
proc ::mazarc::noise::capacitance_deck {bench} {
    variable ac_frequency
    set vdd [dict get $bench vdd]
    set positive [expr {[dict get $bench sense] eq "positive_unate"}]
    set lines {}
    foreach level {0 1} {
        set high [expr {$level == $positive}]
        lappend lines \
            "alterparam level = [expr {$level ? $vdd : 0}]" "alterparam vout = [expr {$high ? $vdd : 0}]" reset \
            "ac lin 1 $ac_frequency $ac_frequency" \
            "let output_capacitance = abs(imag(i(vprobe))) / (2 * pi * $ac_frequency)" \
            "echo \"point = $level output_capacitance = \$&output_capacitance\" >> measure.txt"
    }
    ::mazarc::deck::fill [::mazarc::deck::template output_capacitance] [deck_values $bench $lines]
}

# input capacitance of the related pin from the cell model that the characterisation wrote
proc ::mazarc::noise::input_capacitance {build lib corner cell pin} {
    set path [file join $build models $lib $corner [::mazarc::kit::cell_name $lib $cell].tcl]
    if {![file isfile $path]} {
        error "$path: missing, run bin/mazarc characterise for $lib $cell at $corner first"
    }
    set channel [open $path]
    set model [read $channel]
    close $channel
    foreach key {rise_capacitance fall_capacitance} {
        if {[catch {dict get $model pins $pin $key} value] || ![string is double -strict $value]} {
            error "$path: no $key on pin $pin"
        }
    }
    expr {0.5 * ([dict get $model pins $pin rise_capacitance] + [dict get $model pins $pin fall_capacitance])}
}

# side-model arc from the sweeps and the capacitances
proc ::mazarc::noise::arc_model {bench sweeps input output} {
    variable fanout
    set model [dict create related_pin [dict get $bench related_pin] pin [dict get $bench pin] \
        timing_type [dict get $bench timing_type] when [dict get $bench when] sense [dict get $bench sense] \
        input_capacitance $input output_capacitance $output \
        fo4_capacitance [expr {$fanout * $input + $output}] \
        vdd {} no_pair {} sigma [sigma_grid]]
    foreach key {vm vil vih vol voh nml nmh p_thermal energy} {
        dict set model $key {}
    }
    foreach vdd [vdd_grid] sweep $sweeps {
        if {![dict get $sweep pair]} {
            dict lappend model no_pair $vdd
            continue
        }
        dict lappend model vdd $vdd
        foreach key {vm vil vih vol voh nml nmh} {
            dict lappend model $key [dict get $sweep $key]
        }
        set vm [dict get $sweep vm]
        dict lappend model p_thermal [lmap sigma [sigma_grid] {p_thermal $vdd $vm $sigma}]
        dict lappend model energy [lmap sigma [sigma_grid] {energy [dict get $model fo4_capacitance] $vdd $vm $sigma}]
    }
    if {[llength [dict get $model vdd]] < 2} {
        error "[bench_name $bench]: a unity-gain pair at [llength [dict get $model vdd]] supplies of the grid, too few for a table"
    }
    return $model
}

# views and arc states of the chosen cells, combinational only
proc ::mazarc::noise::benches {chosen corner build} {
    set found {}
    dict for {lib cells} $chosen {
        foreach cell $cells {
            set view [::mazarc::flow::cell_view $lib $cell $build]
            foreach arc [dict get $view arcs] {
                if {[dict get $arc timing_type] ne "combinational"} {
                    continue
                }
                foreach state [dict get $arc states] {
                    dict lappend found "$lib $cell" [bench $lib $corner $view $arc $state]
                }
            }
        }
    }
    return $found
}

proc ::mazarc::noise::sidemodel_path {build lib corner cell} {
    file join $build sidemodel [::mazarc::kit::cell_name $lib $cell]__$corner.lib
}

proc ::mazarc::noise::characterise {chosen corner build generator} {
    set cells [benches $chosen $corner $build]
    if {![dict size $cells]} {
        error "no combinational arc state to characterise for noise"
    }
    set jobs {}
    dict for {key benches} $cells {
        foreach bench $benches {
            set name [bench_name $bench]
            lappend jobs [dict create name $name/dc_transfer text [dc_deck $bench] points [llength [vdd_grid]]]
            lappend jobs [dict create name $name/output_capacitance text [capacitance_deck $bench] points 2]
        }
    }
    puts "noise: [llength $jobs] decks at $corner"
    set measured [::mazarc::run::batch $jobs -root $build]

    set written {}
    dict for {key benches} $cells {
        lassign $key lib cell
        set arcs {}
        foreach bench $benches {
            set name [bench_name $bench]
            set sweeps [lmap vdd [vdd_grid] point [dict get $measured $name/dc_transfer] {dc_result $bench $vdd $point}]
            set output [tcl::mathop::+ {*}[lmap point [dict get $measured $name/output_capacitance] {
                expr {[dict get $point output_capacitance] * 1e12 / 2.0}
            }]]
            set input [input_capacitance $build $lib $corner $cell [dict get $bench related_pin]]
            lappend arcs [arc_model $bench $sweeps $input $output]
        }
        set path [sidemodel_path $build $lib $corner $cell]
        ::mazarc::sidemodel::write $path [dict create name [::mazarc::kit::cell_name $lib $cell] corner $corner \
            generator "generated by $generator" arcs $arcs]
        puts "wrote $path"
        lappend written $path
    }
    return $written
}
