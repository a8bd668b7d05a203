package require tcltest

namespace eval char_test {
    variable root [file dirname [file dirname [file join [pwd] [info script]]]]
    variable cases [file join $root tests cases]
    variable scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] char_test_[pid]]
}
source [file join $char_test::root char characterise.tcl]
source [file join $char_test::root char verilog.tcl]
source [file join $char_test::root char midpoint.tcl]

# a characterisation on a two by two grid into the scratch folder, with the
# given simulator; returns the error and whether a Liberty file and a
# midpoint file are left
proc char_test::characterise {simulator {corner typ_1p20V_25C} {config signoff/escal.limits.toml}} {
    variable root
    variable scratch
    set here [pwd]
    cd $root
    file mkdir $scratch/lib
    close [open $scratch/lib/escal_$corner.lib w]
    set saved [list $escal::char::placed $escal::char::simulator]
    dict set escal::char::placed ls_cc_1 {slews {0.1 0.3} loads {0.1 0.3}}
    set escal::char::simulator $simulator
    set escal::char::work $scratch/char
    set escal::char::output $scratch/lib
    set escal::char::config $config
    set status [catch {escal::char::characterise $corner {ls_cc_1 tap_1}} message]
    lassign $saved escal::char::placed escal::char::simulator
    set escal::char::work build/char
    set escal::char::output build/lib
    set escal::char::config signoff/escal.limits.toml
    cd $here
    list $status [lindex [split $message \n] 0] [file exists $scratch/lib/escal_$corner.lib] \
        [file exists $scratch/char/$corner/midpoints.tsv]
}

proc char_test::corner {} {
    variable root
    return [escal::char::corner [file join $root signoff escal.limits.toml] typ_1p20V_25C]
}

# Measures of one point of ls_cc_1 with every held state settled, at VDD =
# 1.2 V and VDDL = 0.4 V, slew 0.1 ns (a 1/6 ns ramp). The input's integrator
# reads in fC; IN takes 2 fC while it falls and 4 fC while it rises, each by
# the end of its ramp, and 1 fC more by OUT's threshold.
proc char_test::settled {} {
    return {
        delay_fall 8e-9 slew_fall -4e-10 delay_rise 1e-9 slew_rise 2e-10
        out_set 1.2 out_low 0.0 out_high 1.2
        i_vin_fall 0 qin_start_fall 10.0 qin_end_fall 8.0 qin_cross_fall 7.0
        i_vin_rise 0 qin_start_rise 7.0 qin_end_rise 11.0 qin_cross_rise 12.0
        q_vvddl_fall -1e-15 i_vvddl_fall 0 q_vvddl_rise -1e-15 i_vvddl_rise 0
        q_vvdd_fall -3e-14 i_vvdd_fall -1e-10 q_vvdd_rise -2e-14 i_vvdd_rise -1e-10
    }
}

proc char_test::figures {values} {
    escal::char::timing_figures ls_cc_1 [corner] {IN OUT VDDL VDD VSS} 0.1 0.001 $values
}

# corners

::tcltest::test char-0.1 {the typical corner is read from signoff's limits file} -body {
    dict get [char_test::corner] process
} -result tt

::tcltest::test char-0.2 {a missing corner file is refused} -body {
    list [catch {escal::char::corner [file join $char_test::cases no_such.toml] typ_1p20V_25C} message] $message
} -match glob -result {1 {no corner file *no_such.toml}}

::tcltest::test char-0.3 {a corner without its process is refused} -body {
    list [catch {escal::char::corner [file join $char_test::cases char_corner_no_process.toml] typ_1p20V_25C} message] $message
} -match glob -result {1 {corner typ_1p20V_25C in * gives no process}}

::tcltest::test char-0.4 {a garbled corner file is refused} -body {
    list [catch {escal::char::corner [file join $char_test::cases char_corner_garbled.toml] typ_1p20V_25C} message] \
        [string match *TOMLDecodeError* $message]
} -result {1 1}

# grid

::tcltest::test char-1.1 {a load axis that reaches the kit's 0.3 pF in steps of 3 is taken} -body {
    escal::char::check_grid {0.1 0.3} {0.001 0.003 0.009 0.027 0.081 0.243 0.3}
} -result {}

::tcltest::test char-1.2 {a load axis just short of 0.3 pF is refused} -body {
    list [catch {escal::char::check_grid {0.1 0.3} {0.1 0.2999}} message] $message
} -match glob -result {1 {the loads stop at 0.2999 pF*}}

::tcltest::test char-1.3 {an axis that does not rise is refused} -body {
    list [catch {escal::char::check_grid {0.3 0.1} {0.1 0.3}} message] $message
} -match glob -result {1 {the slews axis must rise*}}

::tcltest::test char-1.4 {a slew step just over 3 times is refused} -body {
    list [catch {escal::char::check_grid {0.1 0.3001} {0.1 0.3}} message] $message
} -result {1 {the slews axis steps from 0.1 to 0.3001, more than 3.0 times}}

::tcltest::test char-1.5 {a load step just over 3 times is refused} -body {
    list [catch {escal::char::check_grid {0.1 0.3} {0.0999 0.3}} message] $message
} -result {1 {the loads axis steps from 0.0999 to 0.3, more than 3.0 times}}

::tcltest::test char-1.6 {every cell's placed axes are taken, span its table and hold 7 to 15 points} -body {
    set found {}
    foreach name {ls_cc_1 ls_dl_1 inv_1 iso_lo_1} {
        lassign [escal::char::axes $name] slews loads
        lassign [escal::char::span $name] slew_span load_span
        lappend found [list $name [escal::char::check_grid $slews $loads] \
            [expr {[lindex $slews 0] == [lindex $slew_span 0] && [lindex $slews end] == [lindex $slew_span end]}] \
            [expr {[lindex $loads 0] == [lindex $load_span 0] && [lindex $loads end] == [lindex $load_span end]}] \
            [expr {[llength $slews] >= 7 && [llength $slews] <= 15 && [llength $loads] >= 7 && [llength $loads] <= 15}]]
    }
    set found
} -result {{ls_cc_1 {} 1 1 1} {ls_dl_1 {} 1 1 1} {inv_1 {} 1 1 1} {iso_lo_1 {} 1 1 1}}

