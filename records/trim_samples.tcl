# Prints an attempt record for a trim-reach row: each corner and mismatch
# sample of a signoff sim run of rf or rf_lp, with the code that the trim
# picked, its lowest S21 and the supply current at code 0.
#
#   tclsh records/trim_samples.tcl RUN_FOLDER BENCH ROW_DB TITLE TEXT
#
# RUN_FOLDER is the --out folder of the run. TEXT is the paragraph that names
# the sizing and the command.

source [file join [file dirname [file normalize [info script]]] record_text.tcl]

proc sample_line {log} {
    set text [read_text $log]
    if {![regexp -line {^corner pick: code ([0-7]), ([-0-9.]+) dB, (meets|no code meets) } $text -> code gain met]} {
        error "$log has no corner pick line"
    }
    if {![regexp -line {^corner: .*supply current ([0-9.]+) mA$} $text -> current]} {
        error "$log has no supply current line"
    }
    return [list $code $gain [expr {$met eq "meets"}] $current]
}

if {[llength $argv] != 5} {
    puts stderr "usage: tclsh records/trim_samples.tcl RUN_FOLDER BENCH ROW_DB TITLE TEXT"
    exit 2
}
lassign $argv run bench row title text

set folder [file join $run spec $bench]
set rows {}
set missed 0
set lowest ""
foreach path [lsort -dictionary [glob -nocomplain -types d -directory $folder *]] {
    set log [file join $path rf.log]
    if {![file readable $log]} {
        puts stderr "no rf.log in $path"
        exit 1
    }
    lassign [sample_line $log] code gain met current
    if {!$met} {
        incr missed
    }
    if {$lowest eq "" || $gain < $lowest} {
        set lowest $gain
    }
    lappend rows [list [file tail $path] $code $gain [expr {$met ? "yes" : "no"}] $current]
}
if {![llength $rows]} {
    puts stderr "no run folders in $folder"
    exit 1
}

heading $title =
paragraph $text
paragraph "This record is written by records/trim_samples.tcl from the run folder.\
    Each line is one corner or mismatch sample of the run, read from its rf.log:\
    the code that the trim picked at the corner, its lowest S21 from 3.1 to 10.6 GHz, whether it meets\
    $row dB (the trim compares the unrounded gain), and the supply current at code 0 from the operating point of the search.\
    [llength $rows] runs, $missed under $row dB, lowest $lowest dB."
table {Run Code {Lowest S21 (dB)} {Meets} {Supply at code 0 (mA)}} $rows
