set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root tcl raw.tcl]
source [file join $root tcl measure.tcl]
package require csv
package require json

proc fail {message} {
    puts stderr "plots: $message"
    exit 1
}

proc slurp {path} {
    if {![file readable $path]} {
        error "$path is missing"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# checkout state

# the plots are outputs, so doc/ does not make the tree count as changed
proc tree_state {folder} {
    set hash [exec git -C $folder rev-parse --short HEAD]
    if {[catch {exec git -C $folder diff --quiet HEAD -- . :(exclude)doc :(exclude)runs}]} {
        return "$hash, with uncommitted changes"
    }
    return $hash
}

# a csv from an earlier run carries no stamp, so its recorded input hashes are held
# against the files of the commit checked out beside it
proc csv_state {csv} {
    set folder [file dirname [file normalize $csv]]
    if {[catch {exec git -C $folder rev-parse --show-toplevel} top]} {
        error "$csv lies in no git checkout, so its commit is unknown"
    }
    set hash [exec git -C $top rev-parse --short HEAD]
    set report [json::json2dict [slurp [file join [file dirname $folder] report.json]]]
    if {![dict exists $report inputs] || [dict size [dict get $report inputs]] == 0} {
        error "[file join [file dirname $folder] report.json] records no inputs"
    }
    set changed 0
    dict for {path sum} [dict get $report inputs] {
        set path [file normalize [file join $top $path]]
        set relative [string range $path [expr {[string length $top] + 1}] end]
        if {[catch {exec git -C $top cat-file -e HEAD:$relative}]} {
            continue
        }
        set committed [lindex [exec git -C $top show HEAD:$relative | sha256sum] 0]
        if {$committed ne $sum} {
            set changed 1
        }
    }
    if {$changed} {
        return "$hash, with uncommitted changes"
    }
    return $hash
}

# run records

proc run_folder {out bench} {
    set folders [glob -nocomplain -type d [file join $out spec $bench *]]
    if {[llength $folders] != 1} {
        error "expected one run of $bench under [file join $out spec $bench], found [llength $folders]"
    }
    return [lindex $folders 0]
}

proc values {csv} {
    set rows {}
    set lines [split [string trim [slurp $csv]] "\n"]
    if {[csv::split [lindex $lines 0]] ne {row where value unit netlist}} {
        error "$csv does not start with row,where,value,unit,netlist"
    }
    foreach line [lrange $lines 1 end] {
        set fields [csv::split $line]
        if {[llength $fields] != 5} {
            error "$csv: unparsed line '$line'"
        }
        lappend rows $fields
    }
    return $rows
}

proc rows {csv name} {
    set found {}
    foreach fields [values $csv] {
        lassign $fields row where value
        if {$row ne $name} continue
        if {![string is double -strict $value]} {
            error "$csv: row $name at $where has no value"
        }
        lappend found [list $where $value]
    }
    if {[llength $found] == 0} {
        error "$csv has no row $name"
    }
    return $found
}

proc one_row {out name} {
    set found [rows [file join $out spec values.csv] $name]
    if {[llength $found] != 1} {
        error "[file join $out spec values.csv] holds $name [llength $found] times"
    }
    return [lindex $found 0]
}

# blocks extracted from layout, as the run's cell file records them
proc netlists {folder} {
    set previous ""
    set extracted {}
    set count 0
    foreach line [split [slurp [file join $folder cells.spice]] "\n"] {
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name]} {
            incr count
            if {[regexp {^\*\s*(\S+), extracted} $previous -> marked] && $marked eq $name} {
                lappend extracted $name
            }
        }
        if {[string trim $line] ne ""} {
            set previous $line
        }
    }
    if {$count == 0} {
        error "[file join $folder cells.spice] defines no cells"
    }
    if {[llength $extracted] == 0} {
        return "all blocks schematic"
    }
    if {$extracted eq "sampler"} {
        return "sampler array extracted, other blocks schematic"
    }
    return "[join $extracted {, }] extracted, other blocks schematic"
}

proc stamp {out} {
    set path $out.tree
    set text [string trim [slurp $path]]
    if {$text eq ""} {
        error "$path is empty"
    }
    return $text
}

proc supply {folder} {
    set first [lindex [split [slurp [file join $folder run.sp]] "\n"] 0]
    if {![regexp {^\* run at [^,]+, ([0-9.]+) V,} $first -> vdd]} {
        error "[file join $folder run.sp] does not open with its corner"
    }
    return $vdd
}

proc logged {text name path} {
    if {![regexp -line "^$name\\s*=\\s*(\\S+)\\s*$" $text -> value] || ![string is double -strict $value]} {
        error "$path prints no $name"
    }
    return $value
}

