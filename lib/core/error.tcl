# =============================================================================
# error.tcl
# Error reporting shared by every stage
# =============================================================================

namespace eval ::gf {
    namespace export fail
}

# Raise an error with code GISTFLOOR so that bin/gist-floor prints it plainly.
proc ::gf::fail {message} {
    return -code error -errorcode {GISTFLOOR} $message
}

proc ::gf::is_number {value} {
    expr {[string is double -strict $value] && $value eq $value \
          && ![string match -nocase *nan* $value] && ![string match -nocase *inf* $value]}
}

# Full path of a program on PATH, looked up afresh on every call.
proc ::gf::program {name} {
    if {[info exists ::env(PATH)]} {
        foreach folder [split $::env(PATH) :] {
            set path [file join $folder $name]
            if {$folder ne "" && [file isfile $path] && [file executable $path]} {
                return $path
            }
        }
    }
    ::gf::fail "$name is not on PATH"
}
