# block runs that give the real-number model its parameters at one corner

namespace eval blocks {
    variable vref 0.6
    variable cells {clkgen sampler preamp latch}
}

# figures of another bench script at the same corner
proc blocks::script_figures {name} {
    set output [bench::in_folder $name {
        if {[catch {exec tclsh [file join $::root benches $name.tcl] 2>@1} output]} {
            error "benches/$name.tcl failed: $output"
        }
        set output
    }]
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> key value]} {
            if {![bench::finite $value]} {
                error "benches/$name.tcl printed $key = $value"
            }
            dict set figures $key $value
        }
    }
    return $figures
}

proc blocks::figure {figures key} {
    if {![dict exists $figures $key]} {
        error "no $key among [dict keys $figures]"
    }
    return [dict get $figures $key]
}

# a bench deck on this corner's models and netlist: its own models, parameters and the listed
# cells give way to the header and netlist, its control block to the one given unless that is
# empty, and lines whose first word is a key of replace to its value
proc blocks::deck {file replace control} {
    variable cells
    set stdcells [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    set handle [open [file join $::root benches $file]]
    set text [string map {"\n+" " "} [read $handle]]
    close $handle

    set lines [list [lindex [split $text \n] 0] ".include \"[bench::setting SIGNOFF_HEADER]\"" \
        ".include \"[bench::setting SIGNOFF_NETLIST]\""]
    set in_control 0
    foreach line [lrange [split $text \n] 1 end] {
        set first [string tolower [lindex [regexp -inline {\S+} $line] 0]]
        if {$first eq ".control"} { set in_control 1 }
        if {$in_control} {
            if {$first eq ".endc"} { set in_control 0 }
            if {$control eq ""} {
                lappend lines $line
            }
            continue
        }
        if {[dict exists $replace $first]} {
            lappend lines [dict get $replace $first]
            continue
        }
        switch -glob -- $first {
            .lib - .param - .tran - .meas - .save - .end {
                continue
            }
            .include {
                set path [lindex $line 1]
                if {[file rootname [file tail $path]] in $cells} {
                    continue
                }
                if {$path eq "sg13g2_stdcell.spice"} {
                    lappend lines ".include \"$stdcells\""
                } else {
                    lappend lines ".include \"[file normalize [file join $::root benches $path]]\""
                }
            }
            default {
                lappend lines $line
            }
        }
    }
    if {$control ne ""} {
        lappend lines $control
    }
    lappend lines .end
    return [join $lines \n]
}

proc blocks::simulate {name deck} {
    return [bench::in_folder $name {
        bench::spice $name $deck
        bench::vectors $name
    }]
}

proc blocks::control {name vectors stop} {
    return ".control\ntran 5n $stop\nwrite $name.raw $vectors\n.endc"
}

# charge ratios of the extracted array from its AC runs, C_F / C_T at each threshold code
proc blocks::ratios {} {
    set figures [blocks::script_figures ratio]
    set ratios [dict create \
        RailRatio [blocks::figure $figures rail_gain] \
        RailRatioHyst [blocks::figure $figures rail_gain_hyst] \
        RefRatio [blocks::figure $figures reference_gain] \
        RefRatio01 [blocks::figure $figures reference_gain_01] \
        RefRatio10 [blocks::figure $figures reference_gain_10] \
        RefRatio11 [blocks::figure $figures reference_gain_11]]

    # each code parks 7 more units. a gain that does not fall would come from an AC run that
    # also counts the parked units, which sit at VREF in phase 1 as the active ones do.
    dict with ratios {
        if {!($RefRatio > $RefRatio01 && $RefRatio01 > $RefRatio10 && $RefRatio10 > $RefRatio11)} {
            error "reference gains $RefRatio $RefRatio01 $RefRatio10 $RefRatio11 do not fall with the code"
        }
    }
    return $ratios
}

# trip noise estimate at this corner and the preamp's open-loop gain
proc blocks::noise {} {
    set figures [blocks::script_figures noise]
    return [dict create \
        Noise [expr {[blocks::figure $figures trip_noise_uv] * 1e-6}] \
        Gain [blocks::figure $figures preamp_gain]]
}

# the latch alone, with in stepping away from the level that vaz sampled by 50 uV a clock
# from +1 mV to -1 mV. near zero the decisions alternate, as each one leaves a small offset
# of the other sign for the next, so the offset is the middle of that band.
proc blocks::latch {} {
    variable vref
    set clocks 41
    set points [list 0 $vref]
    for {set clock 0} {$clock < $clocks} {incr clock} {
        set step [expr {1e-3 - 50e-6 * $clock}]
        set start [expr {$clock * 1e-6}]
        lappend points [expr {$start + 0.655e-6}] $vref [expr {$start + 0.66e-6}] [expr {$vref - $step}] \
            [expr {$start + 1.155e-6}] [expr {$vref - $step}] [expr {$start + 1.16e-6}] $vref
    }
    set stop [expr {($clocks + 1) * 1e-6 + 0.5e-6}]
    set deck [blocks::deck latch.sp [list vin "vin insrc 0 pwl($points)"] \
        [blocks::control latch "v(strobe) v(dec) v(in) v(x1.vaz)" $stop]]
    set vectors [blocks::simulate latch $deck]

    set decisions [lrange [bench::latch_decisions $vectors] 1 $clocks]
    if {[llength $decisions] != $clocks} {
        error "latch run gave [llength $decisions] decisions, not $clocks"
    }
    if {[lindex $decisions 0 2] != 1 || [lindex $decisions end 2] != 0} {
        error "latch decisions do not turn from high to low within 1 mV"
    }
    lassign [measure::turn_band $decisions] middle width
    return [dict create LatchOffset [expr {-$middle}] latch_band $width]
}

# clkgen, the array, the preamp and the latch on a rail held at a centre, then 2 mV above and
# below it. the top plate's change from the end of phase 1 to the strobe, against the rail,
# gives the rail at which the top plate stays put, and its slope the rail-to-top ratio of the
# clocked circuit, Miller charge included.
proc blocks::trip_run {name centre} {
    set above [expr {$centre + 2e-3}]
    set below [expr {$centre - 2e-3}]
    set rail "vcore core_src 0 pwl(0 $centre 8.7u $centre 8.705u $above 11.7u $above 11.705u $below)"
    set deck [blocks::deck residual.sp [list vcore $rail] \
        [blocks::control $name "v(vcore) v(top) v(out) v(p1e) v(strobe)" 14.6u]]
    set vectors [blocks::simulate $name $deck]

    set vdd [bench::setting SIGNOFF_VDD]
    set times [raw::vector $vectors time]
    set arguments [list [raw::vector $vectors v(p1e)] [raw::vector $vectors v(strobe)] \
        [raw::vector $vectors v(vcore)] [expr {0.5 * $vdd}] [expr {0.1 * $vdd}] 5e-9]
    set top {}
    set out {}
    foreach step [measure::compare_steps $times [raw::vector $vectors v(top)] {*}$arguments] \
            output [measure::compare_steps $times [raw::vector $vectors v(out)] {*}$arguments] {
        if {[lindex $step 0] > 4e-6} {
            lappend top $step
            lappend out $output
        }
    }
    if {[llength $top] != 11} {
        error "$name gave [llength $top] strobes from 4.5 us on, not 11"
    }
    lassign [measure::rail_offset $top $centre] offset top_per_rail
    lassign [measure::rail_offset $out $centre] - chain_gain

    # spread of the five strobes at the centre, in rail volts
    set at_centre {}
    foreach step [lrange $top 0 4] {
        lappend at_centre [expr {[lindex $step 2] / $top_per_rail}]
    }
    set spread [expr {[tcl::mathfunc::max {*}$at_centre] - [tcl::mathfunc::min {*}$at_centre]}]
    return [dict create trip [expr {$centre - $offset}] top_per_rail $top_per_rail \
        chain_gain $chain_gain residual_spread $spread]
}

# the residual in rail volts is the threshold of the AC ratios less the rail at which the top
# plate stays put. the first run is centred on the former; a trip point more than 1 mV away
# from a run's centre is run again centred on it, since the steps must straddle the trip point
# for the Miller charge and the preamp's swing to be those at the trip.
proc blocks::residual {threshold} {
    set centre $threshold
    for {set run 1} {$run <= 4} {incr run} {
        set figures [blocks::trip_run residual$run $centre]
        set trip [dict get $figures trip]
        set moved [expr {$trip - $centre}]
        if {abs($moved) <= 1e-3} {
            dict set figures Residual [expr {$threshold - $trip}]
            dict set figures residual_runs $run
            return $figures
        }
        set centre $trip
    }
    error [format "the top plate's trip point still lay %.3f mV from the centre of the fourth run" [expr {$moved * 1e3}]]
}

# every parameter of the model and the figures that come with them. the threshold and the
# residual run are those of code 00.
proc blocks::parameters {} {
    variable vref
    set parameters [blocks::ratios]
    dict with parameters {
        set threshold [expr {$vref * $RefRatio / $RailRatio}]
    }
    set parameters [dict merge $parameters [blocks::noise] [blocks::latch] [blocks::residual $threshold]]
    dict set parameters vth_ratio $threshold
    dict with parameters {
        dict set parameters vth_model [expr {$threshold - $Residual - $LatchOffset / ($Gain * $RailRatio)}]
    }
    return $parameters
}

proc blocks::report {parameters} {
    dict with parameters {
        puts [format "rail_ratio = %.6f" $RailRatio]
        puts [format "rail_ratio_hyst = %.6f" $RailRatioHyst]
        puts [format "ref_ratio = %.6f" $RefRatio]
        puts [format "ref_ratio_01 = %.6f" $RefRatio01]
        puts [format "ref_ratio_10 = %.6f" $RefRatio10]
        puts [format "ref_ratio_11 = %.6f" $RefRatio11]
        puts [format "vth_ratio_v = %.6f" $vth_ratio]
        puts [format "preamp_gain = %.2f" $Gain]
        puts [format "latch_offset_mv = %.4f" [expr {$LatchOffset * 1e3}]]
        puts [format "latch_band_mv = %.4f" [expr {$latch_band * 1e3}]]
        puts [format "top_per_rail = %.5f" $top_per_rail]
        puts [format "chain_gain = %.3f" $chain_gain]
        puts [format "residual_mv = %.4f" [expr {$Residual * 1e3}]]
        puts [format "residual_spread_uv = %.2f" [expr {$residual_spread * 1e6}]]
        puts "residual_runs = $residual_runs"
        puts [format "noise_uv = %.2f" [expr {$Noise * 1e6}]]
        puts [format "vth_model_v = %.6f" $vth_model]
    }
}
