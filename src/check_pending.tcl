namespace eval ::mazarc::check_pending {
    # accuracy gates by key pattern, and whether the gate is built; a built gate never stands on the list
    variable gates {
        {*:reference*}               {kit median error of delay and slew} 1
        {*:arcs:*/delay/*}           {delay against ngspice at grid points and between} 1
        {*:arcs:*/slew/*}            {slew against ngspice at grid points and between} 1
        mazarc:check:unseen_points   {delay and slew at unseen points} 1
        mazarc:check:timed_paths     {whole timed paths} 0
        mazarc:check:vm_playback     {Vm playback} 0
        mazarc:check:p_transient     {p against transient noise} 0
    }
}

proc ::mazarc::check_pending::rows {path} {
    if {![file exists $path]} {
        error "$path: missing"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set rows {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> key reason]} {
            error "$path:$number: a row needs a key and a reason: $line"
        }
        if {![regexp {^[A-Za-z0-9_*.-]+(:[^:\s]+)+$} $key]} {
            error "$path:$number: garbled key '$key'"
        }
        if {[dict exists $rows $key]} {
            error "$path:$number: key $key is listed twice"
        }
        dict set rows $key [dict create reason $reason line $number]
    }
    return $rows
}

# rows that may not stand: a built accuracy gate, or an unbuilt one whose reason is not that
proc ::mazarc::check_pending::problems {rows} {
    variable gates
    set found {}
    dict for {key row} $rows {
        foreach {pattern title built} $gates {
            if {![string match $pattern $key]} {
                continue
            }
            if {$built} {
                lappend found "line [dict get $row line]: $key is an accuracy gate ($title), which fails CI when missed and never stands on the pending list"
            } elseif {![string match "not built yet:*" [dict get $row reason]]} {
                lappend found "line [dict get $row line]: $key is an accuracy gate ($title) that may stand here only as not built yet"
            }
        }
    }
    return $found
}

proc ::mazarc::check_pending::run {path} {
    set rows [rows $path]
    puts "signoff/pending holds [dict size $rows] rows:"
    dict for {key row} $rows {
        puts "  $key  [dict get $row reason]"
    }
    set found [problems $rows]
    if {[llength $found]} {
        error "pending list: [join $found {; }]"
    }
    return [dict size $rows]
}
