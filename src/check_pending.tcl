namespace eval ::mazarc::check_pending {
    # own accuracy gates: name, title, built
    variable gates {
        mazarc:check:unseen_points     {delay and slew at unseen points} 1
        mazarc:check:timed_paths       {whole timed paths against ngspice} 1
        mazarc:check:vm_playback       {Vm playback against a DC run} 1
        mazarc:check:p_readback        {p tables read back against p from the side model's own Vm and V_mp} 1
        mazarc:check:p_transient       {p against transient noise} 1
        mazarc:check:immunity_playback {immunity heights against a fresh bisection} 1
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

# the gate name must end at a colon or at the end of the key, because
# mazarc:check:unseen_points_extra names a different check than mazarc:check:unseen_points
proc ::mazarc::check_pending::under {key gate} {
    return [expr {$key eq $gate || [string first $gate: $key] == 0}]
}

proc ::mazarc::check_pending::problems {rows} {
    variable gates
    set found {}
    dict for {key row} $rows {
        foreach {gate title built} $gates {
            if {![under $key $gate]} {
                continue
            }
            set where "line [dict get $row line]: $key"
            if {$built} {
                lappend found "$where is under the built accuracy gate $gate ($title) and cannot stand on the list"
            } elseif {![string match "not built yet:*" [dict get $row reason]]} {
                lappend found "$where is under the unbuilt accuracy gate $gate ($title) and can stand only as not built yet"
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
