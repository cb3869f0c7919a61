#!/usr/bin/env tclsh
source [file join [file dirname [file normalize [info script]]] .. tcl bench.tcl]

proc fail {message} {
    puts stderr "noise: $message"
    exit 1
}

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_TEMP} {
    if {![info exists env($name)]} {
        fail "$name is not set, run this bench through signoff"
    }
}
set folder $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)
set kelvin [expr {$env(SIGNOFF_TEMP) + 273.15}]
set boltzmann 1.380649e-23
set pi [expr {acos(-1)}]

# time from the autozero sample to the strobe
set delay 0.5e-6
set test_frequency 1e5
set gain_frequency 1e4

set deck [string map [list @HEADER@ $env(SIGNOFF_HEADER) @NETLIST@ $env(SIGNOFF_NETLIST) @VDD@ $vdd @TEST@ $test_frequency] {front-end noise
.include "@HEADER@"
.include "@NETLIST@"
* KLU gives wrong .noise results
.option sparse

* shared supplies, bias and phase levels (phase 2 here)
vvdda vdda 0 @VDD@
vvref vref_source 0 dc 0.6 ac 0
vvcore vcore_source 0 dc 1.08 ac 1
vp1 p1 0 0
vp1e p1e 0 0
vp1eb p1eb 0 @VDD@
vp2 p2 0 @VDD@
vhs hs 0 0
vhc hc 0 @VDD@

* groups A and B are driven by p1 and p2, code 00

* capacitances, whole front end with out held at ac ground by the dc-open chold
ibias_c vdda ibias_c 1u
rbias_c vdda ibias_c 50meg
rvref_c vref_source vref_c 1k
rvcore_c vcore_source vcore_c 1
itop 0 top_c dc 0 ac 0
xsampler_c 0 vcore_c vref_c top_c p1 p2 hs hc p1 p2 p1 p2 sampler
xpreamp_c vdda 0 ibias_c vref_c top_c out_c p1e p1eb preamp
lhold_c out_c top_c 1e9
chold_c out_c 0 1

* array alone, bottoms driven
rvref_a vref_source vref_a 1k
iarray 0 top_a dc 0 ac 1
rtop_a top_a vref_a 1g
xsampler_a 0 vcore_a vref_a top_a p1 p2 hs hc p1 p2 p1 p2 sampler
vvcore_a vcore_a 0 1.08

* preamp noise. the array is a plain capacitor here so that its switches stay out
* of the sum, as their share is the computed kT/C. bench resistors are noiseless.
ibias_n vdda ibias_n 1u
rbias_n vdda ibias_n 50meg noisy=0
vvref_n vref_n_source 0 dc 0.6 ac 1
rvref_n vref_n_source vref_n 1k noisy=0
xpreamp_n vdda 0 ibias_n vref_n top_n out_n p1e p1eb preamp
carray top_n 0 4p
xlatch_n out_n 0 cap_cmim w=5.7u l=5.7u

* lhold_n holds top at its phase 1 level for the phase 2 operating point and is
* open above about 100 Hz.
lhold_n out_n top_n 1e9

.control
ac lin 1 @TEST@ @TEST@
let rail_to_top = mag(v(top_c))
let array_capacitance = 1/(2*pi*@TEST@*mag(v(top_a)))
print rail_to_top array_capacitance
alter carray=$&array_capacitance
alter vvcore acmag=0
alter iarray acmag=0
alter itop acmag=1
ac lin 1 @TEST@ @TEST@
let top_impedance = mag(v(top_c))
print top_impedance
alter itop acmag=0

alter vp1 dc=@VDD@
alter vp1e dc=@VDD@
alter vp1eb dc=0
alter vp2 dc=0
alter vhs dc=@VDD@
alter vhc dc=0
noise v(top_n) vvref_n dec 50 1k 10g
setplot previous
wrdata phase1.txt onoise_spectrum

alter vp1 dc=0
alter vp1e dc=0
alter vp1eb dc=@VDD@
alter vp2 dc=@VDD@
alter vhs dc=0
alter vhc dc=@VDD@
noise v(out_n) vvref_n dec 50 1k 10g
setplot previous
wrdata phase2.txt onoise_spectrum inoise_spectrum
.endc

.end
}]

