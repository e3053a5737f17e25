namespace eval ::mazarc::logic {
    variable parsed {}
}

# expression trees are {var NAME}, {const 0|1}, {not X}, {and X Y ...}, {or X Y ...} and {xor X Y ...}

proc ::mazarc::logic::expression_tokens {text} {
    set tokens {}
    foreach match [regexp -all -indices -inline {[A-Za-z_][A-Za-z0-9_\[\]\.]*|[0-9][A-Za-z0-9_]*|\s+|.} $text] {
        lassign $match first last
        set word [string range $text $first $last]
        if {[string is space $word]} {
            continue
        }
        if {[regexp {^[A-Za-z_]} $word]} {
            set kind name
        } elseif {[regexp {^[0-9]} $word]} {
            if {$word ni {0 1}} {
                error "garbled expression \"$text\": '$word' at character [expr {$first + 1}] is not a pin or a constant"
            }
            set kind const
        } elseif {[string first $word "!'&*|+^()"] >= 0} {
            set kind op
        } else {
            error "garbled expression \"$text\": unexpected '$word' at character [expr {$first + 1}]"
        }

        # two operands side by side, as in "A B" or "A'B'", are an AND
        set previous [lindex $tokens end]
        if {[llength $previous]
                && ([lindex $previous 0] in {name const} || [lindex $previous 1] in {) '})
                && ($kind in {name const} || $word in {( !})} {
            lappend tokens [list op & $first]
        }
        lappend tokens [list $kind $word $first]
    }
    return $tokens
}

proc ::mazarc::logic::parse {text} {
    variable parsed
    if {[dict exists $parsed $text]} {
        return [dict get $parsed $text]
    }
    set state [dict create text $text tokens [expression_tokens $text] position 0]
    if {![llength [dict get $state tokens]]} {
        error "garbled expression \"$text\": empty"
    }
    set tree [parse_or state]
    set token [lindex [dict get $state tokens] [dict get $state position]]
    if {[llength $token]} {
        syntax_error $state "unexpected '[lindex $token 1]'"
    }
    dict set parsed $text $tree
    return $tree
}

proc ::mazarc::logic::syntax_error {state cause} {
    set token [lindex [dict get $state tokens] [dict get $state position]]
    if {[llength $token]} {
        set where "at character [expr {[lindex $token 2] + 1}]"
    } else {
        set where "at the end"
    }
    error "garbled expression \"[dict get $state text]\": $cause $where"
}

proc ::mazarc::logic::next_operator {stateVar operators} {
    upvar 1 $stateVar state
    set token [lindex [dict get $state tokens] [dict get $state position]]
    if {[lindex $token 0] eq "op" && [lindex $token 1] in $operators} {
        dict incr state position
        return 1
    }
    return 0
}

proc ::mazarc::logic::parse_or {stateVar} {
    upvar 1 $stateVar state
    set operands [list [parse_and state]]
    while {[next_operator state {| +}]} {
        lappend operands [parse_and state]
    }
    return [expr {[llength $operands] == 1 ? [lindex $operands 0] : [list or {*}$operands]}]
}

proc ::mazarc::logic::parse_and {stateVar} {
    upvar 1 $stateVar state
    set operands [list [parse_xor state]]
    while {[next_operator state {& *}]} {
        lappend operands [parse_xor state]
    }
    return [expr {[llength $operands] == 1 ? [lindex $operands 0] : [list and {*}$operands]}]
}

proc ::mazarc::logic::parse_xor {stateVar} {
    upvar 1 $stateVar state
    set operands [list [parse_unary state]]
    while {[next_operator state {^}]} {
        lappend operands [parse_unary state]
    }
    return [expr {[llength $operands] == 1 ? [lindex $operands 0] : [list xor {*}$operands]}]
}

proc ::mazarc::logic::parse_unary {stateVar} {
    upvar 1 $stateVar state
    if {[next_operator state {!}]} {
        return [list not [parse_unary state]]
    }
    set tree [parse_primary state]
    while {[next_operator state {'}]} {
        set tree [list not $tree]
    }
    return $tree
}

proc ::mazarc::logic::parse_primary {stateVar} {
    upvar 1 $stateVar state
    set token [lindex [dict get $state tokens] [dict get $state position]]
    if {![llength $token]} {
        syntax_error $state "missing operand"
    }
    lassign $token kind word
    switch -- $kind {
        name {
            dict incr state position
            return [list var $word]
        }
        const {
            dict incr state position
            return [list const $word]
        }
    }
    if {$word ne "("} {
        syntax_error $state "unexpected '$word'"
    }
    dict incr state position
    set tree [parse_or state]
    if {![next_operator state {)}]} {
        syntax_error $state "missing ')'"
    }
    return $tree
}

proc ::mazarc::logic::tree_value {tree assignment} {
    switch -- [lindex $tree 0] {
        var {
            set name [lindex $tree 1]
            if {![dict exists $assignment $name]} {
                error "no value for pin $name"
            }
            return [expr {[dict get $assignment $name] ? 1 : 0}]
        }
        const {
            return [lindex $tree 1]
        }
        not {
            return [expr {![tree_value [lindex $tree 1] $assignment]}]
        }
        and {
            foreach operand [lrange $tree 1 end] {
                if {![tree_value $operand $assignment]} {
                    return 0
                }
            }
            return 1
        }
        or {
            foreach operand [lrange $tree 1 end] {
                if {[tree_value $operand $assignment]} {
                    return 1
                }
            }
            return 0
        }
        xor {
            set value 0
            foreach operand [lrange $tree 1 end] {
                set value [expr {$value ^ [tree_value $operand $assignment]}]
            }
            return $value
        }
    }
    error "bad expression tree '$tree'"
}

proc ::mazarc::logic::evaluate {expr assignment} {
    foreach {pin value} $assignment {
        if {$value ni {0 1}} {
            error "pin $pin has value '$value', expected 0 or 1"
        }
    }
    return [tree_value [parse $expr] $assignment]
}

proc ::mazarc::logic::tree_inputs {tree} {
    switch -- [lindex $tree 0] {
        var {
            return [list [lindex $tree 1]]
        }
        const {
            return {}
        }
    }
    set names {}
    foreach operand [lrange $tree 1 end] {
        foreach name [tree_inputs $operand] {
            if {$name ni $names} {
                lappend names $name
            }
        }
    }
    return $names
}

proc ::mazarc::logic::vector {index inputs} {
    set count [llength $inputs]
    set assignment {}
    for {set position 0} {$position < $count} {incr position} {
        dict set assignment [lindex $inputs $position] [expr {($index >> ($count - 1 - $position)) & 1}]
    }
    return $assignment
}

proc ::mazarc::logic::tree_table {tree inputs} {
    foreach name [tree_inputs $tree] {
        if {$name ni $inputs} {
            error "expression uses pin $name, which is not among the inputs ([join $inputs {, }])"
        }
    }
    set table {}
    for {set index 0} {$index < (1 << [llength $inputs])} {incr index} {
        lappend table [tree_value $tree [vector $index $inputs]]
    }
    return $table
}

proc ::mazarc::logic::truth_table {expr inputs} {
    return [tree_table [parse $expr] $inputs]
}

proc ::mazarc::logic::equal_functions {exprA exprB inputs} {
    return [expr {[truth_table $exprA $inputs] eq [truth_table $exprB $inputs]}]
}

# simplification

proc ::mazarc::logic::simplified {tree} {
    set kind [lindex $tree 0]
    switch -- $kind {
        var - const {
            return $tree
        }
        not {
            set operand [simplified [lindex $tree 1]]
            switch -- [lindex $operand 0] {
                const {
                    return [list const [expr {![lindex $operand 1]}]]
                }
                not {
                    return [lindex $operand 1]
                }
                and - or {
                    set inner [negated_operands $operand]
                    if {[llength $inner]} {
                        set dual [expr {[lindex $operand 0] eq "and" ? "or" : "and"}]
                        return [simplified [list $dual {*}$inner]]
                    }
                }
            }
            return [list not $operand]
        }
        xor {
            set value 0
            set operands {}
            foreach operand [lrange $tree 1 end] {
                set operand [simplified $operand]
                if {[lindex $operand 0] eq "const"} {
                    set value [expr {$value ^ [lindex $operand 1]}]
                } else {
                    lappend operands $operand
                }
            }
            if {![llength $operands]} {
                return [list const $value]
            }
            set result [expr {[llength $operands] == 1 ? [lindex $operands 0] : [list xor {*}$operands]}]
            return [expr {$value ? [simplified [list not $result]] : $result}]
        }
    }

    # and, or
    set identity [expr {$kind eq "and" ? 1 : 0}]
    set operands {}
    foreach operand [lrange $tree 1 end] {
        set operand [simplified $operand]
        set pieces [expr {[lindex $operand 0] eq $kind ? [lrange $operand 1 end] : [list $operand]}]
        foreach piece $pieces {
            if {[lindex $piece 0] eq "const"} {
                if {[lindex $piece 1] != $identity} {
                    return $piece
                }
                continue
            }
            if {$piece in $operands} {
                continue
            }
            if {[simplified [list not $piece]] in $operands} {
                return [list const [expr {!$identity}]]
            }
            lappend operands $piece
        }
    }
    if {![llength $operands]} {
        return [list const $identity]
    }
    if {[llength $operands] == 1} {
        return [lindex $operands 0]
    }
    return [list $kind {*}$operands]
}

# operands of an AND or OR without their NOT, or "" unless every operand is negated
proc ::mazarc::logic::negated_operands {tree} {
    set inner {}
    foreach operand [lrange $tree 1 end] {
        if {[lindex $operand 0] ne "not"} {
            return {}
        }
        lappend inner [lindex $operand 1]
    }
    return $inner
}

proc ::mazarc::logic::leaf_count {tree} {
    switch -- [lindex $tree 0] {
        var {
            return 1
        }
        const {
            return 0
        }
    }
    set count 0
    foreach operand [lrange $tree 1 end] {
        incr count [leaf_count $operand]
    }
    return $count
}

proc ::mazarc::logic::leaf_paths {tree {path {}}} {
    switch -- [lindex $tree 0] {
        var {
            return [list $path]
        }
        const {
            return {}
        }
    }
    set paths {}
    for {set index 1} {$index < [llength $tree]} {incr index} {
        lappend paths {*}[leaf_paths [lindex $tree $index] [concat $path $index]]
    }
    return $paths
}

proc ::mazarc::logic::agrees {tableA tableB care} {
    foreach a $tableA b $tableB wanted $care {
        if {$wanted && $a != $b} {
            return 0
        }
    }
    return 1
}

# drop literals while the function is unchanged wherever care is 1
proc ::mazarc::logic::reduced {tree inputs care} {
    set tree [simplified $tree]
    set table [tree_table $tree $inputs]
    set changed 1
    while {$changed} {
        set changed 0
        foreach path [leaf_paths $tree] {
            foreach constant {0 1} {
                set candidate $tree
                lset candidate {*}$path [list const $constant]
                set candidate [simplified $candidate]
                if {[leaf_count $candidate] < [leaf_count $tree]
                        && [agrees [tree_table $candidate $inputs] $table $care]} {
                    set tree $candidate
                    set changed 1
                    break
                }
            }
            if {$changed} {
                break
            }
        }
    }
    return $tree
}

# operands ordered by the first input pin they use
proc ::mazarc::logic::presented {tree inputs} {
    set kind [lindex $tree 0]
    if {$kind in {var const}} {
        return $tree
    }
    set operands [lmap operand [lrange $tree 1 end] {presented $operand $inputs}]
    if {$kind eq "not"} {
        return [list not {*}$operands]
    }
    set keyed [lmap operand $operands {
        set rank [llength $inputs]
        foreach name [tree_inputs $operand] {
            set position [lsearch -exact $inputs $name]
            if {$position >= 0 && $position < $rank} {
                set rank $position
            }
        }
        list $rank $operand
    }]
    set operands [lmap pair [lsort -integer -index 0 $keyed] {lindex $pair 1}]
    return [list $kind {*}$operands]
}

# NOT drawn out of an AND or OR whose operands are all negated, so that !A|!B reads !(A&B)
proc ::mazarc::logic::outer_negation {tree} {
    set kind [lindex $tree 0]
    if {$kind ni {and or}} {
        return $tree
    }
    set inner [negated_operands $tree]
    if {![llength $inner]} {
        return $tree
    }
    return [list not [list [expr {$kind eq "and" ? "or" : "and"}] {*}$inner]]
}

proc ::mazarc::logic::liberty_string {tree} {
    set kind [lindex $tree 0]
    switch -- $kind {
        var - const {
            return [lindex $tree 1]
        }
        not {
            set operand [lindex $tree 1]
            if {[lindex $operand 0] in {var const}} {
                return "![lindex $operand 1]"
            }
            return "!([liberty_string $operand])"
        }
    }
    set words {}
    foreach operand [lrange $tree 1 end] {
        set text [liberty_string $operand]
        if {[lindex $operand 0] ni {var const not}} {
            set text "($text)"
        }
        lappend words $text
    }
    switch -- $kind {
        and {
            return [join $words &]
        }
        or {
            return [join $words " | "]
        }
        xor {
            return [join $words ^]
        }
    }
}

# conduction networks

proc ::mazarc::logic::device_condition {device known} {
    set gate [dict get $device gate]
    if {![dict exists $known $gate]} {
        error "gate net $gate of [dict get $device name] has no known function"
    }
    set tree [dict get $known $gate tree]
    switch -- [dict get $device type] {
        nmos {
            return $tree
        }
        pmos {
            return [list not $tree]
        }
    }
    error "device [dict get $device name] has type '[dict get $device type]', expected nmos or pmos"
}

# reduce a network of {a b tree} edges between source and sink, or return "" when it is not series-parallel
proc ::mazarc::logic::series_parallel {edges source sink} {
    set terminals [list $source $sink]
    while 1 {
        set count [llength $edges]

        # self loops and dangling branches
        set edges [lmap edge $edges {
            if {[lindex $edge 0] eq [lindex $edge 1]} continue
            set edge
        }]
        set degree [node_degrees $edges]
        set edges [lmap edge $edges {
            lassign $edge a b
            if {($a ni $terminals && [dict get $degree $a] == 1)
                    || ($b ni $terminals && [dict get $degree $b] == 1)} continue
            set edge
        }]

        # parallel edges
        set merged {}
        foreach edge $edges {
            lassign $edge a b tree
            set key [lsort [list $a $b]]
            if {[dict exists $merged $key]} {
                dict set merged $key [list or [dict get $merged $key] $tree]
            } else {
                dict set merged $key $tree
            }
        }
        set edges {}
        dict for {key tree} $merged {
            lappend edges [list {*}$key $tree]
        }

        # one series node
        dict for {node degree} [node_degrees $edges] {
            if {$degree != 2 || $node in $terminals} {
                continue
            }
            set pair {}
            set rest {}
            foreach edge $edges {
                if {$node in [lrange $edge 0 1]} {
                    lappend pair $edge
                } else {
                    lappend rest $edge
                }
            }
            set ends [lmap edge $pair {
                expr {[lindex $edge 0] eq $node ? [lindex $edge 1] : [lindex $edge 0]}
            }]
            set edges [linsert $rest end [list {*}$ends [list and [lindex $pair 0 2] [lindex $pair 1 2]]]]
            break
        }

        if {[llength $edges] == $count} {
            break
        }
    }

    if {![llength $edges]} {
        return [list const 0]
    }
    if {[llength $edges] == 1 && [lsort [lrange [lindex $edges 0] 0 1]] eq [lsort $terminals]} {
        return [lindex $edges 0 2]
    }
    return ""
}

proc ::mazarc::logic::node_degrees {edges} {
    set degree {}
    foreach edge $edges {
        dict incr degree [lindex $edge 0]
        dict incr degree [lindex $edge 1]
    }
    return $degree
}

proc ::mazarc::logic::path_conditions {edges node sink visited} {
    if {$node eq $sink} {
        return [list [list const 1]]
    }
    set terms {}
    foreach edge $edges {
        lassign $edge a b tree
        if {$a eq $node} {
            set next $b
        } elseif {$b eq $node} {
            set next $a
        } else {
            continue
        }
        if {$next in $visited} {
            continue
        }
        foreach rest [path_conditions $edges $next $sink [concat $visited [list $next]]] {
            lappend terms [list and $tree $rest]
        }
    }
    return $terms
}

# conduction of a network as {tree method}
proc ::mazarc::logic::network_condition {edges source sink} {
    set tree [series_parallel $edges $source $sink]
    if {$tree ne ""} {
        return [list [simplified $tree] series_parallel]
    }
    set terms [path_conditions $edges $source $sink [list $source]]
    if {![llength $terms]} {
        return [list {const 0} path_enumeration]
    }
    return [list [simplified [list or {*}$terms]] path_enumeration]
}

# stages

proc ::mazarc::logic::ports_with {graph key value} {
    set found {}
    foreach port [dict get $graph ports] {
        if {[dict get $graph pins $port $key] eq $value} {
            lappend found $port
        }
    }
    return $found
}

# channel-connected components as a dict id -> {nets devices}
proc ::mazarc::logic::channel_components {devices supplies cell} {
    set owner {}
    set members {}
    set next 0
    foreach device $devices {
        set nets [lsort -unique [dict get $device nets]]
        set inner [lmap net $nets {
            if {[dict exists $supplies $net]} continue
            set net
        }]
        if {![llength $inner]} {
            if {[llength $nets] == 2 && [dict get $supplies [lindex $nets 0]] != [dict get $supplies [lindex $nets 1]]} {
                error "$cell: device [dict get $device name] connects [lindex $nets 0] to [lindex $nets 1] directly"
            }
            continue
        }

        # merge every component the device touches
        set ids [lsort -unique [lmap net $inner {
            if {![dict exists $owner $net]} continue
            dict get $owner $net
        }]]
        if {![llength $ids]} {
            set id [incr next]
            dict set members $id [dict create nets {} devices {}]
        } else {
            set id [lindex $ids 0]
            foreach other [lrange $ids 1 end] {
                foreach net [dict get $members $other nets] {
                    dict set owner $net $id
                    dict with members $id {lappend nets $net}
                }
                dict with members $id {lappend devices {*}[dict get $members $other devices]}
                dict unset members $other
            }
        }
        foreach net $inner {
            if {![dict exists $owner $net]} {
                dict set owner $net $id
                dict with members $id {lappend nets $net}
            }
        }
        dict with members $id {lappend devices $device}
    }
    return $members
}

proc ::mazarc::logic::stage_network {devices supplies node_of excluded} {
    set edges {}
    foreach device $devices {
        set ends {}
        foreach net [dict get $device nets] {
            if {[dict exists $supplies $net] && [dict get $supplies $net] == $excluded} {
                set ends {}
                break
            }
            lappend ends [expr {[dict exists $node_of $net] ? [dict get $node_of $net] : $net}]
        }
        if {[llength $ends] == 2} {
            lappend edges [list {*}$ends [dict get $device condition]]
        }
    }
    return $edges
}

proc ::mazarc::logic::assignment_text {assignment} {
    set words {}
    dict for {pin value} $assignment {
        lappend words $pin=$value
    }
    return [join $words " "]
}

# function of every stage net in one component, added to known
proc ::mazarc::logic::stage_functions {component known supplies outputs inputs gates cell} {
    set devices {}
    set gate_method series_parallel
    foreach device [dict get $component devices] {
        set gate [dict get $device gate]
        if {[dict get $known $gate three_state] ne ""} {
            error "$cell: three-state net $gate drives the gate of [dict get $device name]"
        }
        if {[dict get $known $gate method] eq "path_enumeration"} {
            set gate_method path_enumeration
        }
        dict set device condition [device_condition $device $known]
        lappend devices $device
    }

    set power_node {}
    set ground_node {}
    dict for {net level} $supplies {
        dict set power_node $net [expr {$level ? "@power" : $net}]
        dict set ground_node $net [expr {$level ? $net : "@ground"}]
    }
    set up_edges [stage_network $devices $supplies $power_node 0]
    set down_edges [stage_network $devices $supplies $ground_node 1]

    foreach net [dict get $component nets] {
        if {$net ni $outputs && $net ni $gates} {
            continue
        }
        lassign [network_condition $up_edges @power $net] pull_up up_method
        lassign [network_condition $down_edges $net @ground] pull_down down_method
        set method $gate_method
        if {"path_enumeration" in [list $up_method $down_method]} {
            set method path_enumeration
        }

        # every input vector, for both networks at once
        set used [concat [tree_inputs $pull_up] [tree_inputs $pull_down]]
        set support [lmap name $inputs {
            if {$name ni $used} continue
            set name
        }]
        set up_table [tree_table $pull_up $support]
        set down_table [tree_table $pull_down $support]
        set care {}
        for {set index 0} {$index < [llength $up_table]} {incr index} {
            set up [lindex $up_table $index]
            set down [lindex $down_table $index]
            if {$up && $down} {
                error "$cell: ratioed or broken stage at net $net, pull-up and pull-down both conduct\
                    ([assignment_text [vector $index $support]])"
            }
            lappend care [expr {$up || $down}]
        }
        set three_state ""
        set floating [lsearch $care 0]
        if {$floating >= 0} {
            if {$net ni $outputs} {
                error "$cell: internal net $net floats ([assignment_text [vector $floating $support]]),\
                    dynamic or three-state internal nodes are not supported"
            }
            set always [lrepeat [llength $care] 1]
            set three_state [reduced [list not [list or $pull_up $pull_down]] $support $always]
        }
        set tree [reduced $pull_up $support $care]
        dict set known $net [dict create tree $tree three_state $three_state method $method support $support]
    }
    return $known
}

# input pins that change the function where the output is driven, or change three_state
proc ::mazarc::logic::dependencies {tree three_state support} {
    set depends {}
    foreach name $support {
        for {set index 0} {$index < (1 << [llength $support])} {incr index} {
            set low [dict replace [vector $index $support] $name 0]
            set high [dict replace $low $name 1]
            set off_low [expr {$three_state ne "" && [tree_value $three_state $low]}]
            set off_high [expr {$three_state ne "" && [tree_value $three_state $high]}]
            if {$off_low != $off_high
                    || (!$off_low && [tree_value $tree $low] != [tree_value $tree $high])} {
                lappend depends $name
                break
            }
        }
    }
    return $depends
}

proc ::mazarc::logic::cell_functions {graph} {
    set cell [dict get $graph cell]
    set inputs [ports_with $graph direction input]
    set outputs [ports_with $graph direction output]
    set power [ports_with $graph role primary_power]
    set ground [ports_with $graph role primary_ground]
    if {![llength $power] || ![llength $ground]} {
        error "$cell: no primary_power or primary_ground port"
    }
    if {![llength $outputs]} {
        error "$cell: no output port"
    }

    set supplies {}
    foreach net $power {
        dict set supplies $net 1
    }
    foreach net $ground {
        dict set supplies $net 0
    }
    set known {}
    foreach net $inputs {
        dict set known $net [dict create tree [list var $net] three_state "" method series_parallel support [list $net]]
    }
    dict for {net level} $supplies {
        dict set known $net [dict create tree [list const $level] three_state "" method series_parallel support {}]
    }

    set components [channel_components [dict get $graph devices] $supplies $cell]
    set gates [lsort -unique [lmap device [dict get $graph devices] {dict get $device gate}]]
    dict for {id component} $components {
        foreach net [dict get $component nets] {
            if {$net in $inputs} {
                error "$cell: input $net reaches a transistor channel, pass-transistor inputs are not supported"
            }
        }
    }

    # stages in order from the inputs
    set pending [dict keys $components]
    while {[llength $pending]} {
        set waiting {}
        foreach id $pending {
            set component [dict get $components $id]
            set ready 1
            foreach device [dict get $component devices] {
                if {![dict exists $known [dict get $device gate]]} {
                    set ready 0
                    break
                }
            }
            if {$ready} {
                set known [stage_functions $component $known $supplies $outputs $inputs $gates $cell]
            } else {
                lappend waiting $id
            }
        }
        if {[llength $waiting] == [llength $pending]} {
            set stuck {}
            foreach id $waiting {
                foreach device [dict get $components $id devices] {
                    set gate [dict get $device gate]
                    if {![dict exists $known $gate] && $gate ni $stuck} {
                        lappend stuck $gate
                    }
                }
            }
            error "$cell: no stage order for gate nets [join $stuck {, }], a feedback loop or an undriven gate"
        }
        set pending $waiting
    }

    set functions {}
    foreach output $outputs {
        if {![dict exists $known $output]} {
            error "$cell: output $output has no driving stage"
        }
        dict with known $output {}
        set depends [dependencies $tree $three_state $support]
        dict set functions $output [dict create \
            function [liberty_string [outer_negation [presented $tree $inputs]]] \
            three_state [expr {$three_state eq "" ? "" : [liberty_string [outer_negation [presented $three_state $inputs]]]}] \
            inputs $depends \
            method $method]
    }
    return $functions
}
