# =============================================================================
# text.tcl
# Whole-file text reading and writing
# =============================================================================

namespace eval ::gf {}

proc ::gf::read_text {path} {
    if {![file isfile $path] || [catch {open $path r} channel]} {
        ::gf::fail "cannot read $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

proc ::gf::write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}
