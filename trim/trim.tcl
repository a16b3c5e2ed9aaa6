#!/usr/bin/env tclsh

namespace eval trim {
    variable s21_min_db 9.0
}

# TABLE
proc trim::read_table {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "trim table $path is missing or unreadable"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle

    set table [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        lassign $fields code gain
        if {[llength $fields] != 2 || ![regexp {^[0-9]+$} $code]
                || ![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $gain]} {
            error "trim table $path line $number is garbled: $line"
        }
        scan $code %d code
        if {$code > 7} {
            error "trim table $path line $number has code $code, outside 0 to 7"
        }
        if {[dict exists $table $code]} {
            error "trim table $path gives code $code twice"
        }
        dict set table $code [expr {double($gain)}]
    }

    # A code left out could be the one that meets, so the pick would be wrong.
    for {set code 0} {$code < 8} {incr code} {
        if {![dict exists $table $code]} {
            error "trim table $path has no line for code $code"
        }
    }
    return $table
}

# PICK
# The gain row is the full range's 9 dB unless another is given (the
# low-power range's 6 dB).
proc trim::pick {path {row_db ""}} {
    variable s21_min_db
    if {$row_db eq ""} {
        set row_db $s21_min_db
    }
    if {![string is double -strict $row_db]} {
        error "gain row '$row_db' is not a number of dB"
    }
    set table [read_table $path]

    for {set code 0} {$code < 8} {incr code} {
        if {[dict get $table $code] >= $row_db} {
            return [dict create code $code gain_db [dict get $table $code] met 1]
        }
    }

    # No code meets, so the best code is returned and flagged.
    set best 0
    for {set code 1} {$code < 8} {incr code} {
        if {[dict get $table $code] > [dict get $table $best]} {
            set best $code
        }
    }
    return [dict create code $best gain_db [dict get $table $best] met 0]
}

# COMMAND LINE
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set arguments $::argv
    set row ""
    if {[llength $arguments] == 3 && [lindex $arguments 0] eq "--row"} {
        set row [lindex $arguments 1]
        set arguments [lrange $arguments 2 end]
    }
    if {[llength $arguments] != 1} {
        puts stderr "usage: tclsh trim/trim.tcl ?--row DB? TABLE"
        exit 2
    }
    if {[catch {trim::pick [lindex $arguments 0] $row} result]} {
        puts stderr $result
        exit 1
    }
    puts [format "code %d s21_min_db %.3f met %d" \
        [dict get $result code] [dict get $result gain_db] [dict get $result met]]
}
