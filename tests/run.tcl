#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# run.tcl  runs the project's own tests
# ----------------------------------------------------------------------------
# Every tests/test_*.tcl file is sourced with the helpers of testlib.tcl.
# A failed case is listed and fails the run, unless it stands in
# tests/known_misses with its reason.

set here [file normalize [file dirname [info script]]]
source [file join $here testlib.tcl]

foreach file [lsort [glob [file join $here test_*.tcl]]] {
    set test::current [file rootname [file tail $file]]
    if {[catch {source $file} message]} {
        test::record "$test::current: crashed" 0 $message
    }
}
exit [test::summary [file join $here known_misses]]
