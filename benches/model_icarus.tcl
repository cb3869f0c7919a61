# the real-number model in Icarus, with the parameters that the block runs wrote

namespace eval icarus {
    variable names {RailRatio RailRatioHyst RefRatio RefRatio01 RefRatio10 RefRatio11 Residual Noise
        Gain LatchOffset}
}

# both testbenches include this file
proc icarus::write_parameters {parameters seed} {
    variable names
    set path [file join [bench::setting SIGNOFF_DIR] model_parameters.svh]
    set handle [open $path w]
    foreach name $names {
        puts $handle [format "localparam real %s = %.9g;" $name [dict get $parameters $name]]
    }
    puts $handle "localparam int Seed = $seed;"
    close $handle
    return $path
}

# compiles and runs a testbench of benches/ against the parameter file of this run
proc icarus::run {name top arguments} {
    set sources [list [file join $::root rtl seq.sv] [file join $::root model resaz_model.sv] \
        [file join $::root benches $top.sv]]
    set include -I[bench::setting SIGNOFF_DIR]
    return [bench::in_folder $name {
        if {[catch {exec iverilog -g2012 $include -o $top.vvp {*}$sources 2>@1} message]} {
            error "iverilog on $top: $message"
        }
        if {[catch {exec vvp -n $top.vvp {*}$arguments 2>@1} output]} {
            error "vvp on $top: $output"
        }
        set output
    }]
}

# decisions of the model with its noise off on a rail given as pwl points
proc icarus::decisions {name points} {
    set ramp [file join [bench::setting SIGNOFF_DIR] $name.txt]
    set handle [open $ramp w]
    foreach {time value} $points {
        puts $handle "$time $value"
    }
    close $handle
    set decisions {}
    foreach line [split [icarus::run $name model_fall [list +ramp=$ramp]] \n] {
        if {[regexp {^decision (\S+) (\S+) ([01])$} $line -> time rail decision]} {
            lappend decisions [list $time $rail $decision]
        }
    }
    # one strobe a microsecond from 0.5 us to the rail's last point
    set strobes [expr {int(floor(([lindex $points end-1] - 0.5e-6) / 1e-6 + 1e-6)) + 1}]
    if {[llength $decisions] != $strobes} {
        error "the model made [llength $decisions] decisions on the rail of $name, not $strobes"
    }
    return $decisions
}

# compares with noise on at a fixed rail; returns the counts that the testbench prints
proc icarus::falsetrip {threshold rail compares} {
    set output [icarus::run falsetrip model_falsetrip \
        [list +threshold=$threshold +rail=$rail +compares=$compares]]
    set counts {}
    foreach key {compares false_resets bisection_ok} {
        if {![regexp -line "^$key = (\\d+)$" $output -> value]} {
            error "model_falsetrip printed no $key: $output"
        }
        dict set counts $key $value
    }
    return $counts
}
