namespace eval ::mazarc::run {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # state of the batch in progress, shared with the pipe handlers
    variable batch [dict create]
    variable finished {}
    variable timings {}
}

proc ::mazarc::run::parse_measure {path points} {
    if {![file isfile $path]} {
        error "$path: measure file is missing"
    }
    set lines [split [read_file $path] \n]
    if {[lindex $lines end] eq ""} {
        set lines [lrange $lines 0 end-1]
    } else {
        error "$path line [llength $lines]: no line end, so the file was cut short"
    }

    set results [lrepeat $points {}]
    set seen [dict create]
    set names {}
    set number 0
    foreach line $lines {
        incr number
        if {[catch {measure_line $line $points} parsed]} {
            error "$path line $number: $parsed"
        }
        lassign $parsed point values

        if {[dict exists $seen $point]} {
            error "$path line $number: point $point already given on line [dict get $seen $point]"
        }
        dict set seen $point $number

        if {$number == 1} {
            set names [dict keys $values]
        } elseif {[lsort [dict keys $values]] ne [lsort $names]} {
            error "$path line $number: measures [join [dict keys $values] {, }] differ from line 1 ([join $names {, }])"
        }
        lset results $point $values
    }

    set missing {}
    for {set point 0} {$point < $points} {incr point} {
        if {![dict exists $seen $point]} {
            lappend missing $point
        }
    }
    if {[llength $missing]} {
        error "$path: no line for point [join $missing {, }] of 0 to [expr {$points - 1}]"
    }
    return $results
}

proc ::mazarc::run::read_file {path} {
    set channel [open $path r]
    try {
        return [read $channel]
    } finally {
        close $channel
    }
}

# point = K name = value ..., where a failed measure leaves the value empty
proc ::mazarc::run::measure_line {line points} {
    set words [regexp -all -inline {\S+} $line]
    if {[lrange $words 0 1] ne {point =} || ![regexp {^[0-9]+$} [lindex $words 2]]} {
        error "cannot read '$line'"
    }
    scan [lindex $words 2] %d point
    if {$point >= $points} {
        error "point $point outside 0 to [expr {$points - 1}]"
    }

    set values [dict create]
    set index 3
    while {$index < [llength $words]} {
        set name [lindex $words $index]
        if {![regexp {^[A-Za-z_][A-Za-z0-9_.]*$} $name] || [lindex $words $index+1] ne "="} {
            error "cannot read '$line'"
        }
        set value ""
        incr index 2
        if {$index < [llength $words] && [lindex $words $index+1] ne "="} {
            set value [lindex $words $index]
            incr index
        }
        if {[dict exists $values $name]} {
            error "measure $name given twice at point $point"
        }
        dict set values $name [measure_value $name $value $point]
    }
    if {![dict size $values]} {
        error "no measures at point $point"
    }
    return [list $point $values]
}

proc ::mazarc::run::measure_value {name value point} {
    if {$value eq ""} {
        error "failed measure $name at point $point"
    }
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
        error "non-numeric value '$value' of measure $name at point $point"
    }
    set number [expr {double($value)}]
    if {$number == Inf || $number == -Inf} {
        error "value '$value' of measure $name at point $point is out of range"
    }
    return $number
}

proc ::mazarc::run::default_workers {} {
    global env
    if {[info exists env(MAZARC_JOBS)] && $env(MAZARC_JOBS) ne ""} {
        set count $env(MAZARC_JOBS)
        if {![positive $count]} {
            error "MAZARC_JOBS must be a positive integer, not '$count'"
        }
        return $count
    }
    if {[catch {exec nproc} count] || ![positive $count]} {
        error "cannot count the cores with nproc: $count"
    }
    return $count
}

proc ::mazarc::run::positive {text} {
    return [expr {[regexp {^[0-9]+$} $text] && [scan $text %d] > 0}]
}

