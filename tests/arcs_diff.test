source [file join [file dirname [info script]] common.tcl]

# the written Liberty is compared with every derived arc, whatever the project's own pending list leaves out
set mazarc::arcs::pending [file join $::root tests cases arcs pending_none]

set cases [file join $::root tests cases arcs]

# hand-written discovered arcs
set xnor2_a {pin Y related_pin A timing_type combinational timing_sense non_unate states {{when !B sides {B 0} sense negative_unate} {when B sides {B 1} sense positive_unate}}}
set mux2i_a0 {pin Y related_pin A0 timing_type combinational timing_sense negative_unate states {{when !A1&!S sides {A1 0 S 0} sense negative_unate} {when A1&!S sides {A1 1 S 0} sense negative_unate}}}
set nand2_arcs {
    {pin Y related_pin A timing_type combinational timing_sense negative_unate states {{when B sides {B 1} sense negative_unate}}}
    {pin Y related_pin B timing_type combinational timing_sense negative_unate states {{when A sides {A 1} sense negative_unate}}}
}
set einvp_te {
    {pin Z related_pin TE timing_type three_state_enable timing_sense positive_unate states {{when !A sides {A 0} sense positive_unate} {when A sides {A 1} sense positive_unate}}}
    {pin Z related_pin TE timing_type three_state_disable timing_sense negative_unate states {{when !A sides {A 0} sense negative_unate} {when A sides {A 1} sense negative_unate}}}
}
set inv {pin Y related_pin A timing_type combinational timing_sense negative_unate states {{when {} sides {} sense negative_unate}}}

proc shipped {name cell} {
    return [::mazarc::arcs::shipped_timing [::mazarc::liberty::cell_group [file join $::cases $name.lib] $cell]]
}

proc differences {cell inputs arcs name} {
    return [::mazarc::arcs::arc_differences $cell $inputs $arcs [shipped $name $cell]]
}

# arc, timing_type, when, discovered, shipped and kind of each difference
proc summary {rows} {
    return [lmap row $rows {
        list "[dict get $row related_pin] to [dict get $row pin]" [dict get $row timing_type] [dict get $row when] \
            [dict get $row discovered] [dict get $row shipped] [dict get $row kind]
    }]
}

proc words {rows} {
    return [lmap row $rows {dict get $row words}]
}

# small procs

test arcs_diff-1.1 {timing_type family drops a _rise or _fall suffix at the end only} -body {
    lmap type {three_state_enable_rise three_state_disable_fall combinational three_state_enable rise_fall rising_edge} {
        ::mazarc::arcs::type_family $type
    }
} -result {three_state_enable three_state_disable combinational three_state_enable rise rising_edge}

test arcs_diff-1.2 {when key is the truth table over the inputs, or default} -body {
    list [::mazarc::arcs::when_key "(!B)" {A B}] [::mazarc::arcs::when_key "!B" {A B}] \
        [::mazarc::arcs::when_key "(B&A)" {A B}] [::mazarc::arcs::when_key "" {A B}]
} -result {1010 1010 0001 default}

test arcs_diff-1.3 {discovered entries, states then the default} -body {
    lmap entry [::mazarc::arcs::discovered_entries [list $xnor2_a]] {
        list [dict get $entry timing_type] [dict get $entry when] [dict get $entry timing_sense] [dict get $entry role]
    }
} -result {{combinational !B negative_unate state} {combinational B positive_unate state} {combinational {} non_unate default}}

test arcs_diff-1.4 {a single-input cell has the default entry only} -body {
    lmap entry [::mazarc::arcs::discovered_entries [list $inv]] {
        list [dict get $entry when] [dict get $entry timing_sense] [dict get $entry role]
    }
} -result {{{} negative_unate default}}

