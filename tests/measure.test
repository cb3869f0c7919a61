package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl raw.tcl]
source [file join $here .. tcl measure.tcl]
set cases [file join $here cases]

proc near {a b {tolerance 1e-12}} {
    expr {abs($a - $b) <= $tolerance}
}

# a binary copy of an ascii case, cut to keep bytes if asked
proc binary_copy {source keep} {
    set vectors [raw::read $source]
    set names [dict keys $vectors]
    set points [llength [dict get $vectors [lindex $names 0]]]
    set path [makeFile {} [file tail $source].bin]
    set file [open $path wb]
    puts $file "Title: binary copy\nPlotname: Transient Analysis\nFlags: real"
    puts $file "No. Variables: [llength $names]\nNo. Points: $points\nVariables:"
    foreach name $names index [lsearch -all $names *] {
        puts $file "\t$index\t$name\tvoltage"
    }
    puts $file "Binary:"
    set data ""
    for {set point 0} {$point < $points} {incr point} {
        foreach name $names {
            append data [binary format q [lindex [dict get $vectors $name] $point]]
        }
    }
    if {$keep ne ""} {
        set data [string range $data 0 [expr {$keep - 1}]]
    }
    puts -nonewline $file $data
    close $file
    return $path
}

test raw-ascii {ascii raw file is read point by point} -body {
    set vectors [raw::read [file join $cases step.txt]]
    list [dict keys $vectors] [dict get $vectors v(a)]
} -result {{time v(a)} {0.0 0.0 1.0 1.0}}

test raw-binary {binary raw file gives the same vectors} -body {
    set vectors [raw::read [binary_copy [file join $cases ramp.txt] ""]]
    dict get $vectors v(vcore)
} -result {1.2 1.1 1.0}

test raw-truncated-ascii {a truncated ascii raw file fails} -body {
    raw::read [file join $cases truncated.txt]
} -returnCodes error -match glob -result {*truncated*}

test raw-truncated-binary {a truncated binary raw file fails} -body {
    raw::read [binary_copy [file join $cases ramp.txt] 40]
} -returnCodes error -match glob -result {*truncated*}

test raw-missing {a missing raw file fails} -body {
    raw::read [file join $cases nothing.txt]
} -returnCodes error -match glob -result {*missing*}

test raw-garbled {a value that is no number fails} -body {
    set path [makeFile [string map {1.000000000000000e+00 1.0x} [tcltest::viewFile [file join $cases step.txt]]] garbled.txt]
    raw::read $path
} -returnCodes error -match glob -result {*not a number*}

test raw-no-vector {asking for an absent vector fails} -body {
    raw::vector [raw::read [file join $cases step.txt]] v(b)
} -returnCodes error -match glob -result {*no vector v(b)*}

test crossing-step {a step crosses half way at its known time} -body {
    set vectors [raw::read [file join $cases step.txt]]
    set found [measure::crossings [dict get $vectors time] [dict get $vectors v(a)] 0.5 rise]
    list [llength $found] [near [lindex $found 0] 1.0005e-6 1e-15]
} -result {1 1}

test crossing-edge {a rising step has no falling crossing} -body {
    set vectors [raw::read [file join $cases step.txt]]
    measure::crossings [dict get $vectors time] [dict get $vectors v(a)] 0.5 fall
} -result {}

test crossing-ramp {a falling ramp crosses 1.080 V at 120 us} -body {
    set vectors [raw::read [file join $cases ramp.txt]]
    set found [measure::crossings [dict get $vectors time] [dict get $vectors v(vcore)] 1.080 both]
    near [lindex $found 0] 120e-6 1e-12
} -result 1

test value-at {value of the ramp at 150 us} -body {
    set vectors [raw::read [file join $cases ramp.txt]]
    near [measure::value_at [dict get $vectors time] [dict get $vectors v(vcore)] 150e-6] 1.05 1e-12
} -result 1

