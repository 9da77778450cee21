# =============================================================================
# text.tcl
# Whole-file text reading and writing, and the source commit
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

# The short hash of the commit that the tool runs from, or "unknown" outside
# a git work tree; it names a build in the report and nothing depends on it.
proc ::gf::source_commit {} {
    if {[catch {exec git -C $::gf::root rev-parse --short HEAD 2>@1} hash] || ![regexp {^[0-9a-f]{7,}$} $hash]} {
        return unknown
    }
    return $hash
}
