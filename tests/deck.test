source [file join [file dirname [info script]] common.tcl]

set scratch [file join /tmp mazarc-deck-[pid]]
file delete -force $scratch
file mkdir $scratch

proc write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# a model library with sections, a nested relative include and a netlist
proc make_kit {folder} {
    write_file [file join $folder models.lib] [join {
        "* test models"
        ".lib tt"
        ".include \"corners/tt.inc\""
        ".endl tt"
        ".LIB ss"
        ".Include corners/ss.inc"
        ".endl ss"
    } \n]\n
    write_file [file join $folder corners tt.inc] ".param rsheet=1\n.include '../shared.inc'\n"
    write_file [file join $folder corners ss.inc] ".param rsheet=2\n.include ../shared.inc\n"
    write_file [file join $folder shared.inc] ".param cunit=1p\n"
    write_file [file join $folder netlist.spice] ".subckt load out\ncload out 0 {cunit}\n.ends\n.include part.inc\n"
    write_file [file join $folder part.inc] "* part of the netlist\n"
}

proc kit_deck {folder} {
    return [join [list \
        "rc deck" \
        ".lib [file join $folder models.lib] tt" \
        ".include \"[file join $folder netlist.spice]\"" \
        "xload out load" \
        ".end"] \n]\n
}

# fill
test deck-fill-1 {placeholders are replaced once, in place} -body {
    mazarc::deck::fill "title\nr1 a b {{value}}\n.include {{netlist}} {{value}}\n" \
        {value 1k netlist /tmp/x.spice}
} -result "title\nr1 a b 1k\n.include /tmp/x.spice 1k\n"

test deck-fill-2 {a value that looks like a placeholder is not expanded again} -body {
    mazarc::deck::fill "a {{first}} b {{second}}" [dict create first "{{second}}" second 2]
} -result "a {{second}} b 2"

test deck-fill-3 {a placeholder with no value names it and its line} -body {
    mazarc::deck::fill "title\nr1 a b {{value}}\nc1 b 0 {{load}}\n" {value 1k}
} -returnCodes error -result "no value for placeholder {{load}} (line 3)"

test deck-fill-4 {a value with no placeholder is an error} -body {
    mazarc::deck::fill "title\nr1 a b {{value}}\n" {value 1k load 1p}
} -returnCodes error -result "no placeholder for value load"

test deck-fill-5 {a malformed placeholder is an error} -body {
    mazarc::deck::fill "r1 a b {{ value }}\n" {}
} -returnCodes error -match glob -result "malformed placeholder near '{{ value }}*"

test deck-fill-6 {a template without placeholders passes unchanged} -body {
    mazarc::deck::fill "title\n.end\n" {}
} -result "title\n.end\n"

# template
test deck-template-1 {a missing template names the file} -body {
    mazarc::deck::template nodeck
} -returnCodes error -result "no deck template 'nodeck' ([file join $::root decks nodeck.sp])"

test deck-template-2 {a template is read from decks/ under the root} -setup {
    set saved $mazarc::deck::root
    set mazarc::deck::root [file join $scratch repository]
    write_file [file join $scratch repository decks sample.sp] "sample deck\n.end\n"
} -body {
    mazarc::deck::template sample
} -cleanup {
    set mazarc::deck::root $saved
} -result "sample deck\n.end\n"

# key
test deck-key-1 {the key is a hex SHA-256 and repeats when nothing changes} -setup {
    make_kit [file join $scratch key1]
    mazarc::deck::forget
} -body {
    set deck [kit_deck [file join $scratch key1]]
    set first [mazarc::deck::key $deck]
    mazarc::deck::forget
    list [regexp {^[0-9a-f]{64}$} $first] [expr {[mazarc::deck::key $deck] eq $first}]
} -result {1 1}

