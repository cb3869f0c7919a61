package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl benchtime.tcl]
set cases [file join $here cases]

# a signoff output folder: a deck run of 32 clocks that took 320 s, the same deck with a
# raw file of 200 us that took 100 s, and a command run of 45 s, alone and in a fault's run
proc output_folder {} {
    global cases
    set top [makeDirectory benchtime_output]
    file delete -force {*}[glob -nocomplain -directory $top *]
    foreach {run seconds deck} {
        spec/step/tt 320 {.tran 5n 32u}
        spec/step/slow 100 {.tran 5n 32u}
        spec/model/tt 45 {}
        faults/planted/run/spec/model/tt 45 {}
    } {
        set folder [file join $top $run]
        file mkdir $folder
        set start 1700000000
        if {$deck eq ""} {
            set started [file join $folder command.log.cmd]
            set log [file join $folder command.log]
        } else {
            set started [file join $folder run.log.cmd]
            set log [file join $folder run.log]
            set handle [open [file join $folder run.sp] w]
            puts $handle "step bench\n$deck\n.end"
            close $handle
        }
        foreach path [list $started $log] time [list $start [expr {$start + $seconds}]] {
            close [open $path w]
            file mtime $path $time
        }
    }
    file copy [file join $cases ramp.txt] [file join $top spec step slow run.raw]

    # a fault's signoff run, with its own log, around a run of the patched copy
    foreach name {run.log.cmd run.log} {
        close [open [file join $top faults planted $name] w]
    }
    return $top
}

test benchtime-table {runs, clocks, seconds and seconds a clock of each bench} -body {
    benchtime::table [benchtime::runs [output_folder]]
} -result {{faults/planted/run/spec/model 1 {} 45 {}} {spec/model 1 {} 45 {}} {spec/step 2 {32 to 200} 420 1.8}}

test benchtime-no-log {a run that left no log fails} -body {
    set top [output_folder]
    file delete [file join $top spec step tt run.log]
    benchtime::runs $top
} -returnCodes error -match glob -result {*has no log*}

test benchtime-stop-options {a transient with a start time and a step limit gives its stop time} -body {
    set top [output_folder]
    set handle [open [file join $top spec step tt run.sp] w]
    puts $handle "step bench\n.tran 0.1n 1.6u 0 0.5n\n.end"
    close $handle
    lindex [benchtime::table [benchtime::runs $top]] end
} -result {spec/step 2 {2 to 200} 420 2.1}

test benchtime-stop-expression {a stop time set by the deck's parameters gives no clocks} -body {
    set top [output_folder]
    set handle [open [file join $top spec step tt run.sp] w]
    puts $handle "step bench\n.tran {tramp/2000} {2*tramp+thold} 0 {tramp/500} uic\n.end"
    close $handle
    lindex [benchtime::table [benchtime::runs $top]] end
} -result {spec/step 2 200 420 2.1}

test benchtime-no-stop {a deck with no transient stop time fails} -body {
    set top [output_folder]
    set handle [open [file join $top spec step tt run.sp] w]
    puts $handle "step bench\n.op\n.end"
    close $handle
    benchtime::runs $top
} -returnCodes error -match glob -result {*no transient stop time*}

test benchtime-empty {a folder with no run fails} -body {
    benchtime::runs [makeDirectory benchtime_empty]
} -returnCodes error -match glob -result {*no bench run*}

cleanupTests
