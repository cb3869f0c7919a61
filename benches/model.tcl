#!/usr/bin/env tclsh
source [file join [file dirname [file normalize [info script]]] .. tcl bench.tcl]
source [file join $root benches model_blocks.tcl]
source [file join $root benches model_icarus.tcl]

proc fail {message} {
    puts stderr "model: $message"
    exit 1
}

set mode [lindex $argv 0]
if {$mode ni {params agreement falsetrip}} {
    fail "usage: model.tcl params|agreement|falsetrip"
}
if {[catch {
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_TEMP} {
        bench::setting $name
    }
    set seed [expr {[info exists env(SIGNOFF_SEED)] && $env(SIGNOFF_SEED) ne "" ? $env(SIGNOFF_SEED) : 1}]

    set parameters [blocks::parameters]
    icarus::write_parameters $parameters $seed
} message]} {
    fail $message
}
puts "Model parameters from block runs at this corner: AC ratios of the extracted array, the"
puts "noise estimate, a clocked latch run, and a clocked run of clkgen, array, preamp and latch"
puts "on a rail held at the threshold of the AC ratios and 2 mV either side of it"
blocks::report $parameters
set vth_model [dict get $parameters vth_model]

switch -- $mode {
    params {
        # the model's own threshold on a rail falling 10 uV a clock from 1.110 to 1.050 V
        if {[catch {
            set fine [icarus::decisions model_fine {0 1.110 2e-6 1.110 6002e-6 1.050}]
            measure::threshold $fine 0 11e-6 2e-6
        } vfall_model]} {
            fail "model on the fine ramp: $vfall_model"
        }
        puts [format "vfall_model_v = %.6f" $vfall_model]
    }

    agreement {
        # model and transistors on one ramp in the fall bench's circuit, 0.5 mV a clock from
        # 1.0885 V after 4.6 us, the window and step of the fall bench's second pass in one
        # pass; the transistor run ends when the flop takes its first low decision. a threshold
        # outside the window leaves agree_mv unprinted
        set fall_window 4.6e-6
        set fall_step 0.00051
        set ramp_end 38.6e-6
        set ramp [list 0 1.0885 $fall_window 1.0885 $ramp_end 1.0715]
        set control [join [list .control \
            "stop when time > $fall_window when v(q) < \$&logic_half" \
            "stop when time > $ramp_end" \
            "tran 5n $ramp_end" \
            {write fall.raw v(vcore) v(strobe) v(dec)} \
            .endc] \n]
        if {[catch {
            set model [icarus::decisions model_fall $ramp]
            set deck [blocks::deck fall.sp [list vcore "vcore core_src 0 pwl($ramp)"] $control]
            set transistors [bench::decisions [blocks::simulate fall $deck] v(strobe) v(dec) v(vcore)]
        } message]} {
            fail $message
        }
        if {[catch {
            set vfall_ramp_model [measure::threshold $model 0 $fall_step $fall_window]
            set vfall [measure::threshold $transistors 0 $fall_step $fall_window]
        } message]} {
            puts "agree_mv is not measured: $message"
            fail "agree_mv is not measured: $message"
        }
        puts [format "vfall_ramp_model_v = %.6f" $vfall_ramp_model]
        puts [format "vfall_v = %.6f" $vfall]
        puts [format "agree_mv = %.4f" [expr {abs($vfall_ramp_model - $vfall) * 1e3}]]
    }

    falsetrip {
        # 200,000 compares 1 mV above the model's own threshold, noise on
        set rail [expr {$vth_model + 1e-3}]
        set compares 200000
        if {[catch {icarus::falsetrip $vth_model $rail $compares} counts]} {
            fail $counts
        }
        if {[dict get $counts bisection_ok] != 1} {
            fail "with noise off the model does not turn within 10 uV of [format %.6f $vth_model] V"
        }
        if {[dict get $counts compares] != $compares} {
            fail "model_falsetrip made [dict get $counts compares] compares, not $compares"
        }
        puts "The rail is 1 mV above the model's threshold computed from its parameters, and with"
        puts "noise off the model turns within 10 uV of that threshold. The noise is the trip noise"
        puts "estimate at this corner's temperature, drawn afresh at each compare."
        puts "seed = $seed"
        puts [format "rail_v = %.6f" $rail]
        puts "compares = [dict get $counts compares]"
        puts "false_resets = [dict get $counts false_resets]"
    }
}