test value-outside {a time outside the run fails} -body {
    set vectors [raw::read [file join $cases ramp.txt]]
    measure::value_at [dict get $vectors time] [dict get $vectors v(vcore)] 300e-6
} -returnCodes error -match glob -result {*outside the run*}

# strobes every 1 us on a rail falling 0.5 mV a clock, then rising; the comparator trips at 1.08025 V
proc clocked_rail {start steps per_clock} {
    set times {}
    set strobe {}
    set dec {}
    set rail {}
    set level $start
    for {set clock 0} {$clock < $steps} {incr clock} {
        set base [expr {$clock * 1e-6}]
        foreach offset {0 0.1e-6 0.11e-6 0.5e-6 0.9e-6} high {0 0 1 1 1} {
            lappend times [expr {$base + $offset}]
            lappend strobe [expr {$high ? 3.3 : 0.0}]
            lappend rail $level
        }
        set decided [expr {$level > 1.08025 ? 3.3 : 0.0}]
        lappend dec {*}[lrepeat 5 $decided]
        set level [expr {$level + $per_clock}]
    }
    return [list $times $strobe $dec $rail]
}

test threshold-fall {falling threshold is the rail at the first low decision} -body {
    lassign [clocked_rail 1.0850 30 -0.0005] times strobe dec rail
    set decisions [measure::decisions $times $strobe $dec $rail 1.65 1.65 0.3e-6]
    near [measure::threshold $decisions 0 0.00051] 1.0800 1e-9
} -result 1

test threshold-sign {the rising threshold is not the falling one} -body {
    lassign [clocked_rail 1.0750 30 0.0005] times strobe dec rail
    set decisions [measure::decisions $times $strobe $dec $rail 1.65 1.65 0.3e-6]
    near [measure::threshold $decisions 1 0.00051] 1.0805 1e-9
} -result 1

test threshold-none {no change of decision fails} -body {
    lassign [clocked_rail 1.0750 30 0.0005] times strobe dec rail
    set decisions [measure::decisions $times $strobe $dec $rail 1.65 1.65 0.3e-6]
    measure::threshold $decisions 0 0.00051
} -returnCodes error -match glob -result {*no decision changed*}

test threshold-fast-ramp {a change after a 5 mV step fails} -body {
    lassign [clocked_rail 1.0920 10 -0.005] times strobe dec rail
    set decisions [measure::decisions $times $strobe $dec $rail 1.65 1.65 0.3e-6]
    measure::threshold $decisions 0 0.00051
} -returnCodes error -match glob -result {*more than the*}

# decisions of a level run: 0.5 mV a clock down through 1.08025 V, two clocks held, 8 mV up in
# two clocks and 0.5 mV a clock up through rising, with hysteresis held from the first low
proc level_run {rising} {
    set decisions {}
    set time 0.5e-6
    set rail 1.0850
    set low 0
    while {!$low} {
        set low [expr {$rail < 1.08025}]
        lappend decisions [list $time $rail [expr {!$low}]]
        set time [expr {$time + 1e-6}]
        set rail [expr {$rail - 0.0005}]
    }
    set rail [expr {$rail + 0.0005}]
    foreach step {0 0 0.004 0.004} {
        set rail [expr {$rail + $step}]
        lappend decisions [list $time $rail [expr {$rail > $rising}]]
        set time [expr {$time + 1e-6}]
    }
    for {set clock 0} {$clock < 40} {incr clock} {
        set rail [expr {$rail + 0.0005}]
        lappend decisions [list $time $rail [expr {$rail > $rising}]]
        set time [expr {$time + 1e-6}]
    }
    return $decisions
}

test fall-and-rise {falling threshold, then the rising one after the first low decision} -body {
    lassign [measure::fall_and_rise [level_run 1.09575] 0.00051 0] vfall vrise
    list [near $vfall 1.0800 1e-9] [near $vrise 1.0960 1e-9]
} -result {1 1}

