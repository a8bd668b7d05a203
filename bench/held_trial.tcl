# usage: tclsh bench/held_trial.tcl OUTPUT RUN_TEXT
# The first table point of ls_dl_1 at the typical corner, where the hold
# matters most, as a one-run deck, resumed from an ngspice snapshot, and
# from the held voltages of char/held.tcl. snsave and snload report their
# troubles as warnings, so any warning stops the trial.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char characterise.tcl]
source [file join $root char midpoint.tcl]

namespace eval trial {
    variable cell ls_dl_1
    variable corner typ_1p20V_25C
    variable work build/trial
    # the largest difference of the held-state Liberty from the one-run
    # characteriser's at revision b8aa77e (make compare)
    variable tolerance_point {inv_1 typ_1p20V_25C 0.720196 0.3}
}

# the held record of the cell's arc from the last make lib's holds
proc trial::holds {path cell} {
    set results [escal::char::read_results $path]
    set found {}
    foreach row [dict get $results rows] {
        if {[dict get $row cell] eq $cell} {
            dict set found [dict get $row state] [dict get $row hold_ns]
        }
    }
    if {[lsort [dict keys $found]] ne {high low}} {
        error "$path gives no hold of both states of $cell"
    }
    return $found
}

# snsave and snload write their troubles as warnings, which stop the trial
proc trial::check_log {path} {
    set text [escal::char::read_text $path]
    set problems [escal::char::log_errors $text]
    foreach line [split $text \n] {
        if {[regexp -nocase {warning|can't|cannot|not found} $line]} {
            lappend problems [string trim $line]
        }
    }
    if {[llength $problems]} {
        error "$path: [join [lrange $problems 0 2] {; }]"
    }
}

# A point through one-run decks and held states at a solver tolerance:
# each way's figures by name, from its timing_figures.
proc trial::figures {cell corner_name slew load reltol} {
    variable work
    set setting [escal::char::corner $escal::char::config $corner_name]
    set netlist [file join $escal::char::extracted $cell.spice]
    set ports [escal::char::subckt_ports $netlist $cell]
    set holds [holds [file join $escal::char::work $corner_name holds.tsv] $cell]
    set tolerance [list reltol=1e-4 reltol=$reltol]
    set folder [file normalize [file join $work ${cell}_$reltol]]

    set whole [file join $folder one-run]
    escal::char::run_folder $whole [string map $tolerance \
        [escal::char::timing_deck $cell $setting $netlist $ports $slew $load $holds]]
    set nodes [escal::char::held_nodes $cell $ports [escal::char::internal_nets $netlist $cell]]
    set hold [file join $folder held]
    escal::char::run_folder $hold [string map $tolerance \
        [escal::char::hold_deck $cell $setting $netlist $ports "" $holds $nodes [list $slew]]]
    escal::char::run_all [list $whole $hold]
    set voltages [escal::char::held_voltages $hold $nodes [list $slew]]
    set runs [escal::char::edge_runs $cell $setting $netlist $ports "" $voltages [list $slew] [list $load] \
        [file join $folder edge]]
    set edges [lmap run $runs {lindex $run 2}]
    foreach edge $edges {
        set deck [file join $edge run.sp]
        escal::char::write_text $deck [string map $tolerance [escal::char::read_text $deck]]
    }
    escal::char::run_all $edges
    foreach folder [list $whole $hold {*}$edges] {
        check_log [file join $folder run.log]
    }

    set values [escal::char::measures $whole [escal::char::measure_names $cell $ports]]
    set found [dict create one-run [escal::char::timing_figures $cell $setting $ports $slew $load $values]]
    dict set found held [dict get [escal::char::edge_figures $cell $setting $ports "" $runs] [list $slew $load]]
    return $found
}

proc trial::run {output run} {
    variable cell
    variable corner
    variable work
    variable tolerance_point
    set setting [escal::char::corner $escal::char::config $corner]
    set netlist [file join $escal::char::extracted $cell.spice]
    set ports [escal::char::subckt_ports $netlist $cell]
    set holds [holds [file join $escal::char::work $corner holds.tsv] $cell]
    lassign [escal::char::span $cell] slews loads
    set slew [lindex $slews 0]
    set load [lindex $loads 0]
    set ::env(PDK) ihp-sg13g2
    file delete -force $work

    # one-run deck
    set whole [file normalize [file join $work one-run]]
    escal::char::run_folder $whole [escal::char::timing_deck $cell $setting $netlist $ports $slew $load $holds]
    escal::char::run_all [list $whole]
    check_log [file join $whole run.log]
    set reference [dict get [escal::char::measures $whole delay_fall] delay_fall]

    # snapshot: the same deck, stopped at the measured fall's start
    lassign [escal::char::edge_times $slew $holds] - fall
    set deck [escal::char::read_text [file join $whole run.sp]]
    set control [join [list .control "stop when time = [escal::char::ns $fall]" \
        "tran 1p [escal::char::ns [expr {$fall + 300}]] 0 [escal::char::ns $escal::char::max_step]" \
        "snsave snapshot.bin" .endc] \n]
    set saved [file normalize [file join $work snapshot]]
    set circuit [regsub -all -line {^\.(tran|meas) .*$} $deck ""]
    escal::char::run_folder $saved [regsub {\.end\n$} $circuit "$control\n.end\n"]
    escal::char::run_all [list $saved]
    check_log [file join $saved run.log]
    escal::char::write_text [file join $saved circuit.sp] \
        [regsub {\.end\n$} $circuit ".tran 1p [escal::char::ns [expr {$fall + 300}]] 0 [escal::char::ns $escal::char::max_step]\n.end\n"]
    set measure [lindex [regexp -inline -line {^\.meas tran delay_fall .*$} $deck] 0]
    escal::char::write_text [file join $saved resume.cmd] \
        "snload circuit.sp snapshot.bin\nresume\n[string range $measure 1 end]\nquit\n"
    exec sh -c "cd [list $saved] && ngspice -p < resume.cmd > resume.log 2>&1"
    check_log [file join $saved resume.log]
    set snapshot [dict get [escal::char::measures $saved delay_fall resume.log] delay_fall]

    # held state
    set nodes [escal::char::held_nodes $cell $ports [escal::char::internal_nets $netlist $cell]]
    set hold [file normalize [file join $work held]]
    escal::char::run_folder $hold [escal::char::hold_deck $cell $setting $netlist $ports "" $holds $nodes [list $slew]]
    escal::char::run_all [list $hold]
    set voltages [escal::char::held_voltages $hold $nodes [list $slew]]
    set edge [file normalize [file join $work edge]]
    escal::char::run_folder $edge [escal::char::edge_deck $cell $setting $netlist $ports "" high \
        [dict get $voltages high $slew] [list [list $slew $load]]]
    escal::char::run_all [list $edge]
    set held [dict get [lindex [escal::char::edge_measures $edge delay_fall [list [list $slew $load]]] 0] delay_fall]

    set lines [list "# Generated by bench/held_trial.tcl (make held-trial) from $run." \
        [join {trial cell slew load way reltol figure value off_pct} \t]]
    foreach way {one-run snapshot held} value [list $reference $snapshot $held] {
        lappend lines [join [list snapshot $cell $slew $load $way 1e-4 delay_fall_ns [format %.6g [expr {$value * 1e9}]] \
            [format %.4f [expr {100.0 * ($value - $reference) / $reference}]]] \t]
    }

    # the largest difference between the two characterisers, at two tolerances
    lassign $tolerance_point name corner_name slew load
    set truth {}
    foreach reltol {1e-6 1e-4} {
        set figures [figures $name $corner_name $slew $load $reltol]
        if {$reltol eq "1e-6"} {
            set truth [dict get $figures one-run]
        }
        foreach way {one-run held} {
            foreach key {internal_rise_VDD slew_rise} {
                set value [dict get $figures $way $key]
                set exact [dict get $truth $key]
                lappend lines [join [list tolerance $name $slew $load $way $reltol $key [format %.6g $value] \
                    [format %.4f [expr {100.0 * ($value - $exact) / $exact}]]] \t]
            }
        }
    }
    file mkdir [file dirname $output]
    escal::char::write_text $output "[join $lines \n]\n"
    return $output
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh bench/held_trial.tcl OUTPUT RUN_TEXT"
        exit 2
    }
    if {[catch {trial::run {*}$argv} result]} {
        puts stderr "held_trial: $result"
        exit 1
    }
    puts "wrote $result"
}
