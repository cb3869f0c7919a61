source [file join [file dirname [file normalize [info script]]] .. tcl bench.tcl]

bench::run {
    set vectors [bench::vectors hyst]
    set decisions [bench::decisions $vectors v(xdut.strobe) v(xdut.dec) v(vcore)]

    # windows of hyst.sp: falling from 28 us, rising from 70 us
    set vfall [measure::threshold $decisions 0 0.00051 28e-6]
    set vrise [measure::threshold $decisions 1 0.00051 70e-6]
    puts [format "vfall_v = %.6f" $vfall]
    puts [format "vrise_v = %.6f" $vrise]
    puts [format "hyst_mv = %.3f" [expr {($vrise - $vfall) * 1e3}]]

    # where RST_N moves, for the datasheet's lag figures
    set times [raw::vector $vectors time]
    set rail [raw::vector $vectors v(vcore)]
    set level [bench::reset_level $vectors 0]
    set falls [measure::crossings $times $level 0 fall]
    set rises [measure::crossings $times $level 0 rise]
    foreach edge $falls {
        if {$edge > 28e-6} {
            puts [format "rst_fall_v = %.6f" [measure::value_at $times $rail $edge]]
            break
        }
    }
    foreach edge $rises {
        if {$edge > 70e-6} {
            puts [format "rst_rise_v = %.6f" [measure::value_at $times $rail $edge]]
            break
        }
    }
}
