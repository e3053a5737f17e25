namespace eval ::mazarc::netlist {
    variable sources [dict create]
    variable models {
        sky130_fd_pr__nfet_01v8     nmos
        sky130_fd_pr__nfet_01v8_lvt nmos
        sky130_fd_pr__pfet_01v8     pmos
        sky130_fd_pr__pfet_01v8_hvt pmos
        sky130_fd_pr__pfet_01v8_lvt pmos
    }
    variable scales {t 12 g 9 meg 6 k 3 m -3 u -6 n -9 p -12 f -15}
    variable dropped {topography area perim}
}

# file text and statements

proc ::mazarc::netlist::fail {path line cause} {
    error "$path:$line: $cause"
}

proc ::mazarc::netlist::source_index {path} {
    variable sources
    set key [file normalize $path]
    if {[catch {file stat $key stat} message]} {
        error "$path: cannot read the netlist ($message)"
    }
    set stamp [list $stat(mtime) $stat(size)]
    if {[dict exists $sources $key] && [dict get $sources $key stamp] eq $stamp} {
        return [dict get $sources $key index]
    }

    set channel [open $key r]
    set text [read $channel]
    close $channel
    set lines [split $text \n]
    if {[lindex $lines end] eq ""} {
        set lines [lrange $lines 0 end-1]
    }
    set statements [statements $lines]
    set index [dict create lines $lines statements $statements]
    dict set index subckts [subckts $statements [llength $lines]]
    dict set index dialect [dialect $statements [llength $lines]]
    dict set sources $key [dict create stamp $stamp index $index]
    return $index
}

# a '+' line continues the statement on the line just above it. A '+' after a
# comment, a blank line or at the start of the file is rejected, because it is
# usually the tail of a statement that was commented out.
proc ::mazarc::netlist::statements {lines} {
    set statements {}
    set current {}
    set previous none
    set number 0
    foreach raw $lines {
        incr number
        set trimmed [string trim $raw]
        set first [string index $trimmed 0]

        if {$first eq "+"} {
            set tail [string range $trimmed 1 end]
            if {$previous eq "statement" || $previous eq "dangling"} {
                dict append current text " $tail"
                dict set current last $number
                continue
            }
            if {[dict size $current]} {
                lappend statements $current
            }
            set current [dict create kind dangling line $number last $number text $trimmed]
            set previous dangling
            continue
        }

        if {[dict size $current]} {
            lappend statements $current
            set current {}
        }
        if {$trimmed eq ""} {
            set previous blank
            continue
        }
        if {$first eq "*"} {
            if {[string match -nocase {\*.pininfo*} $trimmed]} {
                lappend statements [dict create kind pininfo line $number last $number text $trimmed]
            }
            set previous comment
            continue
        }

        set word [string tolower [lindex [split $trimmed " \t"] 0]]
        switch -glob -- $word {
            .subckt {set kind subckt}
            .ends   {set kind ends}
            .*      {set kind control}
            default {set kind device}
        }
        set current [dict create kind $kind line $number last $number text $trimmed]
        set previous statement
    }
    if {[dict size $current]} {
        lappend statements $current
    }
    return $statements
}

proc ::mazarc::netlist::tokens {text} {
    regsub -all {\s*=\s*} $text = text
    return [regexp -all -inline {\S+} $text]
}

# subcircuit index

proc ::mazarc::netlist::subckts {statements count} {
    set found {}
    set open -1
    set position -1
    foreach statement $statements {
        incr position
        set kind [dict get $statement kind]
        set line [dict get $statement line]

        if {$kind eq "dangling" && $open < 0} {
            lappend found [dict create name {} first $position last $position line $line \
                problem "continuation line with nothing to continue"]
            continue
        }

        if {$kind eq "subckt"} {
            if {$open >= 0} {
                set name [dict get [lindex $found $open] name]
                lset found $open [dict replace [lindex $found $open] \
                    problem ".subckt $name has no .ends before the .subckt at line $line"]
            }
            set name [lindex [tokens [dict get $statement text]] 1]
            set problem {}
            if {$name eq ""} {
                set problem ".subckt line without a name"
            }
            lappend found [dict create name $name first $position last -1 line $line problem $problem]
            set open [expr {[llength $found] - 1}]
            continue
        }

        if {$kind eq "ends" && $open >= 0} {
            set entry [lindex $found $open]
            set name [dict get $entry name]
            set closing [lindex [tokens [dict get $statement text]] 1]
            dict set entry last $position
            if {$closing ne "" && $closing ne $name} {
                dict set entry problem ".ends names $closing at line $line but the open .subckt is $name"
            }
            lset found $open $entry
            set open -1
        }
    }
    if {$open >= 0} {
        set name [dict get [lindex $found $open] name]
        lset found $open [dict replace [lindex $found $open] \
            problem ".subckt $name has no .ends before the end of the file (line $count)"]
    }
    return $found
}

