source [file join [file dirname [info script]] common.tcl]

set scratch [file join /tmp mazarc-pnoise-report-[pid]]
file delete -force $scratch
file mkdir $scratch

set fixture [source [file join $::root tests cases pnoise two_libraries.tcl]]

# agreement to four significant digits or better
proc digits_match {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach want $expected got $actual {
        if {![string is double -strict $got] || abs($want - $got) > 5e-5 * abs($want)} {
            return 0
        }
    }
    return 1
}
customMatch digits digits_match

# a stand-in gnuplot in a folder of its own, put alone on PATH
proc with_gnuplot {body script} {
    set folder [file join $::scratch tools[incr ::tool_count]]
    file mkdir $folder
    if {$body ne ""} {
        set path [file join $folder gnuplot]
        set channel [open $path w]
        puts $channel "#!/bin/sh\n$body"
        close $channel
        file attributes $path -permissions 0755
    }
    set saved $::env(PATH)
    set ::env(PATH) $folder
    try {
        uplevel 1 $script
    } finally {
        set ::env(PATH) $saved
    }
}
set tool_count 0

# histograms
test pnoise_report-1.1 {edges run from low to high in whole bins, twenty of 0.005 over -0.05 to 0.05} -body {
    set edges [dict get [mazarc::pnoise_report::histogram {} -0.05 0.05 0.005] edges]
    list [llength $edges] [lindex $edges 0] [lindex $edges 1] [lindex $edges 10] [lindex $edges 13] [lindex $edges end]
} -result {21 -0.05 -0.045 0.0 0.015 0.05}

test pnoise_report-1.2 {values outside the range are counted under and over, and the top edge counts as over} -body {
    set histogram [mazarc::pnoise_report::histogram {-0.2 -0.0500001 0.0499999 0.05 0.3} -0.05 0.05 0.005]
    list [dict get $histogram under] [dict get $histogram over] [lindex [dict get $histogram counts] end] \
        [tcl::mathop::+ {*}[dict get $histogram counts]]
} -result {2 2 1 1}

test pnoise_report-1.3 {a value exactly on an edge lands in the bin that edge opens} -body {
    set counts [dict get [mazarc::pnoise_report::histogram {-0.05 -0.045 0.0 0.015 0.045 0.0149999} -0.05 0.05 0.005] counts]
    lsearch -all -not $counts 0
} -result {0 1 10 12 13 19}