# gnuplot files

proc quoted {text} {
    return '[string map {' ''} $text]'
}

proc write_settings {base settings} {
    set handle [open $base.vars w]
    dict for {name value} $settings {
        if {[string is double -strict $value]} {
            puts $handle "$name = $value"
        } else {
            puts $handle "$name = [quoted $value]"
        }
    }
    close $handle
}

proc write_data {base blocks} {
    set handle [open $base.dat w]
    set first 1
    foreach block $blocks {
        if {[llength $block] == 0} {
            close $handle
            error "no points for $base.dat"
        }
        if {!$first} {
            puts $handle "\n"
        }
        set first 0
        foreach row $block {
            puts $handle [join $row " "]
        }
    }
    close $handle
}

# one row a time point: time in us, then each vector
proc traces {vectors names} {
    set columns [list [raw::vector $vectors time]]
    foreach name $names {
        lappend columns [raw::vector $vectors $name]
    }
    set points {}
    for {set index 0} {$index < [llength [lindex $columns 0]]} {incr index} {
        set row [list [format %.5f [expr {[lindex $columns 0 $index] * 1e6}]]]
        foreach column [lrange $columns 1 end] {
            lappend row [format %.5f [lindex $column $index]]
        }
        lappend points $row
    }
    return $points
}

proc run_label {bench out folder where} {
    return "$bench bench, $where, commit [stamp $out], [netlists $folder]"
}

# plots

proc fall {out base} {
    set folder [run_folder $out fall]
    set vdd [supply $folder]
    lassign [one_row $out fall_threshold] where measured

    # levels and read delay as bench::decisions uses them
    set vectors [raw::read [file join $folder fall.raw]]
    set times [raw::vector $vectors time]
    set decisions [measure::decisions $times [raw::vector $vectors v(strobe)] [raw::vector $vectors v(dec)] \
        [raw::vector $vectors v(vcore)] [expr {$vdd / 2.0}] [expr {$vdd / 2.0}] 300e-9]

    # the first pass starts at 4.6 us and the second after its first low decision, as in
    # benches/fall.tcl
    set start 4.6e-6
    set second [measure::change $decisions 0 $start]
    set threshold [lindex [measure::turn $decisions 0 0.00051 $second] 1]
    if {abs($threshold - $measured) > 2e-6} {
        error "threshold from fall.raw, $threshold V, is not the bench's $measured V"
    }

    set points {}
    foreach decision $decisions {
        lassign $decision time rail value
        if {$time >= $start} {
            lappend points [list [format %.4f [expr {$time * 1e6}]] [format %.6f $rail] $value \
                [expr {$time > $second ? 2 : 1}]]
        }
    }
    write_data $base [list $points]
    write_settings $base [dict create \
        run [run_label fall $out $folder $where] \
        threshold [format %.6f $measured] \
        low [limit fall_threshold min] \
        high [limit fall_threshold max]]
}

proc powerup {out base} {
    set folder [run_folder $out powerup]
    lassign [one_row $out powerup_hold] where release
    if {![regexp {tramp=(\d+)u\M} $where -> ramp]} {
        error "powerup run at $where gives no ramp in us"
    }

    set vectors [raw::read [file join $folder powerup.raw]]
    write_data $base [list [traces $vectors {v(vcore) v(rst_n) v(vddl)}]]
    write_settings $base [dict create \
        run [run_label powerup $out $folder $where] \
        release [format %.4f $release] \
        ramp $ramp \
        vdda [supply $folder]]
}