proc ::mazarc::netlist::dialect {statements count} {
    set first [dict create x {} m {}]
    foreach statement $statements {
        if {[dict get $statement kind] ne "device"} {
            continue
        }
        set letter [string tolower [string index [dict get $statement text] 0]]
        if {$letter in {x m} && [dict get $first $letter] eq ""} {
            dict set first $letter [dict get $statement line]
        }
    }
    set x [dict get $first x]
    set m [dict get $first m]
    if {$x ne "" && $m ne ""} {
        return [dict create name {} problem [list [expr {max($x, $m)}] \
            "the file mixes X instances (line $x) and M devices (line $m)"]]
    }
    if {$x ne ""} {
        return [dict create name spice problem {}]
    }
    if {$m ne ""} {
        return [dict create name cdl problem {}]
    }
    return [dict create name {} problem [list $count "the file holds no X instance and no M device"]]
}

proc ::mazarc::netlist::cell_names {path} {
    set index [source_index $path]
    set names {}
    foreach entry [dict get $index subckts] {
        if {[dict get $entry name] ne ""} {
            lappend names [dict get $entry name]
        }
    }
    return $names
}

proc ::mazarc::netlist::cell_entry {index path cell} {
    set matches {}
    foreach entry [dict get $index subckts] {
        if {[dict get $entry name] eq ""} {
            fail $path [dict get $entry line] [dict get $entry problem]
        }
        if {[dict get $entry name] eq $cell} {
            lappend matches $entry
        }
    }
    if {[llength $matches] == 0} {
        fail $path [llength [dict get $index lines]] "end of file reached with no .subckt $cell"
    }
    if {[llength $matches] > 1} {
        set lines [lmap entry $matches {dict get $entry line}]
        fail $path [lindex $lines 1] ".subckt $cell is defined again (lines [join $lines {, }])"
    }
    set entry [lindex $matches 0]
    if {[dict get $entry problem] ne ""} {
        fail $path [dict get $entry line] [dict get $entry problem]
    }
    return $entry
}

# numbers

proc ::mazarc::netlist::spice_number {text} {
    variable scales
    if {![regexp {^([+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+))(?:[eE]([+-]?[0-9]+))?([a-zA-Z]*)$} \
            $text -> mantissa exponent suffix]} {
        error "'$text' is not a number"
    }
    # scan reads 08 as decimal where expr would take it for octal
    set exponent [expr {$exponent eq "" ? 0 : [scan $exponent %d]}]
    set suffix [string tolower $suffix]
    set scale 0
    if {$suffix ne ""} {
        set unit [string index $suffix 0]
        if {[string match meg* $suffix] || [string match mil* $suffix]} {
            set unit [string range $suffix 0 2]
        }
        if {$unit eq "mil"} {
            return [expr {double("${mantissa}e$exponent") * 25.4e-6}]
        }
        if {![dict exists $scales $unit]} {
            error "'$text' has an unknown scale suffix"
        }
        set scale [dict get $scales $unit]
    }
    return [expr {double("${mantissa}e[expr {$exponent + $scale}]")}]
}

# sums of decimal widths pick up binary noise, so they are rounded to 1e-6 um
proc ::mazarc::netlist::microns {value} {
    return [expr {round($value * 1e6) / 1e6}]
}

# instances

proc ::mazarc::netlist::model_name {model dialect} {
    variable models
    if {[dict exists $models $model]} {
        return $model
    }
    if {$dialect eq "cdl" && [dict exists $models sky130_fd_pr__$model]} {
        return sky130_fd_pr__$model
    }
    return {}
}

