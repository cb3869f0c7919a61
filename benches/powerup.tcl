source [file join [file dirname [file normalize [info script]]] .. tcl bench.tcl]

bench::run {
    set vectors [bench::vectors powerup]
    set times [raw::vector $vectors time]

    # released: RST_N above half of VDDL, once VDDL can hold a logic level
    set rises [measure::crossings $times [bench::reset_level $vectors 0.5] 0 rise]
    if {[llength $rises] == 0} {
        error "reset was never released"
    }
    set level [measure::value_at $times [raw::vector $vectors v(vcore)] [lindex $rises 0]]
    puts [format "release_rail_v = %.6f" $level]
}