proc ::mazarc::run::batch {jobs args} {
    variable root
    variable batch
    if {[dict size $batch]} {
        error "a batch is already running"
    }

    # options
    set options [dict create -workers "" -root [file join $root build]]
    if {[llength $args] % 2} {
        error "wrong # args: should be \"batch jobs ?-workers N? ?-root DIR?\""
    }
    foreach {option value} $args {
        if {![dict exists $options $option]} {
            error "unknown option '$option' (known: [join [dict keys $options] {, }])"
        }
        dict set options $option $value
    }
    set workers [dict get $options -workers]
    if {$workers eq ""} {
        set workers [default_workers]
    } elseif {![positive $workers]} {
        error "-workers must be a positive integer, not '$workers'"
    }
    set base [file normalize [dict get $options -root]]

    # one deck per key
    set decks [dict create]
    set keys [dict create]
    foreach job $jobs {
        set key [job_key $job $keys]
        set name [dict get $job name]
        dict set keys $name $key
        if {[dict exists $decks $key]} {
            set deck [dict get $decks $key]
            if {[dict get $deck points] != [dict get $job points]} {
                error "decks [lindex [dict get $deck names] 0] and $name are the same text with [dict get $deck points] and [dict get $job points] points"
            }
            dict set decks $key names [linsert [dict get $deck names] end $name]
        } else {
            dict set decks $key [dict create names [list $name] text [dict get $job text] points [dict get $job points]]
        }
    }

    file mkdir [file join $base cache] [file join $base work]
    prune [file join $base cache]
    set batch [dict create root $base total [llength $jobs] count 0 decks $decks results [dict create]]
    try {
        set queue [cached_decks]
        set failures [run_decks $queue $workers]
        set results [dict get $batch results]
    } finally {
        set batch [dict create]
    }
    if {[llength $failures]} {
        error [join $failures \n]
    }

    set ordered [dict create]
    dict for {name key} $keys {
        dict set ordered $name [dict get $results $key]
    }
    return $ordered
}

proc ::mazarc::run::job_key {job keys} {
    foreach field {name text points} {
        if {![dict exists $job $field]} {
            error "job without $field: [string range $job 0 80]"
        }
    }
    set name [dict get $job name]
    if {[dict exists $keys $name]} {
        error "deck $name appears twice in the batch"
    }
    if {![positive [dict get $job points]]} {
        error "deck $name: points must be a positive integer, not '[dict get $job points]'"
    }
    return [::mazarc::deck::key [dict get $job text]]
}

# a temporary entry whose process has gone was interrupted before its rename
proc ::mazarc::run::prune {cache} {
    foreach folder [glob -nocomplain -types d -directory $cache tmp-*] {
        if {[regexp {^tmp-[0-9a-f]+-([0-9]+)$} [file tail $folder] -> owner]
                && ![file exists /proc/$owner]} {
            file delete -force $folder
        }
    }
}

# every hit is parsed again, and a bad entry is removed so the deck reruns
proc ::mazarc::run::cached_decks {} {
    variable batch
    set queue {}
    dict for {key deck} [dict get $batch decks] {
        set entry [file join [dict get $batch root] cache $key]
        if {[file exists $entry]} {
            if {![catch {parse_measure [file join $entry measure.txt] [dict get $deck points]} result]} {
                finish $key $result cached
                continue
            }
            file delete -force $entry
        }
        lappend queue $key
    }
    return $queue
}

proc ::mazarc::run::finish {key result how} {
    variable batch
    dict set batch results $key $result
    foreach name [dict get $batch decks $key names] {
        dict incr batch count
        puts "deck $name $how ([dict get $batch count] of [dict get $batch total])"
    }
    flush stdout
}

proc ::mazarc::run::run_decks {queue workers} {
    variable batch
    variable finished
    set idle {}
    for {set worker 0} {$worker < $workers} {incr worker} {
        lappend idle $worker
    }
    set running [dict create]
    set failures {}
    set finished {}

    while {[llength $queue] || [dict size $running]} {

        # no new deck starts once one has failed
        while {[llength $idle] && [llength $queue] && ![llength $failures]} {
            set queue [lassign $queue key]
            set idle [lassign $idle worker]
            if {[catch {start $worker $key} job]} {
                lappend failures $job
                lappend idle $worker
                continue
            }
            dict set running $worker $job
        }
        if {![dict size $running]} {
            break
        }

        vwait [namespace which -variable finished]
        set done $finished
        set finished {}
        foreach {worker status} $done {
            set job [dict get $running $worker]
            dict unset running $worker
            lappend idle $worker
            if {[catch {collect $job $status} failure]} {
                set failure "deck [dict get $job name] in [dict get $job folder]: $failure"
            }
            if {$failure ne ""} {
                lappend failures $failure
            }
        }
    }
    return $failures
}

