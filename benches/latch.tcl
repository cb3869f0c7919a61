source [file join [file dirname [file normalize [info script]]] .. tcl bench.tcl]

bench::run {
    set vectors [bench::vectors latch]

    # the staircase from 4.6 us
    set staircase {}
    foreach decision [bench::latch_decisions $vectors] {
        if {[lindex $decision 0] > 4.6e-6} {
            lappend staircase $decision
        }
    }
    if {[llength $staircase] != 12} {
        error "the staircase gave [llength $staircase] decisions, not 12"
    }
    puts [format "latch_offset_mv = %.4f" [expr {[lindex [measure::turn_band $staircase] 0] * 1e3}]]
}
