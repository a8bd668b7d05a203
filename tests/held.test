package require tcltest

namespace eval held_test {
    variable root [file dirname [file dirname [file join [pwd] [info script]]]]
    variable cases [file join $root tests cases]
    variable scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] held_test_[pid]]
}
source [file join $held_test::root char characterise.tcl]
source [file join $held_test::root char times.tcl]

proc held_test::corner {} {
    variable root
    return [escal::char::corner [file join $root signoff escal.limits.toml] typ_1p20V_25C]
}

# the netlist case with one line replaced, in the scratch folder
proc held_test::netlist {from to} {
    variable cases
    variable scratch
    set text [escal::char::read_text [file join $cases held_nets.spice]]
    if {[string first $from $text] < 0} {
        error "'$from' is not in the netlist case"
    }
    file mkdir $scratch
    set path [file join $scratch nets_[incr ::held_test::count].spice]
    escal::char::write_text $path [string map [list $from $to] $text]
    return $path
}

# a folder whose run.log holds the given text
proc held_test::log {text} {
    variable scratch
    set folder [file join $scratch log_[incr ::held_test::count]]
    file mkdir $folder
    escal::char::write_text [file join $folder run.log] $text
    return $folder
}

# nets

::tcltest::test held-1.1 {internal nets: ports and ground left out, each once in the order met, a continued device read} -body {
    escal::char::internal_nets [file join $held_test::cases held_nets.spice] held_cell
} -result {vss__t1 n1 a__t0 n2}

::tcltest::test held-1.2 {a line of another element stops the reader} -body {
    list [catch {escal::char::internal_nets [held_test::netlist {C1 n2 0 2e-17} {D1 n2 VSS diode}] held_cell} message] $message
} -match glob -result {1 {*'D1 n2 VSS diode' is no R, C or X line, so the nets it holds are not known}}

::tcltest::test held-1.3 {a subcircuit with no .ends is refused} -body {
    list [catch {escal::char::internal_nets [held_test::netlist .ends {}] held_cell} message] $message
} -match glob -result {1 {*subcircuit held_cell has no .ends}}

::tcltest::test held-1.4 {a netlist without the cell is refused} -body {
    list [catch {escal::char::internal_nets [file join $held_test::cases held_nets.spice] other_cell} message] $message
} -match glob -result {1 {*held_nets.spice holds no subcircuit other_cell}}

::tcltest::test held-1.5 {a net that an .ic line cannot name is refused} -body {
    list [catch {escal::char::internal_nets [held_test::netlist {Rw1 Y n1 17.0} {Rw1 Y n(1) 17.0}] held_cell} message] $message
} -match glob -result {1 {*net 'n(1)' cannot be named in an .ic line}}

::tcltest::test held-1.6 {the held nodes are the output and the internal nets, not the inputs or supplies} -body {
    escal::char::held_nodes inv_1 {A Y VDD VSS} {n1 n2}
} -result {y xdut.n1 xdut.n2}

# times

# ls_dl_1 held 1600 ns high and 6400 ns low: its span's first slew of 0.1 ns
# ramps over 1/6 ns, its last of 50 ns over 250/3 ns
::tcltest::test held-2.1 {the hold run's times against a hand calculation} -body {
    lmap value [escal::char::hold_times ls_dl_1 {high 1600 low 6400}] {format %.4f $value}
} -result {5.0000 1600.6667 1938.3333 8334.0000 0.1667}

::tcltest::test held-2.2 {a slew's read is three ramps past the first slew's later, against a hand calculation} -body {
    list [format %.4f [escal::char::read_time ls_dl_1 1600.6667 0.1]] [format %.4f [escal::char::read_time ls_dl_1 1600.6667 50]]
} -result {1600.6667 1850.1667}

