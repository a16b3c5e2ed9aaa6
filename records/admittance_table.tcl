source [file join [file dirname [file normalize [info script]]] record_text.tcl]

set corners {tt ff_hot ff_cold}
set nodes {g2 G2 bufin BUFIN}
set labels {high picked}
set quantities {g_min_ms g_min_ghz b_ms}

proc figure_names {} {
    global nodes labels quantities
    set names code
    foreach {node title} $nodes {
        foreach label $labels {
            foreach quantity $quantities {
                lappend names ${node}_${label}_$quantity
            }
        }
    }
    return $names
}

# CORNER RUN
# Everything that the bench left in one corner's folder. A problem means the
# corner has no result, and fails the record.
proc read_corner {dir corner values} {
    global nodes
    set result [dict create corner $corner problems {} nodes {} figures {}]
    if {![file isdirectory $dir]} {
        dict lappend result problems "there is no run folder $dir"
        return $result
    }

    # Core netlist
    set netlist [file join $dir cells.spice]
    if {![file readable $netlist]} {
        dict lappend result problems "there is no netlist cells.spice in $dir"
    } elseif {![regexp {(?n)^\* lna_core, extracted by (.*)$} [read_text $netlist] -> source]} {
        dict lappend result problems "cells.spice in $dir does not hold an extracted lna_core"
    } else {
        dict set result netlist [string trim $source]
    }

    # Bench log
    set log_path [file join $dir admittance.log]
    if {![file readable $log_path]} {
        dict lappend result problems "there is no bench log admittance.log in $dir"
        return $result
    }
    set n {-?[0-9.]+(?:e[-+]?[0-9]+)?}
    foreach line [split [read_text $log_path] \n] {
        if {[regexp {^error: (.*)$} $line -> message]} {
            dict lappend result problems "the bench stopped with \"$message\""
        } elseif {[regexp "^corner \\S+, ($n) V, ($n) C" $line -> vdd temp]} {
            dict set result vdd $vdd
            dict set result temp $temp
        } elseif {[regexp {^codes (.*), injected current (\S+) A, (.*)$} $line -> codes current sweep]} {
            dict set result codes [string map {" and " " "} $codes]
            dict set result sweep $sweep
        } elseif {[regexp "^node (\\S+) code (\\d+): lowest real part ($n) mS at ($n) GHz, susceptance ($n) mS there, (.*)$" \
                $line -> node code conductance frequency susceptance rest]} {
            set ranges {}
            if {$rest ne "never negative"} {
                if {![regexp {^negative from (.*)$} $rest -> text]} {
                    dict lappend result problems "the bench log has a garbled node line: $line"
                    continue
                }
                foreach part [split [string map {"; " |} $text] |] {
                    if {![regexp "^($n) to ($n) GHz \\(susceptance ($n) to ($n) mS\\)$" $part -> start stop low high]} {
                        dict lappend result problems "the bench log has a garbled range: $part"
                        continue
                    }
                    lappend ranges [list $start $stop $low $high]
                }
            }
            dict set result nodes $node $code [list $conductance $frequency $susceptance $ranges]
        }
    }
    if {![dict exists $result codes]} {
        dict lappend result problems "the bench log names no codes"
    } else {
        foreach code [dict get $result codes] {
            foreach {node title} $nodes {
                if {![dict exists $result nodes $node $code]} {
                    dict lappend result problems "the bench log holds no admittance of $title at code $code"
                }
            }
        }
    }

    # Figures, as the bench printed them and as signoff recorded them
    set names_rows {}
    foreach name [figure_names] {
        lappend names_rows $name admittance_$name
    }
    set figures [printed_figures $dir $corner $values $names_rows]
    dict set result figures [dict get $figures figures]
    foreach problem [dict get $figures problems] {
        dict lappend result problems $problem
    }
    return $result
}

proc range_text {range top} {
    lassign $range start stop low high
    set text "$start to $stop GHz, where the susceptance runs from $low to $high mS"
    if {$top ne "" && abs($stop - $top) < 1e-3} {
        set text "$start GHz to the top of the sweep, where the susceptance runs from $low to $high mS"
    }
    if {$low < 0.0 && $high > 0.0} {
        append text " and passes through zero, which is where an oscillation can start"
    } elseif {$low >= 0.0} {
        append text " (capacitive) and never reaches zero"
    } else {
        append text " (inductive) and never reaches zero"
    }
    return $text
}

