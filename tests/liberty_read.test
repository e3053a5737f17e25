source [file join [file dirname [info script]] common.tcl]

set cases [file join $::root tests cases liberty_read]
set scratch [file join /tmp mazarc_liberty_read_[pid]]
file delete -force $scratch
file mkdir $scratch

set hd_tt [::mazarc::kit::liberty_file hd tt_025C_1v80]
set hdll_tt [::mazarc::kit::liberty_file hdll tt_025C_1v80]

proc sample {} {
    return [::mazarc::liberty::parse [::mazarc::liberty::read_file [file join $::cases sample.lib]]]
}

proc garbled {text} {
    catch {::mazarc::liberty::parse $text garbled.lib} message
    return $message
}

proc one {group type {name ""}} {
    set found [::mazarc::liberty::children $group $type {*}[expr {$name eq "" ? {} : [list $name]}]]
    if {[llength $found] != 1} {
        error "[llength $found] $type groups named '$name'"
    }
    return [lindex $found 0]
}

# hand-written library

test liberty_read-1.1 {library group, simple attributes with and without quotes} -body {
    set library [sample]
    list [dict get $library type] [dict get $library name] \
        [::mazarc::liberty::attribute $library delay_model] \
        [::mazarc::liberty::attribute $library time_unit]
} -result {library sample table_lookup 1ns}

test liberty_read-1.2 {complex attributes, define among them} -body {
    set library [sample]
    list [::mazarc::liberty::attribute $library define] \
        [::mazarc::liberty::attribute $library capacitive_load_unit]
} -result {{drive_level cell integer} {1 pf}}

test liberty_read-1.3 {comment skipped, template group read} -body {
    set template [one [sample] lu_table_template]
    list [dict get $template name] [::mazarc::liberty::attribute $template index_1] \
        [llength [dict get [sample] groups]]
} -result {delay_2x2 {{0.01, 0.1}} 2}

test liberty_read-1.4 {continuation line inside a complex attribute} -body {
    set cell [one [sample] cell buffer_1]
    set timing [one [one $cell pin Y] timing]
    ::mazarc::liberty::attribute [one $timing cell_rise] values
} -result {{0.1, 0.2} {0.3, 0.4}}

test liberty_read-1.5 {nested groups, empty and two-part group names} -body {
    set cell [one [sample] cell buffer_1]
    list [lmap pin [::mazarc::liberty::children $cell pin] {dict get $pin name}] \
        [dict get [one [one $cell pin Y] timing] name] \
        [dict get [one $cell ff] name]
} -result {{A Y} {} {IQ IQN}}

test liberty_read-1.6 {attributes returns every value, attribute the first} -body {
    set library [::mazarc::liberty::parse "library (x) \{\n  a : 1;\n  a : 2;\n  b (3, 4);\n\}\n"]
    list [::mazarc::liberty::attributes $library a] [::mazarc::liberty::attribute $library a] \
        [::mazarc::liberty::attributes $library missing]
} -result {{1 2} 1 {}}

test liberty_read-1.7 {a missing attribute is an error naming the group} -body {
    ::mazarc::liberty::attribute [one [sample] cell buffer_1] function
} -returnCodes error -result {cell (buffer_1) has no attribute function}

test liberty_read-1.8 {children by type and name, none found} -body {
    set cell [one [sample] cell buffer_1]
    list [llength [::mazarc::liberty::children $cell pin A]] [llength [::mazarc::liberty::children $cell pin Z]] \
        [llength [::mazarc::liberty::children $cell bus]]
} -result {1 0 0}

test liberty_read-1.9 {unquoted multi-word value and a string holding braces} -body {
    set library [::mazarc::liberty::parse "library (x) \{\n  f : A & B;\n  g : \"\{x\}\";\n\}\n"]
    list [::mazarc::liberty::attribute $library f] [::mazarc::liberty::attribute $library g]
} -result {{A & B} {{x}}}

