source [file join [file dirname [info script]] common.tcl]

set cases [file join $::root tests cases run]
set scratch [file join /tmp mazarc-run-[pid]]
file delete -force $scratch
file mkdir $scratch

proc write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# progress lines are kept out of the test log
namespace eval capture {
    variable text ""
    proc initialize {handle mode} {
        return {initialize finalize write}
    }
    proc finalize {handle} {}
    proc write {handle bytes} {
        variable text
        append text $bytes
        return ""
    }
    namespace export *
    namespace ensemble create
}

proc quiet {script} {
    set capture::text ""
    chan push stdout capture
    try {
        uplevel 1 $script
    } finally {
        chan pop stdout
    }
    return [split [string trimright $capture::text \n] \n]
}

proc rc_deck {resistances} {
    global cases
    mazarc::deck::fill [read_file [file join $cases rc_delay.sp]] \
        [dict create load [file join $cases load.inc] resistances $resistances]
}

proc case_deck {name} {
    global cases
    mazarc::deck::fill [read_file [file join $cases $name.sp]] {}
}

proc measure_case {name text} {
    global scratch
    set path [file join $scratch parse $name.txt]
    write_file $path $text
    return $path
}

# parse_measure
test run-parse-1 {a full file gives one dict per point, in point order} -body {
    mazarc::run::parse_measure [measure_case good \
        "point = 1 cell_fall = 2.5E-11 fall_transition = 3E-11\npoint = 0 cell_fall = 1.13925E-11 fall_transition = -4e-12\n"] 2
} -result {{cell_fall 1.13925e-11 fall_transition -4e-12} {cell_fall 2.5e-11 fall_transition 3e-11}}

test run-parse-2 {a missing file is named} -body {
    mazarc::run::parse_measure [file join $scratch parse none.txt] 2
} -returnCodes error -result "[file join $scratch parse none.txt]: measure file is missing"

test run-parse-3 {a missing point is named} -body {
    set path [measure_case missing "point = 0 cell_fall = 1e-11\npoint = 2 cell_fall = 3e-11\n"]
    mazarc::run::parse_measure $path 3
} -returnCodes error -result "[file join $scratch parse missing.txt]: no line for point 1 of 0 to 2"

test run-parse-4 {an empty file misses every point} -body {
    mazarc::run::parse_measure [measure_case empty ""] 2
} -returnCodes error -result "[file join $scratch parse empty.txt]: no line for point 0, 1 of 0 to 1"

test run-parse-5 {a duplicated point names both lines} -body {
    set path [measure_case duplicate "point = 0 cell_fall = 1e-11\npoint = 1 cell_fall = 2e-11\npoint = 0 cell_fall = 1e-11\n"]
    mazarc::run::parse_measure $path 2
} -returnCodes error -result "[file join $scratch parse duplicate.txt] line 3: point 0 already given on line 1"

test run-parse-6 {a garbled line is quoted with its number} -body {
    set path [measure_case garbled "point = 0 cell_fall = 1e-11\npoint = 1 cell_fall 2e-11\n"]
    mazarc::run::parse_measure $path 2
} -returnCodes error -result "[file join $scratch parse garbled.txt] line 2: cannot read 'point = 1 cell_fall 2e-11'"

test run-parse-7 {a line without its point number is garbled} -body {
    set path [measure_case nopoint "cell_fall = 1e-11\n"]
    mazarc::run::parse_measure $path 1
} -returnCodes error -result "[file join $scratch parse nopoint.txt] line 1: cannot read 'cell_fall = 1e-11'"

test run-parse-8 {an empty value is a failed measure} -body {
    set path [measure_case failed "point = 0 cell_fall = 1e-11 bogus = 2e-11\npoint = 1 cell_fall =  bogus = \n"]
    mazarc::run::parse_measure $path 2
} -returnCodes error -result "[file join $scratch parse failed.txt] line 2: failed measure cell_fall at point 1"

test run-parse-9 {an empty last value is a failed measure} -body {
    set path [measure_case failed_last "point = 0 cell_fall = 1e-11 bogus = \n"]
    mazarc::run::parse_measure $path 1
} -returnCodes error -result "[file join $scratch parse failed_last.txt] line 1: failed measure bogus at point 0"

test run-parse-10 {a non-numeric value is named} -body {
    set path [measure_case text "point = 0 cell_fall = 1.2x-11\n"]
    mazarc::run::parse_measure $path 1
} -returnCodes error -result "[file join $scratch parse text.txt] line 1: non-numeric value '1.2x-11' of measure cell_fall at point 0"

