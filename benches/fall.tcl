source [file join [file dirname [file normalize [info script]]] .. tcl bench.tcl]

bench::run {
    set vectors [bench::vectors fall]
    set decisions [bench::decisions $vectors v(strobe) v(dec) v(vcore)]

    # the slow window starts at 7.6 us; a step of 0.5 mV a clock, with room for the edges
    set vfall [measure::threshold $decisions 0 0.00051 7.6e-6]
    puts [format "vfall_v = %.6f" $vfall]
}
