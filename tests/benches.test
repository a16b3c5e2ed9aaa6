package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set attenuator [file join $root tests cases attenuator]
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] keawideband-tests-[pid]]
source [file join $root benches lib bench.tcl]

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

# Runs a bench on the matched 6 dB pi attenuator, which stands in for the
# macro with the same pins. ngspice must be on the path, or the bench fails.
# The bench starts in a copy of the attenuator's folder, which holds the known
# well list where the layout writes its own.
proc run_bench {bench header vdd temp {netlist ""} {macro ""}} {
    if {$macro eq ""} {
        set macro $::attenuator
    }
    if {$netlist eq ""} {
        set netlist [file join $::attenuator cells.spice]
    }
    set work [file join $::scratch $bench-[file rootname [file tail $header]]]
    file delete -force $work
    file mkdir $work
    set folder [file join $work root]
    file copy $macro $folder
    file mkdir [file join $folder build layout]
    file copy [file join $::root tests cases wells known.wells] [file join $folder build layout lna_core.wells]
    set saved [array get ::env]
    array set ::env [list SIGNOFF_HEADER [file join $::attenuator $header] \
        SIGNOFF_NETLIST $netlist SIGNOFF_DIR $work SIGNOFF_CORNER test \
        SIGNOFF_PROCESS tt SIGNOFF_VDD $vdd SIGNOFF_TEMP $temp SIGNOFF_SEED {}]
    set here [pwd]
    cd $folder
    set status [catch {exec [info nameofexecutable] [file join $::root benches $bench.tcl]} output]
    cd $here
    array unset ::env SIGNOFF_*
    array set ::env $saved
    if {$status} {
        error "$bench failed: $output"
    }
    return [list $output $work]
}

# Standard output must hold figures and nothing else.
proc figures {output} {
    set figures [dict create]
    foreach line [split $output \n] {
        if {![regexp {^([a-z0-9_]+) = (-?[0-9.]+)$} $line -> name value]} {
            error "not a figure line: $line"
        }
        if {[dict exists $figures $name]} {
            error "$name printed twice"
        }
        dict set figures $name $value
    }
    return $figures
}

