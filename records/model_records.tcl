#!/usr/bin/env tclsh

source [file join [file dirname [file normalize [info script]]] .. benches model.tcl]

namespace eval records {
    variable corners {tt ss_cold ss_hot ff_hot ff_cold}
    variable curve_points 81        ;# -40 to 0 dBm in 0.5 dB steps
    variable sweep_points 76        ;# 3.1 to 10.6 GHz in 0.1 GHz steps
    variable peak_corners {tt ss_hot ss_cold}
    variable peak_figures {code peak_ghz s21_peak_db check_offset_db ip1db_dbm}
}

# One corner's parameter file through the model with its records.
proc records::corner {run corner} {
    variable curve_points
    variable sweep_points
    set dir [file join $run spec model $corner]
    set parameters [file join $dir lna_model.par]
    if {![file readable $parameters]} {
        error "no parameter file $parameters"
    }
    set text [model::icarus $dir $parameters +records]
    set figures [model::figures $text]

    set curve {}
    set sweep {}
    foreach line [split $text \n] {
        if {[regexp {^p1db_curve\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $line -> pin pout gain]} {
            foreach value [list $pin $pout $gain] {
                compression::check_number $value "p1db_curve value in $dir"
            }
            lappend curve [list $pin $pout $gain]
        } elseif {[regexp {^ip1db_sweep\s+(\S+)\s+(\S+)\s*$} $line -> ghz dbm]} {
            foreach value [list $ghz $dbm] {
                compression::check_number $value "ip1db_sweep value in $dir"
            }
            lappend sweep [list $ghz $dbm]
        } elseif {[regexp {^(p1db_curve|ip1db_sweep)} $line]} {
            error "garbled record line in $dir: $line"
        }
    }
    if {[llength $curve] != $curve_points || [llength $sweep] != $sweep_points} {
        error "$dir: [llength $curve] curve points and [llength $sweep] sweep points, not $curve_points and $sweep_points"
    }

    # Files for the datasheet plots
    set handle [open [file join $dir p1db_curve.txt] w]
    puts $handle "# pin_dbm pout_dbm gain_db, 6 GHz, code [code_of $parameters], model, records/model_records.tcl"
    foreach point $curve {
        puts $handle [join $point " "]
    }
    close $handle
    set handle [open [file join $dir ip1db_sweep.txt] w]
    puts $handle "# freq_ghz ip1db_dbm, code [code_of $parameters], model, records/model_records.tcl"
    foreach point $sweep {
        puts $handle [join $point " "]
    }
    close $handle

    set lowest [lindex [lsort -real -index 1 $sweep] 0]
    return [dict create code [code_of $parameters] ip1db_6g [dict get $figures ip1db_model_dbm] \
        s21_6g [dict get $figures s21_6g_model_db] lowest_dbm [lindex $lowest 1] lowest_ghz [lindex $lowest 0] \
        curve $curve sweep $sweep]
}

proc records::code_of {parameters} {
    set handle [open $parameters r]
    set text [read $handle]
    close $handle
    if {![regexp -line {^code\s+(\d)\s*$} $text -> code]} {
        error "no code line in $parameters"
    }
    return $code
}

# One corner of the p1db_peak run on the extracted core: the figures that the
# bench printed, and whether its bisection bracketed the 1 dB point.
proc records::peak {run corner} {
    variable peak_figures
    set dir [file join $run spec p1db_peak $corner]
    set netlist [file join $dir cells.spice]
    if {![file readable $netlist]} {
        error "no netlist $netlist"
    }
    if {![regexp {(?n)^\* lna_core, extracted by } [text_of $netlist]]} {
        error "$netlist does not hold the extracted lna_core"
    }
    set log [file join $dir p1db_peak.log]
    if {![file readable $log]} {
        error "no bench log $log"
    }
    set log_text [text_of $log]
    if {[regexp -line {^error: (.*)$} $log_text -> message]} {
        error "the bench stopped with \"$message\""
    }

    set figures [dict create]
    foreach line [split [text_of [file join $dir command.log]] \n] {
        if {[regexp {^([a-z0-9_]+) = (\S+)$} [string trim $line] -> name value]} {
            dict set figures $name $value
        }
    }
    foreach name $peak_figures {
        if {![dict exists $figures $name]} {
            error "$dir: the bench printed no figure $name"
        }
        compression::check_number [dict get $figures $name] "$name in $dir"
    }
    dict set figures bracketed [expr {![regexp {not bracketed} $log_text]}]
    return $figures
}

proc records::text_of {path} {
    if {![file readable $path]} {
        error "no file $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# The model's input P-1dB at a frequency of its sweep.
proc records::model_at {sweep ghz} {
    foreach point $sweep {
        if {abs([lindex $point 0] - $ghz) < 1e-6} {
            return [lindex $point 1]
        }
    }
    error "the model's sweep has no point at $ghz GHz"
}

proc records::main {run peak_run command} {
    variable corners
    set date [clock format [clock seconds] -format %Y-%m-%d -gmt 1]
    set results [dict create]
    set failures {}
    foreach corner $corners {
        if {[catch {records::corner $run $corner} result]} {
            lappend failures "$corner: $result"
        } else {
            dict set results $corner $result
        }
    }
    variable peak_corners
    set peaks [dict create]
    foreach corner $peak_corners {
        if {[catch {records::peak $peak_run $corner} result]} {
            lappend failures "$corner, P-1dB at the gain peak: $result"
            continue
        }
        if {![dict exists $results $corner]} {
            continue
        }
        set model [dict get $results $corner]
        if {[dict get $result code] != [dict get $model code]} {
            lappend failures "$corner, P-1dB at the gain peak: code [dict get $result code] on the extracted core, [dict get $model code] in the model"
            continue
        }
        if {[catch {records::model_at [dict get $model sweep] [dict get $result peak_ghz]} model_dbm]} {
            lappend failures "$corner, P-1dB at the gain peak: $model_dbm"
            continue
        }
        dict set result model_dbm $model_dbm
        dict set peaks $corner $result
    }

    puts ".. Generated by records/model_records.tcl from `$command`; do not edit."
    puts ""
    puts "Compression records on the model"
    puts "~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~"
    puts ""
    puts "We ran `$command` on $date. The model bench ran on the extracted core at each"
    puts "corner and wrote the model's parameter file, and the real-number model was then"
    puts "swept at the code that the trim procedure picked there. Every figure in the"
    puts "first table is a model figure."
    puts ""
    if {[dict size $results]} {
        puts ".. list-table:: Input P-1dB from the model"
        puts "   :header-rows: 1"
        puts ""
        puts "   * - Corner"
        puts "     - Code"
        puts "     - S21 at 6 GHz (dB)"
        puts "     - Input P-1dB at 6 GHz (dBm)"
        puts "     - Lowest input P-1dB, 3.1 to 10.6 GHz (dBm)"
        puts "     - At (GHz)"
        dict for {corner result} $results {
            puts "   * - $corner"
            puts "     - [dict get $result code]"
            puts "     - [format %.2f [dict get $result s21_6g]]"
            puts "     - [format %.2f [dict get $result ip1db_6g]]"
            puts "     - [format %.2f [dict get $result lowest_dbm]]"
            puts "     - [format %.1f [dict get $result lowest_ghz]]"
        }
        puts ""
        set worst [lindex [lsort -real -index 1 [lmap {corner result} $results {list $corner [dict get $result lowest_dbm]}]] 0]
        puts [format "The lowest input P-1dB in the band is %.2f dBm, at %s, where the gain peaks. The model" \
            [lindex $worst 1] [lindex $worst 0]]
        puts "compresses at one output level at every frequency, so the input P-1dB falls"
        puts "by as much as the small-signal gain rises."
        puts ""
    }
    if {[dict size $peaks]} {
        set names [dict keys $peaks]
        if {[llength $names] > 1} {
            set names "[join [lrange $names 0 end-1] {, }] and [lindex $names end]"
        }
        puts "The same command ran the ``p1db_peak`` bench on the extracted core at $names,"
        puts "at the code picked at each corner. The tone runs at the frequency of the highest"
        puts "S21 from 3.1 to 10.6 GHz in the corner's own .sp sweep, and its window holds whole"
        puts "cycles from 13 ns, after the CG tank's ring. A -46 dBm tone must give the .sp gain"
        puts "within 0.1 dB before the input P-1dB is bisected in six transients. The model's"
        puts "figure is read from its sweep at the same frequency."
        puts ""
        puts ".. list-table:: Input P-1dB at the gain peak, extracted core and model"
        puts "   :header-rows: 1"
        puts ""
        puts "   * - Corner"
        puts "     - Code"
        puts "     - Peak (GHz)"
        puts "     - S21 at the peak (dB)"
        puts "     - Tone at -46 dBm, off .sp by (dB)"
        puts "     - Input P-1dB, extracted (dBm)"
        puts "     - Input P-1dB, model (dBm)"
        dict for {corner peak} $peaks {
            set extracted [format %.2f [dict get $peak ip1db_dbm]]
            if {![dict get $peak bracketed]} {
                append extracted " (range end)"
            }
            puts "   * - $corner"
            puts "     - [dict get $peak code]"
            puts "     - [format %.1f [dict get $peak peak_ghz]]"
            puts "     - [format %.2f [dict get $peak s21_peak_db]]"
            puts "     - [format %.3f [dict get $peak check_offset_db]]"
            puts "     - $extracted"
            puts "     - [format %.2f [dict get $peak model_dbm]]"
        }
        puts ""
        set gaps [lmap {corner peak} $peaks {list $corner [expr {[dict get $peak model_dbm] - [dict get $peak ip1db_dbm]}]}]
        lassign [lindex [lsort -real -decreasing -index 2 [lmap gap $gaps {list {*}$gap [expr {abs([lindex $gap 1])}]}]] 0] \
            widest_corner widest_db
        puts [format "The model takes its compression from the 6 GHz transients. At the gain peak its input P-1dB is up to %.1f dB %s the extracted core's (%s)." \
            [expr {abs($widest_db)}] [expr {$widest_db >= 0 ? "above" : "below"}] $widest_corner]
        puts ""
    }
    if {[llength $failures]} {
        puts "These corners gave no record:"
        puts ""
        foreach failure $failures {
            puts "- $failure"
        }
        puts ""
        return 1
    }
    return 0
}

if {[llength $argv] != 3} {
    puts stderr "usage: tclsh records/model_records.tcl MODEL_RUN PEAK_RUN COMMAND"
    exit 2
}
exit [records::main {*}$argv]
