package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]
set guard [file join $root build sim osdi_guard.so]
set scratch [file join $root build guard]
set benches {clkgen latch pm}
set reltols {5e-5 2e-4}

# three simulations at most, as the machine is shared
set most_at_once 3

proc need {} {
    foreach tool {signoff ngspice} {
        if {[auto_execok $tool] eq ""} {
            error "$tool is not installed"
        }
    }
    if {![file exists $::guard]} {
        error "no guard library at $::guard: run make guard"
    }
}

# runs start as slots free up; a bench's stock run, once done, queues its two reltol runs
proc run_all {keys} {
    global results pending queue
    set results [dict create]
    set queue $keys
    set pending [llength $keys]
    set running 0
    while {$pending > 0} {
        while {$running < $::most_at_once && [llength $queue] > 0} {
            set queue [lassign $queue key]
            start $key
            incr running
        }
        vwait ::finished
        incr running -1
    }
    return $results
}

proc preload {how} {
    if {$how eq "with"} {
        return [list env LD_PRELOAD=$::guard]
    }
    return [list env -u LD_PRELOAD]
}

proc start {key} {
    lassign $key bench how
    set out [file join $::scratch $bench-$how]
    if {$how in {with without}} {
        set command [list {*}[preload $how] signoff sim signoff/resaz.toml $bench --corner tt -j 1 --out $out]
    } else {
        set command [list {*}[preload without] -C $out ngspice -b run.sp]
    }
    set channel [open |[list {*}$command 2>@1] r]
    fconfigure $channel -blocking 0
    set logs [expr {$how in {with without} ? [file join $out spec $bench tt] : $out}]
    dict set ::results $key [dict create out $out logs $logs output "" status ""]
    fileevent $channel readable [list collect $channel $key]
}

proc collect {channel key} {
    dict with ::results $key {
        append output [read $channel]
    }
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : $message}]
    }
    dict set ::results $key status $status
    lassign $key bench how
    if {$how ni {with without}} {
        set out [dict get $::results $key out]
        set file [open [file join $out run.log] w]
        puts -nonewline $file [dict get $::results $key output]
        close $file
        if {$status eq "0" && [catch {post $bench $out} message]} {
            dict set ::results $key status "post script: $message"
        }
    }
    if {$how eq "without" && $status eq "0"} {
        foreach reltol $::reltols {
            if {[catch {copy_deck $bench $reltol} message]} {
                dict set ::results [list $bench reltol$reltol] [dict create out "" logs "" output "" status $message]
            } else {
                lappend ::queue [list $bench reltol$reltol]
                incr ::pending
            }
        }
    }
    incr ::pending -1
    set ::finished $key
}

# the stock deck of a bench as signoff wrote it, at another reltol
proc copy_deck {bench reltol} {
    set from [file join $::scratch $bench-without]
    set to [file join $::scratch $bench-reltol$reltol]
    file delete -force $to
    file mkdir $to
    file copy [file join $from spice .spiceinit] $to
    file copy [file join $from spec $bench tt cells.spice] $to
    set file [open [file join $from spec $bench tt run.sp]]
    set deck [read $file]
    close $file
    if {[regsub -all {reltol=1e-4} $deck reltol=$reltol deck] == 0} {
        error "no reltol=1e-4 in the deck of $bench"
    }
    set file [open [file join $to run.sp] w]
    puts -nonewline $file $deck
    close $file
}

# the bench's post script on a copied deck's run, as signoff ran it on the stock run
proc post {bench out} {
    set recorded [file join $::scratch $bench-without spec $bench tt post.log.cmd]
    if {![file exists $recorded]} {
        return
    }
    set file [open $recorded]
    set line [string trim [read $file]]
    close $file
    if {![regexp {^cd \S+ && bash -e -o pipefail -c '([^']+)'$} $line -> command]} {
        error "post command not understood: $line"
    }
    set saved [array get ::env]
    set ::env(SIGNOFF_DIR) $out
    set ::env(SIGNOFF_VDD) 3.3
    set status [catch {exec bash -e -o pipefail -c "cd $::root && $command" > [file join $out post.log] 2>@1} message]
    array unset ::env SIGNOFF_*
    array set ::env $saved
    if {$status} {
        error $message
    }
}

# every "name = number" line of a run's logs, in order
proc figures {run} {
    set found {}
    set logs [glob -nocomplain -directory [dict get $run logs] run.log post.log]
    if {[llength $logs] == 0} {
        error "no run log in [dict get $run logs]"
    }
    foreach path [lsort $logs] {
        set file [open $path]
        foreach line [split [read $file] \n] {
            if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s|$)} $line -> name value]} {
                dict lappend found $name $value
            }
        }
        close $file
    }
    return $found
}

# one unit in the seventh significant digit: ngspice keeps a measure's result to seven digits,
# so two results that differ by no more than that are the same to its resolution
proc resolution {value} {
    if {$value == 0} {
        return 0.0
    }
    return [expr {10.0 ** (floor(log10(abs($value))) - 6)}]
}

