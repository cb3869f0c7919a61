#!/usr/bin/env tclsh
source [file join [file dirname [file normalize [info script]]] .. tcl bench.tcl]

proc fail {message} {
    puts stderr "model: $message"
    exit 1
}

set mode [lindex $argv 0]
if {$mode ni {agreement falsetrip}} {
    fail "usage: model.tcl agreement|falsetrip"
}
foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_TEMP} {
    if {![info exists env($name)]} {
        fail "$name is not set, run this bench through signoff"
    }
}
set folder $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)
set seed [expr {[info exists env(SIGNOFF_SEED)] && $env(SIGNOFF_SEED) ne "" ? $env(SIGNOFF_SEED) : 1}]
set vref 0.6
set model_cells {sampler preamp latch}
set stdcells [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]

# the fall bench reads its threshold on this window and step
set fall_window 7.6e-6
set fall_step 0.00051

# runs body in a folder of its own under the run's folder, which stands in for SIGNOFF_DIR meanwhile
proc in_own_folder {name body} {
    global folder
    set own [file join $folder $name]
    file mkdir $own
    set saved [pwd]
    cd $own
    set ::env(SIGNOFF_DIR) $own
    set status [catch {uplevel 1 $body} result]
    set ::env(SIGNOFF_DIR) $folder
    cd $saved
    if {$status} {
        fail $result
    }
    return $result
}

# figures of another bench script at the same corner
proc script_figures {name} {
    global root
    set output [in_own_folder $name {
        if {[catch {exec tclsh [file join $root benches $name.tcl] 2>@1} output]} {
            error "benches/$name.tcl failed: $output"
        }
        set output
    }]
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> key value]} {
            if {![bench::finite $value]} {
                fail "benches/$name.tcl printed $key = $value"
            }
            dict set figures $key $value
        }
    }
    return $figures
}

proc figure {figures key} {
    if {![dict exists $figures $key]} {
        fail "no $key among [dict keys $figures]"
    }
    return [dict get $figures $key]
}

# a block bench's deck on this corner's models and netlist: its own models, parameters and the
# listed cells give way to the header and netlist, and lines whose first word is a key of
# replace are swapped for its value (an empty value drops the line)
proc bench_deck {file replace control} {
    global root model_cells stdcells env
    set handle [open [file join $root benches $file]]
    set text [string map {"\n+" " "} [read $handle]]
    close $handle

    set lines [list [lindex [split $text \n] 0] ".include \"$env(SIGNOFF_HEADER)\"" ".include \"$env(SIGNOFF_NETLIST)\""]
    set in_control 0
    foreach line [lrange [split $text \n] 1 end] {
        set first [string tolower [lindex [regexp -inline {\S+} $line] 0]]
        if {$first eq ".control"} { set in_control 1 }
        if {$in_control} {
            if {$first eq ".endc"} { set in_control 0 }
            continue
        }
        if {[dict exists $replace $first]} {
            if {[dict get $replace $first] ne ""} {
                lappend lines [dict get $replace $first]
            }
            continue
        }
        switch -glob -- $first {
            .lib - .param - .tran - .meas - .save - .end {
                continue
            }
            .include {
                set path [lindex $line 1]
                set cell [file rootname [file tail $path]]
                if {$cell in $model_cells} {
                    continue
                }
                if {$path eq "sg13g2_stdcell.spice"} {
                    lappend lines ".include \"$stdcells\""
                } else {
                    lappend lines ".include \"[file normalize [file join $root benches $path]]\""
                }
            }
            default {
                lappend lines $line
            }
        }
    }
    lappend lines $control .end
    return [join $lines \n]
}

proc simulate {name deck} {
    return [in_own_folder $name {
        bench::spice $name $deck
        bench::vectors $name
    }]
}

# one {time rail decision difference} a strobe; difference is the latch's input, vaz less in,
# read just before the strobe, and the decision 300 ns after it
proc strobes {vectors rail input vaz} {
    global vdd
    set times [raw::vector $vectors time]
    set found {}
    foreach edge [measure::crossings $times [raw::vector $vectors v(strobe)] [expr {$vdd / 10.0}] rise] {
        set read [expr {$edge + 300e-9}]
        if {$read > [lindex $times end]} break
        set decision [expr {[measure::value_at $times [raw::vector $vectors v(dec)] $read] > $vdd / 2.0}]
        set before [expr {$edge - 1e-9}]
        set difference [expr {[measure::value_at $times [raw::vector $vectors $vaz] $before] \
            - [measure::value_at $times [raw::vector $vectors $input] $before]}]
        lappend found [list $edge [measure::value_at $times [raw::vector $vectors $rail] $edge] $decision $difference]
    }
    return $found
}

# sampler charge ratios, AC
set ratios [script_figures ratio]
set rail_ratio [figure $ratios rail_gain]
set rail_ratio_hyst [figure $ratios rail_gain_hyst]
set ref_ratio [figure $ratios reference_gain]
set vth_ratio [expr {$vref * $ref_ratio / $rail_ratio}]

