#!/usr/bin/env tclsh
source [file join [file dirname [file normalize [info script]]] .. tcl bench.tcl]
package require json

proc metrics {work stage} {
    set path [file join $work logs ihp-sg13g2 seq base $stage.json]
    if {![file exists $path]} {
        error "the flow left no metrics at $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return [json::json2dict $text]
}

proc metric {values name} {
    if {![dict exists $values $name]} {
        error "metric $name is missing"
    }
    set value [dict get $values $name]
    if {![bench::finite $value]} {
        error "metric $name is not a number: $value"
    }
    return $value
}

bench::run {
    set work [file join [bench::setting SIGNOFF_DIR] flow]

    if {[catch {exec tclsh [file join $root flow flow.tcl] $work 2>@ stderr} message]} {
        error "the flow failed: $message"
    }

    # timing of the routed block, extracted, worst over both corners
    set final [metrics $work 6_report]
    set setup [metric $final finish__timing__setup__ws]
    set hold [metric $final finish__timing__hold__ws]

    # detailed routing: drc markers and nets that still break the antenna rule
    set route [metrics $work 5_2_route]
    set drc [metric $route detailedroute__route__drc_errors]
    set antenna [metric $route detailedroute__antenna__violating__nets]
    if {![string is integer -strict $drc] || ![string is integer -strict $antenna]} {
        error "violation counts are not whole numbers: $drc and $antenna"
    }

    puts "setup_slack_ns = $setup"
    puts "hold_slack_ns = $hold"
    puts "route_violations = [expr {$drc + $antenna}]"
}
