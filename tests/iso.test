package require tcltest

namespace eval iso_test {
    variable root [file dirname [file dirname [file join [pwd] [info script]]]]
    variable cases [file join $root tests cases]
    variable scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] iso_test_[pid]]
    variable run 0
    # the hand figures of the two sweeps in tests/cases
    variable first {out_max_pct 0.5 current_max_pa 200 current_low_pa 200 current_ratio 1}
    variable last {out_max_pct 1 current_max_pa 250 current_low_pa 100 current_ratio 2.5}
}
source [file join $iso_test::root bench iso_recompute.tcl]
source [file join $iso_test::root char spice.tcl]

# A run folder holding a sweep from tests/cases and a log that prints the
# given figures, each scaled by its factor in scaled.
proc iso_test::folder {sweep figures {scaled {}}} {
    variable cases
    variable scratch
    variable run
    set folder [file join $scratch run[incr run]]
    file mkdir $folder
    if {$sweep ne {}} {
        file copy [file join $cases $sweep] [file join $folder iso.dat]
    }
    set channel [open [file join $folder run.log] w]
    dict for {name value} $figures {
        if {[dict exists $scaled $name]} {
            set value [expr {$value * [dict get $scaled $name]}]
        }
        puts $channel [format "%s = %.10e" $name $value]
    }
    close $channel
    return $folder
}

proc iso_test::error_pct {folder} {
    format %.4f [dict get [iso_recompute::compare $folder] recompute_error_pct]
}

proc iso_test::figures {sweep} {
    variable cases
    set rows [iso_recompute::read_sweep [file join $cases $sweep]]
    dict map {name value} [iso_recompute::figures $rows] {format %.4f $value}
}

# hand-made sweeps

::tcltest::test iso-1.1 {largest current in the first row: 200 pA at IN = VSS, ratio 1, OUT 6 mV at 0.6 V} -body {
    iso_test::figures iso_sweep_first.dat
} -result {out_max_pct 0.5000 current_max_pa 200.0000 current_low_pa 200.0000 current_ratio 1.0000}

::tcltest::test iso-1.2 {largest current in the last row: 250 pA at IN = VDD against 100 pA, ratio 2.5} -body {
    iso_test::figures iso_sweep_last.dat
} -result {out_max_pct 1.0000 current_max_pa 250.0000 current_low_pa 100.0000 current_ratio 2.5000}

foreach {number sweep figures} {
    1.3 iso_sweep_first.dat first
    1.4 iso_sweep_last.dat last
} {
    ::tcltest::test iso-$number "the hand figures of $sweep give no error" -body [list apply {{sweep figures} {
        iso_test::error_pct [iso_test::folder $sweep [set iso_test::$figures]]
    }} $sweep $figures] -result 0.0000
}

# the deck's figures against the sweep's

