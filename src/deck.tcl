package require sha256

namespace eval ::mazarc::deck {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # absolute path -> dict of digest and children, each child a path and its source line
    variable models [dict create]
    variable version ""
}

proc ::mazarc::deck::fill {template values} {
    set pattern {\{\{([A-Za-z_][A-Za-z0-9_]*)\}\}}
    set text ""
    set start 0
    set used [dict create]
    set missing {}
    foreach {whole name} [regexp -all -inline -indices $pattern $template] {
        lassign $whole first last
        set key [string range $template {*}$name]
        if {![dict exists $values $key]} {
            set line [template_line $template $first]
            lappend missing "{{$key}} (line $line)"
            continue
        }
        append text [string range $template $start $first-1] [dict get $values $key]
        set start [expr {$last + 1}]
        dict set used $key 1
    }
    append text [string range $template $start end]

    if {[llength $missing]} {
        error "no value for placeholder [join $missing {, }]"
    }
    set extra [lmap key [dict keys $values] {
        if {[dict exists $used $key]} continue
        set key
    }]
    if {[llength $extra]} {
        error "no placeholder for value [join $extra {, }]"
    }

    # stray braces would reach ngspice as text
    set bare [regsub -all $pattern $template {}]
    foreach brace {"\{\{" "\}\}"} {
        set index [string first $brace $bare]
        if {$index >= 0} {
            error "malformed placeholder near '[string range $bare $index $index+20]'"
        }
    }
    return $text
}

proc ::mazarc::deck::template_line {text index} {
    return [expr {[regexp -all \n [string range $text 0 $index-1]] + 1}]
}

proc ::mazarc::deck::template {name} {
    variable root
    set path [file join $root decks $name.sp]
    if {![file isfile $path]} {
        error "no deck template '$name' ($path)"
    }
    set channel [open $path r]
    try {
        fconfigure $channel -encoding utf-8
        return [read $channel]
    } finally {
        close $channel
    }
}

proc ::mazarc::deck::read_bytes {path} {
    set channel [open $path rb]
    try {
        return [read $channel]
    } finally {
        close $channel
    }
}

proc ::mazarc::deck::digest {bytes} {
    return [sha2::sha256 -hex $bytes]
}

# .include PATH, .inc PATH and .lib PATH SECTION, quoted or not
proc ::mazarc::deck::references {text origin} {
    set found {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {![regexp -nocase {^\s*\.(include|inc|lib)\s+(.*?)\s*$} $line -> kind rest]} {
            continue
        }
        if {![regexp {^"([^"]*)"\s*(.*)$|^'([^']*)'\s*(.*)$|^(\S+)\s*(.*)$} $rest -> \
                double after_double single after_single bare after_bare]} {
            continue
        }
        set path "$double$single$bare"
        set after "$after_double$after_single$after_bare"

        # a .lib line with one word opens a section
        if {[string equal -nocase $kind lib] && $after eq ""} {
            continue
        }

        if {$origin eq ""} {
            if {[file pathtype $path] ne "absolute"} {
                error "deck line $number: relative path '$path' in '[string trim $line]', because the deck runs in a worker folder"
            }
            set source "deck line $number"
        } else {
            set path [file join [file dirname $origin] $path]
            set source "$origin line $number"
        }
        lappend found [list [file normalize $path] $source [string tolower $kind]]
    }
    return $found
}

proc ::mazarc::deck::checked_text {path source} {
    if {![file isfile $path]} {
        error "$source: included file $path is missing"
    }
    return [read_bytes $path]
}

proc ::mazarc::deck::model {path source} {
    variable models
    if {![dict exists $models $path]} {
        set text [checked_text $path $source]
        set children [lmap reference [references $text $path] {
            lrange $reference 0 1
        }]
        dict set models $path [dict create digest [digest $text] children $children]
    }
    return [dict get $models $path]
}

# model files and everything below them are read once per process
proc ::mazarc::deck::model_files {path source files} {
    set stack [list [list $path $source]]
    while {[llength $stack]} {
        set stack [lassign $stack top]
        lassign $top path source
        if {[dict exists $files $path]} {
            continue
        }
        set entry [model $path $source]
        dict set files $path [dict get $entry digest]
        set stack [concat [dict get $entry children] $stack]
    }
    return $files
}

proc ::mazarc::deck::included_files {text origin files} {
    foreach reference [references $text $origin] {
        lassign $reference path source kind
        if {[dict exists $files $path]} {
            continue
        }
        if {$kind eq "lib"} {
            set files [model_files $path $source $files]
            continue
        }
        set included [checked_text $path $source]
        dict set files $path [digest $included]
        set files [included_files $included $path $files]
    }
    return $files
}

proc ::mazarc::deck::ngspice_version {} {
    variable version
    if {$version eq ""} {
        if {[catch {exec ngspice -v </dev/null 2>@1} output]} {
            error "cannot read the ngspice version: $output"
        }
        if {![regexp {ngspice-\S+} $output version]} {
            error "no version string in the output of 'ngspice -v': $output"
        }
    }
    return $version
}

# included texts enter the key as their SHA-256, so the kit models are hashed once
proc ::mazarc::deck::key {text} {
    set files [included_files $text "" [dict create]]
    set manifest "deck [digest [encoding convertto utf-8 $text]]\n"
    foreach path [lsort [dict keys $files]] {
        append manifest "file $path [dict get $files $path]\n"
    }
    append manifest "ngspice [ngspice_version]\n"
    return [digest [encoding convertto utf-8 $manifest]]
}

proc ::mazarc::deck::forget {} {
    variable models
    variable version
    set models [dict create]
    set version ""
}
