#!/usr/bin/env tclsh
package require tcltest 2.5

set here [file dirname [file normalize [info script]]]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] artpipe-tests-[pid]]
file mkdir $scratch
tcltest::configure -testdir $here -tmpdir $scratch -singleproc 1 -verbose e

# A failed or skipped test fails the run. The hook keeps the last counts, which tcltest
# accumulates over the files in one interpreter.
set totals [dict create passed 0 failed 0 skipped 0]
proc tcltest::cleanupTestsHook {} {
    variable numTests
    dict set ::totals passed $numTests(Passed)
    dict set ::totals failed $numTests(Failed)
    dict set ::totals skipped $numTests(Skipped)
}
tcltest::runAllTests
file delete -force $scratch

set failed [expr {[dict get $totals failed] + [dict get $totals skipped]}]
if {[dict get $totals passed] == 0} {
    puts "no test ran"
    set failed 1
}
puts "[dict get $totals passed] passed, [dict get $totals failed] failed, [dict get $totals skipped] skipped"
exit [expr {$failed > 0}]