proc noise {out base} {
    set folder [run_folder $out noise]
    lassign [one_row $out trip_noise] where total
    set log [file join $folder command.log]
    set text [slurp $log]
    set ratio [logged $text charge_ratio $log]
    set ktc [logged $text ktc_uv $log]

    set spectra {}
    foreach name {phase1 phase2} {
        set rows {}
        foreach line [split [slurp [file join $folder $name.txt]] "\n"] {
            if {[llength $line] == 0} continue
            foreach value $line {
                if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
                    error "$name.txt: unparsed line '$line'"
                }
            }
            lappend rows $line
        }
        if {[llength $rows] < 100} {
            error "$name.txt holds [llength $rows] points"
        }
        dict set spectra $name $rows
    }
    set phase1 [dict get $spectra phase1]
    set phase2 [dict get $spectra phase2]
    if {[llength $phase1] != [llength $phase2]} {
        error "phase 1 and phase 2 spectra differ in length"
    }

    # one open-loop gain, at 10 kHz, as benches/noise.tcl takes it
    set gain 0
    foreach row $phase2 {
        lassign $row frequency output
        set input [lindex $row 3]
        if {$frequency >= 1e4 && $input > 0} {
            set gain [expr {$output / $input}]
            break
        }
    }
    if {$gain <= 1} {
        error "phase2.txt gives no open-loop gain at 10 kHz"
    }
    if {[regexp -line {^preamp_gain\s*=\s*(\S+)} $text -> printed] && abs($printed / $gain - 1) > 1e-3} {
        error "open-loop gain from phase2.txt, $gain, is not the bench's $printed"
    }

    set points {}
    foreach first $phase1 second $phase2 {
        lassign $first frequency sampled
        if {[lindex $second 0] != $frequency} {
            error "phase 1 and phase 2 spectra differ at $frequency Hz"
        }
        set compared [expr {[lindex $second 1] / $gain}]
        lappend points [list $frequency [format %.5g [expr {1e9 * $ratio * $sampled}]] \
            [format %.5g [expr {1e9 * $ratio * $compared}]]]
    }
    write_data $base [list $points]
    write_settings $base [dict create \
        run [run_label noise $out $folder $where] \
        ratio $ratio \
        gain [format %.4g $gain] \
        total $total \
        ktc $ktc]
}

proc level_change {out base} {
    set folder [run_folder $out step]
    lassign [one_row $out level_change] where delay

    set vectors [raw::read [file join $folder step.raw]]
    write_data $base [list [traces $vectors {v(vcore) v(thr_l1) v(rst_n)}]]
    write_settings $base [dict create \
        run [run_label step $out $folder $where] \
        delay [format %.3f $delay]]
}

# min, max and samples of a row of the locked specification
proc limit {name key} {
    global root
    set path [file join $root signoff resaz.limits.toml]
    set inside 0
    foreach line [split [slurp $path] "\n"] {
        if {[string match {\[*} $line]} {
            set inside 0
        }
        if {[regexp {^name\s*=\s*"([^"]+)"} $line -> row]} {
            set inside [expr {$row eq $name}]
        }
        if {$inside && [regexp "^$key\\s*=\\s*(\\S+)\\s*$" $line -> value]} {
            return $value
        }
    }
    error "$path gives row $name no $key"
}

proc corners {csv base} {
    set folder [file dirname [file normalize $csv]]
    set low [limit fall_threshold min]
    set high [limit fall_threshold max]
    set count [limit fall_threshold_mismatch samples]

    set nominal {}
    set samples {}
    set netlists {}
    foreach corner {tt slow fast} position {0 1 2} {
        set values {}
        foreach found [rows $csv fall_threshold] {
            if {[lindex $found 0] eq $corner} {
                lappend values [lindex $found 1]
            }
        }
        if {[llength $values] != 1} {
            error "$csv holds fall_threshold at $corner [llength $values] times"
        }
        lappend nominal [list $position [lindex $values 0]]
        dict set netlists [netlists [file join $folder fall $corner]] 1

        set drawn 0
        foreach found [rows $csv fall_threshold_mismatch] {
            lassign $found where value
            if {![regexp "^$corner sample (\\d+)\$" $where -> sample]} continue
            incr drawn
            lappend samples [list [format %.3f [expr {$position + 0.04 * ($sample - ($count + 1) / 2.0)}]] $value]
            dict set netlists [netlists [file join $folder fall [string map {" " _} $where]]] 1
        }
        if {$drawn != $count} {
            error "$csv holds $drawn fall_threshold_mismatch samples at $corner, the specification asks for $count"
        }
    }
    if {[dict size $netlists] != 1} {
        error "the fall runs beside $csv differ in their netlists: [join [dict keys $netlists] {; }]"
    }

    write_data $base [list $nominal $samples]
    write_settings $base [dict create \
        run "fall bench, 3 corners, $count mismatch samples each, commit [csv_state $csv], [lindex [dict keys $netlists] 0]" \
        low $low \
        high $high]
}

if {[llength $argv] == 1 && [lindex $argv 0] eq "tree"} {
    if {[catch {tree_state $root} state]} {
        fail $state
    }
    puts $state
    exit 0
}
if {[llength $argv] != 3 || [lindex $argv 0] ni {fall powerup noise corners level_change}} {
    fail "usage: data.tcl tree | data.tcl fall|powerup|noise|level_change OUT BASE | data.tcl corners CSV BASE"
}
lassign $argv plot source base
file delete -force $base.dat $base.vars
if {[catch {$plot $source $base} message]} {
    file delete -force $base.dat $base.vars
    fail $message
}
