# clocks and seconds of every bench run under a signoff output folder

source [file join [file dirname [file normalize [info script]]] raw.tcl]

namespace eval benchtime {}

# a run folder holds the deck or command that signoff ran, the command line that it wrote as
# it started the run, and the log that the run left when it ended. a fault's folder holds a
# whole signoff run of the patched copy, whose bench runs lie further down.
proc benchtime::run_folders {top} {
    set found {}
    foreach entry [lsort [glob -nocomplain -directory $top -type d *]] {
        set deck [expr {[file exists [file join $entry run.sp]] && [file exists [file join $entry run.log.cmd]]}]
        if {$deck || [file exists [file join $entry command.log.cmd]]} {
            lappend found $entry
        } else {
            lappend found {*}[benchtime::run_folders $entry]
        }
    }
    return $found
}

# simulated time of a deck run in seconds: the last point of its raw file where it wrote one,
# since a run may stop early, or else the stop time of its transient. a stop time that is an
# expression of the deck's parameters gives none.
proc benchtime::simulated {folder} {
    set raws [glob -nocomplain -directory $folder *.raw]
    if {[llength $raws] == 1} {
        return [lindex [raw::vector [raw::read [lindex $raws 0]] time] end]
    }
    set handle [open [file join $folder run.sp]]
    set text [read $handle]
    close $handle
    if {[regexp -line -nocase {^\s*\.?tran\s+\S+\s+\{} $text]} {
        return ""
    }
    if {![regexp -line -nocase {^\s*\.?tran\s+\S+\s+([0-9.eE+-]+)(u|n)?s?(\s|$)} $text -> value unit]} {
        error "no transient stop time in $folder/run.sp"
    }
    return [expr {$value * ($unit eq "u" ? 1e-6 : $unit eq "n" ? 1e-9 : 1.0)}]
}

# one {bench seconds clocks} a run; a command bench has no clocks of its own
proc benchtime::runs {top} {
    set runs {}
    foreach folder [benchtime::run_folders $top] {
        if {[file exists [file join $folder run.log.cmd]]} {
            set start [file mtime [file join $folder run.log.cmd]]
            set log [file join $folder run.log]
            set command 0
        } else {
            set start [file mtime [file join $folder command.log.cmd]]
            set log [file join $folder command.log]
            set command 1
        }
        if {![file exists $log]} {
            error "run $folder has no log"
        }
        set bench [file join {*}[lrange [file split [file dirname $folder]] [llength [file split $top]] end]]
        set clocks ""
        if {!$command} {
            set simulated [benchtime::simulated $folder]
            if {$simulated ne ""} {
                set clocks [expr {round($simulated / 1e-6)}]
            }
        }
        lappend runs [list $bench [expr {[file mtime $log] - $start}] $clocks]
    }
    if {[llength $runs] == 0} {
        error "no bench run under $top"
    }
    return $runs
}

# one row a bench: runs, clocks a run (least and most), seconds in all, seconds a clock
proc benchtime::table {runs} {
    set rows {}
    foreach bench [lsort -unique [lmap run $runs {lindex $run 0}]] {
        set count 0
        set seconds 0
        set clocks {}
        foreach run $runs {
            lassign $run name time clock
            if {$name ne $bench} continue
            incr count
            incr seconds $time
            if {$clock ne ""} {
                lappend clocks $clock
            }
        }
        if {[llength $clocks] == 0} {
            lappend rows [list $bench $count "" $seconds ""]
            continue
        }
        set low [tcl::mathfunc::min {*}$clocks]
        set high [tcl::mathfunc::max {*}$clocks]
        set span [expr {$low == $high ? $low : "$low to $high"}]
        set total [tcl::mathfunc::round [tcl::mathop::+ {*}$clocks]]
        lappend rows [list $bench $count $span $seconds [format %.1f [expr {double($seconds) / $total}]]]
    }
    return $rows
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: benchtime.tcl SIGNOFF_OUTPUT_FOLDER"
        exit 2
    }
    if {[catch {benchtime::table [benchtime::runs [lindex $argv 0]]} rows]} {
        puts stderr "benchtime: $rows"
        exit 1
    }
    puts "| bench | runs | clocks a run | seconds | seconds a clock |"
    puts "|---|---|---|---|---|"
    foreach row $rows {
        puts "| [join $row { | }] |"
    }
}