test run-parse-11 {nan from ngspice is not a number} -body {
    set path [measure_case nan "point = 0 cell_fall = nan\n"]
    mazarc::run::parse_measure $path 1
} -returnCodes error -result "[file join $scratch parse nan.txt] line 1: non-numeric value 'nan' of measure cell_fall at point 0"

test run-parse-12 {a value beyond double range is refused} -body {
    set path [measure_case huge "point = 0 cell_fall = 1e400\n"]
    mazarc::run::parse_measure $path 1
} -returnCodes error -result "[file join $scratch parse huge.txt] line 1: value '1e400' of measure cell_fall at point 0 is out of range"

test run-parse-13 {the last point N-1 is accepted} -body {
    set path [measure_case last "point = 2 x = 3\npoint = 1 x = 2\npoint = 0 x = 1\n"]
    mazarc::run::parse_measure $path 3
} -result {{x 1.0} {x 2.0} {x 3.0}}

test run-parse-14 {point N is outside the range} -body {
    set path [measure_case outside "point = 0 x = 1\npoint = 1 x = 2\npoint = 2 x = 3\n"]
    mazarc::run::parse_measure $path 2
} -returnCodes error -result "[file join $scratch parse outside.txt] line 3: point 2 outside 0 to 1"

test run-parse-15 {a negative point is garbled} -body {
    set path [measure_case negative "point = -1 x = 1\n"]
    mazarc::run::parse_measure $path 2
} -returnCodes error -result "[file join $scratch parse negative.txt] line 1: cannot read 'point = -1 x = 1'"

test run-parse-16 {a last line with no line end was cut short} -body {
    set path [measure_case cut "point = 0 cell_fall = 1e-11\npoint = 1 cell_fall = 2.1"]
    mazarc::run::parse_measure $path 2
} -returnCodes error -result "[file join $scratch parse cut.txt] line 2: no line end, so the file was cut short"

test run-parse-17 {a point with other measures than line 1 is refused} -body {
    set path [measure_case names "point = 0 cell_fall = 1e-11 fall_transition = 2e-11\npoint = 1 cell_fall = 2e-11\n"]
    mazarc::run::parse_measure $path 2
} -returnCodes error -result "[file join $scratch parse names.txt] line 2: measures cell_fall differ from line 1 (cell_fall, fall_transition)"

test run-parse-18 {a measure given twice on a line is refused} -body {
    set path [measure_case twice "point = 0 x = 1 x = 2\n"]
    mazarc::run::parse_measure $path 1
} -returnCodes error -result "[file join $scratch parse twice.txt] line 1: measure x given twice at point 0"

test run-parse-19 {a blank line cannot be read} -body {
    set path [measure_case blank "point = 0 x = 1\n\npoint = 1 x = 2\n"]
    mazarc::run::parse_measure $path 2
} -returnCodes error -result "[file join $scratch parse blank.txt] line 2: cannot read ''"

test run-parse-20 {a point line with no measures is refused} -body {
    set path [measure_case bare "point = 0\n"]
    mazarc::run::parse_measure $path 1
} -returnCodes error -result "[file join $scratch parse bare.txt] line 1: no measures at point 0"

# options
test run-options-1 {workers must be a positive integer} -body {
    mazarc::run::batch {} -workers 0 -root [file join $scratch options]
} -returnCodes error -result "-workers must be a positive integer, not '0'"

test run-options-2 {an unknown option is refused} -body {
    mazarc::run::batch {} -threads 2
} -returnCodes error -result "unknown option '-threads' (known: -workers, -root)"

test run-options-3 {MAZARC_JOBS sets the default worker count} -setup {
    set saved [array get env MAZARC_JOBS]
} -body {
    set env(MAZARC_JOBS) 3
    set count [mazarc::run::default_workers]
    set env(MAZARC_JOBS) two
    list $count [catch {mazarc::run::default_workers} message] $message
} -cleanup {
    unset -nocomplain env(MAZARC_JOBS)
    array set env $saved
} -result {3 1 {MAZARC_JOBS must be a positive integer, not 'two'}}

test run-options-4 {a deck name given twice is refused} -body {
    set deck [case_deck rc_silent]
    mazarc::run::batch [list [dict create name a text $deck points 1] [dict create name a text $deck points 1]] \
        -workers 1 -root [file join $scratch options]
} -returnCodes error -result "deck a appears twice in the batch"

test run-options-5 {the same text with other point counts is refused} -body {
    set deck [case_deck rc_silent]
    mazarc::run::batch [list [dict create name a text $deck points 1] [dict create name b text $deck points 2]] \
        -workers 1 -root [file join $scratch options]
} -returnCodes error -result "decks a and b are the same text with 1 and 2 points"

