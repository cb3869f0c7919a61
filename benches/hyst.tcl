source [file join [file dirname [file normalize [info script]]] .. tcl bench.tcl]

bench::run {
    set vectors [bench::vectors hyst]
    set decisions [bench::decisions $vectors v(xdut.strobe) v(xdut.dec) v(vcore)]

    # passes of hyst.sp: the first falling one from 12 us, each second pass at 0.5 mV a clock
    lassign [measure::search_fall_and_rise $decisions 0.00051 12e-6] vfall vrise
    puts [format "vfall_v = %.6f" $vfall]
    puts [format "vrise_v = %.6f" $vrise]
    puts [format "hyst_mv = %.3f" [expr {($vrise - $vfall) * 1e3}]]

    # where RST_N moves, for the datasheet's lag figures
    set times [raw::vector $vectors time]
    set rail [raw::vector $vectors v(vcore)]
    set level [bench::reset_level $vectors 0]
    set start 12e-6
    foreach {name edge} {rst_fall_v fall rst_rise_v rise} {
        set found {}
        foreach crossing [measure::crossings $times $level 0 $edge] {
            if {$crossing > $start} {
                set found $crossing
                break
            }
        }

        # the deck stops at the release, so a run that ends without one fails here
        if {$found eq ""} {
            error [format "RST_N does not %s after %g us" $edge [expr {$start * 1e6}]]
        }
        puts [format "$name = %.6f" [measure::value_at $times $rail $found]]
        set start $found
    }
}