foreach {number what sweep scaled expected} {
    2.1 {a ratio printed 1.1 % high gives 1.1 %} iso_sweep_last.dat {current_ratio 1.011} 1.1000
    2.2 {a ratio printed 0.9 % low gives 0.9 %} iso_sweep_last.dat {current_ratio 0.991} 0.9000
    2.3 {the largest current 0.5 % off and OUT 0.8 % off give OUT's 0.8 %} iso_sweep_last.dat {current_max_pa 1.005 out_max_pct 0.992} 0.8000
    2.4 {the current at VSS 1.2 % off with the ratio 0.4 % off gives 1.2 %} iso_sweep_first.dat {current_low_pa 1.012 current_ratio 0.996} 1.2000
    2.5 {a deck that took the first row for the largest shows 60 %} iso_sweep_last.dat {current_max_pa 0.4 current_ratio 0.4} 60.0000
} {
    ::tcltest::test iso-$number $what -body [list apply {{sweep scaled} {
        set figures [expr {$sweep eq "iso_sweep_first.dat" ? $iso_test::first : $iso_test::last}]
        iso_test::error_pct [iso_test::folder $sweep $figures $scaled]
    }} $sweep $scaled] -result $expected
}

# missing, garbled and truncated inputs

proc iso_test::rewrite {path script} {
    set channel [open $path r]
    set lines [split [string trimright [read $channel]] \n]
    close $channel
    set lines [apply [list {lines} $script] $lines]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

proc iso_test::broken {sweep {edit {}}} {
    variable last
    set folder [folder $sweep $last]
    apply [list {folder} $edit] $folder
    catch {iso_recompute::compare $folder} message
    regsub -all [string map {. \\.} $folder] $message FOLDER
}

foreach {number what sweep edit expected} {
    3.1 {a missing sweep fails} {} {}
        {no sweep FOLDER/iso.dat}
    3.2 {an empty sweep fails} {} {close [open [file join $folder iso.dat] w]}
        {FOLDER/iso.dat holds no sweep}
    3.3 {a value that is no number fails} iso_sweep_garbled.dat {}
        {FOLDER/iso.dat line 40: '-1.47x0000000e-10' is no number}
    3.4 {a sweep that stops at 0.6 V fails} iso_sweep_truncated.dat {}
        {FOLDER/iso.dat sweeps IN from 0.0000000000e+00 to 6.0000000000e-01 V, not from VSS to VDD (1.2000000000e+00 V)}
    3.5 {a sweep cut inside a line fails} iso_sweep_cut.dat {}
        {FOLDER/iso.dat line 81 has 3 values, not 5}
    3.6 {other columns fail} iso_sweep_last.dat {iso_test::rewrite [file join $folder iso.dat] {lset lines 0 [string map {i(vvdd) i(vvddl)} [lindex $lines 0]]; set lines}}
        {FOLDER/iso.dat has the columns *, not *}
    3.7 {a sweep that does not start at VSS fails} iso_sweep_last.dat {iso_test::rewrite [file join $folder iso.dat] {lreplace $lines 1 1}}
        {FOLDER/iso.dat sweeps IN from 1.0000000000e-02 to *}
    3.8 {a step of 20 mV fails} iso_sweep_last.dat {iso_test::rewrite [file join $folder iso.dat] {lreplace $lines 50 50}}
        {FOLDER/iso.dat line 51: a step of 0.02 V, wider than 0.01 V}
    3.9 {IN that goes back fails} iso_sweep_last.dat {iso_test::rewrite [file join $folder iso.dat] {linsert $lines 30 [lindex $lines 10]}}
        {FOLDER/iso.dat line 31: v-sweep does not increase}
    3.10 {a missing log fails} iso_sweep_last.dat {file delete [file join $folder run.log]}
        {no ngspice log FOLDER/run.log}
    3.11 {a log without the ratio fails} iso_sweep_last.dat {iso_test::rewrite [file join $folder run.log] {lrange $lines 0 end-1}}
        {FOLDER/run.log gives no current_ratio}
    3.12 {a garbled figure in the log fails} iso_sweep_last.dat {iso_test::rewrite [file join $folder run.log] {lset lines 1 "current_max_pa = 2.5e+0x"; set lines}}
        {FOLDER/run.log gives current_max_pa as '2.5e+0x'}
    3.13 {a current into VDD with IN at VSS fails} iso_sweep_last.dat {iso_test::rewrite [file join $folder iso.dat] {lset lines 1 [lreplace [lindex $lines 1] 4 4 1e-12]; set lines}}
        {the VDD current with IN at VSS is -1e-12 A, so no ratio can be taken}
} {
    ::tcltest::test iso-$number $what -body [list iso_test::broken $sweep $edit] -result $expected -match glob
}

# the script as signoff runs it

::tcltest::test iso-4.1 {the script exits 1 with its reason where the sweep is missing} -body {
    set folder [iso_test::folder {} $iso_test::last]
    set status [catch {exec env SIGNOFF_DIR=$folder tclsh [file join $iso_test::root bench iso_recompute.tcl]} message]
    list $status [regsub -all [string map {. \\.} $folder] $message FOLDER]
} -result {1 {iso_recompute: no sweep FOLDER/iso.dat}}

::tcltest::test iso-4.2 {the script exits 1 on a truncated sweep} -body {
    set folder [iso_test::folder iso_sweep_cut.dat $iso_test::last]
    catch {exec env SIGNOFF_DIR=$folder tclsh [file join $iso_test::root bench iso_recompute.tcl]}
} -result 1

::tcltest::test iso-4.3 {the script exits 1 where SIGNOFF_DIR is not set} -body {
    set status [catch {exec env -u SIGNOFF_DIR tclsh [file join $iso_test::root bench iso_recompute.tcl]} message]
    list $status $message
} -result {1 {iso_recompute: SIGNOFF_DIR is not set}}

::tcltest::test iso-4.4 {the script prints the error for a good run} -body {
    set folder [iso_test::folder iso_sweep_last.dat $iso_test::last {current_ratio 1.02}]
    set output [exec env SIGNOFF_DIR=$folder tclsh [file join $iso_test::root bench iso_recompute.tcl]]
    join [lmap line [split $output \n] {expr {[string match recomputed:* $line] ? [continue] : $line}}] \n
} -result {recompute_error_pct = 2}

# the deck on stand-in cells (tests/cases/iso_cells.spice), at the typical
# corner as signoff would run it, against the hand figures and the script

proc iso_test::simulate {params} {
    variable root
    variable scratch
    variable run
    set corner [escal::char::corner [file join $root signoff escal.limits.toml] typ_1p20V_25C]
    set deck [split [escal::char::read_text [file join $root bench iso_lo_1.sp]] \n]
    set lines [list [lindex $deck 0] ".include \"[file join $root tests cases iso_cells.spice]\""]
    lappend lines {*}[escal::char::model_lines $corner]
    dict for {name value} [dict merge {out_middle 0 stuck 0 rest_fraction 0} $params] {
        lappend lines ".param $name=$value"
    }
    lappend lines {*}[lrange $deck 1 end] .end
    set folder [file join $scratch deck[incr run]]
    escal::char::run_folder $folder [join $lines \n]\n
    set ::env(PDK) ihp-sg13g2
    catch {exec sh -c "cd [list $folder] && ngspice -b run.sp > run.log 2>&1"}
    return $folder
}

proc iso_test::printed {folder} {
    set found {}
    foreach line [split [escal::char::read_text [file join $folder run.log]] \n] {
        if {[regexp {^(\w+)\s*=\s*(\S+)$} $line -> name value]} {
            dict set found $name [format %.4f $value]
        }
    }
    return $found
}

foreach {number what params expected} {
    5.1 {12 Gohm and 125 pS from IN: 100 pA at VSS, 250 pA at VDD, OUT 2 % of VDD and 3 % of IN}
        {leak_ohms 12g in_siemens 125p out_base 0.02 out_slope 0.03}
        {out_max_pct 5.0000 current_max_pa 250.0000 current_low_pa 100.0000 current_ratio 2.5000}
    5.2 {a current that falls with IN, from 100 pA to 40 pA, is largest at VSS}
        {leak_ohms 12g in_siemens -50p out_base 0.01 out_slope 0}
        {out_max_pct 1.0000 current_max_pa 100.0000 current_low_pa 100.0000 current_ratio 1.0000}
    5.3 {OUT 10 % of VDD more with IN between 30 and 70 % of VDD shows 11 %}
        {leak_ohms 12g in_siemens 0 out_base 0.01 out_slope 0 out_middle 0.1}
        {out_max_pct 11.0000 current_max_pa 100.0000 current_low_pa 100.0000 current_ratio 1.0000}
} {
    ::tcltest::test iso-$number $what -body [list apply {{params} {
        set folder [iso_test::simulate $params]
        set output [exec env SIGNOFF_DIR=$folder tclsh [file join $iso_test::root bench iso_recompute.tcl]]
        regexp {recompute_error_pct = (\S+)$} $output -> error
        list [iso_test::printed $folder] [expr {$error < 1e-6}]
    }} $params] -result [list $expected 1]
}

::tcltest::test iso-5.4 {a current into VDD with IN at VSS gives no figures} -body {
    set folder [iso_test::simulate {leak_ohms -12g in_siemens 125p out_base 0.01 out_slope 0}]
    list [iso_test::printed $folder] [escal::char::log_errors [escal::char::read_text [file join $folder run.log]]]
} -result {{} {{Error: no VDD current with IN at VSS (-1*[eE]-10 A), so no ratio can be taken}}} -match glob

::tcltest::cleanupTests
file delete -force $iso_test::scratch
