namespace eval ::mazarc::design {
    # verilog keywords, never taken for a cell type
    variable keywords {
        always and buf bufif0 bufif1 defparam event function generate genvar initial integer
        localparam nand nor not notif0 notif1 or parameter primitive real reg specify
        supply0 supply1 task time tri wand wor xnor xor
    }
}

# netlist text

proc ::mazarc::design::fail {path line cause} {
    error "$path:$line: $cause"
}

proc ::mazarc::design::tokens {path text} {
    set tokens {}
    set line 1
    set position 0
    set length [string length $text]
    while {$position < $length} {
        set character [string index $text $position]
        if {$character eq "\n"} {
            incr line
            incr position
            continue
        }
        if {[string is space $character]} {
            incr position
            continue
        }
        if {[string range $text $position $position+1] eq "//"} {
            set stop [string first \n $text $position]
            set position [expr {$stop < 0 ? $length : $stop}]
            continue
        }
        if {[string range $text $position $position+1] eq "/*"} {
            set stop [string first */ $text $position+2]
            if {$stop < 0} {
                fail $path $line "comment never closes"
            }
            incr line [regexp -all \n [string range $text $position $stop]]
            set position [expr {$stop + 2}]
            continue
        }
        if {$character eq "\\"} {
            regexp -start $position {\A\S+} $text word
            fail $path $line "escaped identifier $word is not supported"
        }
        if {[regexp -start $position {\A[A-Za-z_][A-Za-z0-9_$]*} $text word]} {
            set kind name
        } elseif {[regexp -start $position {\A[0-9]+'[sS]?[bBoOdDhH][0-9A-Za-z_?]+} $text word]} {
            set kind constant
        } elseif {[regexp -start $position {\A[0-9]+} $text word]} {
            set kind number
        } else {
            set word $character
            set kind symbol
        }
        lappend tokens [list $kind $word $line]
        incr position [string length $word]
    }
    return $tokens
}

proc ::mazarc::design::peek {stateVar {offset 0}} {
    upvar 1 $stateVar state
    return [lindex [dict get $state tokens] [dict get $state position]+$offset]
}

proc ::mazarc::design::take {stateVar} {
    upvar 1 $stateVar state
    set token [peek state]
    dict incr state position
    return $token
}

# line of the next token, or of the last one at the end of the file
proc ::mazarc::design::here {state} {
    set token [lindex [dict get $state tokens] [dict get $state position]]
    if {![llength $token]} {
        set token [lindex [dict get $state tokens] end]
    }
    return [lindex $token 2]
}

proc ::mazarc::design::shown {token} {
    return [expr {[llength $token] ? "'[lindex $token 1]'" : "the end of the file"}]
}

proc ::mazarc::design::expect {stateVar word what} {
    upvar 1 $stateVar state
    set token [peek state]
    if {[lindex $token 0] ne "symbol" || [lindex $token 1] ne $word} {
        fail [dict get $state path] [here $state] "expected '$word' $what, found [shown $token]"
    }
    return [take state]
}

proc ::mazarc::design::name {stateVar what} {
    upvar 1 $stateVar state
    set token [peek state]
    if {[lindex $token 0] ne "name"} {
        fail [dict get $state path] [here $state] "expected $what, found [shown $token]"
    }
    return [lindex [take state] 1]
}

proc ::mazarc::design::constant {path line word} {
    regexp {^([0-9]+)'[sS]?[bBoOdDhH](.*)$} $word -> width digits
    if {$width != 1} {
        fail $path $line "constant $word is wider than one bit"
    }
    if {$digits ni {0 1}} {
        fail $path $line "constant $word is neither 0 nor 1"
    }
    return 1'b$digits
}

# statements

proc ::mazarc::design::read_verilog {path} {
    if {[catch {open $path r} channel]} {
        error "$path: cannot read the netlist ($channel)"
    }
    set text [read $channel]
    close $channel
    set state [dict create path $path tokens [tokens $path $text] position 0]

    set design {}
    while {[llength [set token [peek state]]]} {
        if {[lindex $token 1] ne "module"} {
            fail $path [here $state] "unexpected [shown $token] outside a module"
        }
        if {[dict exists $design top]} {
            fail $path [here $state] "second module [lindex [peek state 1] 1], only one flat module is read"
        }
        set design [module state]
    }
    if {![dict exists $design top]} {
        fail $path [expr {max(1, [regexp -all \n [string trimright $text]] + 1)}] "no module in the file"
    }
    return $design
}

proc ::mazarc::design::module {stateVar} {
    upvar 1 $stateVar state
    variable keywords
    set path [dict get $state path]
    set module_line [lindex [take state] 2]
    set top [name state "a module name"]
    set design [dict create top $top ports {} directions {} nets {} instances {} \
        path $path lines [dict create module $module_line ports {} nets {} instances {} pins {}]]

    # header
    if {[lindex [peek state] 1] eq "("} {
        take state
        if {[lindex [peek state] 1] eq ")"} {
            take state
        } else {
            while 1 {
                set line [here $state]
                set port [name state "a port name"]
                if {$port in [dict get $design ports]} {
                    fail $path $line "port $port is listed twice in the header"
                }
                dict lappend design ports $port
                dict set design lines ports $port $line
                if {[lindex [peek state] 1] eq ","} {
                    take state
                    continue
                }
                expect state ) "after the port list"
                break
            }
        }
    }
    expect state \; "after the module header"

    # body
    set wired {}
    while 1 {
        set token [peek state]
        if {![llength $token]} {
            fail $path $module_line "module $top has no endmodule before the end of the file (line [here $state])"
        }
        set line [lindex $token 2]
        set word [lindex $token 1]
        if {$word eq "endmodule"} {
            take state
            break
        }
        switch -- $word {
            input - output {
                take state
                foreach net [declared_names state] {
                    if {$net ni [dict get $design ports]} {
                        fail $path $line "$net is declared $word but is not a port of $top"
                    }
                    if {[dict exists $design directions $net]} {
                        fail $path $line "port $net has its direction declared twice"
                    }
                    dict set design directions $net $word
                    if {$net ni [dict get $design nets]} {
                        dict lappend design nets $net
                        dict set design lines nets $net $line
                    }
                }
            }
            wire {
                take state
                foreach net [declared_names state] {
                    if {$net in $wired} {
                        fail $path $line "wire $net is declared twice"
                    }
                    lappend wired $net
                    if {$net ni [dict get $design nets]} {
                        dict lappend design nets $net
                        dict set design lines nets $net $line
                    }
                }
            }
            inout {
                fail $path $line "inout ports are not supported, only input and output"
            }
            assign {
                fail $path $line "the path check does not model assign statements"
            }
            module {
                fail $path $module_line "module $top has no endmodule before the module at line $line"
            }
            default {
                if {[lindex $token 0] ne "name" || $word in $keywords || [lindex [peek state 1] 0] ne "name"} {
                    fail $path $line "unexpected [shown $token], expected a declaration, a cell instance or endmodule"
                }
                set design [instance state $design]
            }
        }
    }

    foreach port [dict get $design ports] {
        if {![dict exists $design directions $port]} {
            fail $path [dict get $design lines ports $port] "port $port has no direction"
        }
    }
    return $design
}

# names of an input, output or wire declaration up to its semicolon
proc ::mazarc::design::declared_names {stateVar} {
    upvar 1 $stateVar state
    set path [dict get $state path]
    if {[lindex [peek state] 1] eq "\["} {
        fail $path [here $state] "bus declaration, only single-bit nets are supported"
    }
    set names {}
    while 1 {
        lappend names [name state "a net name"]
        set token [peek state]
        switch -- [lindex $token 1] {
            , {
                take state
            }
            ; {
                take state
                return $names
            }
            = {
                fail $path [here $state] "the path check does not model assign statements"
            }
            default {
                fail $path [here $state] "expected ',' or ';' in the declaration, found [shown $token]"
            }
        }
    }
}

proc ::mazarc::design::instance {stateVar design} {
    upvar 1 $stateVar state
    set path [dict get $state path]
    set line [here $state]
    set type [name state "a cell type"]
    set instance [name state "an instance name"]
    if {[dict exists $design instances $instance]} {
        fail $path $line "instance $instance is placed twice"
    }
    expect state ( "after instance $instance"

    set pins {}
    if {[lindex [peek state] 1] eq ")"} {
        take state
    } elseif {[lindex [peek state] 1] ne "."} {
        fail $path [here $state] "instance $instance connects its pins by position, only named connections are supported"
    } else {
        while 1 {
            set pin_line [here $state]
            expect state . "before a pin name of $instance"
            set pin [name state "a pin name of $instance"]
            if {[dict exists $pins $pin]} {
                fail $path $pin_line "pin $pin of $instance is connected twice"
            }
            expect state ( "after pin $pin of $instance"
            set token [peek state]
            lassign $token kind word
            if {$kind eq "name"} {
                if {$word ni [dict get $design nets]} {
                    fail $path $pin_line "net $word on pin $pin of $instance is not declared"
                }
                set connection $word
            } elseif {$kind eq "constant"} {
                set connection [constant $path $pin_line $word]
            } elseif {$word eq ")"} {
                fail $path $pin_line "pin $pin of $instance has an empty connection"
            } else {
                fail $path $pin_line "pin $pin of $instance connects to [shown $token], only a single-bit net or constant is supported"
            }
            take state
            if {[lindex [peek state] 1] eq "\["} {
                fail $path $pin_line "pin $pin of $instance connects to a bit of a bus, only single-bit nets are supported"
            }
            expect state ) "after the connection of pin $pin of $instance"
            dict set pins $pin $connection
            dict set design lines pins $instance $pin $pin_line
            if {[lindex [peek state] 1] eq ","} {
                take state
                continue
            }
            expect state ) "after the pins of $instance"
            break
        }
    }
    expect state \; "after instance $instance"

    dict set design instances $instance [dict create type $type pins $pins]
    dict set design lines instances $instance $line
    return $design
}

# connectivity

proc ::mazarc::design::at {design args} {
    set path [dict get $design path]
    if {[llength $args] == 1} {
        return $path:[dict get $design lines ports [lindex $args 0]]
    }
    lassign $args instance pin
    if {$pin ne "" && [dict exists $design lines pins $instance $pin]} {
        return $path:[dict get $design lines pins $instance $pin]
    }
    return $path:[dict get $design lines instances $instance]
}

proc ::mazarc::design::is_constant {connection} {
    return [expr {$connection in {1'b0 1'b1}}]
}

proc ::mazarc::design::cell_of {design cells instance} {
    set type [dict get $design instances $instance type]
    if {![dict exists $cells $type]} {
        error "[at $design $instance {}]: instance $instance has cell type $type, which has no cell data"
    }
    return [dict get $cells $type]
}

proc ::mazarc::design::role {design cells instance pin} {
    set cell [cell_of $design $cells $instance]
    if {$pin in [dict get $cell inputs]} {
        return input
    }
    if {[dict exists $cell outputs $pin]} {
        return output
    }
    error "[at $design $instance $pin]: pin $pin of $instance is not a signal pin of [dict get $design instances $instance type]"
}

proc ::mazarc::design::cell_data {type cell} {
    foreach key {ports inputs outputs supplies} {
        if {![dict exists $cell $key]} {
            error "cell data of $type has no $key"
        }
    }
    set signals [concat [dict get $cell inputs] [dict keys [dict get $cell outputs]]]
    set named [concat $signals [dict keys [dict get $cell supplies]]]
    foreach pin $named {
        if {$pin ni [dict get $cell ports]} {
            error "cell data of $type: pin $pin is not among the ports ([join [dict get $cell ports] {, }])"
        }
    }
    foreach port [dict get $cell ports] {
        if {[llength [lsearch -all -exact $named $port]] != 1} {
            error "cell data of $type: port $port must be exactly one of an input, an output or a supply"
        }
    }
    dict for {pin level} [dict get $cell supplies] {
        if {$level ni {power ground}} {
            error "cell data of $type: supply $pin is '$level', expected power or ground"
        }
    }
    dict for {pin output} [dict get $cell outputs] {
        foreach key {function three_state} {
            if {![dict exists $output $key]} {
                error "cell data of $type: output $pin has no $key"
            }
            set text [dict get $output $key]
            if {$key eq "three_state" && $text eq ""} {
                continue
            }
            foreach name [::mazarc::logic::tree_inputs [::mazarc::logic::parse $text]] {
                if {$name ni [dict get $cell inputs]} {
                    error "cell data of $type: $key of $pin uses $name, which is not an input"
                }
            }
        }
    }
}

proc ::mazarc::design::described {driver} {
    if {[lindex $driver 0] eq "port"} {
        return "input port [lindex $driver 1]"
    }
    return "pin [lindex $driver 2] of [lindex $driver 1]"
}

proc ::mazarc::design::drivers {design cells} {
    set found {}
    foreach port [dict get $design ports] {
        if {[dict get $design directions $port] eq "input"} {
            dict set found $port [list port $port]
        }
    }
    dict for {instance entry} [dict get $design instances] {
        dict for {pin net} [dict get $entry pins] {
            if {[role $design $cells $instance $pin] ne "output"} {
                continue
            }
            if {[is_constant $net]} {
                error "[at $design $instance $pin]: output pin $pin of $instance is tied to the constant $net"
            }
            if {[dict exists $found $net]} {
                error "[at $design $instance $pin]: net $net is driven by both [described [dict get $found $net]] and pin $pin of $instance"
            }
            dict set found $net [list pin $instance $pin]
        }
    }
    return $found
}

proc ::mazarc::design::loads {design cells} {
    set found {}
    dict for {instance entry} [dict get $design instances] {
        dict for {pin net} [dict get $entry pins] {
            if {[role $design $cells $instance $pin] eq "input" && ![is_constant $net]} {
                dict lappend found $net [list pin $instance $pin]
            }
        }
    }
    foreach port [dict get $design ports] {
        if {[dict get $design directions $port] eq "output"} {
            dict lappend found $port [list port $port]
        }
    }
    return $found
}

proc ::mazarc::design::check {design cells} {
    set seen {}
    dict for {instance entry} [dict get $design instances] {
        set type [dict get $entry type]
        set cell [cell_of $design $cells $instance]
        if {$type ni $seen} {
            cell_data $type $cell
            lappend seen $type
        }
        foreach pin [concat [dict get $cell inputs] [dict keys [dict get $cell outputs]]] {
            if {![dict exists $entry pins $pin]} {
                error "[at $design $instance {}]: pin $pin of $instance ($type) is not connected"
            }
        }
        foreach pin [dict keys [dict get $entry pins]] {
            role $design $cells $instance $pin
        }
    }

    set drivers [drivers $design $cells]
    set loads [loads $design $cells]
    foreach port [dict get $design ports] {
        if {[dict get $design directions $port] eq "output" && ![dict exists $drivers $port]} {
            error "[at $design $port]: output port $port has no driver"
        }
    }
    dict for {net list} $loads {
        if {![dict exists $drivers $net]} {
            lassign [lindex $list 0] kind instance pin
            error "[at $design $instance $pin]: net $net has loads but no driver"
        }
    }
    return $design
}

# bit-parallel evaluation

# vectors where the input at position is 1, as runs of 2^(count-1-position) bits
proc ::mazarc::design::input_mask {position count} {
    set run [expr {1 << ($count - 1 - $position)}]
    set mask [expr {((1 << $run) - 1) << $run}]
    set period [expr {2 * $run}]
    while {$period < (1 << $count)} {
        set mask [expr {$mask | ($mask << $period)}]
        set period [expr {2 * $period}]
    }
    return $mask
}

# vectors where the function takes the wanted value, from masks of each support pin being 1 and being 0
proc ::mazarc::design::cover {table wanted ones zeros full} {
    set count [llength $ones]
    set result 0
    for {set row 0} {$row < [llength $table]} {incr row} {
        if {[lindex $table $row] != $wanted} {
            continue
        }
        set term $full
        for {set position 0} {$position < $count} {incr position} {
            if {($row >> ($count - 1 - $position)) & 1} {
                set term [expr {$term & [lindex $ones $position]}]
            } else {
                set term [expr {$term & [lindex $zeros $position]}]
            }
        }
        set result [expr {$result | $term}]
    }
    return $result
}

proc ::mazarc::design::masks {design cells free fixed} {
    check $design $cells
    set inputs [lmap port [dict get $design ports] {
        if {[dict get $design directions $port] ne "input"} continue
        set port
    }]
    foreach port $free {
        if {$port ni $inputs} {
            error "free input $port is not an input port of [dict get $design top]"
        }
        if {[llength [lsearch -all -exact $free $port]] > 1} {
            error "free input $port is listed twice"
        }
        if {[dict exists $fixed $port]} {
            error "input $port is both free and fixed"
        }
    }
    dict for {port level} $fixed {
        if {$port ni $inputs} {
            error "fixed input $port is not an input port of [dict get $design top]"
        }
        if {$level ni {0 1}} {
            error "fixed input $port has level '$level', expected 0 or 1"
        }
    }

    # primary inputs
    set count [llength $free]
    set full [expr {(1 << (1 << $count)) - 1}]
    set values {}
    set disabled {}
    set floating {}
    foreach port $inputs {
        set position [lsearch -exact $free $port]
        if {$position >= 0} {
            dict set values $port [input_mask $position $count]
        } elseif {[dict exists $fixed $port]} {
            dict set values $port [expr {[dict get $fixed $port] ? $full : 0}]
        } else {
            error "input $port is neither free nor fixed"
        }
        dict set disabled $port 0
        dict set floating $port 0
    }

    # cells in input order
    set pending [dict keys [dict get $design instances]]
    set tables {}
    while {[llength $pending]} {
        set waiting {}
        foreach instance $pending {
            set entry [dict get $design instances $instance]
            set cell [dict get $cells [dict get $entry type]]
            set ready 1
            foreach pin [dict get $cell inputs] {
                set net [dict get $entry pins $pin]
                if {![is_constant $net] && ![dict exists $values $net]} {
                    set ready 0
                    break
                }
            }
            if {!$ready} {
                lappend waiting $instance
                continue
            }

            # value, and possible 1 and 0 where an input floats
            set level {}
            set unknown {}
            foreach pin [dict get $cell inputs] {
                set net [dict get $entry pins $pin]
                if {[is_constant $net]} {
                    dict set level $pin [expr {$net eq "1'b1" ? $full : 0}]
                    dict set unknown $pin 0
                } else {
                    dict set level $pin [dict get $values $net]
                    dict set unknown $pin [dict get $floating $net]
                }
            }
            dict for {pin output} [dict get $cell outputs] {
                set net [dict get $entry pins $pin]
                set function [table [dict get $output function] [dict get $cell inputs]]
                lassign [literals [lindex $function 0] $level $unknown $full] ones zeros maybe_ones maybe_zeros
                set table [lindex $function 1]
                dict set values $net [cover $table 1 $ones $zeros $full]
                set float [expr {[cover $table 1 $maybe_ones $maybe_zeros $full] & [cover $table 0 $maybe_ones $maybe_zeros $full]}]
                set off 0
                if {[dict get $output three_state] ne ""} {
                    set enable [table [dict get $output three_state] [dict get $cell inputs]]
                    lassign [literals [lindex $enable 0] $level $unknown $full] ones zeros maybe_ones maybe_zeros
                    set off [cover [lindex $enable 1] 1 $ones $zeros $full]
                    set float [expr {$float | [cover [lindex $enable 1] 1 $maybe_ones $maybe_zeros $full]}]
                }
                dict set disabled $net $off
                dict set floating $net $float
            }
        }
        if {[llength $waiting] == [llength $pending]} {
            error "[at $design [lindex $waiting 0] {}]: a combinational loop leaves instances [join $waiting {, }] without an evaluation order"
        }
        set pending $waiting
    }
    return [dict create values $values disabled $disabled floating $floating]
}

# support in input order and the truth table over it
proc ::mazarc::design::table {text inputs} {
    set used [::mazarc::logic::tree_inputs [::mazarc::logic::parse $text]]
    set support [lmap pin $inputs {
        if {$pin ni $used} continue
        set pin
    }]
    return [list $support [::mazarc::logic::truth_table $text $support]]
}

proc ::mazarc::design::literals {support level unknown full} {
    set ones {}
    set zeros {}
    set maybe_ones {}
    set maybe_zeros {}
    foreach pin $support {
        set value [dict get $level $pin]
        set float [dict get $unknown $pin]
        lappend ones $value
        lappend zeros [expr {$full ^ $value}]
        lappend maybe_ones [expr {$value | $float}]
        lappend maybe_zeros [expr {($full ^ $value) | $float}]
    }
    return [list $ones $zeros $maybe_ones $maybe_zeros]
}

# path sensitisation

proc ::mazarc::design::lowest_bit {mask} {
    set index 0
    while {!($mask & 0xffffffff)} {
        set mask [expr {$mask >> 32}]
        incr index 32
    }
    while {!($mask & 1)} {
        set mask [expr {$mask >> 1}]
        incr index
    }
    return $index
}

proc ::mazarc::design::sensitise {design cells path} {
    check $design $cells
    foreach key {launch stages endpoint} {
        if {![dict exists $path $key]} {
            error "path has no $key"
        }
    }
    set launch [dict get $path launch]
    set endpoint [dict get $path endpoint]
    if {![dict exists $design directions $launch] || [dict get $design directions $launch] ne "input"} {
        error "path launch $launch is not an input port of [dict get $design top]"
    }
    if {![dict exists $design directions $endpoint] || [dict get $design directions $endpoint] ne "output"} {
        error "path endpoint $endpoint is not an output port of [dict get $design top]"
    }
    if {![llength [dict get $path stages]]} {
        error "path from $launch to $endpoint has no stages"
    }

    # stages on their nets
    set nets [list $launch]
    set sides {}
    set number 0
    foreach stage [dict get $path stages] {
        incr number
        set instance [dict get $stage instance]
        set from [dict get $stage from]
        set to [dict get $stage to]
        if {![dict exists $design instances $instance]} {
            error "stage $number: no instance $instance in [dict get $design top]"
        }
        if {[role $design $cells $instance $from] ne "input"} {
            error "stage $number: pin $from of $instance is not an input"
        }
        if {[role $design $cells $instance $to] ne "output"} {
            error "stage $number: pin $to of $instance is not an output"
        }
        set pins [dict get $design instances $instance pins]
        set previous [lindex $nets end]
        if {[dict get $pins $from] ne $previous} {
            error "stage $number: pin $from of $instance is on [dict get $pins $from], not on $previous"
        }
        foreach pin [dict get $cells [dict get $design instances $instance type] inputs] {
            if {$pin ne $from} {
                lappend sides [dict get $pins $pin]
            }
        }
        lappend nets [dict get $pins $to]
    }
    if {[lindex $nets end] ne $endpoint} {
        error "stage $number: pin $to of $instance drives [lindex $nets end], not the endpoint $endpoint"
    }

    set free [lmap port [dict get $design ports] {
        if {$port eq $launch || [dict get $design directions $port] ne "input"} continue
        set port
    }]
    set low [masks $design $cells $free [dict create $launch 0]]
    set high [masks $design $cells $free [dict create $launch 1]]
    set full [expr {(1 << (1 << [llength $free])) - 1}]

    # path nets switch, side inputs hold, and nothing floats
    set valid $full
    foreach net $nets {
        set valid [expr {$valid & ([dict get $low values $net] ^ [dict get $high values $net])}]
        set valid [expr {$valid & ~([dict get $low floating $net] | [dict get $high floating $net])}]
    }
    foreach net $sides {
        if {[is_constant $net]} {
            continue
        }
        set valid [expr {$valid & ~([dict get $low values $net] ^ [dict get $high values $net])}]
        set valid [expr {$valid & ~([dict get $low floating $net] | [dict get $high floating $net])}]
    }
    if {!$valid} {
        return {}
    }

    set index [lowest_bit $valid]
    set edges [lmap net $nets {
        expr {([dict get $low values $net] >> $index) & 1 ? "fall" : "rise"}
    }]
    return [dict create sides [::mazarc::logic::vector $index $free] edges $edges]
}

# parasitics

proc ::mazarc::design::node {end} {
    if {[lindex $end 0] eq "port"} {
        return [lindex $end 1]
    }
    return [lindex $end 1]:[lindex $end 2]
}

proc ::mazarc::design::wires {design cells wire} {
    foreach key {base_ff per_load_ff ohms} {
        if {![dict exists $wire $key] || ![string is double -strict [dict get $wire $key]]} {
            error "wire needs a number for $key"
        }
    }
    dict with wire {}
    if {$base_ff < 0 || $per_load_ff < 0} {
        error "wire capacitance must not be negative, got base_ff $base_ff and per_load_ff $per_load_ff"
    }
    if {$ohms <= 0} {
        error "wire resistance must be positive, got $ohms ohms"
    }

    check $design $cells
    set drivers [drivers $design $cells]
    set loads [loads $design $cells]
    set found {}
    foreach net [dict get $design nets] {
        if {![dict exists $drivers $net] || ![dict exists $loads $net]} {
            continue
        }
        set driver [node [dict get $drivers $net]]
        set ends [lmap end [dict get $loads $net] {node $end}]
        set total [expr {$base_ff + $per_load_ff * [llength $ends]}]
        set share [expr {$total / [llength $ends]}]
        set caps {}
        set resistors {}
        foreach end $ends {
            dict set caps $end $share
            lappend resistors [list $driver $end $ohms]
        }
        dict set found $net [dict create total_ff $total driver $driver loads $ends caps $caps resistors $resistors]
    }
    return $found
}

proc ::mazarc::design::spef_name {node} {
    return [join [lmap part [split $node :] {regsub -all {[^A-Za-z0-9_]} $part {\\&}}] :]
}

proc ::mazarc::design::spef {design cells wires} {
    set lines [list \
        {*SPEF "IEEE 1481-1998"} \
        "*DESIGN \"[dict get $design top]\"" \
        {*DATE ""} \
        {*VENDOR "Mazarc"} \
        {*PROGRAM "Mazarc"} \
        {*VERSION "0.1"} \
        {*DESIGN_FLOW "PIN_CAP NONE"} \
        {*DIVIDER /} \
        {*DELIMITER :} \
        {*BUS_DELIMITER [ ]} \
        {*T_UNIT 1 NS} \
        {*C_UNIT 1 FF} \
        {*R_UNIT 1 OHM} \
        {*L_UNIT 1 HENRY} \
        "" \
        *PORTS]
    foreach port [dict get $design ports] {
        lappend lines "[spef_name $port] [expr {[dict get $design directions $port] eq "input" ? "I" : "O"}]"
    }

    dict for {net entry} $wires {
        lappend lines "" [format "*D_NET %s %.6g" [spef_name $net] [dict get $entry total_ff]] *CONN
        foreach end [concat [list [dict get $entry driver]] [dict get $entry loads]] {
            if {[string first : $end] < 0} {
                set direction [expr {[dict get $design directions $end] eq "input" ? "I" : "O"}]
                lappend lines "*P [spef_name $end] $direction"
                continue
            }
            lassign [split $end :] instance pin
            set direction [expr {[role $design $cells $instance $pin] eq "input" ? "I" : "O"}]
            lappend lines "*I [spef_name $end] $direction *D [dict get $design instances $instance type]"
        }
        lappend lines *CAP
        set number 0
        dict for {end ff} [dict get $entry caps] {
            lappend lines [format "%d %s %.6g" [incr number] [spef_name $end] $ff]
        }
        lappend lines *RES
        set number 0
        foreach resistor [dict get $entry resistors] {
            lassign $resistor a b ohms
            lappend lines [format "%d %s %s %.6g" [incr number] [spef_name $a] [spef_name $b] $ohms]
        }
        lappend lines *END
    }
    return [join $lines \n]\n
}

# spice body

proc ::mazarc::design::spice_name {node} {
    if {[string first : $node] >= 0} {
        set node n_$node
    }
    return [regsub -all {[^A-Za-z0-9_]} $node _]
}

proc ::mazarc::design::node_of {wires port} {
    dict for {net entry} $wires {
        if {[dict get $entry driver] eq $port || $port in [dict get $entry loads]} {
            return [spice_name $port]
        }
    }
    error "port $port is on no wire"
}

# names are compared in lower case because ngspice folds them
proc ::mazarc::design::claim {claimsVar name owner} {
    upvar 1 $claimsVar claims
    set key [string tolower $name]
    if {[dict exists $claims $key] && [dict get $claims $key] ne $owner} {
        error "[dict get $claims $key] and $owner both become the SPICE name $name"
    }
    dict set claims $key $owner
    return $name
}

proc ::mazarc::design::spice_lines {design cells wires} {
    check $design $cells
    set drivers [drivers $design $cells]
    set loads [loads $design $cells]
    set claims [dict create vpwr {the power supply} vgnd {the ground supply}]
    set rails [dict create power vpwr ground vgnd 1'b1 vpwr 1'b0 vgnd]

    # instances
    set lines {}
    set names {}
    dict for {instance entry} [dict get $design instances] {
        set type [dict get $entry type]
        set cell [cell_of $design $cells $instance]
        set nodes {}
        foreach port [dict get $cell ports] {
            if {[dict exists $cell supplies $port]} {
                lappend nodes [dict get $rails [dict get $cell supplies $port]]
                continue
            }
            set net [dict get $entry pins $port]
            if {[is_constant $net]} {
                lappend nodes [dict get $rails $net]
            } elseif {[dict exists $wires $net]} {
                set end $instance:$port
                if {$end ne [dict get $wires $net driver] && $end ni [dict get $wires $net loads]} {
                    error "[at $design $instance $port]: wire of net $net has no node $end"
                }
                lappend nodes [claim claims [spice_name $end] "node $end"]
            } elseif {[dict exists $drivers $net] && [dict exists $loads $net]} {
                error "[at $design $instance $port]: net $net has a driver and loads but no wire"
            } else {
                lappend nodes [claim claims [spice_name n_$net] "net $net"]
            }
        }
        lappend lines "[claim names x[spice_name $instance] "instance $instance"] [join $nodes] $type"
    }

    # wires
    set capacitor 0
    set resistor 0
    dict for {net entry} $wires {
        dict for {end ff} [dict get $entry caps] {
            set name [claim claims [spice_name $end] "node $end"]
            lappend lines [format "c%d %s vgnd %.6g" [incr capacitor] $name [expr {$ff * 1e-15}]]
        }
        foreach item [dict get $entry resistors] {
            lassign $item a b ohms
            set a [claim claims [spice_name $a] "node $a"]
            set b [claim claims [spice_name $b] "node $b"]
            lappend lines [format "r%d %s %s %.6g" [incr resistor] $a $b $ohms]
        }
    }
    return $lines
}
