# =============================================================================
# all.tcl
# Runs every tests/*.test in one process and exits non-zero on any failure
# =============================================================================

package require tcltest 2.5

set testDirectory [file dirname [file normalize [info script]]]
::tcltest::configure -testdir $testDirectory -singleproc 1 {*}$argv

# runAllTests resets the counts per file only when reporting, so the hook
# keeps the largest failure count that it sees; runAllTests' own return value
# also covers test files that raise an error while being sourced.
namespace eval ::gfTests {
    variable failed 0
}
proc ::tcltest::cleanupTestsHook {} {
    variable numTests
    if {$numTests(Failed) > $::gfTests::failed} {
        set ::gfTests::failed $numTests(Failed)
    }
}

set status [::tcltest::runAllTests]
if {$status || $::gfTests::failed > 0} {
    puts stderr "tests failed"
    exit 1
}
exit 0