test arcs_diff-1.5 {shipped entries of a hand-written cell} -body {
    shipped einvp_suffix einvp
} -result {{related_pin TE pin Z timing_type three_state_enable_rise timing_sense positive_unate when (!A)} {related_pin TE pin Z timing_type three_state_enable_fall timing_sense positive_unate when (A)} {related_pin TE pin Z timing_type three_state_disable_rise timing_sense negative_unate when (A)} {related_pin TE pin Z timing_type three_state_disable_fall timing_sense negative_unate when (!A)} {related_pin TE pin Z timing_type three_state_enable timing_sense positive_unate when {}} {related_pin TE pin Z timing_type three_state_disable timing_sense negative_unate when {}}}

test arcs_diff-1.6 {two related pins in one group, no timing_type and no timing_sense} -body {
    shipped nand2_defaults nand2
} -result {{related_pin A pin Y timing_type combinational timing_sense {} when (B)} {related_pin B pin Y timing_type combinational timing_sense {} when (B)}}

# candidates in both orders

set enable_low {related_pin TE pin Z timing_type three_state_enable timing_sense positive_unate when !A}
set disable_low {related_pin TE pin Z timing_type three_state_disable timing_sense negative_unate when !A}
set combinational_low {related_pin TE pin Z timing_type combinational timing_sense negative_unate when (!A)}

test arcs_diff-2.1 {pick_candidate takes the same timing_sense, candidates in one order} -body {
    dict get [::mazarc::arcs::pick_candidate $combinational_low [list $enable_low $disable_low]] timing_type
} -result three_state_disable

test arcs_diff-2.2 {pick_candidate takes the same timing_sense, candidates in the other order} -body {
    dict get [::mazarc::arcs::pick_candidate $combinational_low [list $disable_low $enable_low]] timing_type
} -result three_state_disable

test arcs_diff-2.3 {pick_candidate with no sense to choose by takes the first timing_type, in both orders} -body {
    set shipped [dict replace $combinational_low timing_sense non_unate]
    list [dict get [::mazarc::arcs::pick_candidate $shipped [list $enable_low $disable_low]] timing_type] \
        [dict get [::mazarc::arcs::pick_candidate $shipped [list $disable_low $enable_low]] timing_type]
} -result {three_state_disable three_state_disable}

test arcs_diff-2.4 {a shipped when under another timing_type pairs with the same state, discovered arcs in one order} -body {
    summary [differences einvp {A TE} $einvp_te einvp_cross]
} -result {{{TE to Z} three_state_enable !A positive_unate none not_shipped} {{TE to Z} three_state_enable A positive_unate none not_shipped} {{TE to Z} three_state_enable {} positive_unate none not_shipped} {{TE to Z} three_state_disable !A three_state_disable combinational timing_type} {{TE to Z} three_state_disable A negative_unate none not_shipped} {{TE to Z} three_state_disable {} negative_unate none not_shipped}}

test arcs_diff-2.5 {a shipped when under another timing_type pairs with the same state, discovered arcs in the other order} -body {
    summary [differences einvp {A TE} [lreverse $einvp_te] einvp_cross]
} -result {{{TE to Z} three_state_disable !A three_state_disable combinational timing_type} {{TE to Z} three_state_disable A negative_unate none not_shipped} {{TE to Z} three_state_disable {} negative_unate none not_shipped} {{TE to Z} three_state_enable !A positive_unate none not_shipped} {{TE to Z} three_state_enable A positive_unate none not_shipped} {{TE to Z} three_state_enable {} positive_unate none not_shipped}}

test arcs_diff-2.6 {two shipped groups compete for one state, the one of equal sense takes it, file in one order} -body {
    set rows [differences einvp {A TE} [lrange $einvp_te 0 0] einvp_compete]
    list [summary $rows] [words $rows]
} -result {{{{TE to Z} three_state_enable !A three_state_enable combinational timing_type} {{TE to Z} three_state_enable A positive_unate none not_shipped} {{TE to Z} three_state_enable {} positive_unate none not_shipped} {{TE to Z} combinational (!A) none negative_unate not_discovered}} {{timing_type differs} {no shipped group has this when} {no shipped group without when} {no discovered state of this timing_type has this when}}}

