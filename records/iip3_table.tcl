source [file join [file dirname [file normalize [info script]]] record_text.tcl]

set corners {tt ss_hot ss_cold}
set figure_names {code iip3_dbm oip3_dbm im3_slope fundamental_slope floor_margin_db}
set slope_min 2.7
set slope_max 3.3
set floor_margin_db 20.0

# ROWS OF VALUES.CSV
array set rows {
    code iip3_code
    iip3_dbm iip3
    oip3_dbm oip3
    im3_slope im3_slope
    fundamental_slope fundamental_slope
    floor_margin_db iip3_floor_margin
}

# CORNER RUN
# Everything that the bench left in one corner's folder. A problem means the
# corner has no result, a failure that the record fails there.
proc read_corner {dir corner values} {
    global figure_names rows slope_min slope_max floor_margin_db
    set result [dict create corner $corner problems {} failures {} levels {} sides {} figures {}]
    if {![file isdirectory $dir]} {
        dict lappend result problems "there is no run folder $dir"
        return $result
    }

    # Extracted netlist
    set netlist [file join $dir cells.spice]
    if {![file readable $netlist]} {
        dict lappend result problems "there is no netlist cells.spice in $dir"
    } elseif {![regexp {(?n)^\* lna_core, extracted by } [read_text $netlist]]} {
        dict lappend result problems "cells.spice in $dir does not hold the extracted lna_core"
    }

    # Bench log
    set log_path [file join $dir iip3.log]
    if {![file readable $log_path]} {
        dict lappend result problems "there is no bench log iip3.log in $dir"
        return $result
    }
    set n {-?[0-9.]+(?:e[-+]?[0-9]+)?}
    foreach line [split [read_text $log_path] \n] {
        if {[regexp {^error: (.*)$} $line -> message]} {
            dict lappend result problems "the bench stopped with \"$message\""
        } elseif {[regexp {^FAIL: (.*)$} $line -> message]} {
            dict lappend result failures $message
        } elseif {[regexp "^corner \\S+, ($n) V, ($n) C" $line -> vdd temp]} {
            dict set result vdd $vdd
            dict set result temp $temp
        } elseif {[regexp {^corner pick: code ([0-9]+), .*, (meets 9 dB|no code meets 9 dB)$} $line -> code met]} {
            dict set result pick_code $code
            dict set result met [expr {$met eq "meets 9 dB"}]
        } elseif {[regexp {^tones (.*) GHz, third-order products (.*) GHz, floor read at (.*) GHz$} $line -> tones products floors]} {
            dict set result tones $tones
            dict set result products [split [string map {" and " |} $products] |]
            dict set result floor_frequencies $floors
        } elseif {[regexp {^window (.*) ns, maximum step (.*) ps, options (.*)$} $line -> window step options]} {
            dict set result window $window
            dict set result step $step
            dict set result options $options
        } elseif {[regexp "^level ($n) dBm: tones out ($n) ($n) dBm, products out ($n) ($n) dBm, floor (.*) dBm$" \
                $line -> dbm tone_low tone_high product_low product_high floor]} {
            dict lappend result levels [list $dbm $tone_low $tone_high $product_low $product_high $floor]
        } elseif {[regexp "^check: at ($n) dBm a maximum step of ($n) ps and options (.*) move the products by ($n) and ($n) dB$" \
                $line -> dbm step options move_low move_high]} {
            dict set result check [list $dbm $step $options $move_low $move_high]
        } elseif {[regexp "^(low|high) side: IM3 slope ($n), IIP3 ($n) dBm and OIP3 ($n) dBm" \
                $line -> side slope iip3 oip3]} {
            dict set result sides $side [list $slope $iip3 $oip3]
        }
    }
    if {[llength [dict get $result levels]] < 3} {
        dict lappend result problems "the bench log holds [llength [dict get $result levels]] tone levels, not three or more"
    }
    set labels {low high}
    if {[dict exists $result products]} {
        set labels [lmap product [dict get $result products] {format "%s GHz" $product}]
    }
    foreach side {low high} label $labels {
        if {![dict exists $result sides $side]} {
            dict lappend result problems "the bench log holds no IM3 slope for the $label product"
        }
    }

    # Figures, as the bench printed them and as signoff recorded them
    set names_rows {}
    foreach name $figure_names {
        lappend names_rows $name $rows($name)
    }
    set figures [printed_figures $dir $corner $values $names_rows]
    dict set result figures [dict get $figures figures]
    foreach problem [dict get $figures problems] {
        dict lappend result problems $problem
    }

    # Limits of the record
    # The bench logs each failure. The figures are checked again, so a figure
    # out of its limits fails the corner even where the log is silent.
    set figures [dict get $result figures]
    set logged [join [dict get $result failures] \n]
    if {[dict exists $figures im3_slope] && ![string match "*IM3 slope*" $logged]} {
        set slope [dict get $figures im3_slope]
        if {$slope < $slope_min || $slope > $slope_max} {
            dict lappend result failures [format "the IM3 slope %.3f is outside %.1f to %.1f" $slope $slope_min $slope_max]
        }
    }
    if {[dict exists $figures floor_margin_db] && ![string match "*floor*" $logged]
            && [dict get $figures floor_margin_db] < $floor_margin_db} {
        dict lappend result failures [format "the floor is %.2f dB under the smallest product, not %.1f dB" \
            [dict get $figures floor_margin_db] $floor_margin_db]
    }
    return $result
}

