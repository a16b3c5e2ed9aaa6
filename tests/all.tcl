#!/usr/bin/env tclsh

# KNOWN MISSES
# Tests that fail for a reason written down beside them. They still run and
# are printed as misses, and they do not fail the run.
set known_misses {}

set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0
set unlisted 0

# Each file runs in its own tclsh, so one that dies cannot hide the others.
foreach file [lsort [glob -directory $here *.test]] {
    set name [file tail $file]
    set status [catch {exec [info nameofexecutable] $file -verbose ps 2>@1} output]

    set file_passed 0
    set file_failed {}
    foreach line [split $output \n] {
        if {[regexp {^\+\+\+\+ (\S+) PASSED} $line -> test]} {
            incr file_passed
        } elseif {[regexp {^==== (\S+) FAILED} $line -> test]} {
            if {$test ni $file_failed} {
                lappend file_failed $test
            }
        } elseif {[regexp {^\+\+\+\+ (\S+) SKIPPED} $line -> test]} {
            # A test that cannot run is a failure, never a skip.
            lappend file_failed $test
        }
    }

    # The summary line must agree, or the file did not finish.
    if {$status || ![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total]
            || $total != $file_passed + [llength $file_failed]} {
        lappend file_failed $name
    }

    set file_unlisted 0
    foreach test $file_failed {
        if {$test in $known_misses} {
            puts "known miss: $test ($name)"
        } else {
            puts "FAILED: $test ($name)"
            incr file_unlisted
        }
    }
    if {$file_unlisted} {
        puts $output
    }
    incr unlisted $file_unlisted
    puts "$name: $file_passed passed, [llength $file_failed] failed"
    incr passed $file_passed
    incr failed [llength $file_failed]
}

puts "$passed passed, $failed failed"
exit [expr {$unlisted ? 1 : 0}]
