package require tcltest

namespace eval capacitance_test {
    variable root [file dirname [file dirname [file join [pwd] [info script]]]]
    variable cases [file join $root tests cases]
    variable scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] capacitance_test_[pid]]
    variable script [file join $root bench capacitance.tcl]
    variable kit_typ [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib sg13g2_stdcell_typ_1p20V_25C.lib]
    variable run 0
}
source $capacitance_test::script

proc capacitance_test::case {name} {
    variable cases
    return [file join $cases $name]
}

proc capacitance_test::rounded {figures} {
    dict map {name value} $figures {format %.4f $value}
}

proc capacitance_test::differences {cell kit_cell {ours capacitance_inv_1.lib} {kit capacitance_kit.lib}} {
    set theirs [capacitance::input_capacitance [case $kit] $kit_cell]
    rounded [capacitance::differences [capacitance::input_capacitance [case $ours] $cell] $theirs]
}

proc capacitance_test::failure {script} {
    variable cases
    catch {uplevel 1 $script} message
    string map [list $cases CASES] $message
}

# hand calculations

::tcltest::test capacitance-1.1 {ours 3.0 fF against the kit's 2.86745 fF is +4.6226 %} -body {
    capacitance_test::differences inv_1 sg13g2_inv_1
} -result {capacitance_pct 4.6226 rise_capacitance_pct 4.6226 fall_capacitance_pct 4.6226 difference_pct 4.6226}

::tcltest::test capacitance-1.2 {ours in ff units reads as the same 3.0 fF} -body {
    capacitance_test::differences inv_1 sg13g2_inv_1 capacitance_inv_1_ff.lib
} -result {capacitance_pct 4.6226 rise_capacitance_pct 4.6226 fall_capacitance_pct 4.6226 difference_pct 4.6226}

::tcltest::test capacitance-1.3 {against the kit's typical file: 2.86745, 2.9192 and 2.81571 fF give the fall's +6.5451 %} -body {
    set theirs [capacitance::input_capacitance $capacitance_test::kit_typ sg13g2_inv_1]
    capacitance_test::rounded [capacitance::differences [capacitance::input_capacitance [capacitance_test::case capacitance_inv_1.lib] inv_1] $theirs]
} -result {capacitance_pct 4.6226 rise_capacitance_pct 2.7679 fall_capacitance_pct 6.5451 difference_pct 6.5451}

# the largest magnitude, sign kept

::tcltest::test capacitance-2.1 {kit 2.9, 2.8 and 3.1 fF: the rise's +7.1429 % outweighs the fall's -3.2258 %} -body {
    capacitance_test::differences inv_1 positive_1
} -result {capacitance_pct 3.4483 rise_capacitance_pct 7.1429 fall_capacitance_pct -3.2258 difference_pct 7.1429}

::tcltest::test capacitance-2.2 {kit 2.9, 3.1 and 3.4 fF: the fall's -11.7647 % outweighs the others} -body {
    capacitance_test::differences inv_1 negative_1
} -result {capacitance_pct 3.4483 rise_capacitance_pct -3.2258 fall_capacitance_pct -11.7647 difference_pct -11.7647}

foreach {number what ours expected} {
    2.3 {positive largest first} {capacitance 3.3 rise_capacitance 2.8 fall_capacitance 2.9} 10.0000
    2.4 {positive largest last} {capacitance 2.9 rise_capacitance 2.8 fall_capacitance 3.3} 10.0000
    2.5 {negative largest first} {capacitance 2.4 rise_capacitance 3.2 fall_capacitance 3.1} -20.0000
    2.6 {negative largest last} {capacitance 3.2 rise_capacitance 3.1 fall_capacitance 2.4} -20.0000
    2.7 {a negative largest beside a smaller positive} {capacitance 3.0 rise_capacitance 3.6 fall_capacitance 2.1} -30.0000
} {
    ::tcltest::test capacitance-$number "against 3.0 fF each: $what" -body [list apply {{ours} {
        set theirs {capacitance 3.0 rise_capacitance 3.0 fall_capacitance 3.0}
        format %.4f [dict get [capacitance::differences $ours $theirs] difference_pct]
    }} $ours] -result $expected
}

# files, cells, pins and numbers that fail

