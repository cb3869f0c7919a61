package require tcltest
namespace import ::tcltest::*

namespace eval rules {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable script [file join $root layout rules.py]
    variable folder [file join $root build rules cases]
    variable drawn 0
}

proc rules::python {} {
    if {![info exists ::env(PYTHON_EXE)] || $::env(PYTHON_EXE) eq ""} {
        error "PYTHON_EXE is not set"
    }
    return $::env(PYTHON_EXE)
}

# exit code and output of a command, failing only if it could not be started
proc rules::run {args} {
    set status [catch {exec {*}$args 2>@1} output options]
    if {!$status} {
        return [list 0 $output]
    }
    set code [dict get $options -errorcode]
    if {[lindex $code 0] ne "CHILDSTATUS"} {
        error $output
    }
    regsub {\n?child process exited abnormally$} $output "" output
    return [list [lindex $code 2] $output]
}

# drawn afresh once a run, so that a stale case never hides a broken drawing script
proc rules::layout {name} {
    variable folder
    variable drawn
    if {!$drawn} {
        file delete -force $folder
        lassign [run [python] [file join $::rules::root tests cases rules_layouts.py] $folder] code output
        if {$code != 0} {
            error "rules_layouts.py failed: $output"
        }
        set drawn 1
    }
    return [file join $folder $name.gds]
}

proc rules::check {args} {
    variable script
    run [python] $script {*}$args
}

# exit code, the lines that are neither clean nor empty, and the verdict
proc rules::findings {args} {
    lassign [check {*}$args] code output
    set found {}
    set verdict ""
    foreach line [split $output \n] {
        if {[regexp {^rules: (PASS|FAIL)} $line -> verdict]} {
            continue
        }
        if {[regexp {^(\S+)\s+(\S+)\s+violated\s+(\d+) } $line -> rule layer count]} {
            lappend found [list $rule $layer violated $count]
        } elseif {[regexp {^(\S+)\s+(\S+)\s+not-run\s} $line -> rule layer]} {
            lappend found [list $rule $layer not-run]
        }
    }
    list $code $found $verdict
}

test rules-python {PYTHON_EXE is set and has the klayout module} -body {
    lindex [rules::run [rules::python] -c "import klayout.db"] 0
} -result 0

test rules-table {the layer table agrees with the kit's layer map} -body {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set map [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech klayout tech sg13g2.lyp]
    set code {
import re, sys
import xml.etree.ElementTree as tree
sys.path.insert(0, sys.argv[1])
import rules
kit = set()
for entry in tree.parse(sys.argv[2]).getroot().iter("properties"):
    name, source = entry.findtext("name") or "", entry.findtext("source") or ""
    found = re.match(r"(\d+)/(\d+)", source)
    if found and "." in name:
        kit.add((name, int(found.group(1)), int(found.group(2))))
numbers = {number for number, purposes in rules.LAYERS.values()}
table = {(f"{base}.{purpose}", number, datatype)
         for base, (number, purposes) in rules.LAYERS.items()
         for datatype, purpose in purposes.items()}
difference = sorted(table ^ {entry for entry in kit if entry[1] in numbers})
print("\n".join(map(str, difference)) or "agrees")
    }
    rules::run [rules::python] -c $code [file join $rules::root layout] $map
} -result {0 agrees}

test rules-clean {the clean layout passes every rule} -body {
    rules::findings [rules::layout clean]
} -result {0 {} PASS}

test rules-lu-b {n+ 20.01 um from a tie fails LU.b, 20.00 um passes} -body {
    rules::findings [rules::layout lu_b]
} -result {1 {{LU.b Activ violated 1}} FAIL}

test rules-lu-b-contact {p+ without a contact is no substrate tie} -body {
    rules::findings [rules::layout lu_b_uncontacted]
} -result {1 {{LU.b Activ violated 1}} FAIL}

test rules-m1-e {0.21 um beside a 0.31 um Metal1 line fails M1.e} -body {
    rules::findings [rules::layout m1_e]
} -result {1 {{M1.e Metal1 violated 1}} FAIL}

test rules-mn-e-metal2 {0.23 um beside a 0.40 um Metal2 line fails Mn.e} -body {
    rules::findings [rules::layout mn_e_metal2]
} -result {1 {{Mn.e Metal2 violated 1}} FAIL}

