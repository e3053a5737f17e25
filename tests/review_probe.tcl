#!/usr/bin/env tclsh
# Runs one review probe deck of tests/cases/review with ngspice on one thread and prints its
# output. The decks name the kit's model library as {{models}} and the kit subcircuits kept in
# tests/fixtures/review as {{fixtures}}, so that no committed deck names where the kit lies on one
# machine: this script fills {{models}} from $PDK_ROOT as the product's decks are filled, writes
# the filled deck to a temporary folder and runs it there.
#
#     tclsh tests/review_probe.tcl NAME      (NAME is a deck of tests/cases/review, without .sp)
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root src]
package require mazarc

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh tests/review_probe.tcl NAME"
    exit 2
}
set name [lindex $argv 0]
set path [file join $root tests cases review $name.sp]
if {![file isfile $path]} {
    puts stderr "review_probe: no probe deck $path"
    exit 1
}
set channel [open $path]
set template [read $channel]
close $channel

set known [dict create models [::mazarc::kit::model_file] fixtures [file join $root tests fixtures review]]
set values {}
foreach {whole key} [regexp -all -inline {\{\{([A-Za-z_][A-Za-z0-9_]*)\}\}} $template] {
    if {![dict exists $known $key]} {
        puts stderr "review_probe: $path has the placeholder {{$key}}, which this script does not fill"
        exit 1
    }
    dict set values $key [dict get $known $key]
}
set folder [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] mazarc-probe-[pid]]
file mkdir $folder
set deck [file join $folder $name.sp]
set channel [open $deck w]
puts -nonewline $channel [::mazarc::deck::fill $template $values]
close $channel

set env(OMP_NUM_THREADS) 1
set status [catch {exec ngspice -b $deck 2>@1} output]
puts $output
file delete -force $folder
exit [expr {$status ? 1 : 0}]