foreach {number what script expected} {
    3.1 {a missing ESCAL file fails} {capacitance::input_capacitance [capacitance_test::case absent.lib] inv_1}
        {no Liberty file CASES/absent.lib}
    3.2 {a missing kit file fails} {capacitance::input_capacitance [capacitance_test::case absent.lib] sg13g2_inv_1}
        {no Liberty file CASES/absent.lib}
    3.3 {a cell missing from ESCAL's file fails} {capacitance::input_capacitance [capacitance_test::case capacitance_inv_1.lib] absent_1}
        {CASES/capacitance_inv_1.lib holds 0 cell groups absent_1, not one}
    3.4 {a cell missing from the kit's file fails} {capacitance::input_capacitance [capacitance_test::case capacitance_kit.lib] absent_1}
        {CASES/capacitance_kit.lib holds 0 cell groups absent_1, not one}
    3.5 {a cell without an input pin fails (ESCAL)} {capacitance::input_capacitance [capacitance_test::case capacitance_inv_1.lib] no_input_1}
        {CASES/capacitance_inv_1.lib: cell no_input_1 has 0 input pins, not one}
    3.6 {a cell without an input pin fails (kit)} {capacitance::input_capacitance [capacitance_test::case capacitance_kit.lib] no_input_1}
        {CASES/capacitance_kit.lib: cell no_input_1 has 0 input pins, not one}
    3.7 {two input pins fail (ESCAL)} {capacitance::input_capacitance [capacitance_test::case capacitance_inv_1.lib] two_input_1}
        {CASES/capacitance_inv_1.lib: cell two_input_1 has 2 input pins, not one}
    3.8 {two input pins fail (kit)} {capacitance::input_capacitance [capacitance_test::case capacitance_kit.lib] two_input_1}
        {CASES/capacitance_kit.lib: cell two_input_1 has 2 input pins, not one}
    3.9 {a missing fall_capacitance fails (ESCAL)} {capacitance::input_capacitance [capacitance_test::case capacitance_inv_1.lib] no_fall_1}
        {CASES/capacitance_inv_1.lib: pin A of no_fall_1 gives fall_capacitance 0 times, not once}
    3.10 {a missing rise_capacitance fails (kit)} {capacitance::input_capacitance [capacitance_test::case capacitance_kit.lib] no_rise_1}
        {CASES/capacitance_kit.lib: pin A of no_rise_1 gives rise_capacitance 0 times, not once}
    3.11 {a garbled number fails (ESCAL)} {capacitance::input_capacitance [capacitance_test::case capacitance_inv_1_garbled.lib] inv_1}
        {CASES/capacitance_inv_1_garbled.lib: attribute capacitance is not closed by ';'}
    3.12 {a garbled number fails (kit)} {capacitance::input_capacitance [capacitance_test::case capacitance_kit_garbled.lib] garbled_1}
        {CASES/capacitance_kit_garbled.lib: attribute rise_capacitance is not closed by ';'}
    3.13 {two numbers for one attribute fail (kit)} {capacitance::input_capacitance [capacitance_test::case capacitance_kit_split.lib] split_1}
        {CASES/capacitance_kit_split.lib: attribute capacitance is not closed by ';'}
    3.14 {a kit file cut inside the cell fails} {capacitance::input_capacitance [capacitance_test::case capacitance_kit_truncated.lib] sg13g2_inv_1}
        {CASES/capacitance_kit_truncated.lib: group pin is never closed}
    3.15 {a kit capacitance of 0 fails} {capacitance::differences {capacitance 3.0 rise_capacitance 3.0 fall_capacitance 3.0} {capacitance 0.0 rise_capacitance 3.0 fall_capacitance 3.0}}
        {the kit's capacitance is 0.0, so no percentage can be taken}
} {
    ::tcltest::test capacitance-$number $what -body [list capacitance_test::failure $script] -result $expected
}

# the script as signoff runs it, from a project root with build/lib, the
# characteriser's holds and the kit cell's extraction, on a netlist of inv_1
# with the kit cell's devices

proc capacitance_test::project {{library capacitance_inv_1_run.lib} {corner typ_1p20V_25C}} {
    variable scratch
    variable run
    set folder [file join $scratch project[incr run]]
    file mkdir [file join $folder build lib] [file join $folder build char $corner] [file join $folder run] \
        [file join $folder build extracted]
    file copy [case capacitance_kit_inv_1.spice] [file join $folder build extracted sg13g2_inv_1.spice]
    if {$library ne {}} {
        file copy [case $library] [file join $folder build lib escal_$corner.lib]
    }
    file copy [case capacitance_holds.tsv] [file join $folder build char $corner holds.tsv]
    file copy [case capacitance_grid.tsv] [file join $folder build char $corner grid.tsv]
    return $folder
}

proc capacitance_test::signoff {folder corner {netlist capacitance_inv_1.spice}} {
    variable script
    variable root
    set settings [list SIGNOFF_PROCESS=tt SIGNOFF_VDD=1.2 SIGNOFF_TEMP=25 SIGNOFF_VDDL=0.4 \
        SIGNOFF_NETLIST=[case $netlist] SIGNOFF_DIR=[file join $folder run]]
    set header [file join $folder header.spice]
    set model_corner [escal::char::corner [file join $root signoff escal.limits.toml] typ_1p20V_25C]
    escal::char::write_text $header "[join [escal::char::model_lines $model_corner] \n]\n"
    lappend settings SIGNOFF_HEADER=$header
    if {$corner eq {}} {
        set command [list env -u SIGNOFF_CORNER {*}$settings tclsh $script inv_1 sg13g2_inv_1]
    } else {
        set command [list env SIGNOFF_CORNER=$corner {*}$settings tclsh $script inv_1 sg13g2_inv_1]
    }
    set status [catch {exec sh -c "cd [list $folder] && [join $command]"} output]
    list $status [string map [list $folder FOLDER] $output]
}

proc capacitance_test::figures {output} {
    lmap line [split $output \n] {expr {[string match {\**} $line] ? [continue] : $line}}
}

::tcltest::test capacitance-4.1 {the typical corner against the kit's own file, and both cells by one deck} -body {
    lassign [capacitance_test::signoff [capacitance_test::project] typ_1p20V_25C] status output
    list $status [capacitance_test::figures $output]
} -result {0 {{capacitance_pct = 30.7423} {rise_capacitance_pct = 28.4246} {fall_capacitance_pct = 33.1316} {difference_pct = 33.1316} {resimulated_pct = 0.0001} {simulated_rise_capacitance_pct = 0.0000} {simulated_fall_capacitance_pct = 0.0000} {same_deck_pct = 0.0000}}}

# the run gives 3.16174 fF on the fall at the first point; 3.14594 fF in the
# characteriser's grid puts it 0.502 % above, 3.14762 fF 0.449 %
proc capacitance_test::fall_off {value} {
    set folder [capacitance_test::project]
    set path [file join $folder build char typ_1p20V_25C grid.tsv]
    escal::char::write_text $path [string map [list 0.00316174 $value] [escal::char::read_text $path]]
    lassign [capacitance_test::signoff $folder typ_1p20V_25C] status output
    list $status [lindex [split $output \n] end]
}

::tcltest::test capacitance-4.2 {a characterised figure just over 0.5 % off the run on signoff's netlist is not this circuit's} -body {
    capacitance_test::fall_off 0.00314594
} -match glob -result {1 {*differs from a run on signoff's netlist by 0.502 %, more than 0.5 %, so it is not this circuit's}}

::tcltest::test capacitance-4.9 {a characterised figure just under 0.5 % off the run is taken} -body {
    capacitance_test::fall_off 0.00314762
} -result {0 {same_deck_pct = 0.0000}}

::tcltest::test capacitance-4.11 {no grid results at the corner exit 1} -body {
    set folder [capacitance_test::project]
    file delete [file join $folder build char typ_1p20V_25C grid.tsv]
    capacitance_test::signoff $folder typ_1p20V_25C
} -result {1 {capacitance: no results file build/char/typ_1p20V_25C/grid.tsv; run make lib first}}

::tcltest::test capacitance-4.12 {grid results with no first point of the cell exit 1} -body {
    set folder [capacitance_test::project]
    set path [file join $folder build char typ_1p20V_25C grid.tsv]
    escal::char::write_text $path [string map [list "\t0.0186\t" "\t0.0187\t"] [escal::char::read_text $path]]
    capacitance_test::signoff $folder typ_1p20V_25C
} -result {1 {capacitance: build/char/typ_1p20V_25C/grid.tsv gives no point of inv_1 at slew 0.0186 ns, load 0.001 pF}}

::tcltest::test capacitance-4.3 {no ESCAL Liberty at the corner exits 1} -body {
    capacitance_test::signoff [capacitance_test::project {}] typ_1p20V_25C
} -result {1 {capacitance: no Liberty file build/lib/escal_typ_1p20V_25C.lib}}

::tcltest::test capacitance-4.4 {a corner the kit has no file for exits 1} -body {
    lassign [capacitance_test::signoff [capacitance_test::project capacitance_inv_1_run.lib nocorner] nocorner] status output
    list $status [string map [list $::env(PDK_ROOT) PDK_ROOT] $output]
} -result {1 {capacitance: no Liberty file PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_nocorner.lib}}

::tcltest::test capacitance-4.5 {no SIGNOFF_CORNER exits 1} -body {
    capacitance_test::signoff [capacitance_test::project] {}
} -result {1 {capacitance: SIGNOFF_CORNER is not set; signoff runs this bench at each corner}}

::tcltest::test capacitance-4.6 {a garbled ESCAL Liberty exits 1} -body {
    lindex [capacitance_test::signoff [capacitance_test::project capacitance_inv_1_garbled.lib] typ_1p20V_25C] 0
} -result 1

::tcltest::test capacitance-4.7 {no holds file exits 1} -body {
    set folder [capacitance_test::project]
    file delete [file join $folder build char typ_1p20V_25C holds.tsv]
    capacitance_test::signoff $folder typ_1p20V_25C
} -result {1 {capacitance: no results file build/char/typ_1p20V_25C/holds.tsv; run make lib first}}

::tcltest::test capacitance-4.8 {a netlist without the cell exits 1} -body {
    lassign [capacitance_test::signoff [capacitance_test::project] typ_1p20V_25C char_cap_buffer.spice] status output
    list $status $output
} -match glob -result {1 {capacitance: *char_cap_buffer.spice holds no subcircuit inv_1}}

::tcltest::test capacitance-4.10 {no extraction of the kit's cell exits 1} -body {
    set folder [capacitance_test::project]
    file delete [file join $folder build extracted sg13g2_inv_1.spice]
    capacitance_test::signoff $folder typ_1p20V_25C
} -result {1 {capacitance: no netlist build/extracted/sg13g2_inv_1.spice for sg13g2_inv_1; run signoff extract first}}

::tcltest::cleanupTests
file delete -force $capacitance_test::scratch
