source [file join [file dirname [file normalize [info script]]] .. tcl bench.tcl]

bench::run {
    set vectors [bench::vectors powerup]
    set times [raw::vector $vectors time]

    # released: RST_N above half of VDDL, once VDDL can hold a logic level
    set half {}
    foreach value [raw::vector $vectors v(rst_n)] supply [raw::vector $vectors v(vddl)] {
        lappend half [expr {$supply > 0.5 ? $value - 0.5 * $supply : -1.0}]
    }
    set rises [measure::crossings $times $half 0 rise]
    if {[llength $rises] == 0} {
        error "reset was never released"
    }
    set level [measure::value_at $times [raw::vector $vectors v(vcore)] [lindex $rises 0]]
    puts [format "release_rail_v = %.6f" $level]
}