test rules-mn-e-metal3 {0.23 um beside a 0.40 um Metal3 line fails Mn.e} -body {
    rules::findings [rules::layout mn_e_metal3]
} -result {1 {{Mn.e Metal3 violated 1}} FAIL}

test rules-mn-e-metal4 {0.23 um beside a 0.40 um Metal4 line fails Mn.e} -body {
    rules::findings [rules::layout mn_e_metal4]
} -result {1 {{Mn.e Metal4 violated 1}} FAIL}

test rules-mn-e-metal5 {0.23 um beside a 0.40 um Metal5 line fails Mn.e} -body {
    rules::findings [rules::layout mn_e_metal5]
} -result {1 {{Mn.e Metal5 violated 1}} FAIL}

test rules-m1-f {0.59 um beside a 10.01 um Metal1 plate fails M1.f only} -body {
    rules::findings [rules::layout m1_f]
} -result {1 {{M1.f Metal1 violated 1}} FAIL}

test rules-mn-f {0.59 um beside a 10.01 um Metal2 plate fails Mn.f only} -body {
    rules::findings [rules::layout mn_f]
} -result {1 {{Mn.f Metal2 violated 1}} FAIL}

test rules-tm2-br {4.99 um beside a 5.01 um TopMetal2 line fails TM2.bR} -body {
    rules::findings [rules::layout tm2_br]
} -result {1 {{TM2.bR TopMetal2 violated 1}} FAIL}

test rules-empty {a layout with no Metal2 is empty on Metal2 and passes} -body {
    lassign [rules::check [rules::layout metal1_only]] code output
    list $code [regexp -line {^Mn\.e\s+Metal2\s+empty\s} $output] [lindex [split $output \n] end]
} -result {0 1 {rules: PASS on metal1_only, 2 clean, 10 empty, 0 violated, 0 not run}}

test rules-text-only {Metal2 drawn as text only is not measured} -body {
    rules::findings [rules::layout text_only]
} -result {2 {{Mn.e Metal2 not-run} {Mn.f Metal2 not-run}} FAIL}

test rules-unknown-datatype {Metal3 on a datatype the table does not know is not measured} -body {
    rules::findings [rules::layout unknown_datatype]
} -result {2 {{Mn.e Metal3 not-run} {Mn.f Metal3 not-run}} FAIL}

test rules-pin-only {Metal4 pins with nothing drawn are not measured} -body {
    rules::findings [rules::layout pin_only]
} -result {2 {{Mn.e Metal4 not-run} {Mn.f Metal4 not-run}} FAIL}

test rules-activ-datatype {Activ on an unknown datatype stops LU.b} -body {
    rules::findings [rules::layout activ_datatype]
} -result {2 {{LU.b Activ not-run}} FAIL}

test rules-unknown-name {a layer name missing from the table fails} -body {
    set code {
import sys
sys.path.insert(0, sys.argv[1])
import rules
for name, purpose in (("Metal9", "drawing"), ("Metal2", "fill")):
    try:
        rules.datatype_of(name, purpose)
    except rules.LayerError as error:
        print(error)
    }
    rules::run [rules::python] -c $code [file join $rules::root layout]
} -result {0 {unknown layer name Metal9 in the layer table
unknown layer name Metal2.fill in the layer table}}

test rules-missing-file {a missing GDS fails} -body {
    rules::layout clean
    rules::check [file join $rules::folder nothing.gds]
} -match glob -result {2 {rules: cannot read *nothing.gds*rules: FAIL, not run}}

test rules-not-gds {a file that is no GDS fails} -body {
    set path [file join $rules::folder junk.gds]
    rules::layout clean
    set file [open $path w]
    puts $file "not a layout"
    close $file
    rules::check $path
} -match glob -result {2 {rules: cannot read *unknown format*rules: FAIL, not run}}

test rules-missing-cell {a top cell that is not there fails} -body {
    rules::check [rules::layout clean] --cell nocell
} -match glob -result {2 {rules: no cell nocell in *rules: FAIL, not run}}

test rules-two-tops {two top cells without --cell fail} -body {
    rules::check [rules::layout two_tops]
} -match glob -result {2 {rules: *has 2 top cells*give --cell*rules: FAIL, not run}}

test rules-cell-option {--cell picks one of two top cells} -body {
    lindex [rules::findings [rules::layout two_tops] --cell first] 0
} -result 0

cleanupTests