# garbled text

test liberty_read-2.1 {unclosed group} -body {
    garbled "library (x) \{\n  a : 1;\n  cell (c) \{\n    b : 2;\n  \}\n"
} -result {garbled.lib:1: group library is not closed before the end of the file}

test liberty_read-2.2 {extra closing brace} -body {
    garbled "library (x) \{\n  a : 1;\n\}\n\}\n"
} -result "garbled.lib:4: unexpected '\}' after the end of group library"

test liberty_read-2.3 {missing semicolon after a simple attribute} -body {
    garbled "library (x) \{\n  a : 1\n  b : 2;\n\}\n"
} -result {garbled.lib:2: missing ';' after attribute a}

test liberty_read-2.4 {missing semicolon before a closing brace} -body {
    garbled "library (x) \{\n  a : 1;\n  b : 2\n\}\n"
} -result {garbled.lib:3: missing ';' after attribute b}

test liberty_read-2.5 {missing semicolon after a complex attribute} -body {
    garbled "library (x) \{\n  index_1 (\"1, 2\")\n  b : 2;\n\}\n"
} -result {garbled.lib:2: missing ';' after index_1 (...)}

test liberty_read-2.6 {unterminated string} -body {
    garbled "library (x) \{\n  a : 1;\n  b : \"1ns;\n\}\n"
} -result {garbled.lib:3: unterminated string}

test liberty_read-2.7 {unterminated comment} -body {
    garbled "library (x) \{\n  /* open\n  a : 1;\n\}\n"
} -result {garbled.lib:2: unterminated comment}

test liberty_read-2.8 {attribute with no value} -body {
    garbled "library (x) \{\n  a : ;\n\}\n"
} -result {garbled.lib:2: attribute a has no value}

test liberty_read-2.9 {stray backslash} -body {
    garbled "library (x) \{\n  a : 1;\n  b (\"1\", \\ \"2\");\n\}\n"
} -result {garbled.lib:3: stray backslash}

test liberty_read-2.10 {empty argument} -body {
    garbled "library (x) \{\n  b (1, , 2);\n\}\n"
} -result {garbled.lib:2: empty argument in b (...)}

test liberty_read-2.11 {no group at the top level} -body {
    garbled "a : 1;\n"
} -result {garbled.lib:1: expected a group at the top level}

test liberty_read-2.12 {without a path the line alone is named} -body {
    catch {::mazarc::liberty::parse "library (x) \{\n\n  a : 1\n\}\n"} message
    set message
} -result {line 3: missing ';' after attribute a}

# files

test liberty_read-3.1 {gzip file read back, and the cached text on a second read} -body {
    set path [file join $scratch small.lib.gz]
    set channel [open $path wb]
    puts -nonewline $channel [zlib gzip "library (z) \{\n  time_unit : \"1ps\";\n\}\n"]
    close $channel
    set first [::mazarc::liberty::attribute [::mazarc::liberty::library_header $path] time_unit]
    file delete $path
    list $first [string length [::mazarc::liberty::read_file $path]]
} -result {1ps 37}

test liberty_read-3.2 {missing file} -body {
    ::mazarc::liberty::read_file [file join $scratch nokit.lib]
} -returnCodes error -match glob -result {*nokit.lib: Liberty file not found or not readable}

test liberty_read-3.3 {corrupt gzip file} -body {
    set path [file join $scratch corrupt.lib.gz]
    set channel [open $path wb]
    puts -nonewline $channel "library (z) \{\}"
    close $channel
    ::mazarc::liberty::read_file $path
} -returnCodes error -match glob -result {*corrupt.lib.gz: cannot gunzip*}

test liberty_read-3.4 {cell group taken from the middle of a file} -body {
    set cell [::mazarc::liberty::cell_group [file join $cases garbled_cell.lib] good_1]
    list [dict get $cell name] [::mazarc::liberty::attribute $cell area]
} -result {good_1 1.0}

