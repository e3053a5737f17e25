# Step probe of the p deck: hd xnor2_1 at 0.837 V with the points of the CI sample set (input,
# output and supply coupling, two copies each, on all four arc states) over 100 instants, once as
# the check runs it (time step bounded by a fifth of the hold, ngspice's truncation-error factor
# trtol at 100), once with the check's bound at ngspice's default trtol of 7, and once with the step
# bounded by a hundredth of the hold at trtol 7, all from the same seed. Prints, against the last,
# the samples that read on the other side of Vm and the samples that moved by more than 10 mV.
# Run from the repository root:
#     tclsh tests/cases/review/p_step.tcl
set root [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]]
lappend auto_path [file join $root src]
package require mazarc

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] mazarc-p-step-[pid]]
set corner tt_025C_1v80
set instants 100
set mazarc::check_p::instants $instants

set spec [mazarc::check_p::load_points [file join $root tests cases pnoise_points.tcl]]
set model [mazarc::sidemodel::read [file join $root sidemodel sky130_fd_sc_hd__xnor2_1__$corner.lib]]
set cells [mazarc::noise::cells {hd {xnor2_1}} $corner [file join $scratch build] 1]
set deck [lindex [mazarc::check_p::plan $spec sample $cells [dict create hd [dict create xnor2_1 $model]] $corner] 0]
set hold [mazarc::check_p::hold_of [mazarc::check_p::hold_result $deck [dict get [mazarc::run::batch \
    [list [dict create name hold text [mazarc::check_p::hold_deck $deck] points [expr {2 * [llength [dict get $deck states]]}]]] \
    -workers 1 -root [file join $scratch runs]] hold]]]
dict set deck hold $hold

set jobs {}
foreach {name share trtol} {check 0.2 100 default 0.2 7 fine 0.01 7} {
    set mazarc::check_p::step_share $share
    set mazarc::check_p::trtol $trtol
    lappend jobs [dict create name $name text [mazarc::check_p::deck_text $deck] points $instants]
}
set found [mazarc::run::batch $jobs -workers 3 -root [file join $scratch runs]]

# Vm of every state, for the readings of its reference and its copies
set levels {}
set copy 0
foreach state [dict get $deck states] index [lsearch -all [dict get $deck states] *] {
    set vm [mazarc::sidemodel::vdd_value [dict get $state arc] vm [dict get $deck vdd]]
    dict set levels reference_$index $vm
    foreach point [dict get $state points] {
        for {set k 0} {$k < [dict get $point copies]} {incr k} {
            dict set levels sample_$copy $vm
            incr copy
        }
    }
}

puts [format "hd xnor2_1 at %s V, hold %.4g s, %d instants, %d readings a run" [dict get $deck vdd] $hold $instants \
    [expr {$instants * [dict size $levels]}]]
set fine [dict get $found fine]
foreach name {check default} {
    set flips 0
    set moved 0
    foreach one [dict get $found $name] other $fine {
        dict for {key vm} $levels {
            set a [dict get $one $key]
            set b [dict get $other $key]
            if {($a > $vm) != ($b > $vm)} {
                incr flips
            }
            if {abs($a - $b) > 0.01} {
                incr moved
            }
        }
    }
    puts [format "%-8s %d read on the other side of Vm, %d moved by more than 10 mV" $name $flips $moved]
}
file delete -force $scratch
