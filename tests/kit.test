source [file join [file dirname [info script]] common.tcl]

set scratch [file join /tmp mazarc-kit-[pid]]
file delete -force $scratch
file mkdir $scratch
set cases [file join $root tests cases kit]

# a model file's path and text, as the cut takes them
proc model_text {path} {
    list $path [mazarc::kit::read_text $path]
}

proc subckt_names {text} {
    regexp -all -inline -line {^\.subckt\s+\S+} $text
}

# the cut FET model file
test kit-fets-1 {the listed subcircuits are kept whole and in the file's order, the rest dropped} -body {
    set text [mazarc::kit::fet_subset {*}[model_text [file join $cases continuous models_fet.spice]] \
        {sky130_fd_pr__pfet_01v8_hvt sky130_fd_pr__nfet_01v8}]
    list [subckt_names $text] [regexp -all -line {^\.ends} $text] [string match *nhv_model* $text] \
        [string match "*.model phighvt_model.0 pmos level=54 version=4.5\n.ends sky130_fd_pr__pfet_01v8_hvt\n" $text]
} -result {{{.subckt sky130_fd_pr__nfet_01v8} {.subckt sky130_fd_pr__pfet_01v8_hvt}} 2 0 1}

test kit-fets-2 {a listed subcircuit that the file lacks is an error} -body {
    mazarc::kit::fet_subset {*}[model_text [file join $cases continuous models_fet.spice]] {sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8_lvt}
} -returnCodes error -match glob -result {*models_fet.spice: no subcircuit sky130_fd_pr__pfet_01v8_lvt}

test kit-fets-3 {a subcircuit without .ends is an error} -body {
    mazarc::kit::fet_subset {*}[model_text [file join $cases continuous unterminated.spice]] {sky130_fd_pr__nfet_01v8}
} -returnCodes error -match glob -result {*unterminated.spice: subcircuit sky130_fd_pr__nfet_01v8 has no .ends}

test kit-fets-4 {a missing model file is an error} -body {
    mazarc::kit::fet_subset {*}[model_text [file join $cases continuous nothing.spice]] {sky130_fd_pr__nfet_01v8}
} -returnCodes error -match glob -result {model file *nothing.spice is missing}

# the corner sections
test kit-sections-1 {sections with absolute includes and the FET models replaced} -body {
    set text [mazarc::kit::corner_sections {*}[model_text [file join $cases sky130.lib.spice]] {tt ss} /cut/models_fet.spice]
    list [regexp -all -inline -line {^\.(?:lib|endl) .*$} $text] \
        [regexp -all -inline -line {^\.include .*models_fet.*$} $text] \
        [expr {[string first ".include [file join $cases continuous parameters_fet_ss.spice]" $text] >= 0}] \
        [expr {[string first ".include [file join $cases corners tt.spice]" $text] >= 0}]
} -result {{{.lib tt} {.endl tt} {.lib ss} {.endl ss}} {{.include /cut/models_fet.spice} {.include /cut/models_fet.spice}} 1 1}

test kit-sections-2 {a section that the library lacks is an error} -body {
    mazarc::kit::corner_sections {*}[model_text [file join $cases sky130.lib.spice]] {tt ff} /cut/models_fet.spice
} -returnCodes error -match glob -result {*sky130.lib.spice: no section ff}

test kit-sections-3 {a section that includes the FET models twice or not at all is an error} -body {
    lmap section {twice none} {
        catch {mazarc::kit::corner_sections {*}[model_text [file join $cases sky130.lib.spice]] [list $section] /cut/models_fet.spice} message
        lindex [split $message :] end
    }
} -result {{ section twice includes continuous/models_fet.spice 2 times, expected once} { section none includes continuous/models_fet.spice 0 times, expected once}}

# the library the decks load, from the kit on this machine
test kit-models-1 {every corner's section and every FET the reader accepts, each the kit's own text} -body {
    set library [mazarc::kit::model_file]
    set text [mazarc::kit::read_text $library]
    set fets [mazarc::kit::read_text [file join [file dirname $library] models_fet.spice]]
    set kit [mazarc::kit::read_text [file join [file dirname [mazarc::kit::combined_file]] continuous models_fet.spice]]
    set whole 1
    foreach name [dict keys $mazarc::netlist::models] {
        set first [string first "\n.subckt  $name " $fets]
        set last [string first "\n.ends" $fets $first]
        set block [string range $fets $first [string first \n $fets $last+1]]
        if {$first < 0 || [string first $block $kit] < 0} {
            set whole 0
        }
    }
    list [regexp -all -inline -line {^\.lib \S+$} $text] [llength [subckt_names $fets]] $whole
} -result [list [lmap corner [mazarc::kit::corners] {format ".lib %s" [dict get [mazarc::kit::corner $corner] section]}] \
    [dict size $mazarc::netlist::models] 1]

# the same inv_8 delay deck on the kit's combined library and on the cut one gives the same measures
test kit-models-2 {a delay deck on both libraries, by a second simulation} -body {
    set view [mazarc::flow::cell_view hd inv_8 [file join $scratch build]]
    set arc [lindex [dict get $view arcs] 0]
    set bench [dict merge [mazarc::timing::arc_bench hd tt_025C_1v80 [dict get $view graph] [dict get $view netlist] \
        $arc [lindex [dict get $arc states] 0]] {drive {0.02 4.0}}]
    set cut [mazarc::timing::delay_deck $bench {{0.05 0.01 ""} {0.5 0.1 ""}}]
    set whole [string map [list [mazarc::kit::model_file] [mazarc::kit::combined_file]] $cut]
    set measures {}
    foreach {name text} [list cut $cut whole $whole] {
        set folder [file join $scratch $name]
        file mkdir $folder
        set channel [open [file join $folder deck.sp] w]
        puts -nonewline $channel $text
        close $channel
        exec env -C $folder OMP_NUM_THREADS=1 ngspice -b deck.sp </dev/null >& [file join $folder ngspice.log]
        lappend measures [mazarc::run::parse_measure [file join $folder measure.txt] 2]
    }
    puts "inv_8 at 0.05 ns and 10 fF, cut library: [lindex $measures 0 0]"
    puts "the same on the kit's combined library: [lindex $measures 1 0]"
    list [string match *combined/sky130.lib.spice* $whole] [expr {[lindex $measures 0] eq [lindex $measures 1]}]
} -result {1 1}

file delete -force $scratch
cleanupTests
