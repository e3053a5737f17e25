namespace eval ::mazarc::liberty::reader {
    variable texts {}
    variable token_pattern {"(?:[^"\\]|\\.)*"|/\*[^*]*\*+(?:[^/*][^*]*\*+)*/|\\[ \t\r]*\n|[{}():;,]|(?:[^\s{}():;,"\\/]|/(?!\*))+|\S}
}

# a writer calls this, because the text of every file read is kept for the run
proc ::mazarc::liberty::forget {path} {
    namespace upvar reader texts texts
    dict unset texts [file normalize $path]
}

# writes the lines of a Liberty file and drops its kept text
proc ::mazarc::liberty::store {path lines} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    forget $path
    return $path
}

proc ::mazarc::liberty::read_file {path} {
    namespace upvar reader texts texts
    set key [file normalize $path]
    if {[dict exists $texts $key]} {
        return [dict get $texts $key]
    }
    if {![file isfile $path] || ![file readable $path]} {
        error "$path: Liberty file not found or not readable"
    }

    set channel [open $path rb]
    try {
        set data [read $channel]
    } finally {
        close $channel
    }
    if {[string match *.gz $path]} {
        if {[catch {zlib gunzip $data} data]} {
            error "$path: cannot gunzip ($data)"
        }
    }
    set data [encoding convertfrom iso8859-1 $data]

    dict set texts $key $data
    return $data
}

proc ::mazarc::liberty::reader::line_at {text offset first_line} {
    return [expr {$first_line + [regexp -all {\n} [string range $text 0 [expr {$offset - 1}]]]}]
}

proc ::mazarc::liberty::reader::fail {state offset cause} {
    if {[dict exists $state source]} {
        set line [line_at [dict get $state source] [expr {[dict get $state source_offset] + $offset}] 1]
    } else {
        set line [line_at [dict get $state text] $offset [dict get $state first_line]]
    }
    set path [dict get $state path]
    if {$path eq ""} {
        error "line $line: $cause"
    }
    error "$path:$line: $cause"
}

# token list of {kind text offset}
proc ::mazarc::liberty::reader::tokens {state} {
    variable token_pattern
    set text [dict get $state text]
    set result {}
    foreach match [regexp -all -indices -inline $token_pattern $text] {
        lassign $match first last
        set word [string range $text $first $last]
        switch -glob -- $word {
            {"*} {
                if {[string length $word] < 2 || [string index $word end] ne "\""} {
                    fail $state $first "unterminated string"
                }
                set value [string map [list "\\\r\n" "" "\\\n" "" "\\\"" "\""] [string range $word 1 end-1]]
                lappend result [list string $value $first]
            }
            /\** {
                if {[string length $word] < 4 || ![string match */ $word]} {
                    fail $state $first "unterminated comment"
                }
            }
            {\\*} {
                if {![regexp {^\\[ \t\r]*\n$} $word]} {
                    fail $state $first "stray backslash"
                }
            }
            "/" {
                if {[string index $text [expr {$first + 1}]] eq "*"} {
                    fail $state $first "unterminated comment"
                }
                lappend result [list word $word $first]
            }
            "\{" - "\}" - "(" - ")" - ":" - ";" - "," {
                lappend result [list punct $word $first]
            }
            default {
                lappend result [list word $word $first]
            }
        }
    }
    return $result
}

proc ::mazarc::liberty::parse {text {path ""} {first_line 1}} {
    return [reader::parse_state [dict create text $text path $path first_line $first_line]]
}

proc ::mazarc::liberty::reader::parse_state {state} {
    dict set state tokens [tokens $state]
    dict set state position 0

    set group [parse_statement state]
    if {$group eq "" || [dict get $group kind] ne "group"} {
        fail $state 0 "expected a group at the top level"
    }
    if {[dict get $state position] < [llength [dict get $state tokens]]} {
        set token [lindex [dict get $state tokens] [dict get $state position]]
        fail $state [lindex $token 2] "unexpected '[lindex $token 1]' after the end of group [dict get $group type]"
    }
    dict unset group kind
    return $group
}

proc ::mazarc::liberty::reader::peek {stateVar} {
    upvar 1 $stateVar state
    return [lindex [dict get $state tokens] [dict get $state position]]
}

