package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl benchtime.tcl]
set cases [file join $here cases]

# a signoff output folder: a deck run of 32 clocks that took 320 s, the same deck with a
# raw file of 200 us that took 100 s, and a command run of 45 s
proc output_folder {} {
    global cases
    set top [makeDirectory benchtime_output]
    file delete -force {*}[glob -nocomplain -directory $top *]
    foreach {run seconds deck} {
        spec/step/tt 320 {.tran 5n 32u}
        spec/step/slow 100 {.tran 5n 32u}
        spec/model/tt 45 {}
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
    return $top
}

test benchtime-table {runs, clocks, seconds and seconds a clock of each bench} -body {
    benchtime::table [benchtime::runs [output_folder]]
} -result {{spec/model 1 {} 45 {}} {spec/step 2 {32 to 200} 420 1.8}}

test benchtime-no-log {a run that left no log fails} -body {
    set top [output_folder]
    file delete [file join $top spec step tt run.log]
    benchtime::runs $top
} -returnCodes error -match glob -result {*has no log*}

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