test deck-key-2 {a change to the deck text changes the key} -setup {
    make_kit [file join $scratch key2]
    mazarc::deck::forget
} -body {
    set deck [kit_deck [file join $scratch key2]]
    expr {[mazarc::deck::key $deck] eq [mazarc::deck::key "$deck* one more line\n"]}
} -result 0

test deck-key-3 {a change to the included netlist changes the key without forget} -setup {
    set folder [file join $scratch key3]
    make_kit $folder
    mazarc::deck::forget
} -body {
    set deck [kit_deck $folder]
    set before [mazarc::deck::key $deck]
    write_file [file join $folder netlist.spice] ".subckt load out\ncload out 0 2p\n.ends\n.include part.inc\n"
    expr {[mazarc::deck::key $deck] eq $before}
} -result 0

test deck-key-4 {a change to a file included by the netlist changes the key} -setup {
    set folder [file join $scratch key4]
    make_kit $folder
    mazarc::deck::forget
} -body {
    set deck [kit_deck $folder]
    set before [mazarc::deck::key $deck]
    write_file [file join $folder part.inc] "* part of the netlist, edited\n"
    expr {[mazarc::deck::key $deck] eq $before}
} -result 0

test deck-key-5 {model files are read once a process, and forget rereads them} -setup {
    set folder [file join $scratch key5]
    make_kit $folder
    mazarc::deck::forget
} -body {
    set deck [kit_deck $folder]
    set before [mazarc::deck::key $deck]
    write_file [file join $folder shared.inc] ".param cunit=2p\n"
    set cached [mazarc::deck::key $deck]
    mazarc::deck::forget
    list [expr {$cached eq $before}] [expr {[mazarc::deck::key $deck] eq $before}]
} -result {1 0}

test deck-key-6 {every section of a .lib file is followed, not only the one named} -setup {
    set folder [file join $scratch key6]
    make_kit $folder
    mazarc::deck::forget
} -body {
    set deck [kit_deck $folder]
    set before [mazarc::deck::key $deck]
    write_file [file join $folder corners ss.inc] ".param rsheet=3\n.include ../shared.inc\n"
    mazarc::deck::forget
    expr {[mazarc::deck::key $deck] eq $before}
} -result 0

test deck-key-7 {a missing file below a .lib names the file and the line} -setup {
    set folder [file join $scratch key7]
    make_kit $folder
    file delete [file join $folder shared.inc]
    mazarc::deck::forget
} -body {
    mazarc::deck::key [kit_deck $folder]
} -returnCodes error -result "[file join $scratch key7 corners tt.inc] line 2: included file [file join $scratch key7 shared.inc] is missing"

test deck-key-8 {a missing netlist names the deck line} -setup {
    mazarc::deck::forget
} -body {
    mazarc::deck::key "title\n.include [file join $scratch nowhere.spice]\n.end\n"
} -returnCodes error -result "deck line 2: included file [file join $scratch nowhere.spice] is missing"

test deck-key-9 {a relative path in the deck is refused} -body {
    mazarc::deck::key "title\n.include netlist.spice\n.end\n"
} -returnCodes error -match glob -result "deck line 2: relative path 'netlist.spice'*"

test deck-key-10 {a comment that mentions .include is not followed} -body {
    regexp {^[0-9a-f]{64}$} [mazarc::deck::key "title\n* .include /nowhere/netlist.spice\n.end\n"]
} -result 1

test deck-key-11 {include and lib lines are read in every spelling, and a section line is skipped} -body {
    mazarc::deck::references [join {
        ".lib tt  "
        ".endl tt"
        ".INCLUDE \"/a b/c.sp\"  "
        "  .inc '../n.sp'"
        ".Lib /x/y.lib ss\r"
        "* .include /nowhere.sp"
    } \n] /base/here/file.sp
} -result {{{/a b/c.sp} {/base/here/file.sp line 3} include} {/base/n.sp {/base/here/file.sp line 4} inc} {/x/y.lib {/base/here/file.sp line 5} lib}}

file delete -force $scratch
cleanupTests