# batch
test run-batch-1 {several decks on two workers return every result with one progress line each} -body {
    set root [file join $scratch batch1]
    set jobs {}
    foreach {name resistances} {rc/1k {1k 2k 4k} rc/1.5k {1.5k 3k 6k} rc/2k {2k 4k 8k} rc/2.5k {2.5k 5k}} {
        lappend jobs [dict create name $name text [rc_deck $resistances] points [llength $resistances]]
    }
    set lines [quiet {set results [mazarc::run::batch $jobs -workers 2 -root $root]}]

    set counts [lmap line $lines {
        regexp {^deck rc/[0-9.]+k ran in [0-9]+\.[0-9] s \(([0-9]) of 4\)$} $line -> count
        set count
    }]
    set delays [lmap point [dict get $results rc/1k] {dict get $point cell_rise}]
    list [dict keys $results] [lsort $counts] [llength [dict get $results rc/2.5k]] \
        [expr {abs([lindex $delays 0] - 0.693e-9) < 0.02e-9}] \
        [expr {abs([lindex $delays 2] / [lindex $delays 0] - 4.0) < 0.05}] \
        [lsort [glob -tails -directory [file join $root work] *]]
} -result [list {rc/1k rc/1.5k rc/2k rc/2.5k} {1 2 3 4} 2 1 1 [list w0-[pid] w1-[pid]]]

test run-batch-2 {a second call reuses the cache and a changed deck reruns} -body {
    set root [file join $scratch batch2]
    set jobs [list [dict create name rc/a text [rc_deck {1k 2k}] points 2]]
    quiet {set first [mazarc::run::batch $jobs -workers 1 -root $root]}
    set again [quiet {set second [mazarc::run::batch $jobs -workers 1 -root $root]}]
    set jobs [list [dict create name rc/a text [rc_deck {1k 3k}] points 2]]
    set changed [quiet {set third [mazarc::run::batch $jobs -workers 1 -root $root]}]
    list $again [expr {$first eq $second}] [string match {deck rc/a ran in * s (1 of 1)} [lindex $changed 0]] \
        [expr {[lindex $third 1 0] eq [lindex $first 1 0]}] \
        [expr {[lindex $third 1 1] eq [lindex $first 1 1]}] \
        [llength [glob -directory [file join $root cache] *]]
} -result {{{deck rc/a cached (1 of 1)}} 1 1 1 0 2}

test run-batch-3 {a cache entry cut in the middle of a line is deleted and rerun} -body {
    set root [file join $scratch batch3]
    set deck [rc_deck {1k 2k 4k}]
    set jobs [list [dict create name rc/cut text $deck points 3]]
    quiet {set first [mazarc::run::batch $jobs -workers 1 -root $root]}
    set measure [file join $root cache [mazarc::deck::key $deck] measure.txt]
    set text [read_file $measure]
    write_file $measure [string range $text 0 end-8]
    set lines [quiet {set second [mazarc::run::batch $jobs -workers 1 -root $root]}]
    list [string match {deck rc/cut ran in * s (1 of 1)} [lindex $lines 0]] [expr {$first eq $second}] \
        [expr {[read_file $measure] eq $text}]
} -result {1 1 1}

test run-batch-4 {a cache entry with a point missing is deleted and rerun} -body {
    set root [file join $scratch batch4]
    set deck [rc_deck {1k 2k 4k}]
    set jobs [list [dict create name rc/short text $deck points 3]]
    quiet {set first [mazarc::run::batch $jobs -workers 1 -root $root]}
    set measure [file join $root cache [mazarc::deck::key $deck] measure.txt]
    set text [read_file $measure]
    write_file $measure [join [lrange [split $text \n] 0 1] \n]\n
    set lines [quiet {set second [mazarc::run::batch $jobs -workers 1 -root $root]}]
    list [string match {deck rc/short ran in * s (1 of 1)} [lindex $lines 0]] [expr {$first eq $second}] \
        [expr {[read_file $measure] eq $text}]
} -result {1 1 1}

test run-batch-5 {jobs with the same key run once and both get the result} -body {
    set root [file join $scratch batch5]
    set deck [rc_deck {1k 2k}]
    set jobs [list [dict create name rc/one text $deck points 2] [dict create name rc/two text $deck points 2]]
    set lines [quiet {set results [mazarc::run::batch $jobs -workers 2 -root $root]}]
    list [llength $lines] [expr {[dict get $results rc/one] eq [dict get $results rc/two]}] \
        [glob -tails -directory [file join $root work] *]
} -result [list 2 1 w0-[pid]]

