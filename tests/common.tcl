# =============================================================================
# common.tcl
# Shared set-up of the tcltest files
# =============================================================================

package require tcltest 2.5
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib load.tcl]
::gf::config::load

# build that the tests read, GF_BUILD or the tree's own
set build [expr {[info exists ::env(GF_BUILD)] && $::env(GF_BUILD) ne "" ? [file normalize $::env(GF_BUILD)] : [file join $root build]}]

set tmp [expr {[info exists ::env(TMPDIR)] && $::env(TMPDIR) ne "" ? $::env(TMPDIR) : "/tmp"}]
file mkdir [file join $tmp gf-tests-[pid]]
::tcltest::configure -tmpdir [file join $tmp gf-tests-[pid]]

# Scratch folder of one test file, removed at the end of the run.
proc scratch {name} {
    set path [file join [::tcltest::temporaryDirectory] gf-$name-[pid]]
    file delete -force $path
    file mkdir $path
    return $path
}

# Runs a script with the runner's folders moved to a scratch folder.
proc with_runner {folder script} {
    set saved $::gf::spice::settings
    ::gf::spice::configure -runs [file join $folder runs] -cache [file join $folder cache]
    try {
        uplevel 1 $script
    } finally {
        set ::gf::spice::settings $saved
    }
}

# Message of an error raised by a script; an error is expected.
proc error_of {script} {
    if {![catch {uplevel 1 $script} message]} {
        return "no error"
    }
    return $message
}

proc close_to {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc relative {value reference} {
    expr {abs($value / $reference - 1.0)}
}
