set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char characterise.tcl]
source [file join $root char midpoint.tcl]

namespace eval midpoint {
    variable results_path {build/char/{corner}/midpoints.tsv}
    variable holds_path {build/char/{corner}/holds.tsv}
    variable library_path {build/lib/escal_{corner}.lib}
    # At the midpoint it reports, the characteriser's figures must agree with
    # a run on signoff's netlist and models within this share (percent), or
    # they are not this circuit's.
    variable agreement_pct 0.5
}

# signoff's corner and files, from the variables it sets for a command bench
proc midpoint::signoff_setting {} {
    set setting {}
    foreach {key name} {
        name SIGNOFF_CORNER process SIGNOFF_PROCESS vdd SIGNOFF_VDD temp SIGNOFF_TEMP
        header SIGNOFF_HEADER netlist SIGNOFF_NETLIST folder SIGNOFF_DIR
    } {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "$name is not set; signoff runs this bench at each corner"
        }
        dict set setting $key $::env($name)
    }
    dict set setting params {}
    foreach parameter {vddl vddh} {
        set name SIGNOFF_[string toupper $parameter]
        if {[info exists ::env($name)]} {
            dict set setting params $parameter $::env($name)
        }
    }
    return $setting
}

proc midpoint::path {template corner} {
    return [string map [list {{corner}} $corner] $template]
}

# the printed lines of each Liberty group's largest difference
proc midpoint::group_lines {items} {
    set lines {}
    foreach group [lsort -unique [lmap item $items {lindex $item 0}]] {
        set largest [escal::char::largest_difference $items [list $group]]
        if {[llength $largest]} {
            lassign $largest - slew load simulated read percent
            lappend lines "* $group: table [format %.6g $read], ngspice [format %.6g $simulated] at slew $slew ns, load $load pF"
            lappend lines "${group}_pct = [format %.4f $percent]"
        } else {
            lappend lines "* $group: every midpoint within $escal::char::midpoint_floor_ns ns"
            lappend lines "${group}_pct = 0.0000"
        }
    }
    return $lines
}

# The figures of one midpoint run on signoff's netlist, under signoff's
# header, with the characteriser's holds, by Liberty group.
proc midpoint::resimulate {cell setting slew load holds {pin ""}} {
    set netlist [dict get $setting netlist]
    set ports [escal::char::subckt_ports $netlist $cell]
    set head [list ".include \"[file normalize [dict get $setting header]]\""]
    set folder [file join [file normalize [dict get $setting folder]] resimulated]
    escal::char::run_folder $folder [escal::char::timing_deck $cell $setting $netlist $ports $slew $load $holds $head $pin]
    escal::char::run_all [list $folder]
    escal::char::check_settled $cell $setting $slew $load \
        [escal::char::measures $folder {out_set out_low out_high}] $pin
    set values [escal::char::measures $folder [escal::char::measure_names $cell $ports $pin]]
    return [escal::char::table_figures $cell $ports \
        [escal::char::timing_figures $cell $setting $ports $slew $load $values $pin]]
}

# the largest share, in percent, by which two sets of figures differ
proc midpoint::disagreement {ours theirs} {
    set largest 0.0
    dict for {group value} $ours {
        set other [dict get $theirs $group]
        set largest [expr {max($largest, 100.0 * abs($value - $other) / abs($other))}]
    }
    return $largest
}

# The largest difference between the characteriser's midpoint runs and the
# Liberty tables of one cell at signoff's corner, a line a Liberty group and
# one for the largest of all, after the reported midpoint is run again on
# signoff's netlist.
proc midpoint::report {cell setting} {
    variable results_path
    variable holds_path
    variable library_path
    variable agreement_pct
    set name [dict get $setting name]
    set results_file [path $results_path $name]
    set holds_file [path $holds_path $name]
    set results [escal::char::read_results $results_file]
    set holds [escal::char::read_results $holds_file]
    foreach file [list $results_file $holds_file] data [list $results $holds] {
        escal::char::check_corner $file $data $name \
            [dict get $setting process] [dict get $setting vdd] [dict get $setting temp]
    }
    set library [escal::char::read_liberty [path $library_path $name]]
    set items [escal::char::midpoint_differences $library $results $cell]
    set lines [group_lines $items]

    set largest [escal::char::largest_difference $items]
    set percent [expr {[llength $largest] ? [lindex $largest 5] : 0.0}]
    set reported [expr {[llength $largest] ? $largest : [lindex $items 0]}]
    lassign [lrange $reported 1 2] slew load
    set pin [lindex $reported 7]
    set held {}
    foreach row [dict get $holds rows] {
        if {[dict get $row cell] eq $cell && [dict exists $row pin] && [dict get $row pin] eq $pin} {
            dict set held [dict get $row state] [dict get $row hold_ns]
        }
    }
    if {![dict exists $held high] || ![dict exists $held low]} {
        error "$holds_file gives no hold of both states of $cell from $pin"
    }
    set ours {}
    foreach row [dict get $results rows] {
        if {[dict get $row cell] eq $cell && [dict get $row pin] eq $pin
                && [dict get $row slew] == $slew && [dict get $row load] == $load} {
            dict for {group value} $row {
                if {[escal::char::table_group $group]} {
                    dict set ours $group $value
                }
            }
        }
    }
    if {![dict size $ours]} {
        error "$results_file gives no figures of $cell from $pin at slew $slew ns, load $load pF"
    }
    set theirs [resimulate $cell $setting $slew $load $held $pin]
    set disagreement [disagreement $ours $theirs]
    lappend lines "* run again on signoff's netlist from $pin at slew $slew ns, load $load pF"
    lappend lines "resimulated_pct = [format %.4f $disagreement]"
    if {$disagreement > $agreement_pct} {
        error "[join $lines \n]\nthe characteriser's figures differ from a run on signoff's netlist by\
            [format %.3f $disagreement] %, more than $agreement_pct %, so they are not this circuit's"
    }
    lappend lines "largest_pct = [format %.4f $percent]"
    return [join $lines \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh bench/midpoint.tcl CELL"
        exit 2
    }
    if {[catch {midpoint::report [lindex $argv 0] [midpoint::signoff_setting]} result]} {
        puts stderr "midpoint: $result"
        exit 1
    }
    puts $result
}