test fall-and-rise-fast {a rising threshold inside the 8 mV rise fails} -body {
    measure::fall_and_rise [level_run 1.0835] 0.00051 0
} -returnCodes error -match glob -result {*more than the*}

# decisions of a two-pass level run: 2 mV a clock down from 1.0885 V to the first low
# decision, again from 2.25 mV above that strobe at 0.5 mV a clock, two clocks held, 8 mV up in
# two clocks, 2 mV a clock up to the first high decision and again from 2.25 mV below it at
# 0.5 mV a clock, with hysteresis held from the first low of the second pass
proc search_run {falling rising} {
    set decisions {}
    set time 0.5e-6
    set threshold $falling
    set rail 1.0885
    foreach {sign step} {0 -0.002 0 -0.0005 1 0.002 1 0.0005} {
        if {$step == 0.002} {
            foreach move {0 0 0.004 0.004} {
                set rail [expr {$rail + $move}]
                lappend decisions [list $time $rail [expr {$rail > $threshold}]]
                set time [expr {$time + 1e-6}]
            }
        } elseif {abs($step) == 0.0005} {
            set rail [expr {$rail - 5.5 * $step}]
        }
        while 1 {
            set rail [expr {$rail + $step}]
            set value [expr {$rail > $threshold}]
            lappend decisions [list $time $rail $value]
            set time [expr {$time + 1e-6}]
            if {$value == $sign} break
        }
        if {$step == -0.0005} {
            set threshold $rising
        }
    }
    return $decisions
}

test search-fall {the falling threshold is the second pass's first low decision} -body {
    near [lindex [measure::search [search_run 1.08015 1.09575] 0 0.00051] 1] 1.07975 1e-9
} -result 1

test search-fall-and-rise {both thresholds from their second passes} -body {
    lassign [measure::search_fall_and_rise [search_run 1.07915 1.09485] 0.00051 0] vfall vrise
    list [near $vfall 1.07875 1e-9] [near $vrise 1.0950 1e-9]
} -result {1 1}

test search-one-pass {a run with one pass has no second change and fails} -body {
    lassign [clocked_rail 1.0850 30 -0.0005] times strobe dec rail
    set decisions [measure::decisions $times $strobe $dec $rail 1.65 1.65 0.3e-6]
    measure::search $decisions 0 0.00051
} -returnCodes error -match glob -result {*no decision changed*}

# one clock a microsecond: p1e falls at 0.45 us, the strobe rises at 0.95 us, and the node
# moves by change over the compare phase on a rail that steps each clock, after a kick of
# 1 mV at the p1e fall that the start 5 ns ahead of it must miss
proc compare_clocks {rails changes} {
    set times {}
    set p1e {}
    set strobe {}
    set node {}
    set rail {}
    set level 0.6
    foreach value $rails change $changes clock [lsearch -all $rails *] {
        set base [expr {$clock * 1e-6}]
        foreach offset {0 0.447e-6 0.4495e-6 0.4505e-6 0.46e-6 0.94e-6 0.96e-6} \
                phase {1 1 1 0 0 0 0} kick {0 0 1 1 0 0 0} fire {0 0 0 0 0 0 1} {
            lappend times [expr {$base + $offset}]
            lappend p1e [expr {$phase ? 3.3 : 0.0}]
            lappend strobe [expr {$fire ? 3.3 : 0.0}]
            set moved [expr {$phase ? 0.0 : $change * max(0.0, min(1.0, ($offset - 0.46e-6) / 0.48e-6))}]
            lappend node [expr {$level + $moved - 1e-3 * $kick}]
            lappend rail $value
        }
    }
    return [list $times $p1e $strobe $node $rail]
}

test compare-steps {the node's change from the p1e fall to the strobe, clock by clock} -body {
    lassign [compare_clocks {1.08 1.082 1.078} {1e-4 3e-4 -1e-4}] times p1e strobe node rail
    set found {}
    foreach step [measure::compare_steps $times $node $p1e $strobe $rail 1.65 0.33 5e-9] {
        lassign $step time level change
        lappend found [format "%.3f %.4f %.6f" [expr {$time * 1e6}] $level $change]
    }
    set found
} -result {{0.942 1.0800 0.000100} {1.942 1.0820 0.000300} {2.942 1.0780 -0.000100}}

