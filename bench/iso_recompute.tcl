source [file join [file dirname [file normalize [info script]]] recompute.tcl]

namespace eval iso_recompute {
    variable columns {v-sweep v(in) v(out) v(vdd) i(vvdd)}
    variable names {out_max_pct current_max_pa current_low_pa current_ratio}
    # the sweep starts at VSS within start and ends at VDD within reach (V),
    # with no step wider than widest_step
    variable start 1e-6
    variable reach 2.5e-3
    variable widest_step 10e-3
    variable notes {}
}

proc iso_recompute::fail {message} {
    error $message {} RECOMPUTE
}

# the rows of the deck's sweep, each a dict by column name
proc iso_recompute::read_sweep {path} {
    variable columns
    set data [recompute::read_waveform $path $columns sweep]
    set rows {}
    set count [llength [dict get $data [lindex $columns 0]]]
    for {set index 0} {$index < $count} {incr index} {
        set row {}
        foreach name $columns {
            dict set row $name [lindex [dict get $data $name] $index]
        }
        lappend rows $row
    }
    return $rows
}

# The sweep rises from VSS to VDD in fine steps, with IN as its scale, so
# that its first row is IN at VSS and no part of the range is missed.
proc iso_recompute::check_sweep {path rows} {
    variable start
    variable reach
    variable widest_step
    set vdd [dict get [lindex $rows 0] v(vdd)]
    set previous {}
    set index 1
    foreach row $rows {
        incr index
        set in [dict get $row v(in)]
        if {abs($in - [dict get $row v-sweep]) > 1e-9} {
            fail "$path line $index: IN is $in V where the sweep is at [dict get $row v-sweep] V"
        }
        if {abs([dict get $row v(vdd)] - $vdd) > 1e-9} {
            fail "$path line $index: VDD moved to [dict get $row v(vdd)] V from $vdd V"
        }
        if {$previous ne {} && $in - $previous > $widest_step + 1e-9} {
            fail "$path line $index: a step of [format %.4g [expr {$in - $previous}]] V, wider than [format %.4g $widest_step] V"
        }
        set previous $in
    }
    set first [dict get [lindex $rows 0] v(in)]
    set last [dict get [lindex $rows end] v(in)]
    if {abs($first) > $start || abs($last - $vdd) > $reach} {
        fail "$path sweeps IN from $first to $last V, not from VSS to VDD ($vdd V)"
    }
}

# the figures, from the rows alone
proc iso_recompute::figures {rows} {
    set vdd [dict get [lindex $rows 0] v(vdd)]
    set low [expr {-[dict get [lindex $rows 0] i(vvdd)]}]
    set largest $low
    set out [dict get [lindex $rows 0] v(out)]
    foreach row $rows {
        set largest [expr {max($largest, -[dict get $row i(vvdd)])}]
        set out [expr {max($out, [dict get $row v(out)])}]
    }
    if {$low <= 0} {
        fail "the VDD current with IN at VSS is [format %.4g $low] A, so no ratio can be taken"
    }
    return [dict create out_max_pct [expr {100 * $out / $vdd}] current_max_pa [expr {$largest * 1e12}] \
        current_low_pa [expr {$low * 1e12}] current_ratio [expr {$largest / $low}]]
}

# the largest difference between the deck's figures and the sweep's, in
# percent of the sweep's
proc iso_recompute::compare {folder} {
    variable names
    variable notes {}
    set log [file join $folder run.log]
    set deck [recompute::printed $log $names]
    foreach name $names {
        if {![dict exists $deck $name]} {
            fail "$log gives no $name"
        }
    }
    set path [file join $folder iso.dat]
    set rows [read_sweep $path]
    check_sweep $path $rows
    set own [figures $rows]
    set error 0.0
    foreach name $names {
        set theirs [dict get $deck $name]
        set mine [dict get $own $name]
        if {$mine == 0} {
            if {$theirs != 0} {
                fail "$name recomputes to 0 where the deck gives $theirs"
            }
            continue
        }
        set error [expr {max($error, 100 * abs($theirs - $mine) / abs($mine))}]
        lappend notes [format "%s %.6g against %.6g" $name $mine $theirs]
    }
    return [dict create recompute_error_pct $error]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {![info exists env(SIGNOFF_DIR)]} {
        puts stderr "iso_recompute: SIGNOFF_DIR is not set"
        exit 1
    }
    if {[catch {iso_recompute::compare $env(SIGNOFF_DIR)} figures]} {
        puts stderr "iso_recompute: $figures"
        exit 1
    }
    foreach note $iso_recompute::notes {
        puts "recomputed: $note"
    }
    dict for {name value} $figures {
        puts [format "%s = %.6g" $name $value]
    }
}
