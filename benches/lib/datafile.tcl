namespace eval datafile {
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

# Reads a table that ngspice writes with wrdata, wr_vecnames and wr_singlescale
# set: one line of names, then rows of numbers. A complex vector takes two
# columns under the same name, real part first.
proc datafile::read {path} {
    variable number
    if {![file isfile $path] || ![file readable $path]} {
        error "data file $path is missing or unreadable"
    }
    set handle [open $path r]
    set text [::read $handle]
    close $handle

    # Blank lines are skipped, and each kept line carries its number in the file.
    set lines {}
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        if {[string trim $line] ne ""} {
            lappend lines [list $line_number $line]
        }
    }
    if {[llength $lines] < 2} {
        error "data file $path holds no data"
    }

    set names [regexp -all -inline {\S+} [lindex $lines 0 1]]
    set rows {}
    foreach entry [lrange $lines 1 end] {
        lassign $entry row_number line
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $names]} {
            error "data file $path line $row_number has [llength $fields] fields, not [llength $names]"
        }
        foreach field $fields {
            if {![regexp $number $field]} {
                error "data file $path line $row_number is garbled: $field"
            }
        }
        lappend rows $fields
    }
    return [dict create path $path names $names rows $rows]
}

proc datafile::scale {table} {
    return [column_at $table 0]
}

proc datafile::column_at {table index} {
    set values {}
    foreach row [dict get $table rows] {
        lappend values [expr {double([lindex $row $index])}]
    }
    return $values
}

proc datafile::places {table name} {
    return [lsearch -all -exact [dict get $table names] $name]
}

proc datafile::real {table name} {
    set places [places $table $name]
    if {[llength $places] != 1} {
        error "data file [dict get $table path] has [llength $places] columns named $name, not one"
    }
    return [column_at $table [lindex $places 0]]
}

proc datafile::complex {table name} {
    set places [places $table $name]
    if {[llength $places] != 2 || [lindex $places 1] != [lindex $places 0] + 1} {
        error "data file [dict get $table path] has no complex column $name"
    }
    set values {}
    foreach real [column_at $table [lindex $places 0]] imaginary [column_at $table [lindex $places 1]] {
        lappend values [list $real $imaginary]
    }
    return $values
}