proc ::mazarc::liberty::reader::take {stateVar} {
    upvar 1 $stateVar state
    set token [lindex [dict get $state tokens] [dict get $state position]]
    dict incr state position
    return $token
}

proc ::mazarc::liberty::reader::punct {token} {
    return [expr {[lindex $token 0] eq "punct" ? [lindex $token 1] : ""}]
}

proc ::mazarc::liberty::reader::end_offset {state} {
    return [string length [dict get $state text]]
}

# one attribute or group, or "" at a closing brace or the end
proc ::mazarc::liberty::reader::parse_statement {stateVar} {
    upvar 1 $stateVar state
    set token [peek state]
    if {$token eq "" || [punct $token] eq "\}"} {
        return ""
    }
    lassign [take state] kind key offset
    if {$kind ne "word"} {
        fail $state $offset "expected an attribute or group name, found '$key'"
    }

    set next [take state]
    if {$next eq ""} {
        fail $state [end_offset $state] "unexpected end of file after '$key'"
    }
    switch -- [punct $next] {
        ":" {
            return [dict create kind simple key $key value [simple_value state $key $offset]]
        }
        "(" {
            set arguments [argument_list state $key]
        }
        default {
            fail $state [lindex $next 2] "expected ':' or '(' after '$key', found '[lindex $next 1]'"
        }
    }

    switch -- [punct [take state]] {
        ";" {
            return [dict create kind complex key $key value $arguments]
        }
        "\{" {
            return [group_body state $key $arguments $offset]
        }
    }
    fail $state $offset "missing ';' after $key (...)"
}

proc ::mazarc::liberty::reader::simple_value {stateVar key offset} {
    upvar 1 $stateVar state
    set words {}
    while 1 {
        set token [take state]
        if {[punct $token] eq ";"} {
            break
        }
        if {$token eq "" || [punct $token] ne ""} {
            fail $state $offset "missing ';' after attribute $key"
        }
        lappend words [lindex $token 1]
    }
    if {![llength $words]} {
        fail $state $offset "attribute $key has no value"
    }
    return [join $words " "]
}

proc ::mazarc::liberty::reader::argument_list {stateVar key} {
    upvar 1 $stateVar state
    set arguments {}
    set words {}
    set separated 0
    while 1 {
        set token [take state]
        if {$token eq ""} {
            fail $state [end_offset $state] "unclosed '(' after $key"
        }
        lassign $token kind text offset
        if {$kind ne "punct"} {
            lappend words $text
            continue
        }
        switch -- $text {
            "," {
                if {![llength $words]} {
                    fail $state $offset "empty argument in $key (...)"
                }
                lappend arguments [join $words " "]
                set words {}
                set separated 1
            }
            ")" {
                if {[llength $words]} {
                    lappend arguments [join $words " "]
                } elseif {$separated} {
                    fail $state $offset "empty argument in $key (...)"
                }
                return $arguments
            }
            default {
                fail $state $offset "unexpected '$text' in the arguments of $key"
            }
        }
    }
}

proc ::mazarc::liberty::reader::group_body {stateVar type arguments offset} {
    upvar 1 $stateVar state
    set attributes {}
    set groups {}
    while 1 {
        set statement [parse_statement state]
        if {$statement eq ""} {
            break
        }
        if {[dict get $statement kind] eq "group"} {
            dict unset statement kind
            lappend groups $statement
        } else {
            lappend attributes [list [dict get $statement key] [dict get $statement value]]
        }
    }
    if {[take state] eq ""} {
        fail $state $offset "group $type is not closed before the end of the file"
    }
    set name [expr {[llength $arguments] == 1 ? [lindex $arguments 0] : $arguments}]
    if {[dict exists $state source_offset]} {
        incr offset [dict get $state source_offset]
    }
    return [dict create kind group type $type name $name attributes $attributes groups $groups offset $offset]
}