proc read_text {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# TRIM LEVELS
test bench-trim-levels {code 5 drives TRIM2 and TRIM0 high and TRIM1 low} -body {
    bench::trim_lines 5 1.08
} -result "alter vtrim2 dc = 1.08\nalter vtrim1 dc = 0\nalter vtrim0 dc = 1.08"

test bench-trim-levels-one {code 1 drives TRIM0 alone} -body {
    bench::trim_lines 1 1.2
} -result "alter vtrim2 dc = 0\nalter vtrim1 dc = 0\nalter vtrim0 dc = 1.2"

# NGSPICE OUTPUT
# ngspice buffers stdout and not stderr, so in one file a note on stderr can
# land inside an analysis line and hide it from the count of analyses.
set two_ops "* two operating points\nv1 a 0 1\nr1 a 0 1k\n.control\nop\necho \"@LINE@\" > /dev/stderr\nop\n.endc\n.end\n"

test bench-simulate-streams {stderr goes to its own file and the analyses are counted from stdout} -body {
    set work [file join $scratch streams]
    file mkdir $work
    set log [bench::simulate [dict create dir $work] two [string map {@LINE@ {Note: Starting dynamic gmin stepping}} $two_ops] {}]
    list [bench::temperatures $log] [string trim [read_text [file join $work ngspice_two.err]]]
} -result {{27.000000 27.000000} {Note: Starting dynamic gmin stepping}}

test bench-simulate-stderr-error {an error that ngspice writes on stderr fails the run} -body {
    set work [file join $scratch streams-error]
    file mkdir $work
    bench::simulate [dict create dir $work] two [string map {@LINE@ {Error: no such device}} $two_ops] {}
} -returnCodes error -match glob -result {ngspice reported "Error: no such device" on *ngspice_two.err}

# RF BENCH ON THE ATTENUATOR
# S21 is -6.0206 dB, K 2.125 and mu 4. Attenuator and source both at 290 K
# make the noise figure equal the loss. Every code gives the same gain, so
# the tie goes to code 0, which misses 9 dB.
set rf_names {code s21_min_db s21_max_db s21_6g_db s11_max_db nf_max_db k_min mu_min s21_3g1_db s21_10g6_db
    s11_3g1_db s11_6g_db s11_10g6_db nf_3g1_db nf_6g_db nf_10g6_db trim_met code_fixed s21_min_fixed_db
    s11_max_fixed_db nf_max_fixed_db k_min_fixed mu_min_fixed}

proc check_rf {figures} {
    set wrong {}
    foreach {name expected tolerance} {s21_min_db -6.0206 0.001 s21_max_db -6.0206 0.001 s21_6g_db -6.0206 0.001
            s21_3g1_db -6.0206 0.001 s21_10g6_db -6.0206 0.001 nf_max_db 6.0206 0.002 nf_3g1_db 6.0206 0.002
            nf_6g_db 6.0206 0.002 nf_10g6_db 6.0206 0.002 k_min 2.125 0.001 mu_min 4.0 0.002
            s21_min_fixed_db -6.0206 0.001 nf_max_fixed_db 6.0206 0.002 k_min_fixed 2.125 0.001 mu_min_fixed 4.0 0.002
            code 0 0 code_fixed 0 0 trim_met 0 0} {
        if {![near [dict get $figures $name] $expected $tolerance]} {
            lappend wrong "$name [dict get $figures $name]"
        }
    }
    foreach name {s11_max_db s11_3g1_db s11_6g_db s11_10g6_db s11_max_fixed_db} {
        if {[dict get $figures $name] > -60.0} {
            lappend wrong "$name [dict get $figures $name]"
        }
    }
    return $wrong
}

test bench-rf-attenuator {the rf bench gives the attenuator's known figures at 27 C} -body {
    lassign [run_bench rf header_27.spice 1.2 27] output work
    set figures [figures $output]
    list [expr {[lsort [dict keys $figures]] eq [lsort $rf_names]}] [check_rf $figures]
} -result {1 {}}

test bench-rf-attenuator-cold {the source stays at 290 K when the corner is at -40 C} -body {
    lassign [run_bench rf header_cold.spice 1.08 -40] output work
    check_rf [figures $output]
} -result {}

test bench-rf-insertion {the insertion search runs at 85 C and 1.08 V, the corner's own at 27 C and 1.2 V} -body {
    lassign [run_bench rf header_27.spice 1.2 27] output work
    set log [read_text [file join $work rf.log]]
    list [regexp {analysis temperatures: 27\.0+ 85\.0+ C} $log] \
        [regexp {corner: 1\.200 V, 27\.00 C} $log] [regexp {insertion: 1\.080 V, 85\.00 C} $log] \
        [file exists [file join $work trim_table_corner.txt]] [file exists [file join $work trim_table_insertion.txt]]
} -result {1 1 1 1 1}

# P1DB BENCH ON THE ATTENUATOR
# Every code gives the same gain, so the code kept from insertion is the picked
# one and its P-1dB comes with no more transients.
test bench-p1db-attenuator {a resistive attenuator never compresses, so the top of the range is printed and logged} -body {
    lassign [run_bench p1db header_27.spice 1.2 27] output work
    set figures [figures $output]
    set log [read_text [file join $work p1db.log]]
    list [lsort [dict keys $figures]] [dict get $figures code] [dict get $figures ip1db_dbm] \
        [dict get $figures code_fixed] [dict get $figures ip1db_fixed_dbm] \
        [regexp {not bracketed in -36\.0 to 4\.0 dBm: the search ran into the high end} $log] \
        [regexp {code 0: S21 at 6 GHz from \.sp -6\.02[01][0-9] dB} $log] [llength [glob -directory $work tran_*.sp]]
} -result {{code code_fixed ip1db_dbm ip1db_fixed_dbm} 0 4.000 0 4.000 1 1 6}

test bench-p1db-insertion {the p1db search also runs at the insertion supply and temperature} -body {
    lassign [run_bench p1db header_27.spice 1.2 27] output work
    set log [read_text [file join $work p1db.log]]
    list [regexp {analysis temperatures: 27\.0+ 85\.0+ C} $log] [regexp {insertion: 1\.080 V, 85\.00 C} $log] \
        [regexp {no further runs} $log]
} -result {1 1 1}

# P1DB AT THE GAIN PEAK ON THE ATTENUATOR
# The attenuator is flat, so the lowest frequency of the band is its peak, and
# the tone at -46 dBm gives the .sp gain.
test bench-p1db-peak-attenuator {the peak bench checks its window, then bisects in six runs at the peak} -body {
    lassign [run_bench p1db_peak header_27.spice 1.2 27] output work
    set figures [figures $output]
    set log [read_text [file join $work p1db_peak.log]]
    list [lsort [dict keys $figures]] [dict get $figures code] [dict get $figures peak_ghz] \
        [dict get $figures ip1db_dbm] [expr {[dict get $figures check_offset_db] < 0.01}] \
        [regexp {window 13 to 18\.16 ns, 16 cycles} $log] [regexp {check: -46\.0 dBm gives -6\.02} $log] \
        [regexp {not bracketed in -44\.0 to -12\.0 dBm} $log] [llength [glob -directory $work tran_*.sp]]
} -result {{check_offset_db code ip1db_dbm peak_ghz s21_peak_db} 0 3.10 -12.000 1 1 1 1 7}

# WIRING ON THE ATTENUATOR
# The core netlist is the known case, which the attenuator never instantiates,
# so stripping it leaves S21 as it was.
set wiring_names {cgd_ff g2in_ff g2_ff csd_ff bufin_ff g3_ff s2_ff s3_ff rfin_ff rfout_ff}
set wiring_gains {gain_without_cgd_db gain_without_g2in_db gain_without_g2_db gain_without_csd_db
    gain_without_bufin_db gain_without_g3_db}

test bench-wiring-known {the wiring bench gives the known sums and no layout cost} -body {
    lassign [run_bench wiring header_27.spice 1.2 27 [file join $root tests cases wiring_known.spice]] output work
    set figures [figures $output]
    set log [read_text [file join $work wiring.log]]
    list [expr {[lsort [dict keys $figures]] eq [lsort [concat $wiring_names $wiring_gains \
            {s21_10g6_db s21_10g6_stripped_db layout_cost_db}]]}] \
        [lmap name $wiring_names {dict get $figures $name}] [lmap name $wiring_gains {dict get $figures $name}] \
        [dict get $figures s21_10g6_db] [dict get $figures layout_cost_db] \
        [regexp -line {^Cw} [read_text [file join $work stripped.spice]]] \
        [regexp {highest of CGD, G2IN, G2, CSD, BUFIN, G3: CGD with 14\.00 fF} $log] \
        [regexp -line {^Cw7 } [read_text [file join $work without_bufin.spice]]] \
        [regexp {BUFIN \(BUFIN\): 1 capacitors removed into \S+without_bufin\.spice} $log]
} -result {1 {14.00 0.25 13.75 4.00 6.00 3.00 0.00 0.00 2.50 0.00} {0.000 0.000 0.000 0.000 0.000 0.000} -6.021 0.000 0 1 0 1}

test bench-wiring-previous-pins {the wiring bench fails on a core without BUFIN} -body {
    run_bench wiring header_27.spice 1.2 27 [file join $root tests cases wiring_previous_pins.spice]
} -returnCodes error -match glob -result {wiring failed: no net BUFIN in the netlist*}

# WIRING ON AN RC CORE
# The stand-in core is 25 ohm into CSD and 25 ohm out, with 300 fF from CSD
# to ground and 200 fF from CSD to BUFIN, which is held at ground. Between
# 50 ohm ports |S21| is 2/3 over the square root of 1 + (37.5 ohm w C), so
# 500 fF gives -7.6033 dB at 10.6 GHz. Without CSD's capacitors S21 rises by
# 4.0815 dB, and without BUFIN's (Cw1 alone) by 2.1463 dB. The other budget
# nets are off the signal path.
test bench-wiring-rc-core {per-net gains of a core with known capacitors on CSD and BUFIN} -body {
    lassign [run_bench wiring header_27.spice 1.2 27 [file join $root tests cases wiring_rc_core.spice] \
        [file join $root tests cases rc_core]] output work
    set figures [figures $output]
    set wrong {}
    foreach {name expected tolerance} {s21_10g6_db -7.6033 0.002 layout_cost_db 4.0815 0.002
            gain_without_csd_db 4.0815 0.002 gain_without_bufin_db 2.1463 0.002 gain_without_cgd_db 0.0 0.001
            gain_without_g2in_db 0.0 0.001 gain_without_g2_db 0.0 0.001 gain_without_g3_db 0.0 0.001
            csd_ff 500.0 0.005 bufin_ff 200.0 0.005 cgd_ff 25.0 0.005 g2in_ff 5.0 0.005} {
        if {![near [dict get $figures $name] $expected $tolerance]} {
            lappend wrong "$name [dict get $figures $name]"
        }
    }
    return $wrong
} -result {}

test bench-wiring-no-core {the wiring bench fails on a netlist without the core's nets} -body {
    run_bench wiring header_27.spice 1.2 27
} -returnCodes error -match glob -result {wiring failed: the netlist holds no capacitors*}

test bench-wiring-garbled {the wiring bench fails on a garbled capacitor} -body {
    run_bench wiring header_27.spice 1.2 27 [file join $root tests cases wiring_garbled_value.spice]
} -returnCodes error -match glob -result {wiring failed: garbled capacitor line*}

file delete -force $scratch
cleanupTests
