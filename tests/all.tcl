# =============================================================================
# all.tcl
# Runs every test file and fails on any failure
# =============================================================================

package require tcltest 2.5

set testDirectory [file dirname [file normalize [info script]]]
::tcltest::configure -testdir $testDirectory -singleproc 1 {*}$argv

namespace eval ::gfTests {
    variable failures {}
    variable listed   {}
    variable stale    {}
    variable misses   [dict create]
}

# ---- listed misses -----------------------------------------------------------
# A failing case stays in the suite; when it is listed in tests/misses with its
# reason, its failure is printed and does not fail the run.
set channel [open [file join $testDirectory misses] r]
foreach line [split [read $channel] \n] {
    set line [string trim $line]
    if {$line eq "" || [string match "#*" $line]} continue
    if {![regexp {^(\S+)\s+(\S.*)$} $line -> name reason]} {
        puts stderr "tests/misses: a row needs a test name and a reason: $line"
        exit 1
    }
    dict set ::gfTests::misses $name $reason
}
close $channel

rename ::tcltest::test ::tcltest::RecordedTest
proc ::tcltest::test {name args} {
    variable numTests
    set failed  $numTests(Failed)
    set skipped $numTests(Skipped)
    uplevel 1 [list ::tcltest::RecordedTest $name {*}$args]
    set listed [dict exists $::gfTests::misses $name]
    if {$numTests(Failed) > $failed} {
        if {$listed} {
            incr numTests(Failed) -1
            lappend ::gfTests::listed $name
        } else {
            lappend ::gfTests::failures $name
        }
    } elseif {$listed && $numTests(Skipped) == $skipped} {
        lappend ::gfTests::stale $name
    }
}

set status [::tcltest::runAllTests]

foreach name $::gfTests::listed {
    puts "listed miss: $name: [dict get $::gfTests::misses $name]"
}
foreach name $::gfTests::stale {
    puts stderr "listed miss now passes, remove it from tests/misses: $name"
}
set scratch [::tcltest::temporaryDirectory]
if {[string match gf-tests-* [file tail $scratch]]} {
    file delete -force $scratch
}
if {$status || [llength $::gfTests::failures] || [llength $::gfTests::stale]} {
    puts stderr "tests failed: [join $::gfTests::failures {, }]"
    exit 1
}
exit 0
