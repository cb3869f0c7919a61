# crossings, values at a time, decisions at the strobe, worst of corners

namespace eval measure {}

# times where values cross level; edge is rise, fall or both
proc measure::crossings {times values level edge} {
    if {$edge ni {rise fall both}} {
        error "edge must be rise, fall or both, not $edge"
    }
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "crossings need two vectors of equal length, at least two points"
    }
    set found {}
    set previous_time [lindex $times 0]
    set previous [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        set rising [expr {$previous < $level && $value >= $level}]
        set falling [expr {$previous > $level && $value <= $level}]
        if {($rising && $edge ne "fall") || ($falling && $edge ne "rise")} {
            set share [expr {($level - $previous) / double($value - $previous)}]
            lappend found [expr {$previous_time + $share * ($time - $previous_time)}]
        }
        set previous_time $time
        set previous $value
    }
    return $found
}

proc measure::value_at {times values time} {
    if {$time < [lindex $times 0] || $time > [lindex $times end]} {
        error "time $time lies outside the run ([lindex $times 0] to [lindex $times end])"
    }
    set low 0
    set high [expr {[llength $times] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $time} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set start [lindex $times $low]
    set span [expr {[lindex $times $high] - $start}]
    if {$span <= 0} {
        return [lindex $values $low]
    }
    set share [expr {($time - $start) / $span}]
    return [expr {[lindex $values $low] + $share * ([lindex $values $high] - [lindex $values $low])}]
}

# one {time rail decision} for each rising strobe; dec is read a fixed time after the strobe
proc measure::decisions {times strobe dec rail strobe_level dec_level read_after} {
    set found {}
    foreach edge [measure::crossings $times $strobe $strobe_level rise] {
        set read [expr {$edge + $read_after}]
        if {$read > [lindex $times end]} break
        set level [measure::value_at $times $dec $read]
        lappend found [list $edge [measure::value_at $times $rail $edge] [expr {$level > $dec_level}]]
    }
    return $found
}

# rail at the first decision equal to sign after one of the other sign; the strobe before it
# must lie within step of it, or a fast ramp could report an out-of-limit threshold
proc measure::threshold {decisions sign step {after 0}} {
    set previous {}
    foreach decision $decisions {
        lassign $decision time rail value
        if {$time < $after} continue
        if {$previous ne "" && $value == $sign && [lindex $previous 2] != $sign} {
            set distance [expr {abs($rail - [lindex $previous 1])}]
            if {$distance > $step} {
                error [format "decision at %.9g s follows a strobe %.3f mV away, more than the %.3f mV step" \
                    $time [expr {$distance * 1e3}] [expr {$step * 1e3}]]
            }
            return $rail
        }
        set previous $decision
    }
    error "no decision changed to $sign"
}

# the corner whose value is farthest outside or nearest to the limits
proc measure::worst {figures min max} {
    if {[dict size $figures] == 0} {
        error "no corner to take the worst of"
    }
    set worst {}
    dict for {corner value} $figures {
        if {![string is double -strict $value]} {
            error "corner $corner has no value"
        }
        set margin Inf
        if {$min ne ""} { set margin [expr {min($margin, $value - $min)}] }
        if {$max ne ""} { set margin [expr {min($margin, $max - $value)}] }
        if {$worst eq "" || $margin < [lindex $worst 2]} {
            set worst [list $corner $value $margin]
        }
    }
    return [lrange $worst 0 1]
}
