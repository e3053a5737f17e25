package require tcltest
namespace import ::tcltest::*
set ::root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $::root src]
package require mazarc