# MAIN
if {[llength $argv] != 2} {
    puts stderr "usage: tclsh records/admittance_table.tcl RUN_DIR COMMAND"
    exit 2
}
lassign $argv build command
set spec [file join $build spec]
set run [run_values $spec]
set values [dict get $run values]
set general [dict get $run problems]
set date [dict get $run date]
set run_corners [run_corners [file join $spec admittance] $corners]
set results [lmap corner $run_corners {read_corner [file join $spec admittance $corner] $corner $values}]

set sources [lsort -unique [lmap result $results {
    expr {[dict exists $result netlist] ? [dict get $result netlist] : "unknown"}}]]
set sweep "an unknown sweep"
set top {}
foreach result $results {
    if {[dict exists $result sweep]} {
        set sweep "``[dict get $result sweep]``"
        if {[regexp {^ac \S+ \S+ \S+ (\S+)$} [dict get $result sweep] -> stop] && [string is double -strict $stop]} {
            set top [expr {$stop / 1e9}]
        }
        break
    }
}

puts ".. Generated by records/admittance_table.tcl. Edits are lost on the next run."
puts ""
heading "Node admittance at G2 and BUFIN" ~

paragraph "The follower that Lsp drives sees a negative resistance from its capacitive source load, and K and
    mu at the ports cannot see a negative conductance at an internal node. We therefore inject a 1 A AC
    current into G2 (M2's gate) and into BUFIN (the follower's input, at the far end of Lsp) in turn, with
    every port terminated in 50 ohm, and take Y = I / V over $sweep. Each node runs at code 7, where gm and
    gain are highest, and at the code that the trim search picks at the corner."
set netlist_text [join [lmap source $sources {
    expr {$source eq "Magic" ? "the drawn core as extracted by Magic" :
          $source eq "the project" ? "a netlist that the configuration gives in place of the drawn core's extraction (its ``extracted`` key), not the drawn core's own extraction, so its figures are a probe and not the product's" :
          "an lna_core of unknown origin"}}] " and "]
paragraph "This run was made with ``$command`` on $date. Its core netlist is $netlist_text. Every figure
    below comes from that netlist."
paragraph "A negative real part alone does not make the node oscillate. It can where the susceptance also
    passes through zero inside the same range, because there the admittance of the whole node has a zero."

# SUMMARY
heading "Results" ^
set rows {}
foreach result $results {
    if {![dict exists $result codes]} {
        lappend rows [list [dict get $result corner] none none none none none none]
        continue
    }
    foreach code [dict get $result codes] {
        foreach {node title} $nodes {
            if {![dict exists $result nodes $node $code]} continue
            lassign [dict get $result nodes $node $code] conductance frequency susceptance ranges
            set negative [expr {[llength $ranges] ? [join [lmap range $ranges {format "%s to %s" {*}[lrange $range 0 1]}] ", "] : "none"}]
            lappend rows [list [dict get $result corner] $code $title $conductance $frequency $susceptance $negative]
        }
    }
}
table {Corner Code Node {Lowest G (mS)} {At (GHz)} {B there (mS)} {G negative (GHz)}} $rows

# EACH CORNER
set failed 0
foreach result $results {
    set corner [dict get $result corner]
    heading $corner ^
    set text ""
    if {[dict exists $result vdd]} {
        append text "The corner runs at [dict get $result vdd] V and [dict get $result temp] C."
    }
    if {[dict exists $result figures code]} {
        append text " The trim search picks code [dict get $result figures code]."
    }
    if {$text ne ""} {
        paragraph $text
    }
    set items {}
    foreach code [expr {[dict exists $result codes] ? [dict get $result codes] : {}}] {
        foreach {node title} $nodes {
            if {![dict exists $result nodes $node $code]} continue
            lassign [dict get $result nodes $node $code] conductance frequency susceptance ranges
            if {![llength $ranges]} {
                lappend items "$title at code $code: the real part stays positive, lowest $conductance mS at $frequency GHz."
            } else {
                lappend items "$title at code $code: the real part is negative from [join [lmap range $ranges {range_text $range $top}] {, and from }].\
                    It is lowest at $conductance mS at $frequency GHz, where the susceptance is $susceptance mS."
            }
        }
    }
    if {[llength $items]} {
        bullets "Where the real part goes negative:" $items
    }
    if {[llength [dict get $result problems]]} {
        bullets "There is no result at $corner:" [dict get $result problems]
        set failed 1
    }
}
if {[llength $general]} {
    heading "Run" ^
    bullets "The run is incomplete:" $general
    set failed 1
}
exit $failed