cd $folder
file delete -force phase1.txt phase2.txt
if {[catch {bench::spice noise $deck} log]} {
    fail $log
}

proc logged {log name} {
    if {[catch {bench::logged $log $name} value]} {
        fail $value
    }
    return $value
}

proc spectrum {file columns} {
    if {![file exists $file]} {
        fail "ngspice wrote no $file"
    }
    set handle [open $file]
    set rows {}
    foreach line [split [read $handle] "\n"] {
        if {[llength $line] == 0} {
            continue
        }
        set row {}
        foreach column $columns {
            set value [lindex $line $column]
            if {![bench::finite $value] || $value < 0} {
                fail "bad value '$value' in $file"
            }
            lappend row $value
        }
        lappend rows $row
    }
    close $handle
    if {[llength $rows] < 100} {
        fail "$file holds [llength $rows] points"
    }
    return $rows
}

# capacitances
set top_capacitance [expr {1.0 / (2 * $pi * $test_frequency * [logged $log top_impedance])}]
set charge_ratio [expr {1.0 / [logged $log rail_to_top]}]

# noise densities, phase 2 referred to top by the open-loop gain
set phase1 [spectrum phase1.txt {0 1}]
set phase2 [spectrum phase2.txt {0 1 3}]
if {[llength $phase1] != [llength $phase2]} {
    fail "phase 1 and phase 2 spectra differ in length"
}
set gain 0
foreach row $phase2 {
    lassign $row frequency output input
    if {$frequency >= $gain_frequency && $input > 0} {
        set gain [expr {$output / $input}]
        break
    }
}
if {$gain <= 1} {
    fail "no open-loop gain at [expr {$gain_frequency / 1e3}] kHz"
}

# correlated double sampling subtracts the phase 1 sample from the phase 2 value
# one delay later. the cosine is averaged over each step of the grid, which cannot
# follow it above a few MHz.
set angle [expr {2 * $pi * $delay}]
set sampled 0.0
set compared 0.0
set difference 0.0
for {set index 1} {$index < [llength $phase1]} {incr index} {
    lassign [lindex $phase1 [expr {$index - 1}]] low first_low
    lassign [lindex $phase1 $index] high first_high
    set second_low [expr {([lindex $phase2 [expr {$index - 1}] 1] / $gain) ** 2}]
    set second_high [expr {([lindex $phase2 $index 1] / $gain) ** 2}]
    set first_low [expr {$first_low ** 2}]
    set first_high [expr {$first_high ** 2}]
    set width [expr {$high - $low}]
    set cosine [expr {(sin($angle * $high) - sin($angle * $low)) / ($angle * $width)}]
    set first [expr {($first_low + $first_high) / 2}]
    set second [expr {($second_low + $second_high) / 2}]
    set cross [expr {(sqrt($first_low * $second_low) + sqrt($first_high * $second_high)) / 2}]
    set sampled [expr {$sampled + $first * $width}]
    set compared [expr {$compared + $second * $width}]
    set difference [expr {$difference + ($first + $second - 2 * $cross * $cosine) * $width}]
}

# the array switches add their kT/C on top of the preamp share
set ktc [expr {$boltzmann * $kelvin / $top_capacitance}]
set total [expr {$ktc + $difference}]

proc rail_uv {variance} {
    global charge_ratio
    return [format %.4g [expr {1e6 * $charge_ratio * sqrt($variance)}]]
}

puts "Trip noise is an estimate from .noise of the preamp plus the computed kT/C of the array, referred to the rail"
puts "top_cap_pf = [format %.4g [expr {$top_capacitance * 1e12}]]"
puts "charge_ratio = [format %.4g $charge_ratio]"
puts "preamp_gain = [format %.4g $gain]"
puts "ktc_uv = [rail_uv $ktc]"
puts "phase1_uv = [rail_uv $sampled]"
puts "phase2_uv = [rail_uv $compared]"
puts "trip_noise_uv = [rail_uv $total]"