# a figure passes when the guard moves it by at most half of what stock ngspice moves it
# when reltol is halved or doubled, that is by less than the run's own accuracy, or by no
# more than the resolution of the printed result
proc compare {bench} {
    set runs [bench_runs]
    set figures {}
    foreach how [list without with {*}[lmap reltol $::reltols {string cat reltol $reltol}]] {
        set key [list $bench $how]
        if {![dict exists $runs $key]} {
            error "$bench has no $how run"
        }
        set run [dict get $runs $key]
        if {[dict get $run status] ne "0"} {
            error "$bench $how failed ([dict get $run status]): [string trim [string range [dict get $run output] end-2000 end]]"
        }
        dict set figures $how [figures $run]
    }
    set stock [dict get $figures without]
    set guarded [dict get $figures with]
    if {[dict size $stock] == 0} {
        error "$bench printed no figures without the guard"
    }

    set differences {}
    dict for {name values} $stock {
        if {![dict exists $guarded $name]} {
            lappend differences "$name missing with the guard"
            continue
        }
        if {[llength [dict get $guarded $name]] != [llength $values]} {
            lappend differences "$name printed [llength $values] times without the guard, [llength [dict get $guarded $name]] with it"
            continue
        }
        foreach stock_value $values guard_value [dict get $guarded $name] index [lsearch -all $values *] {
            if {$guard_value eq $stock_value} {
                continue
            }
            set unit [expr {max([resolution $stock_value], [resolution $guard_value])}]
            if {abs($guard_value - $stock_value) <= 1.000001 * $unit} {
                continue
            }
            set spread 0.0
            foreach reltol $::reltols {
                set other [dict get $figures reltol$reltol]
                if {[dict exists $other $name] && [llength [dict get $other $name]] == [llength $values]} {
                    set spread [expr {max($spread, abs([lindex [dict get $other $name] $index] - $stock_value))}]
                }
            }
            if {abs($guard_value - $stock_value) > 0.5 * $spread} {
                lappend differences "$name $stock_value without the guard, $guard_value with it, reltol moves it by $spread"
            }
        }
    }
    if {[llength $differences] > 0} {
        error [join $differences "; "]
    }
    return [dict size $stock]
}

# a plain deck with the kit's OSDI models loaded as signoff loads them for the benches
proc run_deck {name preload} {
    set folder [file join $::scratch $name-$preload]
    file delete -force $folder
    file mkdir $folder
    set file [open [file join $::cases $name.sp]]
    set deck [string map [list @PDK_ROOT@ $::env(PDK_ROOT)] [read $file]]
    close $file
    set file [open [file join $folder $name.sp] w]
    puts -nonewline $file $deck
    close $file
    set osdi [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi]
    set file [open [file join $folder .spiceinit] w]
    puts $file "set num_threads=1\nset ng_nomodcheck"
    foreach model {mosvar psp103 psp103_nqs r3_cmc} {
        puts $file "osdi [file join $osdi $model.osdi]"
    }
    close $file

    if {$preload eq "with"} {
        set environment [list env LD_PRELOAD=$::guard]
    } else {
        set environment [list env -u LD_PRELOAD]
    }
    set status 0
    set home [pwd]
    cd $folder
    if {[catch {exec {*}$environment ngspice -b $name.sp 2>@1} log options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : $log}]
    }
    cd $home
    return [list $status $log]
}

# the bench runs all start on the first comparison, three at a time
proc bench_runs {} {
    if {[info exists ::runs]} {
        return $::runs
    }
    set keys {}
    foreach bench $::benches {
        lappend keys [list $bench without] [list $bench with]
    }
    set started [clock milliseconds]
    set home [pwd]
    cd $::root
    try {
        set ::runs [run_all $keys]
    } finally {
        cd $home
    }
    puts "guard: [dict size $::runs] runs in [expr {([clock milliseconds] - $started) / 1000.0}] s"
    return $::runs
}

foreach bench $benches {
    test guard-same-$bench "$bench figures with the guard agree with stock ngspice" -body {
        need
        expr {[compare $bench] > 0}
    } -result 1
}

test guard-held-stock {a drain held at 5 V runs on stock ngspice} -body {
    need
    lindex [run_deck guard_held without] 0
} -result 0

test guard-held {a drain held at 5 V fails the run with the guard, naming the node} -body {
    need
    lassign [run_deck guard_held with] status log
    list [expr {$status != 0}] [regexp {osdi_guard: accepted operating point changed: node 1 \(terminal D of n\.xm1\.nsg13_hv_nmos\) clamped} $log]
} -result {1 1}

test guard-edge {a time point accepted at the clamp fails the run, naming the node and the time} -body {
    need
    lassign [run_deck guard_edge with] status log
    list [expr {$status != 0}] [regexp {osdi_guard: accepted time point at time 1e-08 s changed: node 1 \(terminal D of n\.xm1\.nsg13_hv_nmos\) clamped from 4\.8003 to 4\.8 V} $log]
} -result {1 1}

cleanupTests
