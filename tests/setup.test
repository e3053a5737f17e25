source [file join [file dirname [info script]] common.tcl]

set scratch [file join /tmp mazarc-setup-[pid]]
file delete -force $scratch
file mkdir $scratch

set script [file join $::root bin setup]
set bash [lindex [auto_execok bash] 0]
set tools {tclsh ngspice sta yosys signoff gnuplot}
set case_count 0

proc stub {dir name body} {
    set path [file join $dir $name]
    set channel [open $path w]
    puts $channel "#!$::bash\n$body"
    close $channel
    file attributes $path -permissions 0755
}

# runs bin/setup on a PATH of stubs only and returns its exit status, its output and the apt-get calls;
# packages maps a package to its dpkg status, and apt_fails names the apt-get verb that exits 100
proc run_setup {packages user args} {
    set options [dict merge {-apt_fails none -absent {} -dpkg 1} $args]
    set dir [file join $::scratch case-[incr ::case_count]]
    file mkdir $dir
    set log [file join $dir apt.log]

    # stubs
    if {[dict get $options -dpkg]} {
        set lines {}
        dict for {package status} $packages {
            lappend lines "    $package) echo -n '$status' ;;"
        }
        stub $dir dpkg-query "case \"\${@: -1}\" in\n[join $lines \n]\n    *) echo \"dpkg-query: no packages found matching \${@: -1}\" >&2; exit 1 ;;\nesac"
    }
    stub $dir id "echo $user"
    stub $dir apt-get "echo \"\${DEBIAN_FRONTEND-unset} \$*\" >> $log\n\[ \"\$1\" = [dict get $options -apt_fails] \] && exit 100\nexit 0"
    foreach tool $::tools {
        if {$tool ni [dict get $options -absent]} {
            stub $dir $tool "exit 0"
        }
    }

    set status 0
    if {[catch {exec /usr/bin/env -u DEBIAN_FRONTEND PATH=$dir $::bash $::script 2>@1} output details]} {
        set code [dict get $details -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error $output
        }
        set status [lindex $code 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    set calls {}
    if {[file exists $log]} {
        set channel [open $log r]
        set calls [split [string trimright [read $channel] \n] \n]
        close $channel
    }
    list $status $output $calls
}

set installed {tcllib {install ok installed} tcllib-critcl {install ok installed} gnuplot-nox {install ok installed}}

# nothing missing

test setup-1.1 {every package installed, as a user: exit 0, no output, no apt-get} -body {
    run_setup $installed 1000
} -result {0 {} {}}

test setup-1.2 {every package installed, as root: apt-get is still not called} -body {
    run_setup $installed 0
} -result {0 {} {}}

# missing, not root

test setup-2.1 {two missing as a user: stop with the apt command for exactly those two} -body {
    lassign [run_setup {tcllib {install ok installed}} 1000] status output calls
    list $status [regexp -inline -line {^run: .*$} $output] $calls
} -result {1 {{run: sudo apt-get update && sudo apt-get install -y tcllib-critcl gnuplot-nox}} {}}

test setup-2.2 {one missing as uid 1, the first past root: the command names it alone} -body {
    lassign [run_setup [dict remove $installed gnuplot-nox] 1] status output calls
    list $status $output $calls
} -result {1 {setup: missing Debian packages: gnuplot-nox
run: sudo apt-get update && sudo apt-get install -y gnuplot-nox
then run make again} {}}

test setup-2.3 {a package removed with its configuration left counts as missing} -body {
    lassign [run_setup [dict replace $installed tcllib {deinstall ok config-files}] 1000] status output calls
    list $status [regexp -inline -line {^run: .*$} $output] $calls
} -result {1 {{run: sudo apt-get update && sudo apt-get install -y tcllib}} {}}

test setup-2.4 {the missing one is found whichever end of the list it is at} -body {
    lmap gone {tcllib gnuplot-nox} {
        lindex [regexp -inline -line {^run: .*$} [lindex [run_setup [dict remove $installed $gone] 1000] 1]] 0
    }
} -result {{run: sudo apt-get update && sudo apt-get install -y tcllib} {run: sudo apt-get update && sudo apt-get install -y gnuplot-nox}}

# missing, root

test setup-3.1 {all missing as root: apt-get update, then install of the three, non-interactive} -body {
    run_setup {} 0
} -result {0 {} {{noninteractive update -qq} {noninteractive install -y -qq tcllib tcllib-critcl gnuplot-nox}}}

test setup-3.2 {one missing as root: install names only it} -body {
    lindex [run_setup [dict remove $installed tcllib-critcl] 0] 2
} -result {{noninteractive update -qq} {noninteractive install -y -qq tcllib-critcl}}

test setup-3.3 {a failed apt-get install fails the set-up} -body {
    run_setup {} 0 -apt_fails install
} -result {1 {setup: apt-get install -y tcllib tcllib-critcl gnuplot-nox failed} {{noninteractive update -qq} {noninteractive install -y -qq tcllib tcllib-critcl gnuplot-nox}}}

test setup-3.4 {a failed apt-get update fails the set-up before any install} -body {
    run_setup {} 0 -apt_fails update
} -result {1 {setup: apt-get update failed} {{noninteractive update -qq}}}

# tools on PATH

test setup-4.1 {a missing tool fails and is named} -body {
    run_setup $installed 1000 -absent sta
} -result {1 {setup: missing tools on PATH: sta} {}}

test setup-4.2 {two missing tools are both named, in the order checked} -body {
    run_setup $installed 1000 -absent {gnuplot ngspice}
} -result {1 {setup: missing tools on PATH: ngspice gnuplot} {}}

test setup-4.3 {a tool still missing after a good install fails} -body {
    run_setup {} 0 -absent gnuplot
} -result {1 {setup: missing tools on PATH: gnuplot} {{noninteractive update -qq} {noninteractive install -y -qq tcllib tcllib-critcl gnuplot-nox}}}

# no package database

test setup-5.1 {without dpkg-query the set-up fails, even as root, and calls no apt-get} -body {
    run_setup {} 0 -dpkg 0
} -result {1 {setup: dpkg-query not found, so the Debian packages tcllib tcllib-critcl gnuplot-nox cannot be checked} {}}

file delete -force $scratch
cleanupTests