test liberty_read-3.5 {garbled cell group names the line in the whole file} -body {
    ::mazarc::liberty::cell_group [file join $cases garbled_cell.lib] bad_1
} -returnCodes error -match glob -result {*garbled_cell.lib:9: missing ';' after attribute direction}

test liberty_read-3.6 {unclosed cell group names its first line} -body {
    ::mazarc::liberty::cell_group [file join $cases garbled_cell.lib] open_1
} -returnCodes error -match glob -result {*garbled_cell.lib:12: cell group is not closed before the end of the file}

test liberty_read-3.7 {absent cell} -body {
    ::mazarc::liberty::cell_group [file join $cases garbled_cell.lib] nokit__inv_8
} -returnCodes error -match glob -result {*garbled_cell.lib: no cell nokit__inv_8}

test liberty_read-3.8 {cell name must match whole} -body {
    ::mazarc::liberty::cell_group [file join $cases garbled_cell.lib] good
} -returnCodes error -match glob -result {*garbled_cell.lib: no cell good}

test liberty_read-3.9 {header of a file with garbled cells drops the cells} -body {
    set header [::mazarc::liberty::library_header [file join $cases garbled_cell.lib]]
    list [::mazarc::liberty::attribute $header time_unit] [llength [dict get $header groups]]
} -result {1ns 0}

# shipped files

test liberty_read-4.1 {hd tt header units and thresholds} -body {
    set header [::mazarc::liberty::library_header $hd_tt]
    list [dict get $header name] [::mazarc::liberty::attribute $header time_unit] \
        [expr {[::mazarc::liberty::attribute $header slew_lower_threshold_pct_rise] == 20}] \
        [expr {[::mazarc::liberty::attribute $header slew_upper_threshold_pct_fall] == 80}] \
        [::mazarc::liberty::attribute $header capacitive_load_unit] \
        [llength [::mazarc::liberty::children $header cell]]
} -result {sky130_fd_sc_hd__tt_025C_1v80 1ns 1 1 {1.0000000000 pf} 0}

test liberty_read-4.2 {hd tt driver waveform read whole} -body {
    set waveform [one [::mazarc::liberty::library_header $hd_tt] normalized_driver_waveform]
    list [llength [::mazarc::liberty::attribute $waveform values]] [::mazarc::liberty::attribute $waveform driver_waveform_name]
} -result {8 ramp}

test liberty_read-4.3 {hd inv_8 function} -body {
    set cell [::mazarc::liberty::cell_group $hd_tt sky130_fd_sc_hd__inv_8]
    list [dict get $cell name] [::mazarc::liberty::attribute [one $cell pin Y] function]
} -result {sky130_fd_sc_hd__inv_8 (!A)}

test liberty_read-4.4 {hdll gzip einvp_1 three_state} -body {
    set cell [::mazarc::liberty::cell_group $hdll_tt sky130_fd_sc_hdll__einvp_1]
    set pin [one $cell pin Z]
    list [::mazarc::liberty::attribute $pin function] [::mazarc::liberty::attribute $pin three_state]
} -result {(!A) (TE')}

test liberty_read-4.5 {hdll tt header time unit} -body {
    ::mazarc::liberty::attribute [::mazarc::liberty::library_header $hdll_tt] time_unit
} -result {1ns}

test liberty_read-forget-1 {a file rewritten in the run reads anew once forgotten, and from the kept text before} -body {
    set path [file join $scratch rewritten.lib]
    set seen {}
    foreach text {first second} {
        set channel [open $path w]
        puts -nonewline $channel $text
        close $channel
        lappend seen [::mazarc::liberty::read_file $path]
    }
    ::mazarc::liberty::forget $path
    lappend seen [::mazarc::liberty::read_file $path]
} -result {first first second}

file delete -force $scratch
cleanupTests