proc ::mazarc::netlist::instance {statement lines dialect path} {
    variable models
    set line [dict get $statement line]
    set words [tokens [dict get $statement text]]
    set name [lindex $words 0]
    set letter [string tolower [string index $name 0]]
    set expected [dict get {spice x cdl m} $dialect]
    if {$letter ne $expected} {
        fail $path $line "device $name is not a MOS instance ([string toupper $expected] lines only in a $dialect netlist)"
    }

    set positional {}
    set params {}
    foreach word [lrange $words 1 end] {
        set split [string first = $word]
        if {$split < 0} {
            if {[llength $params]} {
                fail $path $line "instance $name has node $word after its parameters"
            }
            lappend positional $word
            continue
        }
        set key [string range $word 0 $split-1]
        if {[dict exists $params $key]} {
            fail $path $line "instance $name gives parameter $key twice"
        }
        dict set params $key [string range $word $split+1 end]
    }

    set written [lindex $positional end]
    set model [model_name $written $dialect]
    if {$model eq ""} {
        fail $path $line "unknown device model '$written' on instance $name"
    }
    set nodes [lrange $positional 0 end-1]
    if {[llength $nodes] != 4} {
        fail $path $line "instance $name has [llength $nodes] nodes before its model, a MOS needs 4 (drain gate source bulk)"
    }
    lassign $nodes drain gate source bulk

    set sizes [dict create m 1 mult 1]
    set other [dict create]
    dict for {key value} $params {
        set lower [string tolower $key]
        if {$lower ni {w l m mult}} {
            dict set other $key $value
            continue
        }
        if {[catch {spice_number $value} number]} {
            fail $path $line "instance $name has $key=$value, $number"
        }
        if {$number <= 0} {
            fail $path $line "instance $name has $key=$value, which is not positive"
        }
        if {$lower in {m mult}} {
            if {$number != round($number)} {
                fail $path $line "instance $name has $key=$value, which is not a whole number"
            }
            set number [expr {int(round($number))}]
        }
        dict set sizes $lower $number
    }
    foreach key {w l} {
        if {![dict exists $sizes $key]} {
            fail $path $line "instance $name has no $key"
        }
    }

    set last [dict get $statement last]
    return [dict create name $name type [dict get $models $model] model $model \
        gate $gate drain $drain source $source bulk $bulk \
        w [dict get $sizes w] l [dict get $sizes l] m [dict get $sizes m] mult [dict get $sizes mult] \
        params $other line $line text [join [lrange $lines $line-1 $last-1] \n]]
}

proc ::mazarc::netlist::merged_devices {instances} {
    set devices [dict create]
    foreach instance $instances {
        set nets [lsort [list [dict get $instance drain] [dict get $instance source]]]
        set key [list [dict get $instance type] [dict get $instance model] \
            [dict get $instance gate] $nets [dict get $instance bulk] [dict get $instance l]]
        set fingers [expr {[dict get $instance m] * [dict get $instance mult]}]
        set width [expr {[dict get $instance w] * $fingers}]
        if {[dict exists $devices $key]} {
            dict set devices $key w [expr {[dict get $devices $key w] + $width}]
            dict set devices $key count [expr {[dict get $devices $key count] + $fingers}]
            continue
        }
        dict set devices $key [dict create name [dict get $instance name] \
            type [dict get $instance type] model [dict get $instance model] \
            gate [dict get $instance gate] nets $nets bulk [dict get $instance bulk] \
            w $width l [dict get $instance l] count $fingers]
    }
    return [lmap device [dict values $devices] {
        dict set device w [microns [dict get $device w]]
    }]
}

# pin roles

proc ::mazarc::netlist::net_uses {instances} {
    set uses [dict create]
    foreach instance $instances {
        set type [dict get $instance type]
        set where "[dict get $instance name] at line [dict get $instance line]"
        set marks [list [dict get $instance gate] gate]
        foreach net [list [dict get $instance drain] [dict get $instance source]] {
            lappend marks $net [dict get {nmos nchannel pmos pchannel} $type]
        }
        lappend marks [dict get $instance bulk] [dict get {nmos nbulk pmos pbulk} $type]
        foreach {net use} $marks {
            if {![dict exists $uses $net $use]} {
                dict set uses $net $use $where
            }
        }
    }
    return $uses
}

# {direction role} for one port, or {{} cause} when no role fits
proc ::mazarc::netlist::port_role {port uses} {
    set has [dict create]
    foreach use {gate nchannel pchannel nbulk pbulk} {
        dict set has $use [dict exists $uses $use]
    }
    dict with has {}
    set sides {}
    if {$pchannel && !$nchannel} {
        lappend sides "pmos channel of [dict get $uses pchannel]"
    }
    if {$pbulk} {
        lappend sides "pmos bulk of [dict get $uses pbulk]"
    }
    set power [llength $sides]
    if {$nchannel && !$pchannel} {
        lappend sides "nmos channel of [dict get $uses nchannel]"
    }
    if {$nbulk} {
        lappend sides "nmos bulk of [dict get $uses nbulk]"
    }
    if {$power && [llength $sides] > $power} {
        return [list {} "port $port is both power and ground ([join $sides {, }])"]
    }

    if {$pchannel && $nchannel} {
        if {$pbulk || $nbulk} {
            return [list {} "port $port is both an output and a bulk ([join $sides {, }])"]
        }
        return {output signal}
    }
    if {$pchannel || $nchannel} {
        if {$gate} {
            set type [expr {$pchannel ? "pmos" : "nmos"}]
            return [list {} "port $port is on $type channels only and also drives the gate of\
                [dict get $uses gate], so it is neither a supply nor an output"]
        }
        return [list supply [expr {$pchannel ? {primary_power} : {primary_ground}}]]
    }
    if {$gate && ($pbulk || $nbulk)} {
        return [list {} "port $port drives the gate of [dict get $uses gate] and is also a bulk ([join $sides {, }])"]
    }
    if {$gate} {
        return {input signal}
    }
    if {$pbulk} {
        return {supply nwell}
    }
    if {$nbulk} {
        return {supply pwell}
    }
    return [list {} "port $port reaches no device"]
}