# P-1DB RUN
# The lowest input P-1dB of a p1db run, at the code that each corner picks,
# as {corner dbm code}. Every corner in the folder must give it from the
# extracted core, or the record has no P-1dB to set the levels against.
proc read_p1db {build problems_var} {
    upvar $problems_var problems
    set count [llength $problems]
    set folder [file join $build spec p1db]
    set dirs [lsort [glob -nocomplain -types d -directory $folder *]]
    if {![llength $dirs]} {
        lappend problems "the P-1dB run $build holds no corner under $folder"
        return {}
    }
    set lowest {}
    foreach dir $dirs {
        set corner [file tail $dir]
        set netlist [file join $dir cells.spice]
        if {![file readable $netlist] || ![regexp {(?n)^\* lna_core, extracted by } [read_text $netlist]]} {
            lappend problems "the P-1dB run at $corner does not hold the extracted lna_core in $netlist"
            continue
        }
        set command_path [file join $dir command.log]
        if {![file readable $command_path]} {
            lappend problems "the P-1dB run at $corner has no command.log in $dir"
            continue
        }
        set printed [dict create]
        foreach line [split [read_text $command_path] \n] {
            if {[regexp {^([a-z0-9_]+) = (\S+)$} [string trim $line] -> name value]} {
                dict set printed $name $value
            }
        }
        set found 1
        foreach name {code ip1db_dbm} {
            if {![dict exists $printed $name] || ![number [dict get $printed $name]]} {
                lappend problems "the P-1dB run at $corner printed no figure $name"
                set found 0
            }
        }
        if {!$found} {
            continue
        }
        set dbm [dict get $printed ip1db_dbm]
        if {$lowest eq "" || $dbm < [lindex $lowest 1]} {
            set lowest [list $corner $dbm [dict get $printed code]]
        }
    }
    if {[llength $problems] > $count} {
        return {}
    }
    return $lowest
}

proc figure {result name} {
    if {[dict exists $result figures $name]} {
        return [dict get $result figures $name]
    }
    return "none"
}

proc status {result} {
    if {[llength [dict get $result problems]]} {
        return "no result"
    }
    if {[llength [dict get $result failures]]} {
        return "failed"
    }
    return "passed"
}

# MAIN
if {[llength $argv] != 3} {
    puts stderr "usage: tclsh records/iip3_table.tcl RUN_DIR P1DB_RUN_DIR COMMAND"
    exit 2
}
lassign $argv build p1db_build command
set spec [file join $build spec]
set run [run_values $spec]
set values [dict get $run values]
set general [dict get $run problems]
set date [dict get $run date]
set run_corners [run_corners [file join $spec iip3] $corners]
set results [lmap corner $run_corners {read_corner [file join $spec iip3 $corner] $corner $values}]
set p1db [read_p1db $p1db_build general]

# The setup is taken from the first corner that logged it.
set setup {}
foreach result $results {
    if {[dict exists $result tones] && [dict exists $result window] && [llength [dict get $result levels]]} {
        set setup $result
        break
    }
}
set products {low high}
if {$setup ne ""} {
    set products [dict get $setup products]
}

puts ".. Generated by records/iip3_table.tcl from make iip3. Edits are lost on the next run."
puts ""
heading "Two-tone IIP3 at 6 GHz" ~

