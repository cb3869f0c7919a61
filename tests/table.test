package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]

proc table {args} {
    global root
    set saved [pwd]
    cd $root
    set status [catch {exec tclsh [file join $root tcl table.tcl] {*}$args} output]
    cd $saved
    return [list $status $output]
}

test table-worst {each row gives its worst corner and the span at each corner} -body {
    lassign [table tests/cases/table.toml tests/cases/table_values.csv] status output
    list $status [lrange [split $output \n] 2 end]
} -result [list 0 [list \
    "| threshold (V) | 1.072 to 1.088 | 1.0742 | slow sample 2 | 1.0795 | 1.0742 to 1.0801 | 1.079 |" \
    "| agreement, stretch | at most 2 | not measured | | | | |" \
    "| gain (dB) | at least 40 | 46.8 | fast | 50.1 |  | 46.8 |"]]

test table-missing-values {a missing csv fails} -body {
    lassign [table tests/cases/table.toml tests/cases/none.csv] status output
    list $status $output
} -result {1 {table: no tests/cases/none.csv}}

test table-bad-value {a value that is not a number fails} -setup {
    set path [makeFile "row,where,value,unit,netlist\nthreshold,tt,1.0x,V,schematic" bad.csv]
} -body {
    lassign [table tests/cases/table.toml $path] status output
    list $status [string match "*is not a number*" $output]
} -result {1 1}

cleanupTests
