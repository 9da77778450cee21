# =============================================================================
# config.tcl
# Configuration loading and access
# =============================================================================

namespace eval ::gf::config {
    variable current {}
}

proc ::gf::config::load {{path ""}} {
    variable current
    if {$path eq ""} {
        set path [file join $::gf::root config default.tcl]
    }
    if {![file exists $path]} {
        ::gf::fail "missing configuration $path"
    }
    set interp [interp create]
    try {
        $interp eval {set config [dict create]}
        $interp eval [list source $path]
        set current [$interp eval {set config}]
    } on error {message} {
        ::gf::fail "configuration $path: $message"
    } finally {
        interp delete $interp
    }
    return $current
}

proc ::gf::config::get {args} {
    variable current
    if {$current eq ""} {
        load
    }
    if {![dict exists $current {*}$args]} {
        ::gf::fail "configuration has no entry [join $args /]"
    }
    return [dict get $current {*}$args]
}

proc ::gf::config::set_value {args} {
    variable current
    if {$current eq ""} {
        load
    }
    dict set current {*}$args
}