test arcs_diff-2.7 {two shipped groups compete for one state, file in the other order} -body {
    set rows [differences einvp {A TE} [lrange $einvp_te 0 0] einvp_compete_reversed]
    list [summary $rows] [words $rows]
} -result {{{{TE to Z} three_state_enable !A three_state_enable combinational timing_type} {{TE to Z} three_state_enable A positive_unate none not_shipped} {{TE to Z} three_state_enable {} positive_unate none not_shipped} {{TE to Z} combinational (!A) none negative_unate not_discovered}} {{timing_type differs} {no shipped group has this when} {no shipped group without when} {no discovered state of this timing_type has this when}}}

# hand-written shipped cells

test arcs_diff-3.1 {every state and the default match} -body {
    differences xnor2 {A B} [list $xnor2_a] xnor2_match
} -result {}

test arcs_diff-3.2 {a state sense that differs} -body {
    set rows [differences xnor2 {A B} [list $xnor2_a] xnor2_sense]
    list [summary $rows] [words $rows]
} -result {{{{A to Y} combinational B positive_unate negative_unate timing_sense}} {{timing_sense differs}}}

test arcs_diff-3.3 {a type suffix is listed, and the defaults match} -body {
    set rows [differences einvp {A TE} $einvp_te einvp_suffix]
    list [summary $rows] [words $rows]
} -result {{{{TE to Z} three_state_enable !A three_state_enable three_state_enable_rise timing_type} {{TE to Z} three_state_enable A three_state_enable three_state_enable_fall timing_type} {{TE to Z} three_state_disable !A three_state_disable three_state_disable_fall timing_type} {{TE to Z} three_state_disable A three_state_disable three_state_disable_rise timing_type}} {{the shipped timing_type carries the suffix _rise} {the shipped timing_type carries the suffix _fall} {the shipped timing_type carries the suffix _fall} {the shipped timing_type carries the suffix _rise}}}