test pnoise_report-1.4 {the text chart has a line for every bin and for under and over, with a bar of #} -body {
    mazarc::pnoise_report::text_histogram [mazarc::pnoise_report::histogram {0.1 0.1 0.3 -1 5} 0 0.4 0.2] title
} -result "```
title
one # a point
below +0.000          1 #
\[+0.000, +0.200)      2 ##
\[+0.200, +0.400)      1 #
+0.400 or above       1 #
```"

test pnoise_report-1.5 {a value that is not a number and a range of no whole bins fail} -body {
    list [catch {mazarc::pnoise_report::histogram {0.01 x} -0.05 0.05 0.005} garbled] $garbled \
        [catch {mazarc::pnoise_report::histogram {} -0.05 0.05 0.03} uneven] $uneven
} -result {1 {histogram value 'x' is not a number} 1 {histogram range -0.05 to 0.05 is not a whole number of bins 0.03 wide}}

# worst
test pnoise_report-2.1 {the largest error size wins, given first or last, whatever its sign} -body {
    set small {cell a error 0.004}
    set large {cell b error -0.021}
    list [dict get [mazarc::pnoise_report::worst [list $small $large] error] cell] \
        [dict get [mazarc::pnoise_report::worst [list $large $small] error] cell]
} -result {b b}

test pnoise_report-2.2 {no records fail} -body {
    mazarc::pnoise_report::worst {} error
} -returnCodes error -result {no results to judge}

# energy
#
# C 0.07247 pF, sigma 0.362 V, p 0.88, by hand:
# erfinv(2p - 1) = erfinv(0.76) = z / sqrt(2), with z the standard normal quantile of 0.88. A normal
# table gives Phi(1.17) = 0.87900 and Phi(1.18) = 0.88100, so z is near 1.175, where Phi = 0.8800026
# and phi = 0.20004, and one Newton step gives z = 1.175 - 0.0000026 / 0.20004 = 1.1749870.
# [erfinv(0.76)]^2 = z^2 / 2 = 1.3805944 / 2 = 0.6902972
# 4 C sigma^2 = 4 x 0.07247 x 0.131044 = 0.0379870 pF V^2
# E = 0.0379870 x 0.6902972 = 0.0262223 pJ = 26.2223 fJ
# with e_total 29.84 fJ and e_switching 27.91 fJ:
# gap total = (29.84 - 26.2223) / 26.2223 = 3.6177 / 26.2223 = 0.13796
# gap less leakage = (27.91 - 26.2223) / 26.2223 = 1.6877 / 26.2223 = 0.064361
test pnoise_report-3.1 {E and both gaps at C 0.07247 pF, sigma 0.362 V, p 0.88 agree with the hand calculation} -body {
    set gap [mazarc::pnoise_report::energy_gap {capacitance 0.07247 sigma 0.362 simulated 0.88 e_total 29.84 e_switching 27.91}]
    list [mazarc::pnoise_report::energy_analytic 0.07247 0.362 0.88] [dict get $gap e_analytic] \
        [dict get $gap gap_total] [dict get $gap gap_switching]
} -match digits -result {26.2223 26.2223 0.13796 0.064361}

test pnoise_report-3.2 {p of 0.5 and of 1 have no E} -body {
    lmap p {0.5 1} {
        catch {mazarc::pnoise_report::energy_analytic 0.07247 0.362 $p} message
        set message
    }
} -result {{p of 0.5 at C 0.07247 pF, sigma 0.362 V has no switching energy, because E is defined only for 0.5 < p < 1} {p of 1 at C 0.07247 pF, sigma 0.362 V has no switching energy, because E is defined only for 0.5 < p < 1}}

# gnuplot
test pnoise_report-4.1 {a PATH without gnuplot fails and names the PATH} -body {
    with_gnuplot "" {
        catch {mazarc::pnoise_report::plot $::fixture [file join $::scratch missing]} message
    }
    string map [list $::scratch SCRATCH] $message
} -result {gnuplot is not on PATH (SCRATCH/tools1), so the p error histograms at tt_025C_1v80 cannot be drawn}

test pnoise_report-4.2 {a gnuplot that exits non-zero fails with its output} -body {
    with_gnuplot {echo "line 3: unknown terminal" >&2; exit 1} {
        catch {mazarc::pnoise_report::plot $::fixture [file join $::scratch failing]} message
    }
    string map [list $::scratch SCRATCH] $message
} -result {gnuplot failed on SCRATCH/failing/pnoise_histogram_tt_025C_1v80.gp: line 3: unknown terminal
child process exited abnormally}

test pnoise_report-4.3 {a gnuplot that exits 0 without a PNG fails} -body {
    with_gnuplot {exit 0} {
        catch {mazarc::pnoise_report::plot $::fixture [file join $::scratch silent]} message
    }
    string map [list $::scratch SCRATCH] $message
} -result {gnuplot wrote no PNG at SCRATCH/silent/pnoise_histogram_tt_025C_1v80.png from SCRATCH/silent/pnoise_histogram_tt_025C_1v80.gp}

test pnoise_report-4.4 {gnuplot draws one PNG of the three couplings beside its data and script} -body {
    set png [mazarc::pnoise_report::plot $fixture [file join $scratch drawn]]
    set channel [open $png rb]
    set signature [read $channel 8]
    close $channel
    list [file tail $png] [expr {$signature eq "\x89PNG\r\n\x1a\n"}] \
        [lsort [lmap path [glob -directory [file join $scratch drawn] *] {file extension $path}]]
} -result {pnoise_histogram_tt_025C_1v80.png 1 {.dat .gp .png}}

# report
set text [mazarc::pnoise_report::report $fixture]

test pnoise_report-5.1 {the report opens with its results table and holds every section} -body {
    list [lrange [split $text \n] 0 2] [regexp -all -inline -line {^##.*$} $text] \
        [regexp -line {^Made by `bin/mazarc pnoise -sample tests/cases/ci_noise_sample.tcl -corner tt_025C_1v80`\. Each copy of a deck runs 2000 instants of seeded trrandom noise of type 2} $text]
} -result {{{# p against transient noise at tt_025C_1v80} {} {| library | coupling | points run | points judged | worst judged error | at cell, arc, when, Vdd, sigma, sigma_p (V) | misses |}} {{## Points} {## Output states} {## Supply coupling against the substitution} {## Error histograms} {### input coupling} {### output coupling} {### supply coupling} {## Energy at the simulated p} {## Cross-check with trnoise} {## Validated supplies of input coupling} {## Cost}} 1}

test pnoise_report-5.2 {the results table counts points, judged points and misses of both libraries and all couplings} -body {
    regexp -all -inline -line {^\| hdl?l? \| (?:input|output|supply) \|.*$} $text
} -result {{| hd | input | 2 | 1 | -0.0089 | inv_8, A to Y, (none), 0.837, 0.433, - | 0 |} {| hd | output | 1 | 1 | 0.0006 | inv_8, A to Y, (none), 0.837, 0.362, - | 0 |} {| hd | supply | 1 | 1 | -0.0323 | xnor2_1, A to Y, !B, 0.837, 0.313, 0.347 | 1 MISS |} {| hdll | input | 1 | 1 | 0.0078 | inv_8, A to Y, (none), 0.837, 0.433, - | 0 |} {| hdll | output | 2 | 1 | 0.0001 | inv_8, A to Y, (none), 0.837, 0.362, - | 0 |} {| hdll | supply | 1 | 1 | -0.0400 | inv_8, A to Y, (none), 0.837, 0.283, 0.274 | 1 MISS |}}

test pnoise_report-5.3 {points outside the window are listed as not judged, and a labelled miss keeps its label} -body {
    list [regexp -all -inline -line {^\|.*\| not judged \|$} $text] [regexp -all -inline -line {^\|.*\| MISS \(linear_sum_fault\) \|$} $text] \
        [regexp -inline -line {^2 of 6 judged points miss 0.03, and 2 of 8 points .*$} $text]
} -result {{{| hd | xnor2_1 | A to Y | B | input | 0.837 | 0.213 | - | 3.1 | 4000 | 0.9965 | 0.9985 | 0.0020 | not judged |} {| hdll | xnor2_1 | B to Y | A | output | 0.837 | 0.101 | - | 3.3 | 4000 | 1.0000 | 1.0000 | 0.0000 | not judged |}} {{| hdll | inv_8 | A to Y | (none) | supply | 0.837 | 0.283 | 0.274 | 2.6 | 16000 | 0.8731 | 0.8331 | -0.0400 | MISS (linear_sum_fault) |}} {{2 of 6 judged points miss 0.03, and 2 of 8 points lie outside the window by both values and are not judged.}}}

test pnoise_report-5.4 {the validated range of input coupling is given for each library} -body {
    regexp -all -inline -line {^\| hdl?l? \| \d+ \| .* \| .* \|$} $text
} -result {{| hd | 3 | 0.837 to 1.237 | 0.537 |} {| hdll | 3 | 0.537 to 0.837 | 1.237 |}}

test pnoise_report-5.5 {the energy table leaves p = 1 without E and sets the average gap beside 7%} -body {
    list [regexp -all -inline -line {^\| hdl?l? \| \w+ \| [AB] to Y \| .* \| \d+\.\d% \|$|^\|.*no E at p = 1.0 \| - \| - \|$} $text] \
        [regexp -inline {The average gap size over 2 records is 16.1% on the total energy and 8.8% less leakage, against the 7% average difference} $text]
} -result {{{| hd | inv_8 | A to Y | (none) | 0.837 | 0.07247 | 0.362 | 0.8800 | 29.840 | 27.910 | 26.222 | 13.8% | 6.4% |} {| hdll | inv_8 | A to Y | (none) | 0.837 | 0.06893 | 0.362 | 0.8700 | 27.120 | 25.480 | 22.921 | 18.3% | 11.2% |} {| hdll | xnor2_1 | B to Y | A | 0.837 | 0.03421 | 0.101 | 1.0000 | 11.370 | 10.960 | no E at p = 1.0 | - | - |}} {{The average gap size over 2 records is 16.1% on the total energy and 8.8% less leakage, against the 7% average difference}}}

test pnoise_report-5.6 {a judged flag against the window, no supply records and output points without energy all fail} -body {
    set points [dict get $fixture points]
    set flipped [dict replace $fixture points [lreplace $points 1 1 [dict replace [lindex $points 1] judged 1 pass 1]]]
    list [catch {mazarc::pnoise_report::report $flipped} judged] $judged \
        [catch {mazarc::pnoise_report::report [dict replace $fixture supplies {}]} supplies] $supplies \
        [catch {mazarc::pnoise_report::report [dict replace $fixture energy {}]} energy] $energy
} -result {1 {hd sky130_fd_sc_hd__xnor2_1 A to Y when B (input) at Vdd 0.837 V, sigma 0.213 V: judged is '1', but the window 0.6 < p < 0.95 gives 0} 1 {p noise data at tt_025C_1v80: no supply record, so the validated supplies cannot be given} 1 {p noise data at tt_025C_1v80: 3 output coupling points but no energy record}}

file delete -force $scratch
cleanupTests