proc ::mazarc::netlist::pin_roles {ports instances path line} {
    set uses [net_uses $instances]
    set pins [dict create]
    foreach port $ports {
        set portuses {}
        if {[dict exists $uses $port]} {
            set portuses [dict get $uses $port]
        }
        lassign [port_role $port $portuses] direction role
        if {$direction eq ""} {
            fail $path $line $role
        }
        dict set pins $port [dict create direction $direction role $role]
    }
    foreach role {primary_power primary_ground} {
        if {![llength [dict filter $pins script {port pin} {expr {[dict get $pin role] eq $role}}]]} {
            fail $path $line "no port of the cell is $role"
        }
    }
    return $pins
}

proc ::mazarc::netlist::pininfo {statements ports path} {
    set directions [dict create]
    foreach statement $statements {
        set line [dict get $statement line]
        foreach entry [lrange [tokens [dict get $statement text]] 1 end] {
            if {![regexp {^(.+):([IOBiob])$} $entry -> port letter]} {
                fail $path $line "*.PININFO entry '$entry' is not PORT:I, PORT:O or PORT:B"
            }
            if {$port ni $ports} {
                fail $path $line "*.PININFO names $port, which is not a port of the cell"
            }
            dict set directions $port [dict create letter [string toupper $letter] line $line]
        }
    }
    return $directions
}

# the kit marks supplies I in *.PININFO, so only signal ports are compared
proc ::mazarc::netlist::check_pininfo {pins directions path} {
    set first [lindex [lsort -integer [lmap entry [dict values $directions] {dict get $entry line}]] 0]
    dict for {port pin} $pins {
        if {[dict get $pin role] ne "signal"} {
            continue
        }
        set inferred [dict get $pin direction]
        if {![dict exists $directions $port]} {
            fail $path $first "*.PININFO gives no direction for port $port (inferred $inferred)"
        }
        set letter [dict get $directions $port letter]
        if {$letter ne [dict get {input I output O} $inferred]} {
            fail $path [dict get $directions $port line] \
                "*.PININFO gives $port:$letter but the netlist makes port $port an $inferred"
        }
    }
}

# reading a cell

proc ::mazarc::netlist::read_cell {path cell} {
    set index [source_index $path]
    set entry [cell_entry $index $path $cell]
    set dialect [dict get $index dialect]
    if {[dict get $dialect problem] ne ""} {
        fail $path {*}[dict get $dialect problem]
    }
    set dialect [dict get $dialect name]
    set statements [dict get $index statements]
    set lines [dict get $index lines]

    set header [lindex $statements [dict get $entry first]]
    set headerline [dict get $header line]
    set ports {}
    foreach word [lrange [tokens [dict get $header text]] 2 end] {
        if {[string first = $word] >= 0} {
            fail $path $headerline "parameter $word on the .subckt line of $cell"
        }
        if {$word in $ports} {
            fail $path $headerline "port $word is listed twice on the .subckt line of $cell"
        }
        lappend ports $word
    }

    set instances {}
    set pinlines {}
    foreach statement [lrange $statements [dict get $entry first]+1 [dict get $entry last]-1] {
        set line [dict get $statement line]
        switch -- [dict get $statement kind] {
            device {
                lappend instances [instance $statement $lines $dialect $path]
            }
            pininfo {
                lappend pinlines $statement
            }
            dangling {
                fail $path $line "continuation line with nothing to continue (the line above is a comment or blank)"
            }
            default {
                fail $path $line "unexpected statement '[lindex [tokens [dict get $statement text]] 0]' inside .subckt $cell"
            }
        }
    }
    if {![llength $instances]} {
        fail $path $headerline ".subckt $cell holds no device"
    }

    set pins [pin_roles $ports $instances $path $headerline]
    if {[llength $pinlines]} {
        check_pininfo $pins [pininfo $pinlines $ports $path] $path
    }

    return [dict create cell $cell file $path dialect $dialect ports $ports pins $pins \
        instances $instances devices [merged_devices $instances]]
}