::tcltest::test held-2.3 {each edge follows the hold that it follows in a one-run deck, at every slew} -body {
    set holds {high 1600 low 6400}
    lassign [escal::char::hold_times ls_dl_1 $holds] rise high_base fall low_base first
    set found {}
    foreach slew {0.1 0.7 8.9 50} {
        set ramp [escal::char::ramp $slew]
        lassign [escal::char::edge_times $slew $holds] t1 t2 t3
        set start $escal::char::lead
        # from the end of the edge before to the measured edge's start
        set high [expr {[escal::char::read_time ls_dl_1 $high_base $slew] - ($rise + $first) + $start - ($t2 - ($t1 + $ramp))}]
        set low [expr {[escal::char::read_time ls_dl_1 $low_base $slew] - ($fall + $first) + $start - ($t3 - ($t2 + $ramp))}]
        lappend found [expr {abs($high) < 1e-9}] [expr {abs($low) < 1e-9}]
    }
    set found
} -result {1 1 1 1 1 1 1 1}

::tcltest::test held-2.4 {the high state of every slew of the span is read before the hold run's fall, and one past it is refused} -body {
    set deck [escal::char::hold_deck inv_1 [held_test::corner] /dev/null {A Y VDD VSS} "" {high 200 low 200} {y} {0.0186 20}]
    list [regexp -all -line {^\.meas tran high_1_0 find v\(y\) at=} $deck] \
        [catch {escal::char::hold_deck inv_1 [held_test::corner] /dev/null {A Y VDD VSS} "" {high 200 low 200} {y} {0.0186 100}} message] $message
} -result {1 1 {inv_1: the high state at slew 100 ns would be read after the hold run's fall}}

# decks

::tcltest::test held-3.1 {the high state's run takes the input's fall, its output's fall through a positive arc} -body {
    set deck [escal::char::edge_deck ls_cc_1 [held_test::corner] /dev/null {IN OUT VDDL VDD VSS} "" high \
        {out 1.2 xdut.n1 0.3} {{0.1 0.001} {0.1 0.3}}]
    list [regexp -all -line {^alter @vin\[pwl\] = \[ 0 0.4 5.000000n 0.4 5.166667n 0 \]$} $deck] \
        [regexp -line {^alter @cload\[capacitance\] = 3.000000e-13$} $deck] \
        [regexp -line {^meas tran p1_delay_fall trig v\(in\) val=0.2 fall=1 td=5.000000n targ v\(out\) val=0.6 fall=1} $deck] \
        [regexp -line {^meas tran p0_out_set find v\(out\) at=5.000000n$} $deck] \
        [regexp -line {^\.ic v\(qinput\)=0 v\(out\)=1.2 v\(xdut.n1\)=0.3$} $deck] \
        [regexp -all -line {^tran 1p 206.666667n 0 0.500000n$} $deck] \
        [regexp -all -line {^let p[01]_end = time\[length\(time\) - 1\]$} $deck] \
        [regexp -all -line {^destroy all$} $deck] [regexp -all -line {^rusage all$} $deck]
} -result {2 1 1 1 1 2 2 2 1}

::tcltest::test held-3.2 {the low state's run of an inverting arc takes the input's rise and the output's fall} -body {
    set deck [escal::char::edge_deck inv_1 [held_test::corner] /dev/null {A Y VDD VSS} "" low {y 1.2} {{0.0186 0.001}}]
    list [regexp -line {^alter @va\[pwl\] = \[ 0 0 5.000000n 0 5.031000n 1.2 \]$} $deck] \
        [regexp -line {^meas tran p0_delay_fall trig v\(a\) val=0.6 rise=1 td=5.000000n targ v\(y\) val=0.6 fall=1} $deck] \
        [regexp -line {^meas tran p0_out_high find v\(y\) at=} $deck] \
        [regexp -line {^meas tran p0_qin_cross_rise } $deck]
} -result {1 1 1 1}

::tcltest::test held-3.3 {a held state of another name, or no point, is refused} -body {
    list [catch {escal::char::edge_deck inv_1 [held_test::corner] /dev/null {A Y VDD VSS} "" middle {} {{0.1 0.001}}} one] $one \
        [catch {escal::char::edge_deck inv_1 [held_test::corner] /dev/null {A Y VDD VSS} "" high {} {}} two] $two
} -result {1 {a held state is high or low, not 'middle'} 1 {an edge run needs a point}}

::tcltest::test held-3.4 {the two held states' names together are every name of a one-run deck} -body {
    set ports {IN OUT VDDL VDD VSS}
    expr {[lsort [escal::char::measure_names ls_cc_1 $ports]] eq
        [lsort [concat [escal::char::edge_names ls_cc_1 $ports "" high] [escal::char::edge_names ls_cc_1 $ports "" low]]]}
} -result 1

# reading

::tcltest::test held-4.1 {every point's measures are read by their prefix} -body {
    set folder [held_test::log "p0_a = 1.0\np0_b = 2.0\np0_end = 2.066667e-07\np1_a = 3.0\np1_b = 4.0\np1_end = 2.066667e-07\n"]
    escal::char::edge_measures $folder {a b} {{0.1 0.001} {0.1 0.3}}
} -result {{a 1.0 b 2.0} {a 3.0 b 4.0}}

::tcltest::test held-4.2 {a point whose measure failed stops the reader} -body {
    set folder [held_test::log "p0_a = 1.0\np0_b = 2.0\np0_end = 2.066667e-07\np1_a = 3.0\np1_end = 2.066667e-07\n meas tran p1_b failed!\n"]
    list [catch {escal::char::edge_measures $folder {a b} {{0.1 0.001} {0.1 0.3}}} message] $message
} -match glob -result {1 {*run.log has no value for p1_b}}

::tcltest::test held-4.3 {a point whose transient ended short of its end stops the reader} -body {
    set folder [held_test::log "p0_a = 1.0\np0_b = 2.0\np0_end = 2.066667e-07\np1_a = 3.0\np1_b = 4.0\np1_end = 2.0505e-07\n"]
    list [catch {escal::char::edge_measures $folder {a b} {{0.1 0.001} {0.1 0.3}}} message] $message
} -match glob -result {1 {*run.log: the transient of point 1 (slew 0.1 ns, load 0.3 pF) ended at 205.05 ns, not at 206.667 ns}}

::tcltest::test held-4.4 {a hold run that gives no voltage for a node stops the reader} -body {
    set folder [held_test::log "high_0_0 = 1.2\nlow_0_0 = 0.0\nhigh_0_1 = 0.3\n"]
    list [catch {escal::char::held_voltages $folder {out xdut.n1} {0.1}} message] $message
} -match glob -result {1 {*run.log has no value for low_0_1}}

::tcltest::test held-4.5 {a hold run's voltages by state, slew and node} -body {
    set folder [held_test::log "high_0_0 = 1.2\nlow_0_0 = 0.0\nhigh_0_1 = 0.3\nlow_0_1 = 0.1\nhigh_1_0 = 1.19\nlow_1_0 = 0.01\nhigh_1_1 = 0.31\nlow_1_1 = 0.11\n"]
    escal::char::held_voltages $folder {out xdut.n1} {0.1 50}
} -result {high {0.1 {out 1.2 xdut.n1 0.3} 50 {out 1.19 xdut.n1 0.31}} low {0.1 {out 0.0 xdut.n1 0.1} 50 {out 0.01 xdut.n1 0.11}}}

::tcltest::test held-4.6 {an initial condition on a node that ngspice does not know is an error} -body {
    escal::char::log_errors "Warning : IC on non-existent node - xdut.bogus, ignored\n"
} -result {{Warning : IC on non-existent node - xdut.bogus, ignored}}

::tcltest::test held-4.7 {a point with the edge run of only one held state stops the reader} -body {
    set names [escal::char::edge_names inv_1 {A Y VDD VSS} "" high]
    set stop [expr {[escal::char::edge_stop 0.1] * 1e-9}]
    set folder [held_test::log "[join [lmap name $names {string cat "p0_$name = 1.0"}] \n]\np0_end = $stop\n"]
    list [catch {escal::char::edge_figures inv_1 [held_test::corner] {A Y VDD VSS} "" [list [list high {{0.1 0.001}} $folder]]} message] $message
} -result {1 {inv_1 at slew 0.1 ns, load 0.001 pF has no edge run from the held low state}}

# the full-run check

::tcltest::test held-5.1 {a held figure 0.0999 % from its one-run deck agrees, 0.1001 % does not} -body {
    set rows [escal::char::check_full ls_cc_1 IN 0.1 0.001 {cell_rise delay_rise cell_fall delay_fall} \
        {delay_rise 1.000999 delay_fall 1.001001} {delay_rise 1.0 delay_fall 1.0}]
    lmap row $rows {list [lindex $row 4] [lindex $row end]}
} -result {{cell_rise 1} {cell_fall 0}}

::tcltest::test held-5.2 {energy within its floor agrees whatever its share} -body {
    set rows [escal::char::check_full ls_cc_1 IN 0.1 0.001 {rise_power_VDD internal_rise_VDD fall_power_VDD internal_fall_VDD} \
        {internal_rise_VDD 0.000109 internal_fall_VDD 0.0001101} {internal_rise_VDD 0.0001 internal_fall_VDD 0.0001}]
    lmap row $rows {lindex $row end}
} -result {1 0}

::tcltest::test held-5.3 {a figure that either run lacks stops the check} -body {
    list [catch {escal::char::check_full ls_cc_1 IN 0.1 0.001 {cell_rise delay_rise} {} {delay_rise 1.0}} message] $message
} -result {1 {ls_cc_1 from IN at slew 0.1 ns, load 0.001 pF: the held run gives no delay_rise}}

# time table

::tcltest::test held-6.1 {run folders are told apart by name, with or without an arc's input} -body {
    lmap leaf {hold200 ISO_hold400 leakage held IN_held grid_high_s0.1 IN_midpoint_low_s0.13 full_s0.1_l0.001
        A_full_s20_l0.3 s0.1_l0.001 ISO_s0.0186_l0.001} {escal::times::kind $leaf}
} -result {search search leakage hold hold edges edges check check points points}

::tcltest::test held-6.2 {a run folder of no known kind is refused} -body {
    list [catch {escal::times::kind grid_middle_s0.1} message] $message
} -result {1 {run folder 'grid_middle_s0.1' is of no kind the time table knows}}

::tcltest::test held-6.3 {a log's elapsed and analysis time} -body {
    set folder [held_test::log "Total analysis time (seconds) = 0.205992\n\nTotal elapsed time (seconds) = 0.537 \n"]
    escal::times::run_seconds [file join $folder run.log]
} -result {0.537 0.205992}

::tcltest::test held-6.4 {a log with no elapsed time, two, or a garbled one is refused} -body {
    set found {}
    foreach text {
        "Total analysis time (seconds) = 0.2\n"
        "Total analysis time (seconds) = 0.2\nTotal elapsed time (seconds) = 0.5\nTotal elapsed time (seconds) = 0.6\n"
        "Total analysis time (seconds) = 0.2\nTotal elapsed time (seconds) = 0.5x\n"
    } {
        catch {escal::times::run_seconds [file join [held_test::log [subst $text]] run.log]} message
        lappend found [regsub {^.*run.log } $message ""]
    }
    set found
} -result {{gives 0 lines of 'Total elapsed time', not one} {gives 2 lines of 'Total elapsed time', not one} {gives Total elapsed time as '0.5x'}}

::tcltest::test held-6.5 {a corner's times: start-up and each kind summed by cell} -setup {
    set corner [file join $held_test::scratch times typ]
    foreach {leaf elapsed analysis} {
        inv_1/held 1.0 0.75  inv_1/grid_high_s0.1 2.0 1.5  inv_1/grid_low_s0.1 3.0 2.5  ls_cc_1/s0.1_l0.001 0.5 0.25
    } {
        file mkdir [file join $corner $leaf]
        escal::char::write_text [file join $corner $leaf run.sp] "* deck\n"
        escal::char::write_text [file join $corner $leaf run.log] \
            "Total analysis time (seconds) = $analysis\nTotal elapsed time (seconds) = $elapsed\n"
    }
} -body {
    lassign [escal::times::corner_times $corner] cells
    list [dict get $cells inv_1] [dict get $cells ls_cc_1 startup] [dict get $cells ls_cc_1 points]
} -result {{processes 3 startup 1.25 search 0.0 leakage 0.0 hold 0.75 edges 4.0 check 0.0 points 0.0} 0.25 0.25}

::tcltest::test held-6.6 {a time table with a garbled field is refused} -body {
    set path [file join $held_test::scratch times.tsv]
    escal::char::write_text $path "# test\n[join $escal::times::columns \t]\ntyp\tinv_1\t3\t\t1.2\t0\t0\t0.7\t4x\t0\t0\n"
    list [catch {escal::times::read_table $path} message] $message
} -match glob -result {1 {*gives edges_s as '4x'}}

file delete -force $held_test::scratch
::tcltest::cleanupTests
