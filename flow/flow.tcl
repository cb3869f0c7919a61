set root [file dirname [file dirname [file normalize [info script]]]]
set work [file normalize [expr {$argc > 0 ? [lindex $argv 0] : [file join $root build flow seq]}]]

if {![info exists env(FLOW_HOME)]} {
    puts stderr "flow: FLOW_HOME is not set"
    exit 1
}
file mkdir $work

# the flow's make must not take an outer make's jobs or flags, as under make signoff
foreach name {MAKEFLAGS MFLAGS MAKELEVEL} {
    unset -nocomplain env($name)
}
set log [file join $work flow.log]

# every output of the flow goes under WORK_HOME, none into FLOW_HOME
set command [list make -C $env(FLOW_HOME) \
    DESIGN_CONFIG=[file join $root flow config.mk] \
    WORK_HOME=$work \
    NUM_CORES=2 \
    finish]

if {[catch {exec {*}$command >& $log} message]} {
    puts stderr "flow: the flow failed, see $log"
    if {![catch {open $log} channel]} {
        set lines [split [string trimright [read $channel]] \n]
        close $channel
        puts stderr [join [lrange $lines end-19 end] \n]
    }
    exit 1
}
