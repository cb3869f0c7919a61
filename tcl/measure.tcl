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

# the first decision equal to sign after one of the other sign, at or after after, and the
# decision before it
proc measure::first_change {decisions sign after} {
    set previous {}
    foreach decision $decisions {
        lassign $decision time rail value
        if {$time < $after} continue
        if {$previous ne "" && $value == $sign && [lindex $previous 2] != $sign} {
            return [list $decision $previous]
        }
        set previous $decision
    }
    error "no decision changed to $sign"
}

# time and rail of the first decision equal to sign after one of the other sign; the strobe
# before it must lie within step of it, or a fast ramp could report an out-of-limit threshold
proc measure::turn {decisions sign step {after 0}} {
    lassign [measure::first_change $decisions $sign $after] decision previous
    lassign $decision time rail
    set distance [expr {abs($rail - [lindex $previous 1])}]
    if {$distance > $step} {
        error [format "decision at %.9g s follows a strobe %.3f mV away, more than the %.3f mV step" \
            $time [expr {$distance * 1e3}] [expr {$step * 1e3}]]
    }
    return [list $time $rail]
}

proc measure::threshold {decisions sign step {after 0}} {
    return [lindex [measure::turn $decisions $sign $step $after] 1]
}

# falling threshold after after, then the rising threshold after that first low decision, from
# a run that holds hysteresis on from it
proc measure::fall_and_rise {decisions step after} {
    lassign [measure::turn $decisions 0 $step $after] time vfall
    return [list $vfall [measure::threshold $decisions 1 $step $time]]
}

# time of the first decision equal to sign after one of the other sign, on a step of any size
proc measure::change {decisions sign {after 0}} {
    return [lindex [measure::first_change $decisions $sign $after] 0 0]
}

# time and rail of a two-pass search: a coarse pass runs to its first change to sign, and a
# fine pass starts again on the other side of it; the threshold is the fine pass's turn, whose
# strobe before it must lie within step
proc measure::search {decisions sign step {after 0}} {
    return [measure::turn $decisions $sign $step [measure::change $decisions $sign $after]]
}

# fall_and_rise on a run that searches each threshold in two passes
proc measure::search_fall_and_rise {decisions step after} {
    lassign [measure::search $decisions 0 $step $after] time vfall
    return [list $vfall [lindex [measure::search $decisions 1 $step $time] 1]]
}

# change of a node over each compare phase, from lead before p1e falls through freeze to the
# strobe rising through fire; one {time rail change} a strobe with a p1e fall in the clock
# before it. the start is taken ahead of the edge, as p1e and the strobe kick the node while
# they fall.
proc measure::compare_steps {times node p1e strobe rail freeze fire lead} {
    set falls [measure::crossings $times $p1e $freeze fall]
    set found {}
    foreach edge [measure::crossings $times $strobe $fire rise] {
        set start ""
        foreach fall $falls {
            if {$fall >= $edge} break
            set start [expr {$fall - $lead}]
        }
        if {$start eq "" || $start < [lindex $times 0] || $edge - $start > 1e-6} continue
        set change [expr {[measure::value_at $times $node $edge] - [measure::value_at $times $node $start]}]
        lappend found [list $edge [measure::value_at $times $rail $edge] $change]
    }
    return $found
}

# straight line through {time rail change} points, change = slope (rail - centre) + intercept;
# returns {offset slope}, offset being the rail shift that the intercept stands for
proc measure::rail_offset {steps centre} {
    set count [llength $steps]
    set rails {}
    foreach step $steps {
        if {[llength $step] != 3} {
            error "a step is not {time rail change}: $step"
        }
        lassign $step - rail change
        if {![string is double -strict $rail] || ![string is double -strict $change]
                || [regexp -nocase {nan|inf} "$rail $change"]} {
            error "a step holds no number: $step"
        }
        dict set rails $rail 1
    }
    if {[dict size $rails] < 2} {
        error "a line needs steps at two rails at least, not [dict size $rails]"
    }
    set sum_x 0.0
    set sum_y 0.0
    foreach step $steps {
        lassign $step - rail change
        set sum_x [expr {$sum_x + $rail - $centre}]
        set sum_y [expr {$sum_y + $change}]
    }
    set mean_x [expr {$sum_x / $count}]
    set mean_y [expr {$sum_y / $count}]
    set sxx 0.0
    set sxy 0.0
    foreach step $steps {
        lassign $step - rail change
        set x [expr {$rail - $centre - $mean_x}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * ($change - $mean_y)}]
    }
    set slope [expr {$sxy / $sxx}]
    if {$slope == 0} {
        error "the change does not follow the rail"
    }
    set intercept [expr {$mean_y - $slope * $mean_x}]
    return [list [expr {$intercept / $slope}] $slope]
}

# {middle width} of the band where {time rail decision} points turn: the lowest rail with a
# high decision and the highest with a low one. near the turn a comparator with memory can
# alternate, so the band has a width, and its middle is the unbiased turn
proc measure::turn_band {decisions} {
    set lowest_high {}
    set highest_low {}
    foreach decision $decisions {
        if {[llength $decision] != 3} {
            error "a decision is not {time rail decision}: $decision"
        }
        lassign $decision - rail high
        if {![string is double -strict $rail] || [regexp -nocase {nan|inf} $rail] || $high ni {0 1}} {
            error "a decision holds no number: $decision"
        }
        if {$high && ($lowest_high eq "" || $rail < $lowest_high)} {
            set lowest_high $rail
        }
        if {!$high && ($highest_low eq "" || $rail > $highest_low)} {
            set highest_low $rail
        }
    }
    if {$lowest_high eq "" || $highest_low eq ""} {
        error "the decisions do not turn"
    }
    return [list [expr {($lowest_high + $highest_low) / 2.0}] [expr {max(0.0, $highest_low - $lowest_high)}]]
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
