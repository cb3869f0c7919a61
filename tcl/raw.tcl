# ngspice raw files, ascii or binary, real data only

namespace eval raw {
    namespace export read
}

proc raw::read {path} {
    if {![file readable $path]} {
        error "raw file $path is missing"
    }
    set file [open $path rb]
    set header [dict create]
    set names {}
    set format ""
    while {[gets $file line] >= 0} {
        set line [string trimright $line "\r"]
        if {$line in {Binary: Values:}} {
            set format [string trimright $line :]
            break
        }
        if {[regexp {^([A-Za-z. ]+):\s*(.*)$} $line -> key value]} {
            dict set header $key $value
            if {$key eq "Variables" && $value eq ""} {
                set count [raw::number $header {No. Variables}]
                for {set index 0} {$index < $count} {incr index} {
                    if {[gets $file line] < 0 || [llength $line] < 2} {
                        close $file
                        error "raw file $path: variable list ends early"
                    }
                    lappend names [string tolower [lindex $line 1]]
                }
            }
        }
    }
    if {$format eq ""} {
        close $file
        error "raw file $path has no data section"
    }
    if {![string match *real* [dict get $header Flags]]} {
        close $file
        error "raw file $path holds complex data, which this reader does not take"
    }
    set count [llength $names]
    set points [raw::number $header {No. Points}]
    if {$count == 0 || $points == 0} {
        close $file
        error "raw file $path holds no points"
    }

    if {$format eq "Binary"} {
        set data [::read $file]
        close $file
        set wanted [expr {8 * $count * $points}]
        if {[string length $data] < $wanted} {
            error "raw file $path is truncated: [string length $data] of $wanted bytes"
        }
        binary scan $data q[expr {$count * $points}] flat
    } else {
        set flat {}
        set text [::read $file]
        close $file
        set flat [regexp -all -inline {\S+} $text]
        # every point starts with its index
        set wanted [expr {($count + 1) * $points}]
        if {[llength $flat] < $wanted} {
            error "raw file $path is truncated: [llength $flat] of $wanted values"
        }
        set values {}
        for {set point 0} {$point < $points} {incr point} {
            set base [expr {$point * ($count + 1)}]
            if {[lindex $flat $base] != $point} {
                error "raw file $path: point $point is out of order"
            }
            foreach word [lrange $flat [expr {$base + 1}] [expr {$base + $count}]] {
                if {![string is double -strict $word]} {
                    error "raw file $path: '$word' is not a number"
                }
                lappend values [expr {double($word)}]
            }
        }
        set flat $values
    }

    set vectors [dict create]
    for {set index 0} {$index < $count} {incr index} {
        set vector {}
        for {set at $index} {$at < [llength $flat]} {incr at $count} {
            lappend vector [lindex $flat $at]
        }
        dict set vectors [lindex $names $index] $vector
    }
    return $vectors
}

proc raw::number {header key} {
    if {![dict exists $header $key] || ![string is integer -strict [dict get $header $key]]} {
        error "raw file header has no '$key'"
    }
    return [dict get $header $key]
}

proc raw::vector {vectors name} {
    set name [string tolower $name]
    if {![dict exists $vectors $name]} {
        error "raw file has no vector $name (it has [join [dict keys $vectors] {, }])"
    }
    return [dict get $vectors $name]
}