::tcltest::test char-1.7 {the row cells' span starts at the kit's own first slew and ends at its last load} -body {
    set kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib sg13g2_stdcell_typ_1p20V_25C.lib]
    regexp {lu_table_template \(TIMING_DELAY_7x7ds1\) \{[^\}]*index_1 \("([^"]*)"\);\s*index_2 \("([^"]*)"\)} \
        [escal::char::read_text $kit] -> slew_index load_index
    set kit_slews [lmap value [split $slew_index ,] {string trim $value}]
    set kit_loads [lmap value [split $load_index ,] {string trim $value}]
    lassign [escal::char::span inv_1] slews loads
    list [expr {[lindex $slews 0] == [lindex $kit_slews 0]}] [expr {[lindex $loads end] == [lindex $kit_loads end]}]
} -result {1 1}

::tcltest::test char-1.8 {a cell with no placed axes is refused} -body {
    set saved $escal::char::placed
    dict unset escal::char::placed inv_1
    set status [catch {escal::char::axes inv_1} message]
    set escal::char::placed $saved
    list $status $message
} -result {1 {inv_1 has no placed axes in char/axes.tcl; make axes places them}}

# table lookup

::tcltest::test char-2.1 {the last grid point of a table is read} -body {
    set library [escal::char::read_liberty [file join $char_test::cases char_grid.lib]]
    set pin [lindex [escal::char::groups [lindex [escal::char::groups $library cell] 0] pin] 1]
    set timing [lindex [escal::char::groups $pin timing] 0]
    escal::char::interpolate $library [lindex [escal::char::groups $timing cell_fall] 0] 20 0.3
} -result 2.33

