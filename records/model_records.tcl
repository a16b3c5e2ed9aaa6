#!/usr/bin/env tclsh

source [file join [file dirname [file normalize [info script]]] .. benches model.tcl]
source [file join [file dirname [file normalize [info script]]] record_text.tcl]

namespace eval records {
    variable corners {tt ss_cold ss_hot ff_hot ff_cold}
    variable curve_points 81        ;# -40 to 0 dBm in 0.5 dB steps
    variable sweep_points 76        ;# 3.1 to 10.6 GHz in 0.1 GHz steps
    variable peak_corners {tt ss_hot ss_cold}
    variable peak_figures {code peak_ghz s21_peak_db check_offset_db ip1db_dbm}
    variable p1db_figures {code ip1db_dbm}
    variable range_names {full "full range" lp "low-power range"}
}

# NETLIST
# Extracted or schematic, from the header of the run's cells.spice.
proc records::netlist {dir} {
    set path [file join $dir cells.spice]
    if {![file readable $path]} {
        error "no netlist $path"
    }
    set text [read_text $path]
    if {[regexp {(?n)^\* lna_core, extracted by } $text]} {
        return extracted
    }
    if {[regexp {(?n)^\* The cells of bench } $text] && [regexp {(?in)^\.subckt\s+lna_core\s} $text]} {
        return schematic
    }
    error "$path holds neither the extracted nor the schematic lna_core"
}

# Figures that a bench printed in command.log, each a number, and the bench's
# own error line if it stopped.
proc records::printed {dir log names} {
    set log_path [file join $dir $log]
    if {![file readable $log_path]} {
        error "no bench log $log_path"
    }
    if {[regexp -line {^error: (.*)$} [read_text $log_path] -> message]} {
        error "the bench stopped with \"$message\""
    }
    set figures [dict create]
    foreach line [split [read_text [file join $dir command.log]] \n] {
        if {[regexp {^([a-z0-9_]+) = (\S+)$} [string trim $line] -> name value]} {
            dict set figures $name $value
        }
    }
    foreach name $names {
        if {![dict exists $figures $name]} {
            error "$dir: the bench printed no figure $name"
        }
        compression::check_number [dict get $figures $name] "$name in $dir"
    }
    return $figures
}

# MODEL
# One corner's parameter file through the model with its records, in both
# ranges. The curve and sweep files are for the datasheet plots.
proc records::corner {run corner} {
    variable curve_points
    variable sweep_points
    set dir [file join $run spec model $corner]
    set parameters [file join $dir lna_model.par]
    if {![file readable $parameters]} {
        error "no parameter file $parameters"
    }
    set bench [printed $dir model.log {code code_lp peak_ghz peak_lp_ghz}]
    set text [model::icarus $dir $parameters +records]
    set figures [model::figures $text]

    set lists [dict create p1db_curve {} ip1db_sweep {} p1db_curve_lp {} ip1db_sweep_lp {}]
    foreach line [split $text \n] {
        set kind [lindex [split [string trim $line]] 0]
        if {![dict exists $lists $kind]} {
            continue
        }
        set values [lrange [regexp -all -inline {\S+} $line] 1 end]
        set wanted [expr {[string match p1db_curve* $kind] ? 3 : 2}]
        if {[llength $values] != $wanted} {
            error "garbled record line in $dir: $line"
        }
        foreach value $values {
            compression::check_number $value "$kind value in $dir"
        }
        dict lappend lists $kind $values
    }

    set result [dict create netlist [netlist $dir]]
    foreach {range suffix code_name} {full "" code lp _lp code_lp} {
        set curve [dict get $lists p1db_curve$suffix]
        set sweep [dict get $lists ip1db_sweep$suffix]
        if {[llength $curve] != $curve_points || [llength $sweep] != $sweep_points} {
            error "$dir: [llength $curve] $range curve points and [llength $sweep] sweep points, not $curve_points and $sweep_points"
        }
        set code [dict get $bench $code_name]
        write_points [file join $dir p1db_curve$suffix.txt] \
            "# pin_dbm pout_dbm gain_db, 6 GHz, $range code $code, model, records/model_records.tcl" $curve
        write_points [file join $dir ip1db_sweep$suffix.txt] \
            "# freq_ghz ip1db_dbm, $range code $code, model, records/model_records.tcl" $sweep
        set lowest [lindex [lsort -real -index 1 $sweep] 0]
        dict set result $range [dict create code $code ip1db_6g [dict get $figures ip1db${suffix}_model_dbm] \
            s21_6g [dict get $figures s21_6g${suffix}_model_db] peak_ghz [dict get $bench peak${suffix}_ghz] \
            anchor_ghz [dict get $figures peak${suffix}_model_ghz] \
            ip1db_peak [dict get $figures ip1db_peak${suffix}_model_dbm] lowest_dbm [lindex $lowest 1] \
            lowest_ghz [lindex $lowest 0] sweep $sweep]
    }
    if {[dict exists $bench ip1db_peak_transistor_dbm]} {
        compression::check_number [dict get $bench ip1db_peak_transistor_dbm] "ip1db_peak_transistor_dbm in $dir"
        dict set result ip1db_peak_transistor [dict get $bench ip1db_peak_transistor_dbm]
    }
    return $result
}