paragraph "We measure the third-order intercept of the extracted core (lna_core as extracted by Magic, with
    its parasitic capacitance) in transient runs with two equal tones through the 50 ohm source into the
    50 ohm load. Every figure in this section comes from the extracted layout. The trim search picks the
    code at each corner, and the tones run at that code. This run was made with ``$command`` on $date."
if {$setup ne ""} {
    set levels [lmap level [dict get $setup levels] {format %.0f [lindex $level 0]}]
    set top [tcl::mathfunc::max {*}$levels]
    set headroom ""
    if {$p1db ne ""} {
        lassign $p1db p1db_corner p1db_dbm p1db_code
        set headroom "The highest level is [format %.1f [expr {$p1db_dbm - $top}]] dB under the lowest
            extracted P-1dB at 6 GHz of the run in ``$p1db_build`` ($p1db_dbm dBm at $p1db_corner on code
            $p1db_code)."
    }
    paragraph "The tones are at [dict get $setup tones] GHz, each at [join $levels {, }] dBm of available
        power. $headroom The third-order products are read at [join $products { and }] GHz and the numerical floor at
        [dict get $setup floor_frequencies] GHz, over whole cycles from [dict get $setup window] ns. The
        runs use a maximum step of [dict get $setup step] ps and the options ``[dict get $setup options]``."
    paragraph "IIP3 and OIP3 are taken at the lowest level, and the product that gives the lower IIP3
        stands. The record fails at a corner where an IM3 slope is outside $slope_min to $slope_max, or
        where the floor is less than [format %.0f $floor_margin_db] dB under the smallest product."
} else {
    paragraph "No corner logged its tones and levels, so the setup of this run is unknown."
}

# SUMMARY
heading "Results" ^
set summary {}
foreach result $results {
    set slopes [lmap side {low high} {
        expr {[dict exists $result sides $side] ? [lindex [dict get $result sides $side] 0] : "none"}}]
    lappend summary [list [dict get $result corner] [figure $result code] [figure $result fundamental_slope] \
        [join $slopes " / "] [figure $result iip3_dbm] [figure $result oip3_dbm] \
        [figure $result floor_margin_db] [status $result]]
}
table [list Corner Code {Fundamental slope} "IM3 slope ([join $products { / }] GHz)" {IIP3 (dBm)} {OIP3 (dBm)} \
    {Floor margin (dB)} Result] $summary

# EACH CORNER
set failed 0
foreach result $results {
    set corner [dict get $result corner]
    heading $corner ^
    set text ""
    if {[dict exists $result vdd]} {
        append text "The corner runs at [dict get $result vdd] V and [dict get $result temp] C."
    }
    if {[dict exists $result pick_code]} {
        append text " The trim search picks code [dict get $result pick_code]"
        append text [expr {[dict get $result met] ? ", which meets 9 dB." : ", the highest gain, because no code meets 9 dB."}]
    }
    if {[dict exists $result check]} {
        lassign [dict get $result check] dbm step options move_low move_high
        append text " A second run at [format %.0f $dbm] dBm with a maximum step of $step ps and the options\
            ``$options`` moves the products by $move_low and $move_high dB."
    }
    if {$text ne ""} {
        paragraph $text
    }

    if {[llength [dict get $result levels]]} {
        set level_rows {}
        foreach level [dict get $result levels] {
            lassign $level dbm tone_low tone_high product_low product_high floor
            lappend level_rows [list $dbm "$tone_low / $tone_high" "$product_low / $product_high" [join $floor " / "]]
        }
        table {{Each tone in (dBm)} {Tones out (dBm)} {Products out (dBm)} {Floor (dBm)}} $level_rows
    }
    if {[dict size [dict get $result sides]] == 2} {
        set side_rows {}
        foreach side {low high} product $products {
            lassign [dict get $result sides $side] slope iip3 oip3
            lappend side_rows [list "$product GHz" $slope $iip3 $oip3]
        }
        table {Product {IM3 slope} {IIP3 (dBm)} {OIP3 (dBm)}} $side_rows
    }

    foreach {key title} [list problems "There is no result at $corner:" failures "The record fails at $corner:"] {
        if {[llength [dict get $result $key]]} {
            bullets $title [dict get $result $key]
            set failed 1
        }
    }
}
if {[llength $general]} {
    heading "Run" ^
    bullets "The run is incomplete:" $general
    set failed 1
}
exit $failed