proc ::mazarc::liberty::library_header {path} {
    set text [read_file $path]
    if {[regexp -indices {(?n)^[ \t]*cell[ \t]*\(} $text match]} {
        set text "[string range $text 0 [expr {[lindex $match 0] - 1}]]\}\n"
    }
    set library [parse $text $path]
    dict set library groups [lmap group [dict get $library groups] {
        if {[dict get $group type] eq "cell"} continue
        set group
    }]
    return $library
}

proc ::mazarc::liberty::cell_group {path cell} {
    set text [read_file $path]
    set found [reader::cell_start $text $cell]
    if {![llength $found]} {
        error "$path: no cell $cell"
    }
    lassign $found start open
    set close [reader::block_end $text $open $path $start]

    # line numbers are counted in the whole file, and only on an error, because counting them is slow on the shipped files
    return [reader::parse_state [dict create text [string range $text $start $close] path $path \
        source $text source_offset $start]]
}

# offsets of the line holding cell (NAME) and of its opening brace
proc ::mazarc::liberty::reader::cell_start {text cell} {
    set length [string length $cell]
    set from 0
    while {[set index [string first $cell $text $from]] >= 0} {
        set from [expr {$index + $length}]
        set line_start [expr {[string last "\n" $text $index] + 1}]
        set before [string range $text $line_start [expr {$index - 1}]]
        set after [string range $text $from [expr {$from + 80}]]
        if {[regexp {^[ \t]*cell[ \t]*\([ \t]*"?$} $before]
                && [regexp -indices {^"?[ \t]*\)[ \t]*\{} $after brace]} {
            return [list $line_start [expr {$from + [lindex $brace 1]}]]
        }
    }
    return {}
}

# index of the brace that closes the one at $open, skipping strings and comments
proc ::mazarc::liberty::reader::block_end {text open path start} {
    set depth 0
    set position $open
    while {[regexp -start $position -indices {[{}"]|/\*} $text match]} {
        set index [lindex $match 0]
        switch -- [string index $text $index] {
            "\{" {
                incr depth
                set position [expr {$index + 1}]
            }
            "\}" {
                incr depth -1
                if {$depth == 0} {
                    return $index
                }
                set position [expr {$index + 1}]
            }
            "\"" {
                if {![regexp -start [expr {$index + 1}] -indices {(?:[^"\\]|\\.)*"} $text quote]
                        || [lindex $quote 0] != $index + 1} {
                    error "$path:[line_at $text $index 1]: unterminated string"
                }
                set position [expr {[lindex $quote 1] + 1}]
            }
            "/" {
                set end [string first "*/" $text [expr {$index + 2}]]
                if {$end < 0} {
                    error "$path:[line_at $text $index 1]: unterminated comment"
                }
                set position [expr {$end + 2}]
            }
        }
    }
    error "$path:[line_at $text $start 1]: cell group is not closed before the end of the file"
}

proc ::mazarc::liberty::attribute {group key} {
    foreach pair [dict get $group attributes] {
        if {[lindex $pair 0] eq $key} {
            return [lindex $pair 1]
        }
    }
    error "[dict get $group type] ([dict get $group name]) has no attribute $key"
}

proc ::mazarc::liberty::attributes {group key} {
    set values {}
    foreach pair [dict get $group attributes] {
        if {[lindex $pair 0] eq $key} {
            lappend values [lindex $pair 1]
        }
    }
    return $values
}

proc ::mazarc::liberty::children {group type args} {
    if {[llength $args] > 1} {
        error "wrong # args: should be \"children group type ?name?\""
    }
    set found {}
    foreach child [dict get $group groups] {
        if {[dict get $child type] ne $type} {
            continue
        }
        if {[llength $args] && [dict get $child name] ne [lindex $args 0]} {
            continue
        }
        lappend found $child
    }
    return $found
}

# line of a parsed group in its file, counted only when asked because it is slow on the shipped files
proc ::mazarc::liberty::group_line {path group} {
    return [reader::line_at [read_file $path] [dict get $group offset] 1]
}

# line of the first attribute KEY inside a parsed group
proc ::mazarc::liberty::attribute_line {path group key} {
    set text [read_file $path]
    if {![regexp -indices -start [dict get $group offset] "\\m$key\\s*\[(:\]" $text match]} {
        return [group_line $path $group]
    }
    return [reader::line_at $text [lindex $match 0] 1]
}