proc records::write_points {path comment points} {
    set handle [open $path w]
    puts $handle $comment
    foreach point $points {
        puts $handle [join $point " "]
    }
    close $handle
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

# TRANSISTORS
# The p1db_peak bench at the gain peak and the p1db bench at 6 GHz, at the
# code picked at the corner.
proc records::peak {run corner} {
    variable peak_figures
    set dir [file join $run spec p1db_peak $corner]
    set figures [printed $dir p1db_peak.log $peak_figures]
    dict set figures bracketed [expr {![regexp {not bracketed} [read_text [file join $dir p1db_peak.log]]]}]
    dict set figures netlist [netlist $dir]
    return $figures
}

proc records::p1db {run bench corner} {
    variable p1db_figures
    set dir [file join $run spec $bench $corner]
    set figures [printed $dir p1db.log $p1db_figures]
    dict set figures netlist [netlist $dir]
    return $figures
}

proc records::transistor_cell {point bench} {
    if {![dict exists $point $bench]} {
        return "no record"
    }
    return [format "%.2f (%s)" [dict get $point $bench ip1db_dbm] [dict get $point $bench netlist]]
}

# A list of names as words: "tt", "tt and ss_hot", "tt, ss_hot and ss_cold".
proc records::words {names} {
    if {[llength $names] < 2} {
        return [join $names]
    }
    return "[join [lrange $names 0 end-1] {, }] and [lindex $names end]"
}

# RST
proc records::model_table {results range} {
    set rows {}
    dict for {corner result} $results {
        set data [dict get $result $range]
        lappend rows [list $corner [dict get $result netlist] [dict get $data code] \
            [format %.2f [dict get $data s21_6g]] [format %.2f [dict get $data ip1db_6g]] \
            [format %.1f [dict get $data anchor_ghz]] [format %.2f [dict get $data ip1db_peak]] \
            [format %.2f [dict get $data lowest_dbm]] [format %.1f [dict get $data lowest_ghz]]]
    }
    table {Corner "Parameters from" Code "S21 at 6 GHz (dB)" "Input P-1dB at 6 GHz (dBm)" "Peak anchor (GHz)"
        "Input P-1dB at the peak anchor (dBm)" "Lowest input P-1dB, 3.1 to 10.6 GHz (dBm)" "At (GHz)"} $rows
}

proc records::main {run peak_run p1db_run command} {
    variable corners
    variable peak_corners
    variable range_names
    set date [clock format [clock seconds] -format %Y-%m-%d -gmt 1]
    set results [dict create]
    set failures {}
    foreach corner $corners {
        if {[catch {records::corner $run $corner} result]} {
            lappend failures "$corner, model: $result"
        } else {
            dict set results $corner $result
        }
    }

    # Transistor points beside the model, at the same code
    set points [dict create]
    foreach corner $peak_corners {
        if {![dict exists $results $corner]} {
            continue
        }
        set model [dict get $results $corner full]
        set point [dict create]
        foreach {range bench} {full p1db lp p1db_lp} {
            set code [dict get $results $corner $range code]
            if {[catch {records::p1db $p1db_run $bench $corner} p1db]} {
                lappend failures "$corner, P-1dB at 6 GHz, $range range: $p1db"
            } elseif {[dict get $p1db code] != $code} {
                lappend failures "$corner, P-1dB at 6 GHz, $range range: code [dict get $p1db code] in the $bench bench, $code in the model"
            } else {
                dict set point $bench $p1db
            }
        }
        if {[catch {records::peak $peak_run $corner} peak]} {
            lappend failures "$corner, P-1dB at the gain peak: $peak"
        } elseif {[dict get $peak code] != [dict get $model code]} {
            lappend failures "$corner, P-1dB at the gain peak: code [dict get $peak code] in the p1db_peak bench, [dict get $model code] in the model"
        } elseif {[catch {records::model_at [dict get $model sweep] [dict get $peak peak_ghz]} model_dbm]} {
            lappend failures "$corner, P-1dB at the gain peak: $model_dbm"
        } else {
            dict set peak model_dbm $model_dbm
            dict set point peak $peak
        }
        if {[dict size $point]} {
            dict set points $corner $point
        }
    }

    puts ".. Generated by records/model_records.tcl from `$command`; do not edit."
    puts ""
    heading "Compression records on the model" ~
    paragraph "We ran `$command` on $date. The model bench ran at each corner and wrote the\
        model's parameter file, and the real-number model was then swept at the code that the\
        trim procedure picked there in each range. The column \"Parameters from\" names the\
        netlist of the transistor runs that set the parameters. Every figure in the first two\
        tables is a model figure."
    paragraph "The model takes its compression from two cubics in each range, fitted to\
        transistor transients at 6 GHz and at the frequency of the highest S21 of the picked\
        code from 3.1 to 10.6 GHz. Each cubic sets an output scale V = sqrt(a1^3 / a3) at its\
        anchor, and the input compression level there is X = V - G, with G the S21 in dB. At any\
        code and frequency the model takes the earlier of two limits: the output stage at the\
        larger anchor scale (V_max - G), and a gate limit on the straight line in M2's gate gain H\
        (dB) between the two anchors' X, held at the nearer anchor outside them. Both anchors are\
        met exactly, and away from the peak the output stage sets the level."
    foreach range {full lp} {
        if {[dict size $results]} {
            puts "Input P-1dB from the model, [dict get $range_names $range]:"
            puts ""
            model_table $results $range
        }
    }
    if {[dict size $points]} {
        set rows {}
        dict for {corner point} $points {
            set model [dict get $results $corner full]
            set row [list $corner [dict get $model code]]
            lappend row [transistor_cell $point p1db]
            lappend row [format %.2f [dict get $model ip1db_6g]]
            if {[dict exists $point peak]} {
                set peak [dict get $point peak]
                set transistors [format "%.2f (%s)" [dict get $peak ip1db_dbm] [dict get $peak netlist]]
                if {![dict get $peak bracketed]} {
                    append transistors ", range end"
                }
                lappend row [format %.1f [dict get $peak peak_ghz]] [format %.3f [dict get $peak check_offset_db]] \
                    $transistors [format %.2f [dict get $peak model_dbm]] \
                    [format %.2f [expr {[dict get $peak model_dbm] - [dict get $peak ip1db_dbm]}]]
            } else {
                lappend row "" "" "no record" "" ""
            }
            lappend rows $row
        }
        paragraph "The same command ran the ``p1db`` bench at 6 GHz and the ``p1db_peak`` bench at\
            [words [dict keys $points]], in the full range at the code picked at each corner. The\
            peak tone runs at the frequency of the highest S21 from 3.1 to 10.6 GHz in the corner's\
            own .sp sweep, and its window holds whole cycles from 13 ns, after the CG tank's ring. A\
            -46 dBm tone must give the .sp gain within 0.1 dB before the input P-1dB is bisected in\
            six transients. The model's figure at the peak is read from its sweep at the same\
            frequency."
        puts "Input P-1dB of the transistors and the model, full range (dBm):"
        puts ""
        table {Corner Code "6 GHz, transistors" "6 GHz, model" "Peak (GHz)" "Tone at -46 dBm, off .sp by (dB)"
            "Peak, transistors" "Peak, model" "Model less transistors at the peak (dB)"} $rows
    }
    if {[dict size $points]} {
        set rows {}
        dict for {corner point} $points {
            set model [dict get $results $corner lp]
            lappend rows [list $corner [dict get $model code] [transistor_cell $point p1db_lp] \
                [format %.2f [dict get $model ip1db_6g]] [format %.1f [dict get $model anchor_ghz]] \
                [format %.2f [dict get $model ip1db_peak]]]
        }
        paragraph "In the low-power range the ``p1db_lp`` bench gives the transistors at 6 GHz.\
            The ``p1db_peak`` bench runs the full range only, so the model's figure at the LP peak\
            stands alone."
        puts "Input P-1dB of the transistors and the model, low-power range (dBm):"
        puts ""
        table {Corner Code "6 GHz, transistors" "6 GHz, model" "Peak anchor (GHz)" "Peak, model"} $rows
    }
    if {[dict exists $results tt ip1db_peak_transistor]} {
        set tt [dict get $results tt]
        paragraph [format "At tt the model bench itself bisects the transistors at its peak anchor (%.1f GHz,\
            %s) in three transients around the model's figure. It gave %.2f dBm against the model's %.2f\
            dBm, %.2f dB apart, which the row ``model_peak_compression`` holds within 1 dB." \
            [dict get $tt full anchor_ghz] [dict get $tt netlist] [dict get $tt ip1db_peak_transistor] \
            [dict get $tt full ip1db_peak] \
            [expr {abs([dict get $tt full ip1db_peak] - [dict get $tt ip1db_peak_transistor])}]]
    }
    if {[llength $failures]} {
        bullets "These records were not made:" $failures
        return 1
    }
    return 0
}

if {[llength $argv] != 4} {
    puts stderr "usage: tclsh records/model_records.tcl MODEL_RUN PEAK_RUN P1DB_RUN COMMAND"
    exit 2
}
exit [records::main {*}$argv]