# trip noise estimate and the preamp's open-loop gain
set noise_figures [script_figures noise]
set noise [expr {[figure $noise_figures trip_noise_uv] * 1e-6}]
set gain [figure $noise_figures preamp_gain]

# latch offset: in steps away from the level that vaz sampled, by 50 uV a clock from
# +1 mV to -1 mV. near zero the decisions alternate, as each one leaves a small offset of
# the other sign for the next, so the offset is the middle of that band.
set clocks 41
set points {0 0.6}
for {set clock 0} {$clock < $clocks} {incr clock} {
    set step [expr {1e-3 - 50e-6 * $clock}]
    set start [expr {$clock * 1e-6}]
    lappend points [expr {$start + 0.655e-6}] 0.6 [expr {$start + 0.66e-6}] [expr {0.6 - $step}] \
        [expr {$start + 1.15e-6}] [expr {0.6 - $step}] [expr {$start + 1.155e-6}] 0.6
}
set stop [expr {($clocks + 1) * 1e-6 + 0.5e-6}]
set deck [bench_deck latch.sp [list vin "vin insrc 0 pwl($points)"] \
    ".control\ntran 0.5n $stop\nlinearize v(strobe) v(dec) v(in) v(x1.vaz)\nwrite latch.raw v(strobe) v(dec) v(in) v(x1.vaz)\n.endc"]
set latch_strobes [lrange [strobes [simulate latch $deck] v(in) v(in) v(x1.vaz)] 1 $clocks]
if {[llength $latch_strobes] != $clocks} {
    fail "latch run gave [llength $latch_strobes] strobes, not $clocks"
}
set lowest_high {}
set highest_low {}
foreach strobe $latch_strobes {
    lassign $strobe - - decision difference
    if {$decision && ($lowest_high eq "" || $difference < $lowest_high)} {
        set lowest_high $difference
    }
    if {!$decision && ($highest_low eq "" || $difference > $highest_low)} {
        set highest_low $difference
    }
}
if {$lowest_high eq "" || $highest_low eq "" || [lindex $latch_strobes 0 2] != 1 || [lindex $latch_strobes end 2] != 0} {
    fail "latch decisions do not turn from high to low within 1 mV"
}
set latch_offset [expr {-($lowest_high + $highest_low) / 2.0}]
set latch_band [expr {max(0.0, $highest_low - $lowest_high)}]

# residual offset: the analog chain on the array with its own clocks, the rail falling through
# the threshold by 1 mV a clock within 6 mV of it and by 3 mV a clock out to 21 mV, and the
# latch input read at each strobe
set points {}
foreach {time offset} {0 21e-3 6u 21e-3 11u 6e-3 23u -6e-3 28u -21e-3 29u -21e-3} {
    lappend points $time [format %.6f [expr {$vth_ratio + $offset}]]
}
set rail "vcore core_src 0 pwl($points)"
set deck [bench_deck fall.sp [list vcore $rail] \
    ".control\ntran 5n 29u\nlinearize v(vcore) v(strobe) v(dec) v(out) v(xcomp.vaz)\nwrite chain.raw v(vcore) v(strobe) v(dec) v(out) v(xcomp.vaz)\n.endc"]
set chain {}
foreach strobe [strobes [simulate chain $deck] v(vcore) v(out) v(xcomp.vaz)] {
    if {[lindex $strobe 0] > 6.2e-6} {
        lappend chain $strobe
    }
}
set zero {}
for {set index 1} {$index < [llength $chain]} {incr index} {
    lassign [lindex $chain [expr {$index - 1}]] - rail_above - above
    lassign [lindex $chain $index] - rail_below - below
    if {$above > 0 && $below <= 0} {
        set slope [expr {($above - $below) / ($rail_above - $rail_below)}]
        set zero [expr {$rail_below - $below / $slope}]
        break
    }
}
if {$zero eq ""} {
    fail "the latch input never crosses zero on the chain's ramp"
}
foreach strobe $chain {
    lassign $strobe time - decision difference
    if {abs($difference + $latch_offset) > 1e-3 && $decision != ($difference + $latch_offset > 0)} {
        fail [format "chain decision at %.3g s is %d with %.3f mV at the latch" $time $decision [expr {$difference * 1e3}]]
    }
}
set vtrip [expr {$zero - $latch_offset / $slope}]
set residual [expr {$vth_ratio - $vtrip - $latch_offset / ($gain * $rail_ratio)}]

# the model's own threshold, hysteresis released and noise off
set vth_model [expr {$vref * $ref_ratio / $rail_ratio - $residual - $latch_offset / ($gain * $rail_ratio)}]

puts "Model parameters from block runs at this corner: AC ratios of the extracted array, the"
puts "noise estimate, a clocked latch run, and the clocked analog chain on a ramp through the threshold"
puts [format "rail_ratio = %.6f" $rail_ratio]
puts [format "rail_ratio_hyst = %.6f" $rail_ratio_hyst]
puts [format "ref_ratio = %.6f" $ref_ratio]
puts [format "vth_ratio_v = %.6f" $vth_ratio]
puts [format "preamp_gain = %.2f" $gain]
puts [format "latch_offset_mv = %.4f" [expr {$latch_offset * 1e3}]]
puts [format "latch_band_mv = %.4f" [expr {$latch_band * 1e3}]]
puts [format "chain_gain = %.3f" $slope]
puts [format "residual_mv = %.4f" [expr {$residual * 1e3}]]
puts [format "noise_uv = %.2f" [expr {$noise * 1e6}]]
puts [format "vth_model_v = %.6f" $vth_model]

