# =============================================================================
# usage.test
# CPU seconds and peak memory read from process status texts
# =============================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]

set status [::gf::read_text [file join $root tests cases proc_status.txt]]
set stat   [::gf::read_text [file join $root tests cases proc_stat.txt]]

# ---- peak memory -------------------------------------------------------------

test peak-case {VmHWM of a status text written here} -body {
    ::gf::usage::peak_kb $status
} -result 123456

test peak-missing {a status text without VmHWM fails} -body {
    error_of {::gf::usage::peak_kb [regsub -line {^VmHWM:.*$} $status {}]}
} -result {process status holds 0 VmHWM lines, not one}

test peak-twice {a status text with two VmHWM lines fails} -body {
    error_of {::gf::usage::peak_kb "$status\nVmHWM:\t  1 kB\n"}
} -result {process status holds 2 VmHWM lines, not one}

test peak-unit {a size in another unit fails} -body {
    error_of {::gf::usage::peak_kb [string map {"123456 kB" "120.5 MB"} $status]}
} -match glob -result {process status line 'VmHWM:*120.5 MB' is not a size in kB}

test peak-garbled {a garbled size fails} -body {
    error_of {::gf::usage::peak_kb [string map {"123456 kB" "12x456 kB"} $status]}
} -match glob -result {*is not a size in kB}

test peak-self {this process has a peak above 1 MB and below 300 MB} -body {
    set peak [::gf::usage::peak_memory_mb]
    expr {$peak > 1 && $peak < 300}
} -result 1

# ---- CPU ---------------------------------------------------------------------

# The command name holds a space and a closing parenthesis; utime 250, stime
# 50, cutime 3000 and cstime 120 ticks sit in fields 14 to 17.
test cpu-case {CPU ticks of a stat text written here} -body {
    ::gf::usage::cpu_ticks $stat
} -result {user 250 system 50 children_user 3000 children_system 120}

test cpu-short {a stat text cut before the children's times fails} -body {
    error_of {::gf::usage::cpu_ticks "4242 (tclsh) S 4100 4242 4100 0 -1 4194304 5120 88 0 0 250 50"}
} -result {process stat text holds 13 fields after the name, not 15 or more}

test cpu-garbled {a field that is no tick count fails} -body {
    error_of {::gf::usage::cpu_ticks [string map {" 3000 " " 3e3 "} $stat]}
} -result {process stat field children_user is '3e3', not a tick count}

test cpu-no-name {a stat text without a command name fails} -body {
    error_of {::gf::usage::cpu_ticks "4242 tclsh S 4100"}
} -result {process stat text has no command name}

# A second reading of the same figure: tcl's own clock around a loop that
# keeps the CPU busy for about 0.3 s.
test cpu-self {own CPU seconds grow with a busy loop} -body {
    set before [dict get [::gf::usage::cpu_seconds] own]
    set start [clock milliseconds]
    while {[clock milliseconds] - $start < 300} {}
    set grown [expr {[dict get [::gf::usage::cpu_seconds] own] - $before}]
    expr {$grown > 0.2 && $grown < 0.5}
} -result 1

# ---- children ----------------------------------------------------------------

test close-child-status {a child that exits 0 gives status 0, one that exits 3 gives 3, each with CPU seconds of zero or more} -body {
    set results {}
    foreach code {0 3} {
        set channel [open |[list [info nameofexecutable] << "exit $code"] r]
        read $channel
        lassign [::gf::usage::close_child $channel] status seconds
        lappend results $status [expr {$seconds >= 0}]
    }
    set results
} -result {0 1 3 1}

# ---- stage line --------------------------------------------------------------

test report-stage-line {the stage line in its columns, decks from the cache counted apart} -body {
    ::gf::usage::report_stage nt [expr {[clock milliseconds] - 2500}] 5 12 30 1.5
} -match regexp -output {^stage nt {27}2\.\d s wall,   12 decks \(5 run, 7 from cache\),    30 transients,     1\.5 s ngspice CPU, +\d+\.\d s own CPU, +\d+\.\d MB peak\n$}

cleanupTests
