# =============================================================================
# pending.tcl
# Reads signoff/pending and refuses accuracy gates on it
# =============================================================================

namespace eval ::gf::pending {
    # Accuracy gates never stand on the pending list: the kit median, the
    # delay and slew comparisons, unseen near-threshold points, timed paths
    # and the V_DDmin gate.
    variable gates {
        *:reference *:reference:*
        *:arcs *:arcs:*
        gist-floor:nt:unseen* gist-floor:*:unseen*
        gist-floor:design:path* gist-floor:*:timed-path*
        gist-floor:vddmin:gate*
    }
}

proc ::gf::pending::read_rows {path} {
    if {![file isfile $path]} {
        ::gf::fail "missing pending list $path"
    }
    set text [::gf::read_text $path]
    set rows {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set trimmed [string trim $line]
        if {$trimmed eq "" || [string match "#*" $trimmed]} continue
        if {![regexp {^(\S+)\s+(\S.*)$} $trimmed -> key reason]} {
            ::gf::fail "$path line $number: a row needs a key and a reason"
        }
        if {![regexp {^[A-Za-z0-9_.*-]+:[A-Za-z0-9_.*-]+(:\S+)?$} $key]} {
            ::gf::fail "$path line $number: key '$key' is not NAME:CHECK or NAME:CHECK:ITEM"
        }
        foreach row $rows {
            if {[lindex $row 0] eq $key} {
                ::gf::fail "$path line $number: key $key is listed twice"
            }
        }
        lappend rows [list $key $reason]
    }
    return $rows
}

# Fails when an accuracy gate stands on the list; returns the row count.
proc ::gf::pending::check {path} {
    variable gates
    set rows [read_rows $path]
    foreach row $rows {
        set key [lindex $row 0]
        foreach pattern $gates {
            if {[string match -nocase $pattern $key]} {
                ::gf::fail "$path: accuracy gate $key stands on the pending list"
            }
        }
    }
    return [llength $rows]
}
