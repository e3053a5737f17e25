# runs every tests/*.test in its own tclsh and sums the tcltest counts; files run side by side on
# as many processes as MAZARC_JOBS or nproc give, and their logs are printed in file order
set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0
set skipped 0
set broken {}
set files [lsort [glob -directory $here *.test]]
if {[llength $argv]} {
    set files [lmap name $argv {file join $here $name.test}]
}

proc slots {} {
    global env
    if {[info exists env(MAZARC_JOBS)] && $env(MAZARC_JOBS) ne ""} {
        set count $env(MAZARC_JOBS)
    } elseif {[catch {exec nproc} count]} {
        set count 1
    }
    if {![regexp {^[0-9]+$} $count] || $count < 1} {
        error "MAZARC_JOBS must be a positive integer, not '$count'"
    }
    return $count
}

proc start {test} {
    global pipes outputs
    set pipe [open |[list [info nameofexecutable] $test 2>@1] r]
    fconfigure $pipe -blocking 0
    set outputs($test) ""
    set pipes($pipe) $test
    fileevent $pipe readable [list drain $pipe]
}

proc drain {pipe} {
    global pipes outputs statuses finished
    set test $pipes($pipe)
    append outputs($test) [read $pipe]
    if {![eof $pipe]} {
        return
    }
    fconfigure $pipe -blocking 1
    set statuses($test) [catch {close $pipe}]
    unset pipes($pipe)
    set finished $test
}

set queue $files
set running 0
set limit [slots]
while {[llength $queue] || $running} {
    while {$running < $limit && [llength $queue]} {
        set queue [lassign $queue test]
        start $test
        incr running
    }
    vwait finished
    incr running -1
}

foreach test $files {
    set output [string trimright $outputs($test) \n]
    set status $statuses($test)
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
