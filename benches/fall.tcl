source [file join [file dirname [file normalize [info script]]] .. tcl bench.tcl]

bench::run {
    set vectors [bench::vectors fall]
    set decisions [bench::decisions $vectors v(strobe) v(dec) v(vcore)]

    # the first pass starts at 4.6 us; the second steps 0.5 mV a clock, with room for the edges
    set vfall [lindex [measure::search $decisions 0 0.00051 4.6e-6] 1]
    puts [format "vfall_v = %.6f" $vfall]
}
