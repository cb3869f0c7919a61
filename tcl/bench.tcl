# shared by the benches' post scripts: the run's raw file and its decisions

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl raw.tcl]
source [file join $root tcl measure.tcl]

namespace eval bench {}

proc bench::setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set: run the bench through signoff"
    }
    return $::env($name)
}

proc bench::vectors {name} {
    return [raw::read [file join [bench::setting SIGNOFF_DIR] $name.raw]]
}

# decisions at each strobe: dec read 300 ns after the strobe, before the sequencer samples it
proc bench::decisions {vectors strobe dec rail} {
    set vdd [bench::setting SIGNOFF_VDD]
    set times [raw::vector $vectors time]
    return [measure::decisions $times [raw::vector $vectors $strobe] [raw::vector $vectors $dec] \
        [raw::vector $vectors $rail] [expr {$vdd / 2.0}] [expr {$vdd / 2.0}] 300e-9]
}

# latch runs: decisions against vaz less in, the difference that the latch resolves
proc bench::latch_decisions {vectors} {
    set difference {}
    foreach vaz [raw::vector $vectors v(x1.vaz)] in [raw::vector $vectors v(in)] {
        lappend difference [expr {$vaz - $in}]
    }
    set half [expr {[bench::setting SIGNOFF_VDD] / 2.0}]
    return [measure::decisions [raw::vector $vectors time] [raw::vector $vectors v(strobe)] \
        [raw::vector $vectors v(dec)] $difference $half $half 300e-9]
}

# a post script prints its figures and exits 1 on any error, so no figure is left standing
proc bench::run {body} {
    if {[catch {uplevel #0 $body} message]} {
        puts stderr "measurement failed: $message"
        exit 1
    }
}

# RST_N less half of VDDL, so a release is a rising zero crossing; -1 while VDDL is below floor
proc bench::reset_level {vectors floor} {
    set level {}
    foreach value [raw::vector $vectors v(rst_n)] supply [raw::vector $vectors v(vddl)] {
        lappend level [expr {$supply > $floor ? $value - 0.5 * $supply : -1.0}]
    }
    return $level
}

# runs body in a folder of its own under the run's folder, which stands in for SIGNOFF_DIR
# meanwhile, so that every run of a command bench keeps its files apart
proc bench::in_folder {name body} {
    set folder [bench::setting SIGNOFF_DIR]
    set own [file join $folder $name]
    file mkdir $own
    set saved [pwd]
    cd $own
    set ::env(SIGNOFF_DIR) $own
    set status [catch {uplevel 1 $body} result]
    set ::env(SIGNOFF_DIR) $folder
    cd $saved
    return -code $status $result
}

# command benches: write a deck into the run's folder, run it and return its log
proc bench::spice {name deck} {
    set path [file join [bench::setting SIGNOFF_DIR] $name]
    set handle [open $path.sp w]
    puts $handle $deck
    close $handle
    if {[catch {exec ngspice -b $path.sp >& $path.log} message]} {
        error "ngspice failed on $name.sp: $message"
    }
    set handle [open $path.log]
    set log [read $handle]
    close $handle
    if {[regexp -line {^.*(Error|error:|Timestep too small).*$} $log line]} {
        error "ngspice reported: $line"
    }
    return $log
}

proc bench::finite {value} {
    return [expr {[string is double -strict $value] && ![regexp -nocase {nan|inf} $value]}]
}

# a positive value printed as "name = value" by the deck
proc bench::logged {log name} {
    if {![regexp -line "^$name\\s*=\\s*(\\S+)" $log -> value] || ![bench::finite $value] || $value <= 0} {
        error "no positive value for $name in the ngspice log"
    }
    return $value
}
