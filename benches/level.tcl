source [file join [file dirname [file normalize [info script]]] .. tcl bench.tcl]

bench::run {
    set code [bench::setting SIGNOFF_THR]
    if {![string is double -strict $code] || $code != round($code) || $code < 0 || $code > 3} {
        error "threshold code $code is not 0 to 3"
    }
    set level [expr {1.08 - 0.06 * $code}]
    set vectors [bench::vectors level]
    set decisions [bench::decisions $vectors v(strobe) v(dec) v(vcore)]

    # passes of level.sp: the first falling one from 4.6 us, each second pass at 0.5 mV a clock
    lassign [measure::search_fall_and_rise $decisions 0.00051 4.6e-6] vfall vrise
    puts [format "level_v = %.4f" $level]
    puts [format "vfall_v = %.6f" $vfall]
    puts [format "vrise_v = %.6f" $vrise]
    puts [format "hyst_mv = %.3f" [expr {($vrise - $vfall) * 1e3}]]
    puts [format "vfall_error_mv = %.3f" [expr {($vfall - $level) * 1e3}]]
}