proc ::mazarc::run::start {worker key} {
    variable batch
    set name [lindex [dict get $batch decks $key names] 0]
    # the process id keeps two runs in one build out of each other's folders, whose measure files
    # would otherwise be read and cached under the other run's deck
    set folder [file join [dict get $batch root] work w$worker-[pid]]
    if {[catch {launch $worker $folder [dict get $batch decks $key text]} pipe]} {
        error "deck $name could not start in $folder: $pipe"
    }
    return [dict create key $key name $name folder $folder start [clock milliseconds]]
}

proc ::mazarc::run::launch {worker folder text} {
    file delete -force $folder
    file mkdir $folder

    set channel [open [file join $folder deck.sp] w]
    fconfigure $channel -encoding utf-8 -translation lf
    puts -nonewline $channel $text
    close $channel

    set log [open [file join $folder ngspice.log] w]
    fconfigure $log -translation binary
    set command [list env -C $folder OMP_NUM_THREADS=1 ngspice -b deck.sp </dev/null 2>@1]
    if {[catch {open |$command r} pipe]} {
        close $log
        error $pipe
    }
    fconfigure $pipe -blocking 0 -translation binary
    fileevent $pipe readable [list [namespace which drain] $worker $pipe $log]
    return $pipe
}

proc ::mazarc::run::drain {worker pipe log} {
    variable finished
    set message ""
    if {[catch {
        puts -nonewline $log [read $pipe]
        eof $pipe
    } ended]} {
        set message "cannot copy the ngspice output: $ended"
    } elseif {!$ended} {
        return
    }

    # a blocking close waits for ngspice and reports its exit status
    fileevent $pipe readable {}
    catch {fconfigure $pipe -blocking 1}
    if {[catch {close $pipe} detail options]} {
        lassign [dict get $options -errorcode] class pid code
        switch -- $class {
            CHILDSTATUS {set message "ngspice exited with code $code"}
            CHILDKILLED {set message "ngspice was killed by $code"}
            default {set message "ngspice failed: $detail"}
        }
    }
    if {[catch {close $log} detail] && $message eq ""} {
        set message "cannot write ngspice.log: $detail"
    }
    lappend finished $worker $message
}

proc ::mazarc::run::collect {job status} {
    variable batch
    set key [dict get $job key]
    set folder [dict get $job folder]
    set deck [dict get $batch decks $key]
    set seconds [expr {([clock milliseconds] - [dict get $job start]) / 1000.0}]

    set causes {}
    if {$status ne ""} {
        lappend causes $status
    }
    set log [read_file [file join $folder ngspice.log]]
    if {[regexp -nocase -line {^[ \t]*error\M.*$} $log line]} {
        lappend causes "ngspice.log: [string trim $line]"
    }
    set measure [file join $folder measure.txt]
    if {![file exists $measure]} {
        lappend causes "no measure.txt written"
    } elseif {[catch {parse_measure $measure [dict get $deck points]} result]} {
        lappend causes $result
    }

    if {[llength $causes]} {
        set name [dict get $job name]
        set copy [file join [dict get $batch root] failed $name-$key]
        file delete -force $copy
        file mkdir [file dirname $copy]
        file copy $folder $copy
        return "deck $name failed in $folder (copied to $copy): [join $causes {; }]"
    }

    store $key $folder
    variable timings
    lappend timings [dict create name [dict get $job name] seconds $seconds points [dict get $deck points]]
    finish $key $result [format "ran in %.1f s" $seconds]
    return ""
}

# a rename makes the entry appear whole or not at all
proc ::mazarc::run::store {key folder} {
    variable batch
    set cache [file join [dict get $batch root] cache]
    set temporary [file join $cache tmp-$key-[pid]]
    set entry [file join $cache $key]
    file delete -force $temporary
    file mkdir $temporary
    file copy [file join $folder deck.sp] [file join $folder measure.txt] $temporary

    # file rename would move the folder into an entry that another process made meanwhile
    if {[file exists $entry]} {
        file delete -force $temporary
    } else {
        file rename $temporary $entry
    }
}
