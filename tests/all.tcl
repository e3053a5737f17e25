# runs every tests/*.test in its own tclsh and sums the tcltest counts
set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0
set skipped 0
set broken {}
set files [lsort [glob -directory $here *.test]]
if {[llength $argv]} {
    set files [lmap name $argv {file join $here $name.test}]
}
foreach test $files {
    set status [catch {exec [info nameofexecutable] $test 2>@1} output]
    puts $output
    if {![regexp -line {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        # a file that dies before its summary counts as one failure
        incr failed
        lappend broken [file tail $test]
        continue
    }
    incr passed $pass
    incr failed $fail
    incr skipped $skip
    if {$fail || $skip || $status} {
        lappend broken [file tail $test]
    }
}
# a skipped test is never a pass
incr failed $skipped
if {[llength $broken]} {
    puts "failing files: [join $broken {, }]"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
