source [file join [file dirname [info script]] common.tcl]

set scratch [file join /tmp mazarc-check-immunity-[pid]]
file delete -force $scratch
file mkdir $scratch

# the 5% bound, just inside and just past, above and below
test check_immunity-judge-1 {4.9% passes and 5.1% fails, above and below} -body {
    lmap model {1.049 0.951 1.051 0.949} {
        dict get [mazarc::check_immunity::judge $model 1.0] pass
    }
} -result {1 1 0 0}

test check_immunity-judge-2 {a no-flip entry passes only where the full glitch does not flip, and a height where none flips fails} -body {
    list [dict get [mazarc::check_immunity::judge none none] pass] [dict get [mazarc::check_immunity::judge none 1.7] pass] \
        [dict get [mazarc::check_immunity::judge 1.7 none] pass]
} -result {1 0 0}

test check_immunity-worst-1 {the larger error wins, given first or last, whatever its sign} -body {
    set small {error 1.2 pass 1}
    set large {error -3.4 pass 1}
    list [dict get [mazarc::check_immunity::worst [list $small $large]] error] \
        [dict get [mazarc::check_immunity::worst [list $large $small]] error]
} -result {-3.4 -3.4}

test check_immunity-worst-2 {a no-flip entry that flipped is the worst, in both orders, and no results fail} -body {
    set flipped {error {} pass 0}
    set large {error -3.4 pass 1}
    list [dict get [mazarc::check_immunity::worst [list $large $flipped]] pass] \
        [dict get [mazarc::check_immunity::worst [list $flipped $large]] pass] \
        [catch {mazarc::check_immunity::worst {}} message] $message
} -result {0 0 1 {no playback point was judged}}

# playback points
test check_immunity-fraction-1 {fractions from 0.2 to 0.8 outside 0.45 to 0.55 pass, the rest fail} -body {
    lmap value {0.2 0.3 0.45 0.55 0.8 0.19 0.46 0.5 0.54 0.81 x} {
        expr {[catch {mazarc::check_immunity::fraction $value}] ? "no" : "yes"}
    }
} -result {yes yes yes yes yes no no no no no no}

set table [dict create input_noise_width {0.1 0.2 0.5 1.0 5.0} total_output_net_capacitance {0.01 0.02 0.05} \
    values {{1.5 1.6 1.75} {1.1 1.2 1.35} {0.9 0.95 none} {0.82 0.86 0.91} {0.8 0.81 0.82}}]

test check_immunity-points-1 {points lie off the grid in the first, middle and last intervals, 0.3 and 0.7 of the way in 1/width} -body {
    lmap point [mazarc::check_immunity::table_points $table] {
        lassign $point width load
        format "%.6g %.6g" $width $load
    }
} -result {{0.117647 0.041} {2.27273 0.013} {0.769231 0.029}}

test check_immunity-points-2 {every no-flip entry is played back} -body {
    mazarc::check_immunity::no_flips $table
} -result {{0.5 0.05}}

# the run
test check_immunity-run-1 {a missing side model fails} -body {
    catch {mazarc::check_immunity::run {hd inv_8} tt_025C_1v80 [file join $scratch empty] test} message
    regsub {^.*/sidemodel/} $message {}
} -result {sky130_fd_sc_hd__inv_8__tt_025C_1v80.lib: missing, run bin/mazarc noise first}

test check_immunity-run-2 {a garbled side model fails} -body {
    set folder [file join $scratch garbled sidemodel]
    file mkdir $folder
    mazarc::flow::write_text [file join $folder sky130_fd_sc_hd__inv_8__tt_025C_1v80.lib] "library (\"x\") \{\n  cell (\n"
    expr {[catch {mazarc::check_immunity::run {hd inv_8} tt_025C_1v80 [file join $scratch garbled] test} message] ? "fails" : "passes"}
} -result fails

test check_immunity-run-3 {a side model without noise immunity tables fails} -body {
    set folder [file join $scratch bare sidemodel]
    file mkdir $folder
    mazarc::flow::cell_view hd inv_8 [file join $scratch bare]
    set model [mazarc::sidemodel::read [file join $::root sidemodel sky130_fd_sc_hd__inv_8__tt_025C_1v80.lib]]
    set arcs [lmap arc [dict get $model arcs] {dict remove $arc noise_immunity_low noise_immunity_high}]
    mazarc::sidemodel::write [file join $folder sky130_fd_sc_hd__inv_8__tt_025C_1v80.lib] [dict replace $model arcs $arcs]
    catch {mazarc::check_immunity::run {hd inv_8} tt_025C_1v80 [file join $scratch bare] test} message
    set message
} -result {A to Y of sky130_fd_sc_hd__inv_8: no noise_immunity_low table, run bin/mazarc immunity first}

test check_immunity-run-4 {a check that judges no point fails} -body {
    catch {mazarc::check_immunity::run {} tt_025C_1v80 [file join $scratch empty] test} message
    set message
} -result {no noise immunity point to play back}

file delete -force $scratch
cleanupTests
