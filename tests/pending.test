# =============================================================================
# pending.test
# Pending list reader and its accuracy-gate rule
# =============================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]

set work [scratch pending]

proc pending_file {text} {
    set path [file join $::work pending]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

test pending-plain {plain rows are counted} -body {
    ::gf::pending::check [pending_file "# comment\ngist-floor:extract:fits   not built\nnominal:liberty:sg13g2_nor2_1/tt/present  left out\n"]
} -result 2

test pending-project-file {the project's own list holds no gate} -body {
    expr {[::gf::pending::check [file join $root signoff pending]] > 0}
} -result 1

foreach key {
    nominal:reference
    nominal:reference:tt/plain
    nominal:arcs:sg13g2_inv_1/tt/delay/A-Y/rise
    gist-floor:nt:unseen-points
    gist-floor:design:path-replay
    gist-floor:vddmin:gate
} {
    test pending-gate-$key "the gate $key on the list fails" -body {
        error_of {::gf::pending::check [pending_file "gist-floor:extract:fits  not built\n$key  missed\n"]}
    } -match glob -result "*accuracy gate $key stands on the pending list"
}

test pending-no-reason {a row without a reason fails} -body {
    error_of {::gf::pending::check [pending_file "gist-floor:extract:fits\n"]}
} -match glob -result {*line 1: a row needs a key and a reason}

test pending-garbled-key {a key without a check fails} -body {
    error_of {::gf::pending::check [pending_file "gist-floor  not built\n"]}
} -match glob -result {*key 'gist-floor' is not NAME:CHECK*}

test pending-twice {a key listed twice fails} -body {
    error_of {::gf::pending::check [pending_file "a:b  one\na:b  two\n"]}
} -match glob -result {*key a:b is listed twice}

test pending-missing {a missing list fails} -body {
    error_of {::gf::pending::check [file join $work none]}
} -match glob -result {missing pending list*}

file delete -force $work
cleanupTests