test run-batch-6 {a failed measure names the deck, the folder and the measure} -body {
    set root [file join $scratch batch6]
    set deck [rc_deck {1k 100k 2k}]
    set jobs [list [dict create name rc/slow text $deck points 3]]
    set key [mazarc::deck::key $deck]
    quiet {catch {mazarc::run::batch $jobs -workers 1 -root $root} message}
    list [string match "deck rc/slow failed in [file join $root work w0-[pid]] (copied to [file join $root failed rc/slow-$key]): *" $message] \
        [string match {*Error: measure  cell_rise  trig(TARG) : out of interval*} $message] \
        [string match "*[file join $root work w0-[pid] measure.txt] line 2: failed measure cell_rise at point 1" $message] \
        [file exists [file join $root failed rc/slow-$key ngspice.log]] \
        [file exists [file join $root cache $key]]
} -result {1 1 1 1 0}

test run-batch-7 {an ngspice Error line fails a deck whose measures are whole} -body {
    set root [file join $scratch batch7]
    set jobs [list [dict create name rc/error text [case_deck rc_error_line] points 2]]
    quiet {catch {mazarc::run::batch $jobs -workers 1 -root $root} message}
    set message
} -match glob -result "deck rc/error failed in * ngspice.log: Error: RHS \"nosuchvector \\* 2\" invalid"

test run-batch-8 {a deck that writes no measure file fails} -body {
    set root [file join $scratch batch8]
    set jobs [list [dict create name rc/silent text [case_deck rc_silent] points 1]]
    quiet {catch {mazarc::run::batch $jobs -workers 1 -root $root} message}
    set message
} -match glob -result "deck rc/silent failed in *: no measure.txt written"

test run-batch-9 {a non-zero exit fails a deck} -body {
    set root [file join $scratch batch9]
    set jobs [list [dict create name rc/element text [case_deck rc_bad_element] points 1]]
    quiet {catch {mazarc::run::batch $jobs -workers 1 -root $root} message}
    set message
} -match glob -result "deck rc/element failed in *: ngspice exited with code 1; ngspice.log: Error on line 5 or its substitute:; no measure.txt written"

test run-batch-10 {after a failure the running decks finish and no new one starts} -body {
    set root [file join $scratch batch10]
    set good [rc_deck {1k 2k}]
    set late [rc_deck {3k 4k}]
    set jobs [list \
        [dict create name rc/silent text [case_deck rc_silent] points 1] \
        [dict create name rc/good text $good points 2] \
        [dict create name rc/late text $late points 2]]
    set lines [quiet {set code [catch {mazarc::run::batch $jobs -workers 2 -root $root} message]}]
    list $code [string match {deck rc/silent failed in *} $message] \
        [string match {deck rc/good ran in * s (1 of 3)} [lindex $lines 0]] \
        [file exists [file join $root cache [mazarc::deck::key $good] measure.txt]] \
        [file exists [file join $root cache [mazarc::deck::key $late]]]
} -result {1 1 1 1 0}

test run-batch-11 {a temporary entry left by a dead process is removed and never used} -body {
    set root [file join $scratch batch11]
    set deck [rc_deck {1k 2k}]
    set key [mazarc::deck::key $deck]
    set dead [string trim [read_file /proc/sys/kernel/pid_max]]
    write_file [file join $root cache tmp-$key-$dead measure.txt] "point = 0 cell_rise = 1\n"
    set lines [quiet {set results [mazarc::run::batch [list [dict create name rc/tmp text $deck points 2]] -workers 1 -root $root]}]
    list [string match {deck rc/tmp ran in * s (1 of 1)} [lindex $lines 0]] [llength [dict get $results rc/tmp]] \
        [glob -tails -directory [file join $root cache] *]
} -result [list 1 2 [mazarc::deck::key [rc_deck {1k 2k}]]]

test run-batch-12 {no more ngspice processes run at once than there are workers} -setup {
    set peak 0
    proc count_children {} {
        global peak
        set count 0
        foreach stat [glob -nocomplain {/proc/[0-9]*/stat}] {
            if {[catch {read_file $stat} text]} {
                continue
            }
            if {[lindex [regsub {^.*\) } $text {}] 1] == [pid]} {
                incr count
            }
        }
        set peak [expr {max($peak, $count)}]
        after 10 count_children
    }
} -body {
    set root [file join $scratch batch12]
    set template [string map {{.tran 10p 30n} {.tran 1p 30n}} [read_file [file join $cases rc_delay.sp]]]
    set jobs [lmap resistance {1k 2k 3k 4k 5k} {
        set text [mazarc::deck::fill $template [dict create load [file join $cases load.inc] resistances "$resistance 6k"]]
        dict create name rc/$resistance text $text points 2
    }]
    after 10 count_children
    quiet {mazarc::run::batch $jobs -workers 2 -root $root}
    set peak
} -cleanup {
    after cancel count_children
    rename count_children {}
} -result 2

file delete -force $scratch
cleanupTests