# normalised netlist

proc ::mazarc::netlist::subckt_text {graph} {
    set path [dict get $graph file]
    set index [source_index $path]
    set entry [cell_entry $index $path [dict get $graph cell]]
    set statements [dict get $index statements]
    set first [dict get [lindex $statements [dict get $entry first]] line]
    set last [dict get [lindex $statements [dict get $entry last]] last]
    return [join [lrange [dict get $index lines] $first-1 $last-1] \n]
}

# the kit's ngspice fet subcircuits take mult only as a mismatch factor, so a
# CDL mult other than 1 would not multiply the device and is refused here
proc ::mazarc::netlist::x_line {instance path} {
    variable dropped
    set joined [lmap part [split [dict get $instance text] \n] {
        string trimleft [string trim $part] +
    }]
    set words [tokens [join $joined " "]]
    set sizes [dict create m 1 mult 1]
    set rest {}
    foreach word $words {
        set split [string first = $word]
        if {$split < 0} {
            continue
        }
        set key [string range $word 0 $split-1]
        set lower [string tolower $key]
        set value [string range $word $split+1 end]
        if {$lower in {w l m mult}} {
            dict set sizes $lower $value
        } elseif {$lower ni $dropped} {
            lappend rest $key=$value
        }
    }
    if {[dict get $instance mult] != 1} {
        fail $path [dict get $instance line] \
            "instance [dict get $instance name] has mult=[dict get $sizes mult], which the kit's ngspice models do not apply as a multiplier"
    }
    set name X[string range [dict get $instance name] 1 end]
    set nets [lmap key {drain gate source bulk} {dict get $instance $key}]
    set sized [lmap key {w l m mult} {format %s=%s $key [dict get $sizes $key]}]
    return [join [list $name {*}$nets [dict get $instance model] {*}$sized {*}$rest] " "]
}

proc ::mazarc::netlist::write_normalised {graph path} {
    if {[dict get $graph dialect] eq "spice"} {
        set text [subckt_text $graph]
    } else {
        set source [dict get $graph file]
        set lines [list ".subckt [dict get $graph cell] [join [dict get $graph ports] { }]"]
        foreach instance [dict get $graph instances] {
            lappend lines [x_line $instance $source]
        }
        lappend lines .ends
        set text [join $lines \n]
    }
    file mkdir [file dirname $path]
    set channel [open $path w]
    fconfigure $channel -translation lf
    puts $channel $text
    close $channel
    return $path
}

# twins

proc ::mazarc::netlist::twins_table {} {
    set names [dict create]
    foreach lib {hd hdll} {
        dict set names $lib [cell_names [::mazarc::kit::netlist_file $lib]]
    }
    set table {}
    foreach cell [::mazarc::kit::cells] {
        set row [dict create cell $cell]
        foreach lib {hd hdll} {
            dict set row $lib [expr {[::mazarc::kit::cell_name $lib $cell] in [dict get $names $lib]}]
        }
        lappend table $row
    }
    return $table
}

proc ::mazarc::netlist::twins_report {} {
    set hd [::mazarc::kit::library_name hd]
    set hdll [::mazarc::kit::library_name hdll]
    set netlists [lmap lib {hd hdll} {string cat {$PDK_ROOT/} [dict get [::mazarc::kit::library $lib] netlist]}]
    set lines [list "# Twins of the working set" ""]
    lappend lines "This report is written by `bin/mazarc twins`, which reads the $hd netlist\
        [lindex $netlists 0] and the $hdll netlist [lindex $netlists 1]." ""
    lappend lines "| cell | $hd | $hdll |" "|---|---|---|"
    set missing {}
    foreach row [twins_table] {
        set marks {}
        foreach lib {hd hdll} {
            if {[dict get $row $lib]} {
                lappend marks present
            } else {
                lappend marks missing
                lappend missing [::mazarc::kit::cell_name $lib [dict get $row cell]]
            }
        }
        lappend lines "| [dict get $row cell] | [join $marks { | }] |"
    }
    lappend lines ""
    if {[llength $missing]} {
        lappend lines "The cells missing from a library are [join $missing {, }]."
    } else {
        lappend lines "No cell of the working set is missing from either library."
    }
    return [join $lines \n]\n
}
