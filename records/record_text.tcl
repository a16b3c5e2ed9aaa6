# FILES
proc read_text {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc number {text} {
    return [expr {[string is double -strict $text] && ![catch {expr {abs($text) < 1e300}} finite] && $finite}]
}

proc read_values {path} {
    set lines [split [string trim [read_text $path]] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path does not begin with the line row,where,value,unit,netlist"
    }
    set values [dict create]
    set line_number 1
    foreach line [lrange $lines 1 end] {
        incr line_number
        set fields [split $line ,]
        if {[llength $fields] != 5 || ![number [lindex $fields 2]]} {
            error "$path line $line_number is garbled: $line"
        }
        dict set values [lindex $fields 0] [lindex $fields 1] [lindex $fields 2]
    }
    return $values
}

# RUN FOLDER
# values.csv of a signoff run, with the date it was written. A missing or
# garbled file gives a problem and no values.
proc run_values {spec} {
    set path [file join $spec values.csv]
    set result [dict create values {} problems {} date "an unknown date"]
    if {![file readable $path]} {
        dict lappend result problems "signoff left no $path"
        return $result
    }
    dict set result date [clock format [file mtime $path] -format "%Y-%m-%d %H:%M UTC" -gmt 1]
    if {[catch {read_values $path} message]} {
        dict lappend result problems $message
    } else {
        dict set result values $message
    }
    return $result
}

# The listed corners come first, then any other that the folder holds.
proc run_corners {folder listed} {
    set found $listed
    foreach path [lsort [glob -nocomplain -types d -directory $folder *]] {
        if {[file tail $path] ni $found} {
            lappend found [file tail $path]
        }
    }
    return $found
}

# Each figure as the bench printed it in command.log and as signoff recorded
# it in values.csv. names_rows pairs a figure with its row. Returns the
# figures and the problems found.
proc printed_figures {dir corner values names_rows} {
    set result [dict create figures {} problems {}]
    set command_path [file join $dir command.log]
    set printed [dict create]
    if {![file readable $command_path]} {
        dict lappend result problems "there is no command.log in $dir"
    } else {
        foreach line [split [read_text $command_path] \n] {
            if {[regexp {^([a-z0-9_]+) = (\S+)$} [string trim $line] -> name value]} {
                dict set printed $name $value
            }
        }
    }
    foreach {name row} $names_rows {
        if {![dict exists $printed $name] || ![number [dict get $printed $name]]} {
            dict lappend result problems "the bench printed no figure $name"
            continue
        }
        set value [dict get $printed $name]
        if {![dict exists $values $row $corner]} {
            dict lappend result problems "values.csv has no row $row at $corner"
        } elseif {[dict get $values $row $corner] != $value} {
            dict lappend result problems "values.csv gives $row = [dict get $values $row $corner], the bench printed $value"
        }
        dict set result figures $name $value
    }
    return $result
}

# RST
proc table {header rows} {
    puts ".. list-table::"
    puts "   :header-rows: 1"
    puts ""
    foreach row [linsert $rows 0 $header] {
        set first 1
        foreach cell $row {
            puts [expr {$first ? "   * - $cell" : "     - $cell"}]
            set first 0
        }
    }
    puts ""
}

proc heading {text mark} {
    puts $text
    puts [string repeat $mark [string length $text]]
    puts ""
}

proc paragraph {text} {
    set line ""
    foreach word [regexp -all -inline {\S+} $text] {
        if {$line ne "" && [string length "$line $word"] > 100} {
            puts $line
            set line $word
        } else {
            set line [expr {$line eq "" ? $word : "$line $word"}]
        }
    }
    puts $line
    puts ""
}

proc bullets {title items} {
    puts $title
    puts ""
    foreach item $items {
        puts "- $item"
    }
    puts ""
}
