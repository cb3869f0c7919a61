#!/usr/bin/env tclsh
# usage: table.tcl CONFIG VALUES_CSV ... prints the results table in markdown, one row a spec row
source [file join [file dirname [file normalize [info script]]] measure.tcl]

proc fail {message} {
    puts stderr "table: $message"
    exit 1
}

# the [[spec]] rows of a configuration and the files it includes, in order
proc spec_rows {path} {
    if {![file exists $path]} {
        fail "no $path"
    }
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle

    set rows {}
    set row {}
    set in_spec 0
    foreach line $lines {
        set line [string trim $line]
        if {[regexp {^include\s*=\s*"([^"]+)"} $line -> included]} {
            lappend rows {*}[spec_rows $included]
            continue
        }
        if {[regexp {^\[\[?([^\]]+)\]\]?$} $line -> section]} {
            if {$in_spec && [dict size $row]} {
                lappend rows $row
            }
            set in_spec [expr {$section eq "spec"}]
            set row {}
            continue
        }
        if {$in_spec && [regexp {^(\w+)\s*=\s*(.*)$} $line -> key value]} {
            if {$key in {name unit about}} {
                regexp {^"(.*)"$} $value -> value
            }
            dict set row $key $value
        }
    }
    if {$in_spec && [dict size $row]} {
        lappend rows $row
    }
    return $rows
}

proc read_values {path} {
    if {![file exists $path]} {
        fail "no $path"
    }
    set handle [open $path]
    set lines [lrange [split [string trim [read $handle]] \n] 1 end]
    close $handle
    set values {}
    foreach line $lines {
        set fields [split $line ,]
        if {[llength $fields] != 5} {
            fail "unreadable line in $path: $line"
        }
        lassign $fields row where value
        if {$value ne "" && ![string is double -strict $value]} {
            fail "value '$value' of $row at $where in $path is not a number"
        }
        dict lappend values $row [list $where $value]
    }
    return $values
}

proc number {value} {
    return [format %.5g $value]
}

proc span {values} {
    set values [lsort -real $values]
    if {[lindex $values 0] == [lindex $values end]} {
        return [number [lindex $values 0]]
    }
    return "[number [lindex $values 0]] to [number [lindex $values end]]"
}

if {$argc < 2 || $argc % 2} {
    fail "usage: table.tcl CONFIG VALUES_CSV ..."
}
set inputs {}
foreach {config csv} $argv {
    lappend inputs [spec_rows $config] [read_values $csv]
}

set corners {tt slow fast}
puts "| row | limit | worst | at | [join $corners { | }] |"
puts "|---|---|---|---|[string repeat ---| [llength $corners]]"
foreach {rows values} $inputs {
    foreach row $rows {
        set name [dict get $row name]
        set min [expr {[dict exists $row min] ? [dict get $row min] : ""}]
        set max [expr {[dict exists $row max] ? [dict get $row max] : ""}]
        set unit [expr {[dict exists $row unit] ? " ([dict get $row unit])" : ""}]
        set limit [expr {$min ne "" && $max ne "" ? "$min to $max" : ($min ne "" ? "at least $min" : "at most $max")}]
        set label "$name$unit[expr {[dict exists $row stretch] ? ", stretch" : ""}]"

        set measured {}
        set by_corner {}
        if {[dict exists $values $name]} {
            foreach pair [dict get $values $name] {
                lassign $pair where value
                if {$value eq ""} continue
                dict set measured $where $value
                dict lappend by_corner [lindex $where 0] $value
            }
        }
        if {[dict size $measured] == 0} {
            puts "| $label | $limit | not measured | |[string repeat " |" [llength $corners]]"
            continue
        }
        lassign [measure::worst $measured $min $max] where worst
        set cells {}
        foreach corner $corners {
            lappend cells [expr {[dict exists $by_corner $corner] ? [span [dict get $by_corner $corner]] : ""}]
        }
        puts "| $label | $limit | [number $worst] | $where | [join $cells { | }] |"
    }
}