test compare-steps-order {a strobe before the first p1e fall gives no step} -body {
    set times {0 0.2e-6 0.22e-6 0.44e-6 0.46e-6 0.9e-6}
    set p1e {3.3 3.3 3.3 3.3 0 0}
    set strobe {0 0 3.3 3.3 3.3 3.3}
    set node {0.6 0.6 0.6 0.6 0.61 0.61}
    measure::compare_steps $times $node $p1e $strobe $node 1.65 0.33 5e-9
} -result {}

test rail-offset {a line 0.1 V/V that reads 2 mV high at the centre} -body {
    set steps {}
    foreach rail {1.078 1.080 1.080 1.082} {
        lappend steps [list 0 $rail [expr {0.1 * ($rail - 1.080) + 0.0002}]]
    }
    lassign [measure::rail_offset $steps 1.080] offset slope
    list [near $offset 0.002 1e-12] [near $slope 0.1 1e-9]
} -result {1 1}

test rail-offset-sign {a change below the line reads the rail low} -body {
    set steps {}
    foreach rail {1.082 1.078 1.080} {
        lappend steps [list 0 $rail [expr {0.25 * ($rail - 1.080) - 0.0001}]]
    }
    lassign [measure::rail_offset $steps 1.080] offset slope
    list [near $offset -0.0004 1e-12] [near $slope 0.25 1e-9]
} -result {1 1}

test rail-offset-one-rail {steps at one rail alone fail} -body {
    measure::rail_offset {{0 1.08 1e-4} {1 1.08 2e-4}} 1.08
} -returnCodes error -match glob -result {*two rails*}

test rail-offset-garbled {a step with no number fails} -body {
    measure::rail_offset {{0 1.08 1e-4} {1 1.082 nan}} 1.08
} -returnCodes error -match glob -result {*no number*}

test turn-band {a clean turn at -0.2 mV reads its middle} -body {
    set decisions {}
    foreach difference {-0.0011 -0.0005 0.0001 0.0007 0.0004 -0.0002 -0.0008} {
        lappend decisions [list 0 $difference [expr {$difference > -0.0002}]]
    }
    lassign [measure::turn_band $decisions] middle width
    list [near $middle -0.00005 1e-12] [near $width 0 1e-12]
} -result {1 1}

test turn-band-memory {alternating decisions near the turn give a band and its middle} -body {
    set decisions {{0 0.0004 1} {1 0.0001 0} {2 0.0002 1} {3 -0.0001 1} {4 -0.0003 0}}
    lassign [measure::turn_band $decisions] middle width
    list [near $middle 0.0000 1e-12] [near $width 0.0002 1e-12]
} -result {1 1}

test turn-band-none {decisions of one sign fail} -body {
    measure::turn_band {{0 0.001 1} {1 -0.001 1}}
} -returnCodes error -match glob -result {*do not turn*}

test turn-band-garbled {a decision with no number fails} -body {
    measure::turn_band {{0 0.001 1} {1 nan 0}}
} -returnCodes error -match glob -result {*no number*}

test worst-order {worst of two corners, both orders} -body {
    list [measure::worst {tt 1.081 slow 1.087} 1.072 1.088] [measure::worst {slow 1.087 tt 1.081} 1.072 1.088]
} -result {{slow 1.087} {slow 1.087}}

test worst-low {worst of two corners against a minimum only} -body {
    list [measure::worst {fast 70 tt 65} 60 ""] [measure::worst {tt 65 fast 70} 60 ""]
} -result {{tt 65} {tt 65}}

test worst-missing {a corner without a value fails} -body {
    measure::worst {tt 1.08 slow {}} 1.072 1.088
} -returnCodes error -match glob -result {*no value*}

cleanupTests
