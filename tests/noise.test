source [file join [file dirname [info script]] common.tcl]

set scratch [file join /tmp mazarc-noise-[pid]]
file delete -force $scratch
file mkdir $scratch

proc near_match {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach want $expected got $actual {
        if {[string is double -strict $want] && [string is double -strict $got]} {
            if {abs($want - $got) > 1e-6 * max(abs($want), 1e-12)} {
                return 0
            }
        } elseif {$want ne $got} {
            return 0
        }
    }
    return 1
}
customMatch near near_match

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

proc quiet_batch {jobs} {
    chan push stdout capture
    try {
        return [mazarc::run::batch $jobs -workers 2 -root [file join $::scratch runs]]
    } finally {
        chan pop stdout
    }
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# grids
test noise-grid-1 {Vdd from 0.3 V to 1.95 V and sigma from 0.05 V to 0.8 V in 50 mV steps} -body {
    set vdd [mazarc::noise::vdd_grid]
    set sigma [mazarc::noise::sigma_grid]
    list [llength $vdd] [lindex $vdd 0] [lindex $vdd 1] [lindex $vdd end] [llength $sigma] [lindex $sigma 0] [lindex $sigma end]
} -result {34 0.3 0.35 1.95 16 0.05 0.8}

# erfc against reference values, across the switch to the continued fraction at 3
test noise-erfc-1 {erfc on both sides of 3 and far in the tail} -body {
    lmap x {0.5 2.5 2.999 3.0 5.0 8.0 11.3 20.0} {mazarc::noise::erfc $x}
} -match near -result {0.4795001221869535 0.0004069520174449589 2.2230168599834058e-05 2.2090496998585438e-05 1.5374597944280351e-12 1.1224297172982928e-29 1.7442148479967189e-57 5.3958656116079005e-176}

test noise-erfc-2 {a negative argument} -body {
    mazarc::noise::erfc -0.5
} -match near -result [expr {2.0 - 0.4795001221869535}]

# p by hand at Vdd 1.0 V, Vm 0.46 V, sigma 0.3 V:
# Vm / (sqrt2 sigma) = 1.0842304, (Vm - Vdd) / (sqrt2 sigma) = -1.2727922,
# erf of them 0.8748062544181864 and -0.9281393617741485, so p = 1/2 + 0.2187016 + 0.2320348
test noise-p-1 {p by hand at one point} -body {
    mazarc::noise::p_thermal 1.0 0.46 0.3
} -match near -result [expr {0.5 + 0.25 * 0.8748062544181864 + 0.25 * 0.9281393617741485}]

# a missing sqrt2 would give 1/2 + 1/4 erf(1.5333) + 1/4 erf(1.8) = 0.9789
test noise-p-2 {p at a second point, and Vm and Vdd - Vm give the same p, which the formula is symmetric in} -body {
    list [mazarc::noise::p_thermal 1.0 0.2 0.3] [mazarc::noise::p_thermal 1.0 0.8 0.3] [mazarc::noise::p_thermal 1.0 0.46 0.3]
} -match near -result {0.8718385409427437 0.8718385409427437 0.9507364040480837}

test noise-p-3 {sigma must be positive} -body {
    mazarc::noise::p_thermal 1.0 0.46 0.0
} -returnCodes error -result {sigma must be positive, got 0.0}

# E by hand: 2p - 1 = 0.9014728, erfinv of it 1.1681659, so E = 4 x 0.08 pF x 0.09 V2 x 1.3646117 = 39.30082 fJ
test noise-energy-1 {E by hand at one point} -body {
    mazarc::noise::energy 0.08 1.0 0.46 0.3
} -match near -result [expr {4 * 0.08 * 0.09 * 1.1681659289917081 ** 2 * 1000}]

# 1 - p is 3.19e-58 here, where p itself rounds to 1
test noise-energy-2 {E where p lies within the rounding of 1} -body {
    mazarc::noise::energy 0.08 1.8 0.8 0.05
} -match near -result 102.95238224966128

test noise-energy-3 {E is refused where 1 - p underflows} -body {
    mazarc::noise::energy 0.08 1.95 0.975 0.005
} -returnCodes error -result {p of 1 at Vdd 1.95 V, Vm 0.975 V, sigma 0.005 V has no switching energy}

# supply p
test noise-sigma-p-grid-1 {sigma_p from 0 to 0.8 V in 0.1 V steps} -body {
    mazarc::noise::sigma_p_grid
} -result {0.0 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8}

test noise-p-supply-1 {no supply noise gives the thermal p, whatever the flips} -body {
    list [expr {[mazarc::noise::p_supply 1.0 0.46 0.3 0 0.5 none] == [mazarc::noise::p_thermal 1.0 0.46 0.3]}] \
        [expr {[mazarc::noise::p_supply 1.8 0.7 0.2 0.0 none 0.3] == [mazarc::noise::p_thermal 1.8 0.7 0.2]}]
} -result {1 1}

# hd nand3b_4 A_N to Y with B and C high, a positive arc, at Vdd 1.0 V: Vm 458.655 mV, the low output
# (A_N low) leaves its state at VPWR 1.98927 V, so V_mp 0.98927 V, and the high output never does.
# sigma 0.25 V, sigma_p 0.35 V, sigma_a = sqrt(0.0625 + 0.1225) = 0.4301163:
#   w_low = 1/2 erfc(V_mp / (sqrt2 sigma_p))            = 1/2 erfc(1.9986272) = 0.0023530922
#   1/2 erfc(Vm / (sqrt2 sigma))                        = 1/2 erfc(1.2972722) = 0.0332810066
#   1/2 erfc((Vdd + V_mp - Vm) / (sqrt2 sigma))         = 1/2 erfc(4.3292275) = 4.607e-10
#   1/2 erfc((Vdd - Vm) / (sqrt2 sigma_a))              = 1/2 erfc(0.8899657) = 0.1040871417
#   e_low  = (1 - 0.0023530922) x 0.0332810066 + 0.0023530922 x (1 - 4.607e-10) = 0.0355557855
#   e_high = 0.1040871417
#   p = 1 - (0.0355557855 + 0.1040871417) / 2 = 0.9301785364
test noise-p-supply-2 {supply p by hand at one point of a positive arc} -body {
    mazarc::noise::p_supply 1.0 0.458655 0.25 0.35 0.98927 none
} -match near -result 0.9301785364

# sigma_a = 0.25 + 0.35 = 0.6 V gives e_high = 0.1834642527 and p = 0.8904899809, 0.0397 lower
test noise-p-supply-3 {sigma and sigma_p added linearly move the same point by more than 0.03} -body {
    set right [mazarc::noise::p_supply 1.0 0.458655 0.25 0.35 0.98927 none]
    set low [mazarc::noise::flipped_share 0.98927 0.35]
    set linear [expr {1.0 - 0.5 * ((1.0 - $low) * 0.5 * [mazarc::noise::erfc [expr {0.458655 / (sqrt(2.0) * 0.25)}]] \
        + $low * (1.0 - 0.5 * [mazarc::noise::erfc [expr {1.530615 / (sqrt(2.0) * 0.25)}]]) \
        + 0.5 * [mazarc::noise::erfc [expr {0.541345 / (sqrt(2.0) * 0.6)}]])}]
    list [format %.10f $linear] [expr {$right - $linear > 0.03}]
} -result {0.8904899809 1}

# at Vdd 0.537 V, Vm 0.27 V, sigma 0.315 V and sigma_p 0.4 V (sigma_a 0.5091414342), a low output
# that flips at 0.477 V and a high output that flips at 0.38 V and returns at 0.95 V:
#   w_low  = 1/2 erfc(0.477 / (sqrt2 0.4))                 = 0.1165326254
#   w_high = 1/2 erfc(0.38 / (sqrt2 0.4)) - 1/2 erfc(0.95 / (sqrt2 0.4)) = 0.1710561263 - 0.0087744751
#          = 0.1622816512
#   1/2 erfc(0.27 / (sqrt2 0.315))                         = 0.1956829692
#   1/2 erfc((0.537 + 0.477 - 0.27) / (sqrt2 0.315))       = 0.0090906561
#   1/2 erfc(0.267 / (sqrt2 0.5091414342))                 = 0.2999959225
#   e_low  = (1 - 0.1165326254) 0.1956829692 + 0.1165326254 (1 - 0.0090906561) = 0.2883527864
#   e_high = (1 - 0.1622816512) 0.2999959225 + 0.1622816512 (1 - 0.1956829692) = 0.3818379847
#   p = 1 - (0.2883527864 + 0.3818379847) / 2 = 0.6649046145
# the earlier terms, a flipped low output on sigma_a about VGND and a high output a coin from its
# V_mp on, give e_low 0.2076004624 and e_high 0.3342078452, so p 0.7290958462, 0.064 higher
test noise-p-supply-4 {a flipped low output reads near VPWR and a flipped high output near VGND, inside their crossings} -body {
    list [mazarc::noise::p_supply 0.537 0.27 0.315 0.4 0.477 {0.38 0.95}] \
        [dict get [mazarc::noise::supply_errors 0.537 0.27 0.315 0.4 0.477 {0.38 0.95}] low] \
        [dict get [mazarc::noise::supply_errors 0.537 0.27 0.315 0.4 0.477 {0.38 0.95}] high]
} -match near -result {0.6649046145 0.2883527864 0.3818379847}

test noise-p-supply-5 {garbled, negative or falling crossings, a zero sigma and a negative sigma_p fail} -body {
    list [catch {mazarc::noise::p_supply 1.0 0.46 0.25 0.35 abc none} garbled] $garbled \
        [catch {mazarc::noise::p_supply 1.0 0.46 0.25 0.35 none -0.1} negative] $negative \
        [catch {mazarc::noise::p_supply 1.0 0.46 0.25 0.35 {0.5 0.4} none} falling] $falling \
        [catch {mazarc::noise::p_supply 1.0 0.46 0 0.35 none none} zero] $zero \
        [catch {mazarc::noise::p_supply 1.0 0.46 0.25 -0.01 none none} below] $below
} -result {1 {the crossings of an output must be positive and rising, got 'abc'} 1 {the crossings of an output must be positive and rising, got '-0.1'} 1 {the crossings of an output must be positive and rising, got '0.5 0.4'} 1 {sigma must be positive, got 0} 1 {sigma_p must not be negative, got -0.01}}

test noise-p-supply-6 {a lower V_mp gives a lower p in either output state, and a return gives it back} -body {
    set base [mazarc::noise::p_supply 1.0 0.46 0.25 0.35 none none]
    list [expr {[mazarc::noise::p_supply 1.0 0.46 0.25 0.35 0.5 none] < $base}] \
        [expr {[mazarc::noise::p_supply 1.0 0.46 0.25 0.35 none 0.5] < $base}] \
        [expr {[mazarc::noise::p_supply 1.0 0.46 0.25 0.35 0.5 none] < [mazarc::noise::p_supply 1.0 0.46 0.25 0.35 0.9 none]}] \
        [expr {[mazarc::noise::p_supply 1.0 0.46 0.25 0.35 none 0.5] < [mazarc::noise::p_supply 1.0 0.46 0.25 0.35 none {0.5 0.6}]}] \
        [expr {[mazarc::noise::p_supply 1.0 0.46 0.25 0.35 {0.5 0.6} none] < [mazarc::noise::p_supply 1.0 0.46 0.25 0.35 {0.5 0.7} none]}]
} -result {1 1 1 1 0}

# at sigma_p 0.4 V, crossings at 0.3, 0.5 and 0.9 V hold the output past Vm from 0.3 to 0.5 V and
# from 0.9 V on: 0.2266273524 - 0.1056497737 + 0.0122244727 = 0.1332020514
test noise-flipped-share-1 {the share past Vm alternates over the crossings, none and no supply noise give 0} -body {
    list [mazarc::noise::flipped_share {0.3 0.5 0.9} 0.4] [mazarc::noise::flipped_share none 0.4] \
        [mazarc::noise::flipped_share {} 0.4] [mazarc::noise::flipped_share {0.3 0.5} 0]
} -match near -result {0.1332020514 0.0 0.0 0.0}

# V_mp results by output state
set flip_negative {related_pin A pin Y when {} sense negative_unate cell c lib hd}
set flip_positive {related_pin A pin Y when B sense positive_unate cell c lib hd}
test noise-flip-result-1 {each crossing gives its rise above the nominal Vdd in turn, and no crossing gives none} -body {
    lmap measured {{start 4e-9 crossings 1 flip 2.22141 back 0 again 0} {start 1.0 crossings 0 flip 0 back 0 again 0}
            {start 4e-8 crossings 1 flip 1.98927 back 0 again 0} {start 4e-9 crossings 3 flip 1.322 back 1.342 again 3.7}} \
            bench [list $flip_negative $flip_negative $flip_positive $flip_negative] level {1 0 0 1} {
        set rises [mazarc::noise::flip_result $bench 1.0 $level 0.46 $measured]
        expr {$rises eq "none" ? "none" : [lmap rise $rises {format %.6g $rise}]}
    }
} -result {1.22141 none 0.98927 {0.322 0.342 2.7}}

test noise-flip-result-2 {an output that starts on the wrong side of its threshold fails, in either state} -body {
    list [catch {mazarc::noise::flip_result $flip_negative 1.0 1 0.46 {start 0.47 crossings 1 flip 2.2 back 0 again 0}} low] $low \
        [catch {mazarc::noise::flip_result $flip_positive 1.0 1 0.46 {start 0.45 crossings 1 flip 2.2 back 0 again 0}} high] $high
} -result {1 {hd/c/A-Y at Vdd 1 V, related pin high: the low output starts at 0.47 V, on the wrong side of its threshold 0.46 V} 1 {hd/c/A-Y/B at Vdd 1 V, related pin high: the high output starts at 0.45 V, on the wrong side of its threshold 0.46 V}}

test noise-flip-result-3 {a crossing outside the search or out of turn, four crossings, a garbled count and a missing measure fail} -body {
    list [catch {mazarc::noise::flip_result $flip_negative 1.0 1 0.46 {start 4e-9 crossings 1 flip 0.99 back 0 again 0}} below] $below \
        [catch {mazarc::noise::flip_result $flip_negative 1.0 1 0.46 {start 4e-9 crossings 1 flip 4.01 back 0 again 0}} above] $above \
        [catch {mazarc::noise::flip_result $flip_negative 1.0 1 0.46 {start 4e-9 crossings 2 flip 2.2 back 2.1 again 0}} turn] $turn \
        [catch {mazarc::noise::flip_result $flip_negative 1.0 1 0.46 {start 4e-9 crossings 4 flip 1.3 back 1.4 again 1.5}} four] $four \
        [catch {mazarc::noise::flip_result $flip_negative 1.0 1 0.46 {start 4e-9 crossings 1.5 flip 1.3 back 1.4 again 0}} count] $count \
        [catch {mazarc::noise::flip_result $flip_negative 1.0 1 0.46 {start 4e-9 crossings 1 back 0 again 0}} missing] $missing
} -result {1 {hd/c/A-Y at Vdd 1 V, related pin high: the low output crosses its threshold at VPWR 0.99, 0, 0 V, outside the search from 1 V to 4 V or out of turn} 1 {hd/c/A-Y at Vdd 1 V, related pin high: the low output crosses its threshold at VPWR 4.01, 0, 0 V, outside the search from 1 V to 4 V or out of turn} 1 {hd/c/A-Y at Vdd 1 V, related pin high: the low output crosses its threshold at VPWR 2.2, 2.1, 0 V, outside the search from 1 V to 4 V or out of turn} 1 {hd/c/A-Y at Vdd 1 V, related pin high: the low output crosses its threshold 4 times up to VPWR 4 V, more than the 3 the side model holds} 1 {hd/c/A-Y at Vdd 1 V, related pin high: '1.5' crossings of the threshold is not a count} 1 {hd/c/A-Y at Vdd 1 V: no flip in the V_mp measure}}

# sweep figures by sense
set negative {related_pin A pin Y when {} sense negative_unate cell c lib hd}
set positive {related_pin A pin Y when B sense positive_unate cell c lib hd}
set measured {pair 1 peak -9.0 vil 0.4 vih 0.6 at_vil 1.7 at_vih 0.05 vm 0.5}

test noise-dc-result-1 {a negative arc takes VOH at VIL and VOL at VIH} -body {
    set result [mazarc::noise::dc_result $negative 1.8 $measured]
    lmap key {vol voh nml nmh vm} {dict get $result $key}
} -match near -result {0.05 1.7 0.35 1.1 0.5}

test noise-dc-result-2 {a positive arc takes VOL at VIL and VOH at VIH} -body {
    set result [mazarc::noise::dc_result $positive 1.8 {pair 1 peak 9.0 vil 0.4 vih 0.6 at_vil 0.05 at_vih 1.7 vm 0.5}]
    lmap key {vol voh nml nmh vm} {dict get $result $key}
} -match near -result {0.05 1.7 0.35 1.1 0.5}

test noise-dc-result-3 {no unity-gain pair carries no figure} -body {
    mazarc::noise::dc_result $negative 0.3 {pair 0 peak -0.8 vil 0 vih 0 at_vil 0 at_vih 0 vm 0}
} -result {pair 0 peak -0.8}

test noise-dc-result-4 {Vm outside VIL to VIH, either side, and a missing measure fail} -body {
    list [catch {mazarc::noise::dc_result $negative 1.8 [dict replace $measured vm 0.39]} below] $below \
        [catch {mazarc::noise::dc_result $negative 1.8 [dict replace $measured vm 0.61]} above] $above \
        [catch {mazarc::noise::dc_result $negative 1.8 [dict remove $measured at_vih]} missing] $missing
} -result {1 {hd/c/A-Y at Vdd 1.8 V: Vm 0.39 V does not lie between VIL 0.4 V and VIH 0.6 V} 1 {hd/c/A-Y at Vdd 1.8 V: Vm 0.61 V does not lie between VIL 0.4 V and VIH 0.6 V} 1 {hd/c/A-Y at Vdd 1.8 V: no at_vih in the measure}}

test noise-dc-result-5 {an output that does not swing fails} -body {
    mazarc::noise::dc_result $positive 1.8 {pair 1 peak 9.0 vil 0.4 vih 0.6 at_vil 1.7 at_vih 0.05 vm 0.5}
} -returnCodes error -result {hd/c/A-Y/B at Vdd 1.8 V: VOL 1.7 V is not below VOH 0.05 V}

# side-model arc from the sweeps
proc synthetic_model {} {
    set bench [dict merge $::negative {timing_type combinational}]
    set sweeps {}
    foreach vdd [mazarc::noise::vdd_grid] {
        if {$vdd == 0.3} {
            lappend sweeps {pair 0 peak -0.9}
        } else {
            set vm [expr {0.45 * $vdd}]
            lappend sweeps [dict create pair 1 vm $vm vil [expr {$vm - 0.05}] vih [expr {$vm + 0.05}] \
                vol 0.01 voh [expr {$vdd - 0.01}] nml [expr {$vm - 0.06}] nmh [expr {$vdd - $vm - 0.06}]]
        }
    }
    set flips [lmap vdd [mazarc::noise::vdd_grid] {
        expr {$vdd == 0.3 ? "" : [list low [expr {0.9 * $vdd}] high none]}
    }]
    mazarc::noise::arc_model $bench $sweeps $flips 0.016 0.007
}
set synthetic [synthetic_model]

proc at {model key args} {
    set position {}
    foreach axis [lrange {vdd sigma sigma_p} 0 [llength $args]-1] value $args {
        lappend position [lsearch -exact -real [dict get $model ${key}_$axis] $value]
    }
    lindex [dict get $model $key] {*}$position
}

test noise-arc-model-1 {no pair at 0.3 V leaves it off the axis, and p, E and C follow the formulas} -body {
    set model $synthetic
    list [dict get $model no_pair] [lindex [dict get $model vdd] 0] [llength [dict get $model vdd]] \
        [dict get $model fo4_capacitance] \
        [expr {[at $model p_thermal 1.95 0.2] == [format %.7g [mazarc::noise::p_thermal 1.95 [expr {0.45 * 1.95}] 0.2]]}] \
        [expr {[lindex [dict get $model energy] 0 0] == [mazarc::noise::energy 0.071 0.35 [expr {0.45 * 0.35}] 0.05]}] \
        [lindex [dict get $model vmp_low] 0] [lindex [dict get $model vmp_high] end] \
        [llength [dict get $model p_supply]] [llength [lindex [dict get $model p_supply] 0]] [llength [lindex [dict get $model p_supply] 0 0]] \
        [expr {[at $model p_supply 1.95 0.2 0.2] == [format %.7g [mazarc::noise::p_supply 1.95 [expr {0.45 * 1.95}] 0.2 0.2 [expr {0.9 * 1.95}] none]]}] \
        [expr {[at $model p_supply 0.55 0.35 0.0] == [at $model p_thermal 0.55 0.35]}]
} -match near -result [list 0.3 0.35 33 0.071 1 1 0.315 none \
    [llength [dict get $synthetic p_supply_vdd]] [llength [dict get $synthetic p_supply_sigma]] [llength [dict get $synthetic p_supply_sigma_p]] 1 1]

test noise-arc-model-2 {the p tables start from the DC grid and the base sigma axes and keep every point of them} -body {
    set found {}
    foreach key {p_thermal_vdd p_supply_vdd} {
        lappend found [expr {[llength [lmap vdd [dict get $synthetic vdd] {
            expr {[lsearch -exact -real [dict get $synthetic $key] $vdd] < 0 ? $vdd : [continue]}
        }]] == 0}]
    }
    foreach key {p_thermal_sigma p_supply_sigma} {
        lappend found [expr {[llength [lmap sigma [mazarc::noise::sigma_grid] {
            expr {[lsearch -exact -real [dict get $synthetic $key] $sigma] < 0 ? $sigma : [continue]}
        }]] == 0}]
    }
    lappend found [expr {[llength [lmap sigma_p [mazarc::noise::sigma_p_grid] {
        expr {[lsearch -exact -real [dict get $synthetic p_supply_sigma_p] $sigma_p] < 0 ? $sigma_p : [continue]}
    }]] == 0}]
    lappend found [expr {abs([dict get $synthetic p_thermal_centre_error]) <= 0.005}] \
        [expr {abs([dict get $synthetic p_supply_centre_error]) <= 0.005}] [dict get $synthetic p_supply_range_centres]
} -result {1 1 1 1 1 1 1 0}

# refinement of the p tables, on a made-up arc whose Vm and V_mp are linear in Vdd
set refined_arc [dict create related_pin A pin Y when "" vdd {1.0 1.2} no_pair {} vm {0.46 0.55} \
    vmp_low {1.1 1.3} vmp_high {none none} vmp_later_low {{} {}} vmp_later_high {{} {}} flip_limit 3.0]

# on sigma 0.1, 0.2, 0.4 and 0.8 V the centres miss by -0.00201, -0.01109 and 0.01323, and along Vdd p is nearly linear
test noise-refine-1 {an axis gains a point where a centre misses 0.005 and none where it holds} -body {
    set memo {}
    set judged {}
    set axes {{1.0 1.2} {0.1 0.2 0.4 0.8}}
    set results [mazarc::noise::p_judge $refined_arc p_thermal $axes memo judged]
    set misses [lmap result $results {expr {abs([dict get $result error]) > 0.005 ? $result : [continue]}}]
    list [lmap result $results {format %.5f [dict get $result error]}] [mazarc::noise::p_round $axes $misses] \
        [mazarc::noise::p_round $axes {}]
} -result {{-0.00201 -0.01109 0.01323} {{1.0 1.2} {0.1 0.2 0.3 0.4 0.6 0.8}} {{1.0 1.2} {0.1 0.2 0.4 0.8}}}

test noise-refine-2 {a grid whose centres all hold is returned as it came, and a coarse one is refined until they do} -body {
    set held [mazarc::noise::refine_p $refined_arc p_thermal {{1.0 1.2} {0.15 0.2 0.25 0.3}} test]
    set coarse [mazarc::noise::refine_p $refined_arc p_thermal {{1.0 1.2} {0.1 0.2 0.4 0.8}} test]
    list [dict get $held axes] [dict get $held rounds] [dict get $coarse axes] [dict get $coarse rounds] \
        [format %.5f [dict get $coarse worst error]] [dict get $coarse worst centre]
} -result {{{1.0 1.2} {0.15 0.2 0.25 0.3}} 1 {{1.0 1.2} {0.1 0.2 0.25 0.3 0.4 0.6 0.8}} 3 -0.00261 {1.1 0.35}}

test noise-refine-3 {the limits on rounds and on points stop the refinement with the centre and its error} -body {
    set found {}
    foreach {name value} {centre_rounds 2 centre_points 5} {
        set saved [set mazarc::noise::$name]
        set mazarc::noise::$name $value
        catch {mazarc::noise::refine_p $refined_arc p_thermal {{1.0 1.2} {0.1 0.2 0.4 0.8}} hd/c/A-Y} message
        set mazarc::noise::$name $saved
        lappend found $message
    }
    join $found \n
} -result [join {
    {hd/c/A-Y: p_thermal centre at Vdd 1.1 V, sigma 0.25 V misses the formula by -0.00542 after 2 rounds, the limit of the refinement}
    {hd/c/A-Y: p_thermal centre at Vdd 1.1 V, sigma 0.6 V misses the formula by 0.01323, and its sigma axis would grow to 6 points, past the 5 a table takes}
} \n]

test noise-refine-4 {the worst centre is the larger error, given first or last, whatever its sign} -body {
    set small {error 0.002 centre {1.1 0.15}}
    set large {error -0.007 centre {1.1 0.35}}
    list [dict get [mazarc::noise::worst_centre [list $small $large]] centre] [dict get [mazarc::noise::worst_centre [list $large $small]] centre] \
        [catch {mazarc::noise::worst_centre {}} message] $message
} -result {{1.1 0.35} {1.1 0.35} 1 {no cell centre to judge}}

# side models left out by the pending list, by library, cell and corner
proc pending_file {name text} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

test noise-left-out-1 {a row mazarc:noise:LIB:CELL:CORNER leaves that cell out at that corner alone, and other rows pass by} -body {
    set path [pending_file left_out_good "# rows\nmazarc:noise:hd:mux2i_1:ss_n40C_1v44  p_supply misses by 0.0154\nmazarc:arc:hd:einvp_1:TE-Z:three_state_enable  tool: other\nmazarc:corner:hdll:ff_100C_1v95  not built yet\n"]
    set chosen {hd {mux2i_1 inv_8} hdll {mux2i_1}}
    list [mazarc::noise::left_out $path ss_n40C_1v44] [mazarc::noise::left_out $path tt_025C_1v80] \
        [mazarc::noise::without_left_out $chosen ss_n40C_1v44 $path] [mazarc::noise::without_left_out $chosen tt_025C_1v80 $path] \
        [mazarc::noise::without_left_out {hd mux2i_1} ss_n40C_1v44 $path]
} -result {{{hd mux2i_1} {p_supply misses by 0.0154}} {} {hd inv_8 hdll mux2i_1} {hd {mux2i_1 inv_8} hdll mux2i_1} {}}

test noise-left-out-2 {a garbled row, an unknown library and an unknown corner fail} -body {
    set short [pending_file left_out_short "mazarc:noise:hd:mux2i_1  reason\n"]
    set kit [pending_file left_out_kit "mazarc:noise:nokit:mux2i_1:ss_n40C_1v44  reason\n"]
    set corner [pending_file left_out_corner "mazarc:noise:hd:mux2i_1:nokit  reason\n"]
    list [catch {mazarc::noise::left_out $short ss_n40C_1v44} message] [string range $message [string length $short] end] \
        [catch {mazarc::noise::left_out $kit ss_n40C_1v44} message] $message \
        [catch {mazarc::noise::left_out $corner ss_n40C_1v44} message] $message
} -result {1 {:1: a side model left out is mazarc:noise:LIB:CELL:CORNER, not mazarc:noise:hd:mux2i_1} 1 {unknown library 'nokit' (known: hd, hdll)} 1 {unknown corner 'nokit' (known: tt_025C_1v80, ss_n40C_1v44, ff_100C_1v95)}}

test noise-settle-1 {a listed cell is skipped whether it fails or builds, an unlisted failure stops the stage, and an unlisted success is written} -body {
    list [mazarc::noise::settle "hd mux2i_1 at ss" 1 1 "misses"] [mazarc::noise::settle "hd mux2i_1 at ss" 1 0 ""] \
        [catch {mazarc::noise::settle "hd inv_8 at ss" 0 1 "misses by 0.02"} message] $message \
        [mazarc::noise::settle "hd inv_8 at ss" 0 0 ""]
} -result {skip skip 1 {misses by 0.02} write}

# V_mp of the low output is 2.9 V at 1.0 V and none at 1.2 V, so every centre lies on a range
test noise-refine-5 {a Vdd interval between a flip and no flip is judged at both ends of the crossing range and never split} -body {
    set mixed [dict replace $refined_arc vmp_low {2.9 none}]
    set refined [mazarc::noise::refine_p $mixed p_supply {{1.0 1.2} {0.1 0.2 0.4} {0 0.4 0.8}} test]
    set cells [expr {([llength [lindex [dict get $refined axes] 1]] - 1) * ([llength [lindex [dict get $refined axes] 2]] - 1)}]
    set gapped [dict create related_pin A pin Y when "" vdd {0.3 0.35 0.4} no_pair {} vm {0.12 0.16 0.19} \
        vmp_low {0.5 0.6 none} vmp_high {none none none} vmp_later_low {{} {} {}} vmp_later_high {{} {} {}} flip_limit 3.0]
    list [lindex [dict get $refined axes] 0] [expr {[dict get $refined range] == $cells}] \
        [expr {abs([dict get $refined worst error]) <= 0.005}] \
        [catch {mazarc::noise::refine_p $gapped p_supply {{0.3 0.35 0.4} {0.05 0.8} {0 0.8}} hd/c/A-Y} message] $message
} -result {{1.0 1.2} 1 1 1 {hd/c/A-Y: p_supply centre at Vdd 0.375 V, sigma 0.70625 V, sigma_p 0.5 V misses the formula by -0.01191, and only its Vdd interval, between supplies that cross Vm unequally often, would take a split}}

# no unity-gain pair at 1.1 V, inside the interval from 1.0 to 1.2 V
test noise-refine-7 {a cell across a Vdd without a unity-gain pair is not judged, and a table with no other cell fails} -body {
    set gapped [dict create related_pin A pin Y when "" vdd {1.0 1.2 1.4} no_pair {1.1} vm {0.46 0.55 0.64} \
        vmp_low {1.1 1.3 1.5} vmp_high {none none none} flip_limit 3.0]
    set memo {}
    set judged {}
    set results [mazarc::noise::p_judge $gapped p_thermal {{1.0 1.2 1.4} {0.15 0.2 0.25 0.3}} memo judged]
    list [lmap result $results {dict get $result cell}] \
        [catch {mazarc::noise::refine_p [dict replace $gapped vdd {1.0 1.2} vm {0.46 0.55}] p_thermal {{1.0 1.2} {0.15 0.2}} hd/c/A-Y} message] $message
} -result {{{1 0} {1 1} {1 2}} 1 {hd/c/A-Y: p_thermal has no cell centre to judge, because every Vdd interval lies across a Vdd without a unity-gain pair}}

# the side model's own lookups at the recorded worst centre against the formula there
test noise-refine-6 {the recorded worst centre error is what p_value and p_supply_value give at that centre} -body {
    set path [file join $scratch synthetic.lib]
    mazarc::sidemodel::write $path [dict create name sky130_fd_sc_hd__inv_8 corner tt_025C_1v80 generator test arcs [list $synthetic]]
    set arc [lindex [dict get [mazarc::sidemodel::read $path] arcs] 0]
    lassign [dict get $synthetic p_thermal_worst_centre] vdd sigma
    set thermal [expr {[mazarc::sidemodel::p_value $arc $vdd $sigma] \
        - [mazarc::noise::p_thermal $vdd [mazarc::sidemodel::vdd_value $arc vm $vdd] $sigma]}]
    lassign [dict get $synthetic p_supply_worst_centre] vdd sigma sigma_p
    set supply [expr {[mazarc::sidemodel::p_supply_value $arc $vdd $sigma $sigma_p] - [mazarc::noise::p_supply $vdd \
        [mazarc::sidemodel::vdd_value $arc vm $vdd] $sigma $sigma_p [lindex [mazarc::sidemodel::crossing_range $arc low $vdd] 0] none]}]
    list [expr {abs($thermal - [dict get $synthetic p_thermal_centre_error]) < 1e-6}] \
        [expr {abs($supply - [dict get $synthetic p_supply_centre_error]) < 1e-6}]
} -result {1 1}

# erfc_value counted while a memo is in place, as during a refinement
test noise-refine-8 {a repeated erfc argument is worked out once, and gives what the formula gives} -body {
    set plain [lmap x {2.5 -0.5 5.0} {mazarc::noise::erfc $x}]
    set ::erfc_count 0
    trace add execution mazarc::noise::erfc_value enter {apply {args {incr ::erfc_count}}}
    set mazarc::noise::erfc_memo {}
    try {
        set memoised [lmap x {2.5 -0.5 5.0 2.5 -0.5 5.0} {mazarc::noise::erfc $x}]
    } finally {
        unset mazarc::noise::erfc_memo
        trace remove execution mazarc::noise::erfc_value enter {apply {args {incr ::erfc_count}}}
    }
    list $::erfc_count [expr {$memoised eq [concat $plain $plain]}]
} -result {4 1}

# the same Vdd points with another Vm, refined right after the first arc state
test noise-refine-9 {no erfc value or Vdd row outlives a refinement, so the next arc state gets p from its own Vm} -body {
    set first [mazarc::noise::refine_p $refined_arc p_thermal {{1.0 1.2} {0.15 0.2 0.25 0.3}} test]
    set shifted [dict replace $refined_arc vm {0.4 0.5}]
    set second [mazarc::noise::refine_p $shifted p_thermal [dict get $first axes] test]
    set expected [lmap vdd [lindex [dict get $second axes] 0] {
        lmap sigma [lindex [dict get $second axes] 1] {
            expr {double([mazarc::liberty::value [mazarc::noise::p_thermal $vdd [mazarc::sidemodel::vdd_value $shifted vm $vdd] $sigma]])}
        }
    }]
    list [info exists mazarc::noise::erfc_memo] [info exists mazarc::noise::vdd_rows] \
        [expr {[dict get $first values] ne [dict get $second values]}] [expr {[dict get $second values] eq $expected}]
} -result {0 0 1 1}

# decks
set xnor [mazarc::flow::cell_view hd xnor2_1 [file join $scratch build]]
set xnor_a [lindex [dict get $xnor arcs] 0]
set xnor_b_high [mazarc::noise::bench hd tt_025C_1v80 $xnor $xnor_a {when B sides {B 1} sense positive_unate}]

test noise-deck-1 {a positive arc looks for a gain of +1 at every supply of the grid, with B at the supply} -body {
    set text [mazarc::noise::dc_deck [list $xnor_b_high]]
    list [llength [regexp -all -inline -line {^alter vsupply = .*$} $text]] [regexp -all -line {^meas dc \S+ when gain=1 } $text] \
        [regexp -all -line {^let peak = vecmax\(gain\)$} $text] [regexp -all -inline -line {^alter vinput_B = .*$} $text] \
        [regexp -all -inline -line {^vinput_.*$} $text] [regexp -all -line {^dc vinput_A 0 } $text] \
        [regexp -all -line {^reset$} $text]
} -match glob -result {34 68 34 {{alter vinput_B = 0.3} {alter vinput_B = 0.35} * {alter vinput_B = 1.95}} {{vinput_A A 0 {level_A}} {vinput_B B 0 {level_B}}} 34 0}

test noise-deck-2 {every state of a cell goes into one deck, and two cells are refused} -body {
    set benches [lmap state [dict get $xnor_a states] {mazarc::noise::bench hd tt_025C_1v80 $xnor $xnor_a $state}]
    set text [mazarc::noise::dc_deck $benches]
    set inv [mazarc::flow::cell_view hd inv_8 [file join $scratch build]]
    set inv_arc [lindex [dict get $inv arcs] 0]
    set other [mazarc::noise::bench hd tt_025C_1v80 $inv $inv_arc [lindex [dict get $inv_arc states] 0]]
    list [regexp -all -line {^echo "point = } $text] [regexp -inline -line {^echo "point = 67 .*$} $text] \
        [catch {mazarc::noise::dc_deck [list $xnor_b_high $other]} message] $message
} -match glob -result {68 {{echo "point = 67 pair = *}} 1 {one deck holds one cell, not sky130_fd_sc_hd__xnor2_1 and sky130_fd_sc_hd__inv_8}}

test noise-input-capacitance-1 {the pin capacitance is the timing stage's, half of rise plus fall} -body {
    set jobs [mazarc::noise::input_jobs hd tt_025C_1v80 $xnor {A B}]
    list [lmap job $jobs {dict get $job name}] [lmap job $jobs {dict get $job bench sides}] \
        [mazarc::noise::input_capacitance [lindex $jobs 0] {{charge_rise -1.8e-14 charge_fall 3.6e-14}}]
} -match near -result {{hd/sky130_fd_sc_hd__xnor2_1/A/capacitance hd/sky130_fd_sc_hd__xnor2_1/B/capacitance} {{B 0} {A 0}} 0.015}

# ngspice: hd xnor2_1 A to Y with B high, a positive arc whose Vout = Vin also near 0 V and near Vdd
test noise-xnor2-1 {Vm near 798 mV at 1.8 V and 105 mV at 0.3 V from the sweep and from the bisection} -setup {
    set results [quiet_batch [list [dict create name sweep text [mazarc::noise::dc_deck [list $xnor_b_high]] points 34] \
        [dict create name bisection text [mazarc::check_vm::bisection_deck [list $xnor_b_high] {{1.8 0.3}}] points 2]]]
    set sweep [dict get $results sweep]
    set at_high [mazarc::noise::dc_result $xnor_b_high 1.8 [lindex $sweep 30]]
    set at_low [mazarc::noise::dc_result $xnor_b_high 0.3 [lindex $sweep 0]]
    set bisected [dict get $results bisection]
} -body {
    set sweep_vm [list [dict get $at_high vm] [dict get $at_low vm]]
    set bisection_vm [lmap point $bisected vdd {1.8 0.3} {mazarc::check_vm::bisection_result xnor2_1 $vdd $point}]
    list [expr {abs([lindex $sweep_vm 0] - 0.798) < 0.003}] [expr {abs([lindex $sweep_vm 1] - 0.105) < 0.003}] \
        [lmap sweep $sweep_vm bisection $bisection_vm {expr {abs($sweep - $bisection) < 0.001}}] \
        [lmap figures [list $at_high $at_low] {expr {[dict get $figures vil] > 0.05 && [dict get $figures vm] > 0.05}}]
} -result {1 1 {1 1} {1 1}}

# ngspice: hd inv_8 at ss_n40C_1v44, whose output at 0.3 V to 0.4 V never reaches Vin between its unity-gain points
test noise-ss-1 {a supply whose Vout - Vin keeps its sign between the unity-gain points has no pair, and the first above has Vm between them} -setup {
    set inv [mazarc::flow::cell_view hd inv_8 [file join $scratch build]]
    set inv_arc [lindex [dict get $inv arcs] 0]
    set slow [mazarc::noise::bench hd ss_n40C_1v44 $inv $inv_arc [lindex [dict get $inv_arc states] 0]]
    set sweep [dict get [quiet_batch [list [dict create name slow text [mazarc::noise::dc_deck [list $slow]] points 34]]] slow]
} -body {
    set pairs [lmap point [lrange $sweep 0 4] {expr {int([dict get $point pair])}}]
    set vil [dict get [lindex $sweep 1] vil]
    set vih [dict get [lindex $sweep 1] vih]
    set voh [dict get [lindex $sweep 1] at_vil]
    set figures [mazarc::noise::dc_result $slow 0.45 [lindex $sweep 3]]
    list $pairs [expr {$vil < $vih && $voh < $vil}] [expr {[dict get $figures vil] < [dict get $figures vm] && [dict get $figures vm] < [dict get $figures vih]}]
} -result {{0 0 0 1 1} 1 1}

# ngspice: hd xnor2_1 B to Y with A high at ss_n40C_1v44, whose transfer at 0.5 V climbs in three steps and meets
# Vout = Vin five times between its unity-gain points
test noise-ss-2 {a supply where Vout meets Vin more than once between the unity-gain points has no pair} -setup {
    set xnor_b [lindex [dict get $xnor arcs] 1]
    set stepped [mazarc::noise::bench hd ss_n40C_1v44 $xnor $xnor_b {when A sides {A 1} sense positive_unate}]
    set sweep [dict get [quiet_batch [list [dict create name stepped text [mazarc::noise::dc_deck [list $stepped]] points 34]]] stepped]
} -body {
    set figures [mazarc::noise::dc_result $stepped 0.55 [lindex $sweep 5]]
    list [dict get $xnor_b related_pin] [expr {int([dict get [lindex $sweep 4] pair])}] \
        [expr {[dict get $figures vil] < [dict get $figures vm] && [dict get $figures vm] < [dict get $figures vih] && [dict get $figures vm] > 0.2}]
} -result {B 0 1}

test noise-flip-deck-1 {VPWR swept 3 V up from the nominal Vdd with the n-well tied to it, side inputs at the nominal levels} -body {
    set runs [list [dict create state 0 vdd 1.0 level 0 threshold 0.4587] [dict create state 0 vdd 1.0 level 1 threshold 0.4587]]
    set text [mazarc::noise::flip_deck [list $xnor_b_high] $runs]
    list [regexp -all -inline -line {^dc vsupply .*$} $text] [regexp -all -inline -line {^vnwell .*$} $text] \
        [regexp -all -inline -line {^alter vinput_.*$} $text] [regexp -all -inline -line {^let past .*$} $text] \
        [regexp -all -inline -line {^meas dc .*$} $text] [regexp -all -line {^alter vsupply} $text]
} -result {{{dc vsupply 1 4 0.01} {dc vsupply 1 4 0.01}} {{vnwell VPB VPWR 0}} {{alter vinput_B = 1} {alter vinput_A = 0} {alter vinput_B = 1} {alter vinput_A = 1}} {{let past = v(Y) gt 0.4587} {let past = v(Y) lt 0.4587}} {{meas dc flip when v(Y)=0.4587 cross=1} {meas dc back when v(Y)=0.4587 cross=2} {meas dc again when v(Y)=0.4587 cross=3} {meas dc flip when v(Y)=0.4587 cross=1} {meas dc back when v(Y)=0.4587 cross=2} {meas dc again when v(Y)=0.4587 cross=3}} 0}

# ngspice: V_mp at Vdd 1.0 V, read against Vm at 1.0 V from the sweep (458.7 mV on both cells)
test noise-flip-1 {hd nand3b_4 A_N to Y with B and C at 1.0 V flips only with A_N low, near VPWR 2.0 V, and inv_8 only with A high} -setup {
    set nand [mazarc::flow::cell_view hd nand3b_4 [file join $scratch build]]
    set nand_arc [lindex [lmap arc [dict get $nand arcs] {expr {[dict get $arc related_pin] eq "A_N" ? $arc : [continue]}}] 0]
    set nand_bench [dict replace [mazarc::noise::bench hd tt_025C_1v80 $nand $nand_arc [lindex [dict get $nand_arc states] 0]] vdd 1.0]
    set inv [mazarc::flow::cell_view hd inv_8 [file join $scratch build]]
    set inv_arc [lindex [dict get $inv arcs] 0]
    set inv_bench [dict replace [mazarc::noise::bench hd tt_025C_1v80 $inv $inv_arc [lindex [dict get $inv_arc states] 0]] vdd 1.0]
    set runs [list [dict create state 0 vdd 1.0 level 0 threshold 0.4587] [dict create state 0 vdd 1.0 level 1 threshold 0.4587]]
    set results [quiet_batch [list [dict create name nand text [mazarc::noise::flip_deck [list $nand_bench] $runs] points 2] \
        [dict create name inv text [mazarc::noise::flip_deck [list $inv_bench] $runs] points 2]]]
} -body {
    set found {}
    foreach name {nand inv} bench [list $nand_bench $inv_bench] {
        foreach run $runs point [dict get $results $name] {
            set rise [mazarc::noise::flip_result $bench 1.0 [dict get $run level] 0.4587 $point]
            lappend found [expr {$rise eq "none" ? "none" : [format %.2f [expr {1.0 + $rise}]]}]
        }
    }
    list [dict get $nand_bench sense] [dict get $nand_bench sides] {*}$found
} -result {positive_unate {B 1 C 1} 1.99 none none 2.22}

# the flip and the return of a high output against a second deck in 1 mV steps that reads the fall
# and the rise of Y apart, at Vm 165.7 mV of the committed side model at 0.4 V
test noise-flip-2 {hd xnor2_1 B to Y with A high at 0.4 V: the high output flips and returns within 2 mV of a 1 mV sweep} -setup {
    set xnor [mazarc::flow::cell_view hd xnor2_1 [file join $scratch build]]
    set xnor_arc [lindex [lmap arc [dict get $xnor arcs] {expr {[dict get $arc related_pin] eq "B" ? $arc : [continue]}}] 0]
    set xnor_state [lindex [lmap state [dict get $xnor_arc states] {expr {[dict get $state when] eq "A" ? $state : [continue]}}] 0]
    set xnor_bench [dict replace [mazarc::noise::bench hd tt_025C_1v80 $xnor $xnor_arc $xnor_state] vdd 0.4]
    set runs [list [dict create state 0 vdd 0.4 level 1 threshold 0.1657]]
    set sweep [mazarc::deck::fill [read_text [file join $::root tests cases noise supply_return_xnor2_1.sp]] \
        [dict create models [mazarc::kit::model_file] netlist [file normalize [dict get $xnor netlist]]]]
    set results [quiet_batch [list [dict create name flip text [mazarc::noise::flip_deck [list $xnor_bench] $runs] points 1] \
        [dict create name sweep text $sweep points 1]]]
} -body {
    set rises [mazarc::noise::flip_result $xnor_bench 0.4 1 0.1657 [lindex [dict get $results flip] 0]]
    set fine [lindex [dict get $results sweep] 0]
    list [dict get $xnor_bench sense] [llength $rises] \
        [expr {abs(0.4 + [lindex $rises 0] - [dict get $fine flip]) < 0.002}] \
        [expr {abs(0.4 + [lindex $rises 1] - [dict get $fine back]) < 0.002}] \
        [format %.2f [dict get $fine flip]] [format %.2f [dict get $fine back]]
} -result {positive_unate 2 1 1 0.81 0.92}

# output capacitance against a second simulation: the mean charge of a 10 mV ramp down and up on Y
test noise-output-capacitance-1 {hd inv_8 with A low, AC against the charge of two ramps within 5%} -setup {
    set inv [mazarc::flow::cell_view hd inv_8 [file join $scratch build]]
    set arc [lindex [dict get $inv arcs] 0]
    set bench [mazarc::noise::bench hd tt_025C_1v80 $inv $arc [lindex [dict get $arc states] 0]]
    set ramp [mazarc::deck::fill [read_text [file join $::root tests cases noise output_ramp_inv_8.sp]] \
        [dict create models [mazarc::kit::model_file] netlist [file normalize [dict get $inv netlist]]]]
    set results [quiet_batch [list [dict create name ac text [mazarc::noise::capacitance_deck [list $bench]] points 2] \
        [dict create name ramp text $ramp points 1]]]
} -body {
    set ac [dict get [lindex [dict get $results ac] 0] output_capacitance]
    set ramps [lindex [dict get $results ramp] 0]
    set mean [expr {0.5 * ([dict get $ramps down_capacitance] + [dict get $ramps up_capacitance])}]
    list [expr {abs($ac - $mean) < 0.05 * $mean}] [expr {$ac > 3e-15 && $ac < 20e-15}] \
        [expr {abs([dict get $ramps down_capacitance] - [dict get $ramps up_capacitance]) > 0.2 * $mean}]
} -result {1 1 1}

file delete -force $scratch
cleanupTests