test arcs_diff-3.4 {when written differently but equal, as !(A1 | S) and (S' A1)} -body {
    differences mux2i {A0 A1 S} [list $mux2i_a0] mux2i_rewritten
} -result {}

test arcs_diff-3.5 {shipped groups with no discovered state or arc} -body {
    set rows [differences nand2 {A B C} [lrange $nand2_arcs 0 0] nand2_extra]
    list [summary $rows] [words $rows]
} -result {{{{A to Y} combinational (!B) none negative_unate not_discovered} {{C to Y} combinational {} none negative_unate not_discovered}} {{no discovered state of this timing_type has this when} {no discovered arc from C to Y}}}

test arcs_diff-3.6 {a discovered state with no shipped group, and a discovered default with none} -body {
    set rows [differences nand2 {A B} $nand2_arcs nand2_partial]
    list [summary $rows] [words $rows]
} -result {{{{A to Y} combinational B negative_unate none not_shipped} {{B to Y} combinational {} negative_unate none not_shipped}} {{no shipped group has this when} {no shipped group without when}}}

test arcs_diff-3.7 {several shipped groups without when, each named with the state that carries its sense} -body {
    set rows [differences xnor2 {A B} [list $xnor2_a] xnor2_split]
    list [summary $rows] [words $rows]
} -result {{{{A to Y} combinational !B negative_unate none not_shipped} {{A to Y} combinational B positive_unate none not_shipped} {{A to Y} combinational {} non_unate negative_unate several} {{A to Y} combinational {} non_unate positive_unate several}} {{no shipped group has this when} {no shipped group has this when} {one of 2 shipped groups without when, and the discovered state !B carries negative_unate} {one of 2 shipped groups without when, and the discovered state B carries positive_unate}}}

test arcs_diff-3.8 {several shipped groups without when in the other order} -body {
    set rows [differences xnor2 {A B} [list $xnor2_a] xnor2_split_reversed]
    list [summary $rows] [words $rows]
} -result {{{{A to Y} combinational !B negative_unate none not_shipped} {{A to Y} combinational B positive_unate none not_shipped} {{A to Y} combinational {} non_unate positive_unate several} {{A to Y} combinational {} non_unate negative_unate several}} {{no shipped group has this when} {no shipped group has this when} {one of 2 shipped groups without when, and the discovered state B carries positive_unate} {one of 2 shipped groups without when, and the discovered state !B carries negative_unate}}}

test arcs_diff-3.9 {a group for two related pins without timing_sense, matched on A and matching no state on B} -body {
    set rows [differences nand2 {A B} $nand2_arcs nand2_defaults]
    list [summary $rows] [words $rows]
} -result {{{{A to Y} combinational B negative_unate none timing_sense} {{A to Y} combinational {} negative_unate none not_shipped} {{B to Y} combinational A negative_unate none not_shipped} {{B to Y} combinational {} negative_unate none not_shipped} {{B to Y} combinational (B) none none not_discovered}} {{timing_sense differs} {no shipped group without when} {no shipped group has this when} {no shipped group without when} {no discovered state of this timing_type has this when}}}

test arcs_diff-3.10 {a single-input cell against a default group} -body {
    ::mazarc::arcs::arc_differences inv {A} [list $inv] {{related_pin A pin Y timing_type combinational timing_sense negative_unate when {}}}
} -result {}

test arcs_diff-3.11 {several shipped groups with one when} -body {
    set arc {pin Z related_pin TE timing_type combinational timing_sense positive_unate states {{when !A sides {A 0} sense positive_unate} {when A sides {A 1} sense positive_unate}}}
    set rows [differences einvp {A TE} [list $arc] einvp_compete]
    list [summary $rows] [words $rows]
} -result {{{{TE to Z} combinational !A positive_unate negative_unate several} {{TE to Z} combinational !A positive_unate positive_unate several} {{TE to Z} combinational A positive_unate none not_shipped} {{TE to Z} combinational {} positive_unate none not_shipped}} {{one of 2 shipped groups with this when} {one of 2 shipped groups with this when} {no shipped group has this when} {no shipped group without when}}}

# missing or garbled input

test arcs_diff-4.1 {garbled when} -body {
    differences xnor2 {A B} [list $xnor2_a] garbled_when
} -returnCodes error -result {xnor2, A to Y: garbled expression "(!B&&)": unexpected '&' at character 5}

test arcs_diff-4.2 {when on a pin the cell does not have} -body {
    differences xnor2 {A B} [list $xnor2_a] unknown_pin
} -returnCodes error -result {xnor2, A to Y: expression uses pin D, which is not among the inputs (A, B)}

test arcs_diff-4.3 {timing group without related_pin} -body {
    shipped no_related_pin xnor2
} -returnCodes error -result {xnor2: a timing group of pin Y has no related_pin}

test arcs_diff-4.4 {cell missing from the shipped file} -body {
    shipped xnor2_match nand2
} -returnCodes error -result "[file join $cases xnor2_match.lib]: no cell nand2"

test arcs_diff-4.5 {missing shipped file} -body {
    shipped absent xnor2
} -returnCodes error -result "[file join $cases absent.lib]: Liberty file not found or not readable"

test arcs_diff-4.6 {cell group not closed} -body {
    shipped unclosed_cell xnor2
} -returnCodes error -result "[file join $cases unclosed_cell.lib]:2: cell group is not closed before the end of the file"

test arcs_diff-4.7 {unknown library} -body {
    ::mazarc::arcs::kit_differences nokit xnor2_1 tt_025C_1v80
} -returnCodes error -result {unknown library 'nokit' (known: hd, hdll)}

# twins

set xnor2_b {pin Y related_pin B timing_type combinational timing_sense non_unate states {{when !A sides {A 0} sense negative_unate} {when A sides {A 1} sense positive_unate}}}

test arcs_diff-5.1 {identical twins, and a when written in another order} -body {
    set reordered [list [dict replace $mux2i_a0 states {{when !S&A1 sides {S 0 A1 1} sense negative_unate} {when !S&!A1 sides {S 0 A1 0} sense negative_unate}}]]
    list [::mazarc::arcs::twin_differences xnor2 {A B} hd [list $xnor2_a $xnor2_b] hdll [list $xnor2_a $xnor2_b]] \
        [::mazarc::arcs::twin_differences mux2i {A0 A1 S} hd [list $mux2i_a0] hdll $reordered]
} -result {{} {}}

test arcs_diff-5.2 {twin arc sense, state sense, missing state and missing arc} -body {
    set changed [dict replace $xnor2_a timing_sense negative_unate states {{when !B sides {B 0} sense negative_unate}}]
    set rows [::mazarc::arcs::twin_differences xnor2 {A B} hd [list $xnor2_a $xnor2_b] hdll [list $changed]]
    lmap row $rows {
        list [dict get $row related_pin] [dict get $row timing_type] [dict get $row when] [dict get $row first] [dict get $row second] [dict get $row words]
    }
} -result {{A combinational {} non_unate negative_unate {timing_sense differs}} {A combinational B positive_unate none {no state with this when in hdll}} {B combinational {} non_unate none {no such arc in hdll}}}

test arcs_diff-5.3 {a state sense that differs between twins} -body {
    set flipped [dict replace $xnor2_a states {{when !B sides {B 0} sense negative_unate} {when B sides {B 1} sense negative_unate}}]
    set rows [::mazarc::arcs::twin_differences xnor2 {A B} hd [list $flipped] hdll [list $xnor2_a]]
    lmap row $rows {list [dict get $row when] [dict get $row first] [dict get $row second] [dict get $row words]}
} -result {{B negative_unate positive_unate {state timing_sense differs}}}

# kit cells, worked out from the shipped files

test arcs_diff-6.1 {hd xnor2_1 against its shipped tt Liberty} -body {
    set rows [::mazarc::arcs::kit_differences hd xnor2_1 tt_025C_1v80]
    list [summary $rows] [words $rows]
} -result {{{{A to Y} combinational !B negative_unate none not_shipped} {{A to Y} combinational B positive_unate none not_shipped} {{A to Y} combinational {} non_unate negative_unate several} {{A to Y} combinational {} non_unate positive_unate several} {{B to Y} combinational !A negative_unate none not_shipped} {{B to Y} combinational A positive_unate none not_shipped} {{B to Y} combinational {} non_unate negative_unate several} {{B to Y} combinational {} non_unate positive_unate several}} {{no shipped group has this when} {no shipped group has this when} {one of 2 shipped groups without when, and the discovered state !B carries negative_unate} {one of 2 shipped groups without when, and the discovered state B carries positive_unate} {no shipped group has this when} {no shipped group has this when} {one of 2 shipped groups without when, and the discovered state !A carries negative_unate} {one of 2 shipped groups without when, and the discovered state A carries positive_unate}}}

test arcs_diff-6.2 {hdll einvp_1 against its shipped tt Liberty} -body {
    set rows [::mazarc::arcs::kit_differences hdll einvp_1 tt_025C_1v80]
    list [summary $rows] [words $rows]
} -result {{{{A to Z} combinational {} negative_unate none not_shipped} {{TE to Z} three_state_enable !A three_state_enable three_state_enable_rise timing_type} {{TE to Z} three_state_enable A three_state_enable three_state_enable_fall timing_type} {{TE to Z} three_state_enable {} positive_unate none not_shipped} {{TE to Z} three_state_disable !A three_state_disable three_state_disable_fall timing_type} {{TE to Z} three_state_disable A three_state_disable three_state_disable_rise timing_type} {{TE to Z} three_state_disable {} negative_unate none not_shipped}} {{no shipped group without when} {the shipped timing_type carries the suffix _rise} {the shipped timing_type carries the suffix _fall} {no shipped group without when} {the shipped timing_type carries the suffix _fall} {the shipped timing_type carries the suffix _rise} {no shipped group without when}}}

# hd: every state of every arc is missing from the file, and mux2i_1 S and xnor2_1 carry two groups without when
# hdll: every default is missing except inv_8, and einvp_1 adds four suffixes
foreach {lib counts} {
    hd {o2bb2ai_1 12 mux2i_1 8 xnor2_1 8 nand3b_4 3 einvp_1 5 inv_8 0}
    hdll {o2bb2ai_1 4 mux2i_1 3 xnor2_1 2 nand3b_4 3 einvp_1 7 inv_8 0}
} {
    dict for {cell count} $counts {
        test arcs_diff-6.$lib.$cell "$lib $cell difference count" -body {
            llength [::mazarc::arcs::kit_differences $lib $cell tt_025C_1v80]
        } -result $count
    }
}

test arcs_diff-6.3 {no twin differences in the working set} -body {
    lmap cell [::mazarc::kit::cells] {::mazarc::arcs::kit_twin_differences $cell}
} -result [lrepeat 6 {}]

# report

test arcs_diff-7.1 {report names kit files from PDK_ROOT and escapes a bar in a table cell} -body {
    set text [::mazarc::arcs::shipped_report hdll tt_025C_1v80 {bin/mazarc arcs}]
    list [string match "*\$PDK_ROOT/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__tt_025C_1v80.lib.gz*" $text] \
        [string first [::mazarc::kit::pdk_root]/ $text] [::mazarc::arcs::table_line {A|B {} x}]
} -result {1 -1 {| A\|B | none | x |}}

test arcs_diff-7.2 {report count table} -body {
    set text [::mazarc::arcs::shipped_report hd tt_025C_1v80 {bin/mazarc arcs}]
    regexp -inline {\| total \| \d+ \|} $text
} -result {{| total | 36 |}}

test arcs_diff-7.3 {report of an unknown corner} -body {
    ::mazarc::arcs::shipped_report hd nocorner {bin/mazarc arcs}
} -returnCodes error -result {unknown corner 'nocorner' (known: tt_025C_1v80, ss_n40C_1v44, ff_100C_1v95)}

# functions against the shipped file
test arcs_diff-8.1 {equal function and three_state, written differently} -body {
    ::mazarc::arcs::function_equal {function !A three_state !TE} {function (!A) three_state (TE')} {A TE}
} -result 1

test arcs_diff-8.2 {a function or a three_state that differs} -body {
    list [::mazarc::arcs::function_equal {function A three_state !TE} {function (!A) three_state (TE')} {A TE}] \
        [::mazarc::arcs::function_equal {function !A three_state TE} {function (!A) three_state (TE')} {A TE}]
} -result {0 0}

test arcs_diff-8.3 {a three_state on one side only differs, in both orders} -body {
    list [::mazarc::arcs::function_equal {function !A three_state !TE} {function (!A) three_state {}} {A TE}] \
        [::mazarc::arcs::function_equal {function !A three_state {}} {function (!A) three_state (TE')} {A TE}]
} -result {0 0}

test arcs_diff-8.4 {hd einvp_1 against its shipped pin} -body {
    set row [lindex [::mazarc::arcs::function_rows hd einvp_1 tt_025C_1v80] 0]
    lmap key {output function three_state method shipped_function shipped_three_state equal} {dict get $row $key}
} -result {Z !A !TE series_parallel (!A) (TE') 1}

test arcs_diff-8.5 {a garbled shipped function fails} -body {
    ::mazarc::arcs::function_equal {function !A three_state {}} {function (!A&) three_state {}} {A}
} -returnCodes error -result {garbled expression "(!A&)": unexpected ')' at character 5}

# written Liberty

set mux2i_arcs [list $mux2i_a0 \
    {pin Y related_pin A1 timing_type combinational timing_sense negative_unate states {{when !A0&S sides {A0 0 S 1} sense negative_unate} {when A0&S sides {A0 1 S 1} sense negative_unate}}} \
    {pin Y related_pin S timing_type combinational timing_sense non_unate states {{when !A0&A1 sides {A0 0 A1 1} sense negative_unate} {when A0&!A1 sides {A0 1 A1 0} sense positive_unate}}}]

proc written {name cell} {
    return [::mazarc::arcs::written_entries [shipped $name $cell]]
}

proc written_differences {cell inputs arcs name} {
    return [::mazarc::arcs::written_differences $cell $inputs $arcs [written $name $cell]]
}

# arc, timing_type, when, derived, written and kind of each difference
proc written_summary {rows} {
    return [lmap row $rows {
        list "[dict get $row related_pin] to [dict get $row pin]" [dict get $row timing_type] [dict get $row when] \
            [dict get $row derived] [dict get $row written] [dict get $row kind]
    }]
}

proc written_report {lib name} {
    return [::mazarc::arcs::shipped_report $lib tt_025C_1v80 {bin/mazarc arcs} [file join $::cases $name.lib]]
}

test arcs_diff-9.1 {written form, states only where a combinational arc has several} -body {
    lmap entry [::mazarc::arcs::written_form [concat [list $xnor2_a] $nand2_arcs $einvp_te [list $inv]]] {
        list [dict get $entry related_pin] [dict get $entry timing_type] [dict get $entry when] [dict get $entry role]
    }
} -result {{A combinational !B state} {A combinational B state} {A combinational {} default} {A combinational {} default} {B combinational {} default} {TE three_state_enable {} default} {TE three_state_disable {} default} {A combinational {} default}}

test arcs_diff-9.2 {a written group per state and a default that match the derived arc} -body {
    written_differences xnor2 {A B} [list $xnor2_a] written_xnor2
} -result {}

test arcs_diff-9.3 {a when that differs, a sense that differs, a missing group and an extra group} -body {
    set rows [written_differences mux2i {A0 A1 S} $mux2i_arcs written_mux2i]
    list [written_summary $rows] [words $rows]
} -result {{{{A0 to Y} combinational A1&!S A1&!S A1&S when} {{S to Y} combinational A0&!A1 positive_unate negative_unate timing_sense} {{S to Y} combinational {} non_unate none missing} {{A1 to Y} combinational {} none negative_unate extra}} {{the written when differs from the derived state} {timing_sense differs} {no written group without when} {a second written group without when}}}

test arcs_diff-9.4 {extra groups on an arc of one state, under another timing_type and from a pin with no arc} -body {
    set rows [written_differences nand2 {A B} $nand2_arcs written_nand2]
    list [written_summary $rows] [words $rows]
} -result {{{{A to Y} combinational B none negative_unate extra} {{B to Y} three_state_enable {} none positive_unate extra} {{C to Y} combinational {} none negative_unate extra}} {{the derived arc is written as its default group alone} {no derived arc of this timing_type} {no derived arc from C to Y}}}

test arcs_diff-9.5 {written groups against shipped groups without when} -body {
    set rows [::mazarc::arcs::entry_differences xnor2 {A B} [written written_xnor2 xnor2] [shipped xnor2_split xnor2] written]
    list [summary $rows] [words $rows]
} -result {{{{A to Y} combinational !B negative_unate none not_shipped} {{A to Y} combinational B positive_unate none not_shipped} {{A to Y} combinational {} non_unate negative_unate several} {{A to Y} combinational {} non_unate positive_unate several}} {{no shipped group has this when} {no shipped group has this when} {one of 2 shipped groups without when, and the written state !B carries negative_unate} {one of 2 shipped groups without when, and the written state B carries positive_unate}}}

test arcs_diff-9.6 {a shipped when that no written group has} -body {
    set rows [::mazarc::arcs::entry_differences mux2i {A0 A1 S} [written written_mux2i mux2i] [shipped mux2i_rewritten mux2i] written]
    lrange [lmap row $rows {list [::mazarc::arcs::arc_name $row] [dict get $row when] [dict get $row kind] [dict get $row words]}] 0 1
} -result {{{A0 to Y} A1&S not_shipped {no shipped group has this when}} {{A0 to Y} {(S' A1)} not_written {no written state of this timing_type has this when}}}

test arcs_diff-9.7 {cells missing from the written Liberty are named in one line, and cells outside the working set in another} -body {
    set text [written_report hd written_hd]
    list [regexp -all -inline -line {^Not in the written Liberty: .*$} $text] \
        [regexp -all -inline -line {^Outside the working set.*$} $text] \
        [string range $text [string first "| cell | against the derived arcs" $text] end]
} -result {{{Not in the written Liberty: o2bb2ai_1, mux2i_1, nand3b_4.}} {{Outside the working set and not compared: sky130_fd_sc_hd__inv_1.}} {| cell | against the derived arcs | against sky130_fd_sc_hd |
|---|---|---|
| xnor2_1 | 0 | 8 |
| einvp_1 | 0 | 0 |
| inv_8 | 0 | 0 |
| total | 0 | 8 |
}}

test arcs_diff-9.8 {a missing written Liberty is reported and the rest of the report is still written} -body {
    set text [written_report hdll absent]
    list [regexp -inline {\| total \| \d+ \|} $text] [string range $text [string first "## Written Liberty" $text] end]
} -result {{{| total | 19 |}} {## Written Liberty

The written Liberty tests/cases/arcs/absent.lib was not found, so it is compared with neither the derived arcs nor the shipped file. It is written by `bin/mazarc characterise`.
}}

test arcs_diff-9.9 {a written Liberty that cannot be parsed fails with its file and line} -body {
    written_report hd written_garbled
} -returnCodes error -result "[file join $cases written_garbled.lib]:12: missing ';' after attribute timing_sense"

test arcs_diff-9.10 {a cell written twice fails at its second group} -body {
    written_report hd written_twice
} -returnCodes error -result "[file join $cases written_twice.lib]:18: cell sky130_fd_sc_hd__inv_8 is written twice"

test arcs_diff-9.11 {a garbled written when fails with the file and the line of its cell} -body {
    written_report hd written_garbled_when
} -returnCodes error -result "[file join $cases written_garbled_when.lib]:3: inv_8, A to Y: garbled expression \"(!A&&)\": unexpected '&' at character 5"

test arcs_diff-9.12 {a written Liberty rewritten under the same path is read again} -setup {
    set channel [file tempfile path arcs_written.lib]
    puts $channel "library (\"mazarc_hd__tt_025C_1v80\") {\n}"
    close $channel
} -body {
    set first [dict get [::mazarc::arcs::written_library $path hd] cells]
    file copy -force [file join $cases written_hd.lib] $path
    list $first [dict keys [dict get [::mazarc::arcs::written_library $path hd] cells]]
} -cleanup {
    file delete $path
} -result {{} {xnor2_1 einvp_1 inv_8}}

test arcs_diff-9.13 {a written Liberty without a cell of the working set} -body {
    set text [written_report hd written_nand2]
    string range $text [string first "Not in the written Liberty" $text] end
} -result {Not in the written Liberty: o2bb2ai_1, mux2i_1, xnor2_1, nand3b_4, einvp_1, inv_8.

Outside the working set and not compared: nand2.

No cell of the working set is in the written Liberty, so nothing was compared.
}

test arcs_diff-9.14 {an arc the pending list leaves out is named and not counted as missing} -setup {
    set saved $mazarc::arcs::pending
    set mazarc::arcs::pending [file join $::root tests cases flow left_out_good]
} -body {
    set text [written_report hd written_hd]
    list [regexp -all -inline -line {^- einvp_1 .*$} $text] [regexp -inline -line {^\| einvp_1 \| \d+ \| \d+ \|$} $text]
} -cleanup {
    set mazarc::arcs::pending $saved
} -result {{{- einvp_1 TE to Z (three_state_enable)}} {{| einvp_1 | 1 | 0 |}}}

cleanupTests
