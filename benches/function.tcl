source [file join [file dirname [file normalize [info script]]] .. tcl bench.tcl]

# reset must be asserted and released at the clocks of the rail pattern in function.sp
set checks {
    11.9e-6 1 "released with the rail at 1.2 V"
    18.9e-6 0 "asserted after the fall to 1.04 V"
    30.5e-6 1 "released after the rise to 1.2 V"
}

bench::run {
    set vectors [bench::vectors function]
    set times [raw::vector $vectors time]
    set reset [bench::reset_level $vectors 0]
    set rail [raw::vector $vectors v(vcore)]
    set ok 1

    puts [format "%6s %10s %9s %4s %6s" clock time_us rail_v dec rst_n]
    set clock 0
    foreach decision [bench::decisions $vectors v(xdut.strobe) v(xdut.dec) v(vcore)] {
        lassign $decision time level value
        set read [expr {$time + 300e-9}]
        set high [expr {[measure::value_at $times $reset $read] > 0}]
        puts [format "%6d %10.3f %9.4f %4d %6d" [incr clock] [expr {$time * 1e6}] $level $value $high]
    }

    foreach {time wanted what} $checks {
        set high [expr {[measure::value_at $times $reset $time] > 0}]
        if {$high != $wanted} {
            puts "missed: reset not $what"
            set ok 0
        }
    }

    # a release below the rising threshold is a failure even if the pattern holds
    foreach time [measure::crossings $times [bench::reset_level $vectors 0.9] 0 rise] {
        set level [measure::value_at $times $rail $time]
        if {$level < 1.0957} {
            puts [format "missed: reset released at a rail of %.4f V" $level]
            set ok 0
        }
    }
    puts "ok = $ok"
}
