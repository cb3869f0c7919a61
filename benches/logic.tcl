#!/usr/bin/env tclsh
set root [file dirname [file dirname [file normalize [info script]]]]

proc fail {message} {
    puts stderr "logic: $message"
    exit 1
}

if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq ""} {
    fail "SIGNOFF_DIR is not set, run this bench through signoff"
}
set folder [file join $env(SIGNOFF_DIR) logic]
file delete -force $folder
file mkdir $folder

# top module and sources of each run
set runs {
    bench {logic_bench tests/logic/logic_bench.sv tests/logic/seq_checker.sv model/resaz_model.sv rtl/seq.sv}
    reset {reset_test tests/logic/reset_test.sv rtl/seq.sv}
}

# the stimulus is fixed, so each run makes exactly this many checks whatever the sequencer does
set planned {
    bench {compared_clocks 34977 por_checks 228 scenario_checks 2919}
    reset {reset_samples 14000}
}
set results {bench failures reset reset_unknowns}

proc tail {path} {
    if {[catch {open $path} handle]} {
        return ""
    }
    set lines [split [string trimright [read $handle]] "\n"]
    close $handle
    return [join [lrange $lines end-9 end] "\n"]
}

proc tool {log args} {
    if {[catch {exec {*}$args >& $log} message]} {
        fail "[file tail [lindex $args 0]] failed ($message):\n[tail $log]"
    }
    set handle [open $log]
    set text [read $handle]
    close $handle
    if {[regexp -line -nocase {^.*(sorry|error).*$} $text line]} {
        fail "[file tail [lindex $args 0]] reported: $line"
    }
    return $text
}

proc count {run text name} {
    set values [regexp -all -inline -line "^$name = (\\d+)\$" $text]
    if {[llength $values] != 2} {
        fail "$run printed [expr {[llength $values] / 2}] lines '$name = N', not one"
    }
    return [lindex $values 1]
}

set figures {}
dict for {run files} $runs {
    set top [lindex $files 0]
    set sources {}
    foreach path [lrange $files 1 end] {
        lappend sources [file join $root $path]
    }
    set program [file join $folder $run.vvp]
    tool [file join $folder $run.compile.log] iverilog -g2012 -o $program -s $top {*}$sources
    set text [tool [file join $folder $run.log] vvp -n $program]

    dict for {name expected} [dict get $planned $run] {
        set made [count $run $text $name]
        if {$made != $expected} {
            fail "$run made $made of $expected planned $name"
        }
        dict set figures $name $made
    }
    set name [dict get $results $run]
    dict set figures $name [count $run $text $name]

    # the first failures, and what the bench measured on the way
    set shown 0
    foreach line [split $text "\n"] {
        if {[string match "FAIL *" $line]} {
            if {[incr shown] <= 20} {
                puts "$run: $line"
            }
        } elseif {$line ne "" && ![string match "*=*" $line] && ![string match "*\$finish*" $line]} {
            puts "$run: $line"
        }
    }
    if {$shown > 20} {
        puts "$run: [expr {$shown - 20}] more failures in [file join $folder $run.log]"
    }
}

foreach name {compared_clocks por_checks scenario_checks failures reset_samples reset_unknowns} {
    puts "$name = [dict get $figures $name]"
}
