#!/usr/bin/env tclsh
source [file join [file dirname [file normalize [info script]]] .. tcl bench.tcl]

proc fail {message} {
    puts stderr "ratio: $message"
    exit 1
}

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD} {
    if {![info exists env($name)]} {
        fail "$name is not set, run this bench through signoff"
    }
}
set vdd $env(SIGNOFF_VDD)
set vref 0.6
set ideal [expr {126.0 / 70.0 * $vref}]
set codes {01 10 11}

# coupling from top to each bottom-plate group outside the units and to each switch drive,
# summed from the netlist's plain capacitors. the units are cap_cmim instances and are not
# counted.
proc coupling {netlist} {
    set handle [open $netlist]
    set text [read $handle]
    close $handle
    set text [string map {"\n+" " "} $text]

    set seen {}
    set total {bottom_rail 0.0 bottom_hyst 0.0 bottom_ref 0.0 bottom_a 0.0 bottom_b 0.0
        p1 0.0 p2 0.0 hs 0.0 hc 0.0 aref 0.0 avss 0.0 bref 0.0 bvss 0.0}
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} [string tolower $line]]
        if {[llength $fields] < 3 || [string index [lindex $fields 0] 0] in {* .}} {
            continue
        }
        foreach node [lrange $fields 1 2] {
            dict set seen $node 1
        }
        if {[string index [lindex $fields 0] 0] ne "c"} {
            continue
        }
        lassign $fields name a b value
        set pair [lsort [list $a $b]]
        foreach group [dict keys $total] {
            if {$pair eq [lsort [list top $group]]} {
                dict set total $group [expr {[dict get $total $group] + [spice_value $value]}]
            }
        }
    }
    foreach node [concat top [dict keys $total]] {
        if {![dict exists $seen $node]} {
            fail "net $node is not in $netlist"
        }
    }
    return $total
}

proc spice_value {text} {
    set scale {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    if {![regexp {^([-+0-9.eE]+)(meg|[tgkmunpfa])?[a-z]*$} $text -> number suffix]} {
        fail "capacitor value $text not understood"
    }
    if {$suffix eq ""} {
        return [expr {double($number)}]
    }
    return [expr {$number * [dict get $scale $suffix]}]
}

# reference runs of the other codes. a parked group is held on its vss switch: it sits on
# vref in the circuit, and either is an ac ground.
set code_runs {}
foreach code $codes {
    lassign [split $code ""] park_b park_a
    foreach {group parked} [list a $park_a b $park_b] {
        append code_runs "alter v${group}ref dc=[expr {$parked ? 0 : $vdd}]\n"
        append code_runs "alter v${group}vss dc=[expr {$parked ? $vdd : 0}]\n"
    }
    append code_runs "ac lin 1 10k 10k\n"
    append code_runs "let reference_gain_$code = mag(v(top))\n"
    append code_runs "print reference_gain_$code\n"
}

# top held near its autozero level through 1 Tohm; at 10 kHz that is 250000 times the
# array's own impedance, and it loads both phases alike
set deck [string map [list @HEADER@ $env(SIGNOFF_HEADER) @NETLIST@ $env(SIGNOFF_NETLIST) @VDD@ $vdd @VREF@ $vref \
    @CODES@ $code_runs] {sampler charge ratio
.include "@HEADER@"
.include "@NETLIST@"

vvref vref 0 dc @VREF@ ac 1
vvcore vcore 0 dc 1.08 ac 0
vp1 p1 0 @VDD@
vp2 p2 0 0
vhs hs 0 @VDD@
vhc hc 0 0
varef aref 0 @VDD@
vavss avss 0 0
vbref bref 0 @VDD@
vbvss bvss 0 0
vhold hold 0 @VREF@
rhold hold top 1e12
xsampler 0 vcore vref top p1 p2 hs hc aref avss bref bvss sampler

.control
ac lin 1 10k 10k
let reference_gain = mag(v(top))
print reference_gain
@CODES@
alter vvref acmag=0
alter vvcore acmag=1
alter vp1 dc=0
alter vp2 dc=@VDD@
alter vhs dc=0
alter vhc dc=@VDD@
alter varef dc=0
alter vavss dc=@VDD@
alter vbref dc=0
alter vbvss dc=@VDD@
ac lin 1 10k 10k
let rail_gain = mag(v(top))
print rail_gain
alter vhs dc=@VDD@
alter vhc dc=0
ac lin 1 10k 10k
let rail_gain_hyst = mag(v(top))
print rail_gain_hyst
.endc
.end
}]

if {[catch {
    set log [bench::spice ratio $deck]
    set reference_gain [bench::logged $log reference_gain]
    set rail_gain [bench::logged $log rail_gain]
    set rail_gain_hyst [bench::logged $log rail_gain_hyst]
    foreach code $codes {
        set reference_gain_$code [bench::logged $log reference_gain_$code]
    }
} message]} {
    fail $message
}

set threshold [expr {$vref * $reference_gain / $rail_gain}]
puts [format "rail_gain = %.6f" $rail_gain]
puts [format "rail_gain_hyst = %.6f" $rail_gain_hyst]
puts [format "reference_gain = %.6f" $reference_gain]
puts [format "threshold_v = %.6f" $threshold]
puts [format "ratio_err_mv = %.4f" [expr {1e3 * ($threshold - $ideal)}]]
foreach code $codes {
    set gain [set reference_gain_$code]
    set code_threshold [expr {$vref * $gain / $rail_gain}]
    set code_ideal [expr {(126 - 7 * [scan $code %b]) / 70.0 * $vref}]
    puts [format "reference_gain_%s = %.6f" $code $gain]
    puts [format "threshold_%s_v = %.6f" $code $code_threshold]
    puts [format "ratio_err_%s_mv = %.4f" $code [expr {1e3 * ($code_threshold - $code_ideal)}]]
}

set capacitance [coupling $env(SIGNOFF_NETLIST)]
foreach group {rail hyst ref a b} {
    puts [format "top_%s_ff = %.4f" $group [expr {[dict get $capacitance bottom_$group] * 1e15}]]
}

# after p1e falls p1, hs, aref and bref fall and p2, hc, avss and bvss rise, with hysteresis
# released and code 00; a charge q on top moves the threshold by q/C_R
set rail_cap 1.4e-12
set sum 0.0
foreach {drive sign} {p1 -1 p2 1 hs -1 hc 1 aref -1 avss 1 bref -1 bvss 1} {
    set value [dict get $capacitance $drive]
    set shift [expr {$sign * $value * $vdd / $rail_cap * 1e3}]
    set sum [expr {$sum + $shift}]
    puts [format "top_%s_ff = %.4f" $drive [expr {$value * 1e15}]]
    puts [format "%s_mv = %.4f" $drive $shift]
}
puts [format "drive_coupling_mv = %.4f" $sum]

# hs and hc stop swinging once hysteresis holds the unit at VSS
puts [format "hyst_shift_mv = %.4f" [expr {([dict get $capacitance hs] - [dict get $capacitance hc]) * $vdd / $rail_cap * 1e3}]]