proc icarus {name top defines arguments} {
    global root
    set sources [list [file join $root rtl seq.sv] [file join $root model resaz_model.sv] [file join $root benches $top.sv]]
    set options {}
    dict for {key value} $defines {
        lappend options -P$top.$key=$value
    }
    return [in_own_folder $name {
        if {[catch {exec iverilog -g2012 -o $top.vvp {*}$options {*}$sources 2>@1} message]} {
            error "iverilog on $top: $message"
        }
        if {[catch {exec vvp -n $top.vvp {*}$arguments 2>@1} output]} {
            error "vvp on $top: $output"
        }
        set output
    }]
}

set parameters [dict create RailRatio $rail_ratio RailRatioHyst $rail_ratio_hyst RefRatio $ref_ratio \
    Residual $residual Gain $gain LatchOffset $latch_offset]

# decisions of the model with noise off on a rail given as pwl points
proc model_decisions {name points} {
    global folder parameters
    set ramp_file [file join $folder $name.txt]
    set handle [open $ramp_file w]
    foreach {time value} $points {
        puts $handle "$time $value"
    }
    close $handle
    set output [icarus $name model_fall [dict merge $parameters {Noise 0.0}] [list +ramp=$ramp_file]]
    set decisions {}
    foreach line [split $output \n] {
        if {[regexp {^decision (\S+) (\S+) ([01])$} $line -> time rail decision]} {
            lappend decisions [list $time $rail $decision]
        }
    }
    if {[llength $decisions] < 50} {
        fail "the model made [llength $decisions] decisions on the rail of $name"
    }
    return $decisions
}

if {$mode eq "agreement"} {
    # the model's own threshold on a rail falling 10 uV a clock from 1.110 to 1.050 V
    set fine [model_decisions model_fine {0 1.110 2e-6 1.110 6002e-6 1.050}]
    if {[catch {measure::threshold $fine 0 11e-6 2e-6} vfall_model]} {
        fail "model on the fine ramp: $vfall_model"
    }
    puts [format "vfall_model_v = %.6f" $vfall_model]

    # model and transistors on the fall bench's own rail; a threshold outside its slow window
    # leaves agree_mv unprinted, and the row unmeasured
    set handle [open [file join $root benches fall.sp]]
    set text [read $handle]
    close $handle
    if {![regexp -line {^vcore\s+\S+\s+\S+\s+pwl\(([^)]*)\)} $text -> ramp]} {
        fail "no vcore pwl in benches/fall.sp"
    }
    set coarse [model_decisions model_fall [string map {u e-6} $ramp]]
    set deck [bench_deck fall.sp {} ".control\ntran 5n 57u\nlinearize v(vcore) v(strobe) v(dec)\nwrite fall.raw v(vcore) v(strobe) v(dec)\n.endc"]
    set transistors [bench::decisions [simulate fall $deck] v(strobe) v(dec) v(vcore)]
    set status [catch {
        set vfall_ramp_model [measure::threshold $coarse 0 $fall_step $fall_window]
        set vfall [measure::threshold $transistors 0 $fall_step $fall_window]
    } message]
    if {$status} {
        puts "agree_mv is not measured: $message"
        puts stderr "model: agree_mv is not measured: $message"
        exit 0
    }
    puts [format "vfall_ramp_model_v = %.6f" $vfall_ramp_model]
    puts [format "vfall_v = %.6f" $vfall]
    puts [format "agree_mv = %.4f" [expr {abs($vfall_ramp_model - $vfall) * 1e3}]]
} else {
    # 200,000 compares 1 mV above the model's own threshold, noise on
    set rail [expr {$vth_model + 1e-3}]
    set compares 200000
    set output [icarus falsetrip model_falsetrip [dict merge $parameters [list Noise $noise Seed $seed]] \
        [list +threshold=$vth_model +rail=$rail +compares=$compares]]
    foreach key {compares false_resets bisection_ok} {
        if {![regexp -line "^$key = (\\d+)$" $output -> value($key)]} {
            fail "model_falsetrip printed no $key: $output"
        }
    }
    if {$value(bisection_ok) != 1} {
        fail "with noise off the model does not turn within 10 uV of [format %.6f $vth_model] V"
    }
    if {$value(compares) != $compares} {
        fail "model_falsetrip made $value(compares) compares, not $compares"
    }
    puts "The rail is 1 mV above the model's threshold computed from its parameters, and with"
    puts "noise off the model turns within 10 uV of that threshold. The noise is the trip noise"
    puts "estimate at this corner's temperature, drawn afresh at each compare."
    puts "seed = $seed"
    puts [format "rail_v = %.6f" $rail]
    puts "compares = $value(compares)"
    puts "false_resets = $value(false_resets)"
}
