# Deliberate test bug: one PMOS length doubled in the first stage of sky130_fd_sc_hd__xnor2_1.
# It edits the normalised netlist in build/ after the side model has been written from it, so
# the Vm playback simulates a cell whose input NAND pulls up on A through a PMOS twice as long
# and must find its Vm away from the side model's.
set path build/netlists/hd/sky130_fd_sc_hd__xnor2_1.spice
set channel [open $path]
set lines [split [read $channel] \n]
close $channel

# the NAND output is the internal net that drives a gate
set ports [lrange [split [lindex $lines 0]] 2 end]
set gates {}
foreach line $lines {
    if {[regexp {^X\S+\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+sky130_fd_pr__\S+} $line -> drain gate source]} {
        lappend gates $gate
    }
}
set chosen {}
foreach line $lines index [lsearch -all $lines *] {
    if {[regexp {^X\S+\s+(\S+)\s+A\s+(\S+)\s+\S+\s+sky130_fd_pr__pfet\S*} $line -> drain source]} {
        foreach net [list $drain $source] {
            if {$net ni $ports && $net in $gates} {
                lappend chosen $index
            }
        }
    }
}
if {[llength $chosen] != 1} {
    error "$path: [llength $chosen] PMOS on A that drive the NAND output, expected one"
}
set index [lindex $chosen 0]
set line [lindex $lines $index]
if {![regexp {\ml=([0-9.]+)u} $line -> length]} {
    error "$path: no length on '$line'"
}
lset lines $index [regsub {\ml=[0-9.]+u} $line "l=[expr {2 * $length}]u"]
set channel [open $path w]
puts -nonewline $channel [join $lines \n]
close $channel
puts "doubled the length of [lindex [split $line] 0] in $path"
