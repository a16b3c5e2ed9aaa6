# Writes the range switch test waveforms on the bench's own timeline, in the
# layout that ngspice's wrdata gives. The files are generated at test time.

namespace eval lpswitch_cases {
    variable full {istack 2.85e-3 ibuffer_bias 8.6e-3}
    variable step 1e-9
}

# One current: scale times its full value until LP rises, then a
# first-order step to ratio times that with tau_on, and from there a
# first-order step back to end_ratio times it with tau_off once LP falls.
proc lpswitch_cases::value {t full ratio tau_on tau_off end_ratio {scale 1.0}} {
    lassign [lpswitch::edges] - on off
    set full [expr {$full * $scale}]
    if {$t <= $on + 1e-15} {
        return $full
    }
    set low [expr {$full * $ratio}]
    set decay [expr {$full - $low}]
    if {$t <= $off + 1e-15} {
        return [expr {$low + $decay * exp(-($t - $on) / $tau_on)}]
    }
    set at_off [expr {$low + $decay * exp(-($off - $on) / $tau_on)}]
    set high [expr {$full * $end_ratio}]
    return [expr {$high + ($at_off - $high) * exp(-($t - $off) / $tau_off)}]
}

# shapes holds, for each written current, its name and its ratio, tau_on,
# tau_off, end_ratio and, where given, scale.
proc lpswitch_cases::write_file {path shapes end} {
    variable full
    variable step
    set handle [open $path w]
    set header [format " %-17s" time]
    foreach {name shape} $shapes {
        append header [format "  %-17s" $name]
    }
    puts $handle $header
    # Samples fall every step and, as ngspice's breakpoints do, on each edge.
    # The last sample is the first at or after end.
    lassign [lpswitch::edges] - on off
    set times [list $on $off]
    for {set index 0} {($index - 1) * $step < $end - 1e-15} {incr index} {
        lappend times [expr {$index * $step}]
    }
    foreach t [lsort -real -unique $times] {
        set line [format " %.10e " $t]
        foreach {name shape} $shapes {
            append line [format " %.10e " [value $t [dict get $full $name] {*}$shape]]
        }
        puts $handle $line
    }
    close $handle
}

# Writes every case into folder, and returns the list of file names.
proc lpswitch_cases::write {folder} {
    set stop [lindex [lpswitch::edges] end]
    set cases [list \
        lpswitch_on_slower.txt {istack {0.375 30e-9 12e-9 1.0} ibuffer_bias {0.5 15e-9 20e-9 1.0}} $stop \
        lpswitch_off_slower.txt {istack {0.375 12e-9 40e-9 1.0} ibuffer_bias {0.5 20e-9 15e-9 1.0}} $stop \
        lpswitch_stack_short.txt {istack {0.375 12e-9 10e-9 0.97} ibuffer_bias {0.5 20e-9 15e-9 0.99}} $stop \
        lpswitch_buffer_high.txt {istack {0.375 12e-9 10e-9 0.99} ibuffer_bias {0.5 20e-9 15e-9 1.04}} $stop \
        lpswitch_stack_stuck.txt {istack {1.0 12e-9 10e-9 1.0} ibuffer_bias {0.5 20e-9 15e-9 1.0}} $stop \
        lpswitch_stack_weak.txt {istack {0.95 12e-9 10e-9 1.0} ibuffer_bias {0.5 20e-9 15e-9 1.0}} $stop \
        lpswitch_inverted.txt {istack {2.6667 12e-9 10e-9 1.0} ibuffer_bias {2.0 20e-9 15e-9 1.0}} $stop \
        lpswitch_not_running.txt {istack {0.375 12e-9 10e-9 1.0 1e-4} ibuffer_bias {0.5 20e-9 15e-9 1.0}} $stop \
        lpswitch_shut_down.txt {istack {0.375 12e-9 10e-9 1.0} ibuffer_bias {0.05 20e-9 15e-9 1.0}} $stop \
        lpswitch_missing_column.txt {istack {0.375 12e-9 10e-9 1.0}} $stop \
        lpswitch_ends_early.txt {istack {0.375 12e-9 10e-9 1.0} ibuffer_bias {0.5 20e-9 15e-9 1.0}} 3000e-9 \
        lpswitch_garbled.txt {istack {0.375 12e-9 10e-9 1.0} ibuffer_bias {0.5 20e-9 15e-9 1.0}} $stop]
    set written {}
    foreach {name shapes end} $cases {
        write_file [file join $folder $name] $shapes $end
        lappend written $name
    }

    # One number is broken on the row at 1000 ns, line 1002 of the file.
    set path [file join $folder lpswitch_garbled.txt]
    set handle [open $path r]
    set lines [split [read $handle] \n]
    close $handle
    lset lines 1001 [string replace [lindex $lines 1001] 20 20 ,]
    set handle [open $path w]
    puts -nonewline $handle [join $lines \n]
    close $handle
    return $written
}