::tcltest::test char-2.2 {a slew just past the grid's edge is refused} -body {
    set library [escal::char::read_liberty [file join $char_test::cases char_grid.lib]]
    set pin [lindex [escal::char::groups [lindex [escal::char::groups $library cell] 0] pin] 1]
    set timing [lindex [escal::char::groups $pin timing] 0]
    list [catch {escal::char::interpolate $library [lindex [escal::char::groups $timing cell_fall] 0] 20.001 0.3} message] $message
} -match glob -result {1 {slew 20.001 lies outside the table's axis*}}

::tcltest::test char-2.3 {a load just past the grid's edge is refused} -body {
    set library [escal::char::read_liberty [file join $char_test::cases char_grid.lib]]
    set pin [lindex [escal::char::groups [lindex [escal::char::groups $library cell] 0] pin] 1]
    set timing [lindex [escal::char::groups $pin timing] 0]
    list [catch {escal::char::interpolate $library [lindex [escal::char::groups $timing cell_rise] 0] 20 0.3001} message] $message
} -match glob -result {1 {load 0.3001 lies outside the table's axis*}}

# input capacitance

# a grid of ls_cc_1's axes whose every point takes 2 fF on a rising input
# and 3 fF on a falling one, but for one point of each edge
proc char_test::capacitance_grid {rise_point rise_value fall_point fall_value} {
    lassign [escal::char::axes ls_cc_1] slews loads
    set grid {}
    foreach slew $slews {
        foreach load $loads {
            dict set grid "$slew $load" {capacitance_rise 0.002 capacitance_fall 0.003}
        }
    }
    dict set grid $rise_point capacitance_rise $rise_value
    dict set grid $fall_point capacitance_fall $fall_value
    return $grid
}

::tcltest::test char-3.1 {a pin's capacitance: the mean over its table with the least and greatest, the odd point first} -body {
    lassign [escal::char::axes ls_cc_1] slews loads
    set count [expr {[llength $slews] * [llength $loads]}]
    set first "[lindex $slews 0] [lindex $loads 0]"
    set grid [char_test::capacitance_grid $first 0.004 $first 0.001]
    lassign [escal::char::capacitances ls_cc_1 $grid rise] mean least greatest
    lassign [escal::char::capacitances ls_cc_1 $grid fall] fall_mean fall_least fall_greatest
    list [format %.6f [expr {$mean - (0.002 + 0.002 / $count)}]] $least $greatest \
        [format %.6f [expr {$fall_mean - (0.003 - 0.002 / $count)}]] $fall_least $fall_greatest
} -result {0.000000 0.002 0.004 0.000000 0.001 0.003}

::tcltest::test char-3.2 {a pin's capacitance: the least and greatest, the odd point last} -body {
    lassign [escal::char::axes ls_cc_1] slews loads
    set last "[lindex $slews end] [lindex $loads end]"
    set grid [char_test::capacitance_grid $last 0.001 $last 0.004]
    list [lrange [escal::char::capacitances ls_cc_1 $grid rise] 1 2] [lrange [escal::char::capacitances ls_cc_1 $grid fall] 1 2]
} -result {{0.001 0.002} {0.003 0.004}}

# OUT rises 8 ns after IN falls and falls 1 ns after IN rises, both after
# the 1/6 ns ramp, so each edge's charge runs to OUT's threshold: 3 fC while
# IN falls and 5 fC while it rises, over 0.4 V.
::tcltest::test char-3.3 {an input's charge is taken to the output's threshold where it comes after the ramp} -body {
    set figures [char_test::figures [char_test::settled]]
    list [format %.4f [dict get $figures capacitance_fall]] [format %.4f [dict get $figures capacitance_rise]]
} -result {0.0075 0.0125}

# With a delay of 1/12 ns OUT's threshold comes as the ramp ends: just
# before it the charge stops at the ramp's end, just after it at OUT.
::tcltest::test char-3.4 {an input's charge stops at the ramp's end where the output crosses before it} -body {
    set before [char_test::figures [dict replace [char_test::settled] delay_rise [expr {0.999e-9 / 12}]]]
    set after [char_test::figures [dict replace [char_test::settled] delay_rise [expr {1.001e-9 / 12}]]]
    list [format %.4f [dict get $before capacitance_rise]] [format %.4f [dict get $after capacitance_rise]]
} -result {0.0100 0.0125}

::tcltest::test char-3.5 {an input's standing current over the window is taken off its charge} -body {
    # 1 uA for 1/12 + 1 ns leaves 5 fC - 1.0833 fC
    set figures [char_test::figures [dict replace [char_test::settled] i_vin_rise 1e-6]]
    format %.5f [dict get $figures capacitance_rise]
} -result 0.00979

# held states

::tcltest::test char-4.1 {OUT held low just inside the 10 % band is taken} -body {
    dict get [char_test::figures [dict replace [char_test::settled] out_low 0.1199]] delay_fall
} -result 8.0

::tcltest::test char-4.2 {OUT held low just past the 10 % band is refused} -body {
    list [catch {char_test::figures [dict replace [char_test::settled] out_low 0.1201]} message] $message
} -match glob -result {1 {*OUT is at 0.120 V where it must have settled low}}

::tcltest::test char-4.3 {OUT held high just past the 10 % band is refused} -body {
    list [catch {char_test::figures [dict replace [char_test::settled] out_high 1.0799]} message] $message
} -match glob -result {1 {*OUT is at 1.080 V where it must have settled high}}

# VDD gives 30 fC on the fall and 20 fC on the rise, less 0.1 nA over the
# 200.67 ns windows: 1.2 V x (49.96 fC) - 1 fF x 1.44 V^2, halved. VDDL gives
# 1 fC on each: 0.4 V x 2 fC, halved.
::tcltest::test char-4.4 {each supply's internal energy against a hand calculation} -body {
    set figures [char_test::figures [char_test::settled]]
    lmap key {internal_rise_VDD internal_fall_VDD internal_rise_VDDL internal_fall_VDDL} {format %.5g [dict get $figures $key]}
} -result {0.029256 0.029256 0.0004 0.0004}

# leakage run: measures of both held states, settled, at VDD = 1.2 V and
# VDDL = 0.4 V
proc char_test::held {} {
    return {
        out_high 1.2 out_low 0.0
        i_vvddl_high_a -1e-10 i_vvddl_high_b -1e-10 i_vvdd_high_a -1e-9 i_vvdd_high_b -1e-9
        i_vvddl_low_a -2e-10 i_vvddl_low_b -2e-10 i_vvdd_low_a -2e-9 i_vvdd_low_b -2e-9
    }
}

proc char_test::leakage {values} {
    escal::char::leakage_figures ls_cc_1 [corner] {IN OUT VDDL VDD VSS} $values
}

::tcltest::test char-4.5 {leakage of each held state against a hand calculation} -body {
    # high: 1.2 V x 1 nA + 0.4 V x 0.1 nA; low: 1.2 V x 2 nA + 0.4 V x 0.2 nA
    set figures [char_test::leakage [char_test::held]]
    lmap key {leakage_high leakage_low} {format %.4g [dict get $figures $key]}
} -result {1240 2480}

::tcltest::test char-4.6 {a held state whose power fell by just under 1 % between windows is taken} -body {
    format %.4g [dict get [char_test::leakage [dict replace [char_test::held] i_vvdd_low_a -2.0205e-9]] leakage_low]
} -result 2480

::tcltest::test char-4.7 {a held state whose power fell by just over 1 % between windows is refused} -body {
    list [catch {char_test::leakage [dict replace [char_test::held] i_vvdd_low_a -2.0209e-9]} message] $message
} -match glob -result {1 {*with IN low the power moved from * pW to 2480 pW between the last two windows, so the state has not settled}}

::tcltest::test char-4.8 {a held state whose power rose by just over 1 % between windows is refused} -body {
    list [catch {char_test::leakage [dict replace [char_test::held] i_vvdd_high_a -0.9895e-9]} message] $message
} -match glob -result {1 {*with IN high the power moved from * pW to 1240 pW*not settled}}

::tcltest::test char-4.9 {OUT just past the 10 % band at the end of the leakage run is refused} -body {
    list [catch {char_test::leakage [dict replace [char_test::held] out_low 0.1201]} message] $message
} -match glob -result {1 {ls_cc_1 at typ_1p20V_25C, leakage: OUT is at 0.120 V where it must have settled low}}

# simulator output

::tcltest::test char-5.1 {a garbled ngspice value stops the characteriser and leaves no Liberty file} -body {
    char_test::characterise [file join $char_test::cases char_ngspice_garbled.sh]
} -cleanup {
    file delete -force $char_test::scratch
} -match glob -result {1 {*gives delay_rise as '4.6e-0x9', which is no number} 0 0}

::tcltest::test char-5.2 {a missing ngspice value stops the characteriser and leaves no Liberty file} -body {
    char_test::characterise [file join $char_test::cases char_ngspice_missing.sh]
} -cleanup {
    file delete -force $char_test::scratch
} -match glob -result {1 {*has no value for slew_fall} 0 0}

::tcltest::test char-5.3 {a failed ngspice run stops the characteriser and leaves no Liberty file} -body {
    char_test::characterise [file join $char_test::cases char_ngspice_fails.sh]
} -cleanup {
    file delete -force $char_test::scratch
} -match glob -result {1 {ngspice failed in 4 of 4 runs:} 0 0}

::tcltest::test char-5.4 {a cell that does not convert stops the characteriser and leaves no Liberty file} -body {
    char_test::characterise ngspice slow_cold tests/cases/char_cold.toml
} -cleanup {
    file delete -force $char_test::scratch
} -match glob -result {1 {ls_cc_1 at slow_cold, slew 0.1 ns, load 0.001 pF: OUT is at * V where it must have settled high} 0 0}

::tcltest::test char-5.6 {a failed midpoint run stops the characteriser and leaves no Liberty or midpoint file} -body {
    char_test::characterise [file join $char_test::cases char_ngspice_midpoint_fails.sh]
} -cleanup {
    file delete -force $char_test::scratch
} -match glob -result {1 {ngspice failed in 1 of 6 runs:} 0 0}

::tcltest::test char-5.7 {a garbled midpoint run stops the characteriser and leaves no Liberty or midpoint file} -body {
    char_test::characterise [file join $char_test::cases char_ngspice_midpoint_garbled.sh]
} -cleanup {
    file delete -force $char_test::scratch
} -match glob -result {1 {*midpoint_low_s0.173205/run.log gives p0_delay_rise as '4.6e-0x9', which is no number} 0 0}

::tcltest::test char-5.8 {a delay that never settles over the hold series stops the characteriser} -body {
    char_test::characterise [file join $char_test::cases char_ngspice_drifting.sh]
} -cleanup {
    file delete -force $char_test::scratch
} -match glob -result {1 {ls_cc_1 at typ_1p20V_25C, held high: the delay still moved from 6.4 ns to 12.8 ns between holds of 6400 and 12800 ns, and no hold up to 12800 ns is confirmed} 0 0}

::tcltest::test char-5.10 {a hold that a later round overturns is not kept} -body {
    char_test::characterise [file join $char_test::cases char_ngspice_late_move.sh]
} -cleanup {
    file delete -force $char_test::scratch
} -match glob -result {1 {ls_cc_1 at typ_1p20V_25C, held high: the delay still moved from 11 ns to 12 ns between holds of 6400 and 12800 ns*} 0 0}

::tcltest::test char-5.11 {an edge run that prints no measure for one load stops the characteriser and leaves no Liberty file} -body {
    char_test::characterise [file join $char_test::cases char_ngspice_edge_missing.sh]
} -cleanup {
    file delete -force $char_test::scratch
} -match glob -result {1 {*grid_low_s0.3/run.log has no value for p1_slew_rise} 0 0}

::tcltest::test char-5.12 {an edge run whose transient stops and whose loop goes on stops the characteriser} -body {
    char_test::characterise [file join $char_test::cases char_ngspice_edge_timestep.sh]
} -cleanup {
    file delete -force $char_test::scratch
} -match glob -result {1 {ngspice reported errors in *grid_high_s0.1/run.log: doAnalyses: TRAN:  Timestep too small*} 0 0}

::tcltest::test char-5.13 {a hold run that gives no voltage of a node stops the characteriser} -body {
    char_test::characterise [file join $char_test::cases char_ngspice_hold_missing.sh]
} -cleanup {
    file delete -force $char_test::scratch
} -match glob -result {1 {*held/run.log has no value for low_0_2} 0 0}

::tcltest::test char-5.14 {a held table 0.2 % off its one-run deck stops the characteriser and leaves no Liberty file} -body {
    set outcome [char_test::characterise [file join $char_test::cases char_ngspice_full_off.sh]]
    set checks [escal::char::read_results $char_test::scratch/char/typ_1p20V_25C/full.tsv]
    list $outcome [lmap row [dict get $checks rows] {
        expr {[dict get $row agrees] ? [continue] : [list [dict get $row slew] [dict get $row figure] [format %.2f [dict get $row difference_pct]]]}
    }]
} -cleanup {
    file delete -force $char_test::scratch
} -match glob -result {{1 {1 of * figures of the held tables differ from their one-run decks past 0.1 % and the floor*} 0 0} {{0.1 cell_fall 0.20}}}

::tcltest::test char-5.9 {a characterisation leaves its Liberty file, midpoints and holds} -body {
    set outcome [char_test::characterise ngspice]
    set midpoints [escal::char::read_results $char_test::scratch/char/typ_1p20V_25C/midpoints.tsv]
    set holds [escal::char::read_results $char_test::scratch/char/typ_1p20V_25C/holds.tsv]
    list $outcome [llength [dict get $midpoints rows]] \
        [lmap row [dict get $holds rows] {list [dict get $row state] [dict get $row hold_ns] [dict get $row longer_hold_ns]}]
} -cleanup {
    file delete -force $char_test::scratch
} -match glob -result {{0 * 1 1} 1 {{high 200 400} {low 200 400}}}

::tcltest::test char-5.15 {the held tables agree with their one-run decks at the first and last point of the grid} -body {
    char_test::characterise ngspice
    set checks [escal::char::read_results $char_test::scratch/char/typ_1p20V_25C/full.tsv]
    set points [lsort -unique [lmap row [dict get $checks rows] {list [dict get $row slew] [dict get $row load]}]]
    set largest [tcl::mathfunc::max {*}[lmap row [dict get $checks rows] {dict get $row difference_pct}]]
    list $points [expr {$largest <= 0.1}] [lsort -unique [lmap row [dict get $checks rows] {dict get $row agrees}]]
} -cleanup {
    file delete -force $char_test::scratch
} -result {{{0.1 0.1} {0.3 0.3}} 1 1}

::tcltest::test char-5.5 {a missing log is refused} -body {
    list [catch {escal::char::measures $char_test::scratch/nowhere {delay_rise}} message] $message
} -match glob -result {1 {no ngspice log in *}}

# holds

::tcltest::test char-9.1 {the least hold that every longer hold confirms} -body {
    lassign [escal::char::least_hold test {{200 10.0} {400 10.05} {800 10.06} {1600 10.061}}] hold delay longer later moved
    list $hold $delay $longer $later [format %.4f [expr {100 * $moved}]]
} -result {400 10.05 800 10.06 0.1093}

::tcltest::test char-9.2 {a longer hold that moves the delay 0.199 % confirms the shorter} -body {
    lindex [escal::char::least_hold test {{200 10.0} {400 10.01994}}] 0
} -result 200

::tcltest::test char-9.3 {a longer hold that moves the delay 0.201 % confirms nothing} -body {
    escal::char::least_hold test {{200 10.0} {400 10.02014}}
} -result {}

::tcltest::test char-9.4 {a hold that its next confirms but a later one moves is not taken} -body {
    lindex [escal::char::least_hold test {{200 10.0} {400 10.015} {800 10.03}}] 0
} -result 400

::tcltest::test char-9.5 {a delay that falls with the hold is confirmed the same way} -body {
    lindex [escal::char::least_hold test {{200 10.0} {400 9.97} {800 9.969}}] 0
} -result 400

::tcltest::test char-9.6 {holds that do not rise are refused} -body {
    list [catch {escal::char::least_hold test {{400 10.0} {200 10.0}}} message] $message
} -result {1 {test: the holds must rise, not 400, 200}}

::tcltest::test char-9.7 {a garbled delay is refused} -body {
    list [catch {escal::char::least_hold test {{200 10.0} {400 x}}} message] $message
} -result {1 {test: a delay of 'x' after a hold of 400 ns}}

::tcltest::test char-9.8 {the held states set the edge times} -body {
    # slew 0.6 ns is a 1 ns ramp: the fall starts 5 + 1600 + 4 ns in, the
    # rise 6400 + 4 ns later, and the run ends 200 + 4 ns after that
    lrange [escal::char::edge_times 0.6 {high 1600 low 6400}] 0 3
} -result {5.0 1609.0 8013.0 8217.0}

::tcltest::test char-9.9 {a hold shorter than the energy window is refused} -body {
    list [catch {escal::char::edge_times 0.6 {high 199 low 6400}} message] $message
} -result {1 {a hold of '199' ns is shorter than the energy window's 200.0 ns}}

# Internal energy of a buffer whose inner node carries 100 fF: IN falling
# charges that node from VDD, and each edge's entry holds half of its
# C VDD^2, which a factor of 2 would break.
::tcltest::test char-6.1 {internal energy against C VDD^2 of a known node} -setup {
    dict set escal::char::cells char_cap_buffer {
        input A input_supply VDD output X output_supply VDD function A
        input_range {1.08 1.20} output_range {1.08 1.20}
    }
} -body {
    set corner [char_test::corner]
    set netlist [file join $char_test::cases char_cap_buffer.spice]
    set ports {A X VDD VSS}
    set folder [file join $char_test::scratch buffer]
    escal::char::run_folder $folder [escal::char::timing_deck char_cap_buffer $corner $netlist $ports 0.1 0.001]
    escal::char::run_all [list $folder]
    set values [escal::char::measures $folder [escal::char::measure_names char_cap_buffer $ports]]
    set figures [escal::char::timing_figures char_cap_buffer $corner $ports 0.1 0.001 $values]
    set hand [expr {100e-3 * 1.2 * 1.2 / 2}]
    set fall [expr {[dict get $figures internal_fall_VDD] / $hand}]
    set rise [expr {[dict get $figures internal_rise_VDD] / $hand}]
    list [expr {$fall > 0.95 && $fall < 1.2}] [expr {$rise == $fall}]
} -cleanup {
    dict unset escal::char::cells char_cap_buffer
    file delete -force $char_test::scratch
} -result {1 1}

# The same through an inverting arc, whose edges are named by the output.
# The two inverters after the node add their own nodes and crossing
# current, about a fifth of C VDD^2 more.
::tcltest::test char-6.2 {internal energy of an inverting arc against C VDD^2 of a known node} -setup {
    dict set escal::char::cells char_cap_inverter {
        input A input_supply VDD output X output_supply VDD function !A sense negative
    }
} -body {
    set corner [char_test::corner]
    set netlist [file join $char_test::cases char_cap_inverter.spice]
    set ports {A X VDD VSS}
    set folder [file join $char_test::scratch inverter]
    escal::char::run_folder $folder [escal::char::timing_deck char_cap_inverter $corner $netlist $ports 0.1 0.001]
    escal::char::run_all [list $folder]
    set values [escal::char::measures $folder [escal::char::measure_names char_cap_inverter $ports]]
    set figures [escal::char::timing_figures char_cap_inverter $corner $ports 0.1 0.001 $values]
    set hand [expr {100e-3 * 1.2 * 1.2 / 2}]
    set rise [expr {[dict get $figures internal_rise_VDD] / $hand}]
    set fall [expr {[dict get $figures internal_fall_VDD] / $hand}]
    list [expr {$rise > 0.95 && $rise < 1.3}] [expr {$rise == $fall}] \
        [expr {[dict get $figures delay_rise] > 0 && [dict get $figures delay_fall] > 0}]
} -cleanup {
    dict unset escal::char::cells char_cap_inverter
    file delete -force $char_test::scratch
} -result {1 1 1}

# The supply currents of ls_cc_1 at one point, written by ngspice and
# integrated here by the trapezoid rule over each edge's window with the
# standing current of its last 10 ns taken off, give each supply's internal
# energy apart from the deck's measures: VDD's less the load's C VDD^2, each
# halved between the edges. VSS returns the charge of both supplies, so the
# shifter's counting is shown on each supply pin.
proc char_test::integral {times currents from to} {
    set total 0.0
    set previous_time $from
    set previous_current [char_test::at $times $currents $from]
    foreach time $times current $currents {
        if {$time <= $from} {
            continue
        }
        if {$time >= $to} {
            break
        }
        set total [expr {$total + ($time - $previous_time) * ($current + $previous_current) / 2}]
        set previous_time $time
        set previous_current $current
    }
    set last [char_test::at $times $currents $to]
    return [expr {$total + ($to - $previous_time) * ($last + $previous_current) / 2}]
}

proc char_test::at {times currents moment} {
    set index [lsearch -sorted -real -bisect $times $moment]
    lassign [lrange $times $index $index+1] low high
    lassign [lrange $currents $index $index+1] low_current high_current
    if {$high eq "" || $high == $low} {
        return $low_current
    }
    return [expr {$low_current + ($moment - $low) / ($high - $low) * ($high_current - $low_current)}]
}

::tcltest::test char-6.3 {a shifter's energy on each supply pin against its integrated supply currents} -body {
    set corner [char_test::corner]
    set netlist [file join $char_test::root build extracted ls_cc_1.spice]
    set ports [escal::char::subckt_ports $netlist ls_cc_1]
    set slew 0.8
    set load 0.008
    set folder [file join $char_test::scratch currents]
    set deck [escal::char::timing_deck ls_cc_1 $corner $netlist $ports $slew $load]
    set deck [string map [list ".end\n" ".control\nrun\nwrdata supplies.dat i(vvdd) i(vvddl)\n.endc\n.end\n"] $deck]
    escal::char::run_folder $folder $deck
    escal::char::run_all [list $folder]
    set values [escal::char::measures $folder [escal::char::measure_names ls_cc_1 $ports]]
    set figures [escal::char::timing_figures ls_cc_1 $corner $ports $slew $load $values]

    set times {}
    set vdd {}
    set vddl {}
    foreach line [split [string trim [escal::char::read_text [file join $folder supplies.dat]]] \n] {
        lassign $line time first - second
        lappend times $time
        lappend vdd $first
        lappend vddl $second
    }
    lassign [escal::char::edge_times $slew] - fall rise
    set window [escal::char::energy_window $slew]
    set found {}
    foreach supply {VDD VDDL} currents [list $vdd $vddl] volts {1.2 0.4} {
        set charge 0.0
        foreach start [list $fall $rise] {
            set from [expr {$start * 1e-9}]
            set to [expr {($start + $window) * 1e-9}]
            set standing [expr {[char_test::integral $times $currents [expr {$to - 10e-9}] $to] / 10e-9}]
            set charge [expr {$charge + [char_test::integral $times $currents $from $to] - $standing * ($to - $from)}]
        }
        set energy [expr {-$volts * $charge - ($supply eq "VDD" ? $load * 1e-12 * 1.44 : 0)}]
        set hand [expr {$energy / 2 * 1e12}]
        lappend found $supply [expr {abs([dict get $figures internal_rise_$supply] / $hand - 1) < 0.01}] \
            [expr {[dict get $figures internal_fall_$supply] == [dict get $figures internal_rise_$supply]}]
    }
    set found
} -cleanup {
    file delete -force $char_test::scratch
} -result {VDD 1 1 VDDL 1 1}

# arcs and states

::tcltest::test char-10.1 {an inverting arc measures the output's rise from the input's fall} -body {
    set deck [escal::char::timing_deck inv_1 [char_test::corner] /dev/null {A Y VDD VSS} 0.1 0.001]
    list [regexp {delay_rise trig v\(a\) val=0.6 fall=1 td=(\S+)\s+targ v\(y\) val=0.6 rise=1 td=(\S+)} $deck -> start same] \
        [expr {$start eq $same}] [regexp {\.meas tran delay_fall trig v\(a\) val=0.6 rise=1} $deck]
} -result {1 1 1}

::tcltest::test char-10.2 {an arc holds every other input where it goes through} -body {
    set deck [escal::char::timing_deck iso_lo_1 [char_test::corner] /dev/null {IN ISO OUT VDD VSS} 0.1 0.001 {} {} ISO]
    list [regexp -line {^vin in 0 1.2$} $deck] [regexp -line {^viso iso 0 pwl} $deck] \
        [regexp {delay_fall trig v\(iso\) val=0.6 rise=1} $deck] [regexp -line {^v(in|iso) .* 0 0\.0?$} $deck]
} -result {1 1 1 0}

::tcltest::test char-10.3 {an inverting arc must hold its output low while the input is high} -body {
    set values {out_set 0.1199 out_low 1.0801 out_high 0.0}
    set taken [catch {escal::char::check_settled inv_1 [char_test::corner] 0.1 0.001 $values} message]
    set refused [catch {escal::char::check_settled inv_1 [char_test::corner] 0.1 0.001 [dict replace $values out_set 0.1201]} other]
    list $taken $refused $other
} -result {0 1 {inv_1 at typ_1p20V_25C, slew 0.1 ns, load 0.001 pF: Y is at 0.120 V where it must have settled low}}

::tcltest::test char-10.4 {an inverting arc's input capacitance is named by the input's edge} -body {
    # A takes 6 fC while it rises and 3 fC while it falls, both by the end of
    # its ramp; the standing current of its rise is named by Y's fall
    set values {
        delay_fall 1e-11 slew_fall 1e-10 delay_rise 1e-11 slew_rise 1e-10
        out_set 0.0 out_low 1.2 out_high 0.0
        qin_start_rise 0.0 qin_end_rise 6.0 qin_cross_rise 7.0 i_va_fall 0
        qin_start_fall 6.0 qin_end_fall 3.0 qin_cross_fall 2.0 i_va_rise 0
        q_vvdd_fall -1e-15 i_vvdd_fall 0 q_vvdd_rise -2e-15 i_vvdd_rise 0
    }
    set figures [escal::char::timing_figures inv_1 [char_test::corner] {A Y VDD VSS} 0.1 0.001 $values]
    list [format %.4f [dict get $figures capacitance_rise]] [format %.4f [dict get $figures capacitance_fall]]
} -result {0.0050 0.0025}

::tcltest::test char-10.5 {an arc that does not hold every other input is refused} -setup {
    dict set escal::char::cells char_bad_arc {
        inputs {A B} input_supply VDD output X output_supply VDD function A&B
        arcs {A {sense positive side {}}}
    }
} -body {
    list [catch {escal::char::arcs char_bad_arc} message] $message
} -cleanup {
    dict unset escal::char::cells char_bad_arc
} -result {1 {char_bad_arc: the arc from A must hold B, not }}

::tcltest::test char-10.6 {an arc of no known sense is refused} -setup {
    dict set escal::char::cells char_bad_arc {
        input A input_supply VDD output X output_supply VDD function A sense both
    }
} -body {
    list [catch {escal::char::arcs char_bad_arc} message] $message
} -cleanup {
    dict unset escal::char::cells char_bad_arc
} -result {1 {char_bad_arc: the arc from A has sense 'both'}}

::tcltest::test char-10.7 {functions against their truth tables} -body {
    set found {}
    foreach {function levels} {IN&!ISO {IN 1 ISO 0} IN&!ISO {IN 1 ISO 1} IN&!ISO {IN 0 ISO 0} !A {A 0} !A {A 1}
            1 {} 0 {} (A|B)&!C {A 0 B 1 C 0} A^B {A 1 B 1}} {
        lappend found [escal::char::evaluate $function $levels]
    }
    set found
} -result {1 0 0 1 0 1 0 1 0}

::tcltest::test char-10.8 {a function with an operator not read, or a pin with no level, is refused} -body {
    list [catch {escal::char::evaluate A+B {A 1 B 0}} first] $first \
        [catch {escal::char::evaluate A&B {A 1}} second] $second \
        [catch {escal::char::evaluate A& {A 1}} third] $third
} -result {1 {function 'A+B' holds '+', which the characteriser does not read} 1 {no level of B} 1 {function 'A&' does not read as an expression}}

::tcltest::test char-10.9 {leakage states: every combination of two inputs, one state of a tie} -body {
    list [lmap state [escal::char::leakage_states iso_lo_1] {escal::char::state_when $state}] \
        [lmap state [escal::char::leakage_states iso_lo_1] {escal::char::state_label $state}] \
        [lmap state [escal::char::leakage_states tie_1] {escal::char::state_label $state}] \
        [lmap state [escal::char::leakage_states ls_cc_1] {escal::char::state_label $state}]
} -result {{IN&ISO IN&!ISO !IN&ISO !IN&!ISO} {in1_iso1 in1_iso0 in0_iso1 in0_iso0} held {high low}}

# leakage of iso_lo_1 in its four states, 1.2 V at n nA in state n
proc char_test::iso_held {} {
    set values {}
    set count 1
    foreach label {in1_iso1 in1_iso0 in0_iso1 in0_iso0} out {0.0 1.2 0.0 0.0} {
        dict set values out_$label $out
        dict set values i_vvdd_${label}_a -${count}e-9
        dict set values i_vvdd_${label}_b -${count}e-9
        incr count
    }
    return $values
}

::tcltest::test char-10.10 {leakage of each of four states against a hand calculation} -body {
    set figures [escal::char::leakage_figures iso_lo_1 [char_test::corner] {IN ISO OUT VDD VSS} [char_test::iso_held]]
    lmap label {in1_iso1 in1_iso0 in0_iso1 in0_iso0} {format %.4g [dict get $figures leakage_$label]}
} -result {1200 2400 3600 4800}

::tcltest::test char-10.11 {an output that the function holds low, found high, is refused in its state} -body {
    list [catch {escal::char::leakage_figures iso_lo_1 [char_test::corner] {IN ISO OUT VDD VSS} \
        [dict replace [char_test::iso_held] out_in1_iso1 0.1201]} message] $message
} -result {1 {iso_lo_1 at typ_1p20V_25C, leakage: OUT is at 0.120 V where it must have settled low}}

::tcltest::test char-10.12 {a tie's outputs are held to their constants} -body {
    set values {hi_held 1.0799 lo_held 0.0 i_vvdd_held_a -1e-9 i_vvdd_held_b -1e-9}
    set refused [catch {escal::char::leakage_figures tie_1 [char_test::corner] {HI LO VDD VSS} $values} message]
    set taken [escal::char::leakage_figures tie_1 [char_test::corner] {HI LO VDD VSS} [dict replace $values hi_held 1.0801]]
    list $refused $message [format %.4g [dict get $taken leakage_held]]
} -result {1 {tie_1 at typ_1p20V_25C, leakage: HI is at 1.080 V where it must have settled high} 1200}

::tcltest::test char-10.13 {the clamp's Liberty marks its enable and data pins and both arcs} -body {
    set point {capacitance_rise 0.002 capacitance_fall 0.002 delay_rise 0.1 delay_fall 0.1 slew_rise 0.1 slew_fall 0.1
        internal_rise_VDD 0.001 internal_fall_VDD 0.001}
    lassign [escal::char::axes iso_lo_1] slews loads
    set grid {}
    foreach slew $slews {
        foreach load $loads {
            dict set grid "$slew $load" $point
        }
    }
    set leakage {leakage_in1_iso1 1 leakage_in1_iso0 2 leakage_in0_iso1 3 leakage_in0_iso0 4}
    set text [escal::char::logic_cell iso_lo_1 8.0 {VDD VSS} [dict create IN $grid ISO $grid] $leakage]
    list [regexp {is_isolation_cell : true} $text] [regexp {dont_use : true} $text] \
        [regexp {pin \(ISO\) \{[^\}]*isolation_cell_enable_pin : true} $text] \
        [regexp {pin \(IN\) \{[^\}]*isolation_cell_data_pin : true} $text] \
        [regexp -all {timing_sense : (positive|negative)_unate} $text] \
        [regexp {related_pin : "ISO";\s+timing_sense : negative_unate} $text] \
        [regexp {cell_leakage_power : 2.5;} $text] [regexp {is_level_shifter} $text]
} -result {1 1 1 1 2 1 1 0}

# Verilog

::tcltest::test char-7.1 {specify delays are the typical table's entries at 6 ns and 5 fF, rise first} -body {
    file mkdir $char_test::scratch
    escal::char::verilog [file join $char_test::cases char_grid.lib] $char_test::scratch/cells.v
    set text [escal::char::read_text $char_test::scratch/cells.v]
    regexp -inline {\(A => X\) = \([^)]*\);} $text
} -cleanup {
    file delete -force $char_test::scratch
} -result {{(A => X) = (1.220, 2.220);}}

::tcltest::test char-7.2 {a grid that stops short of the specify point stops the generator and leaves no Verilog} -body {
    file mkdir $char_test::scratch
    close [open $char_test::scratch/cells.v w]
    set status [catch {escal::char::verilog [file join $char_test::cases char_grid_off.lib] $char_test::scratch/cells.v} message]
    list $status $message [file exists $char_test::scratch/cells.v]
} -cleanup {
    file delete -force $char_test::scratch
} -match glob -result {1 {slew 6.0 lies outside the table's axis*} 0}

::tcltest::test char-7.3 {a truncated Liberty file is refused} -body {
    file mkdir $char_test::scratch
    set status [catch {escal::char::verilog [file join $char_test::cases char_grid_truncated.lib] $char_test::scratch/cells.v} message]
    list $status [file exists $char_test::scratch/cells.v]
} -cleanup {
    file delete -force $char_test::scratch
} -result {1 0}

# Halfway between the 6 and 20 ns rows the tables read 1.22 + 0.05 and
# 2.22 + 0.05 at 5 fF.
::tcltest::test char-7.4 {a specify delay between grid points is the table as a timer interpolates it} -body {
    file mkdir $char_test::scratch
    set escal::char::specify_slew 13.0
    escal::char::verilog [file join $char_test::cases char_grid.lib] $char_test::scratch/cells.v
    set text [escal::char::read_text $char_test::scratch/cells.v]
    regexp -inline {\(A => X\) = \([^)]*\);} $text
} -cleanup {
    set escal::char::specify_slew 6.0
    file delete -force $char_test::scratch
} -result {{(A => X) = (1.270, 2.270);}}

# A copy of the grid that is no level shifter, read at 1 ns, its first row,
# in place of 0.1 ns.
::tcltest::test char-7.5 {a cell that is no level shifter is read at the row cells' specify slew} -body {
    file mkdir $char_test::scratch
    set text [escal::char::read_text [file join $char_test::cases char_grid.lib]]
    escal::char::write_text $char_test::scratch/row.lib [string map {"is_level_shifter : true;" ""} $text]
    set escal::char::row_specify_slew 1.0
    escal::char::verilog $char_test::scratch/row.lib $char_test::scratch/cells.v
    regexp -inline {\(A => X\) = \([^)]*\);} [escal::char::read_text $char_test::scratch/cells.v]
} -cleanup {
    set escal::char::row_specify_slew 0.1
    file delete -force $char_test::scratch
} -result {{(A => X) = (1.120, 2.120);}}

::tcltest::test char-7.6 {a tie's outputs are one-bit constants} -body {
    list [escal::char::verilog_expression 1] [escal::char::verilog_expression 0] [escal::char::verilog_expression !A]
} -result {1'b1 1'b0 ~A}

# slew axis against a driver

# The kit's sg13g2_inv_1 on VDDL = 0.40 V into the input capacitance that
# the built Liberty file gives a shifter, at each Liberty corner. Its slowest
# edge must lie on the slew axis.
proc char_test::driver_slew {corner_name shifter} {
    variable root
    variable scratch
    set corner [escal::char::corner [file join $root signoff escal.limits.toml] $corner_name]
    set library [escal::char::read_liberty [file join $root build lib escal_$corner_name.lib]]
    foreach cell [escal::char::groups $library cell] {
        if {[lindex $cell 2 0] eq $shifter} {
            foreach pin [escal::char::groups $cell pin] {
                if {[lindex $pin 2 0] eq "IN"} {
                    set load [escal::char::attribute $pin capacitance]
                }
            }
        }
    }
    set vddl [escal::char::supply_value $corner VDDL]
    set lines [list "* sg13g2_inv_1 on VDDL into $shifter's input" {*}[escal::char::model_lines $corner]]
    lappend lines ".include $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    lappend lines "xdriver out in vddl 0 sg13g2_inv_1" "vvddl vddl 0 $vddl"
    lappend lines "vin in 0 pwl(0 0 10n 0 10.1n $vddl 500n $vddl 500.1n 0)" "cin out 0 ${load}p"
    lappend lines ".tran 0.1n 1000n"
    foreach {name sense from to} [list fall fall 0.8 0.2 rise rise 0.2 0.8] {
        lappend lines ".meas tran $name trig v(out) val=[expr {$from * $vddl}] $sense=1 targ v(out) val=[expr {$to * $vddl}] $sense=1"
    }
    lappend lines ".end"
    set folder [file join $scratch driver_${shifter}_$corner_name]
    escal::char::run_folder $folder "[join $lines \n]\n"
    escal::char::run_all [list $folder]
    set values [escal::char::measures $folder {fall rise}]
    return [expr {1e9 * max([dict get $values fall], [dict get $values rise])}]
}

::tcltest::test char-8.1 {the slew axis reaches a VDDL inverter's slowest edge into each shifter at both Liberty corners} -body {
    set slews {}
    foreach name {ls_cc_1 ls_dl_1} {
        set edges {}
        foreach corner {typ_1p20V_25C slow_1p08V_125C} {
            lappend edges [format %.2f [char_test::driver_slew $corner $name]]
        }
        puts "    sg13g2_inv_1 on VDDL into $name, slowest 20-80 % edge (ns): $edges"
        lappend slews {*}$edges
    }
    set reach [tcl::mathfunc::min {*}[lmap name {ls_cc_1 ls_dl_1} {lindex [escal::char::axes $name] 0 end}]]
    expr {[tcl::mathfunc::max {*}$slews] <= $reach}
} -cleanup {
    file delete -force $char_test::scratch
} -result 1

# A row cell that follows a shifter (iso_lo_1 in the test block) sees the
# shifter's output edge. Up to 16 fF on OUT, a few gates and a short wire,
# every output transition of each shifter's built Liberty must lie on the
# row cells' slew axis.
::tcltest::test char-8.2 {the row axis reaches each shifter's output edges into 16 fF at both Liberty corners} -body {
    set largest 0.0
    foreach corner {typ_1p20V_25C slow_1p08V_125C} {
        set library [escal::char::read_liberty [file join $char_test::root build lib escal_$corner.lib]]
        foreach cell [escal::char::groups $library cell] {
            if {[lindex $cell 2 0] ni {ls_cc_1 ls_dl_1}} {
                continue
            }
            foreach pin [escal::char::groups $cell pin] {
                foreach timing [escal::char::groups $pin timing] {
                    foreach group {rise_transition fall_transition} {
                        set table [lindex [escal::char::groups $timing $group] 0]
                        lassign [escal::char::table_axes $library $table] slews loads
                        foreach row [escal::char::attribute $table values] {
                            foreach value [escal::char::split_numbers $row] load $loads {
                                if {$load <= 0.016} {
                                    set largest [expr {max($largest, $value)}]
                                }
                            }
                        }
                    }
                }
            }
        }
    }
    puts "    largest shifter output transition into 16 fF: [format %.3f $largest] ns"
    expr {$largest > 0 && $largest <= [lindex [escal::char::axes iso_lo_1] 0 end]}
} -result 1

::tcltest::cleanupTests
