package require tcltest

namespace eval clamp_test {
    variable root [file dirname [file dirname [file join [pwd] [info script]]]]
    variable scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] clamp_test_[pid]]
    variable run 0
    # the stand-in cells of tests/cases/iso_cells.spice: 100 pA, OUT 2 % of
    # VDD and 3 % of IN, the shifter resting at 40 % of VDD without VDDL
    variable plain {
        leak_ohms 12g in_siemens 0 out_base 0.02 out_slope 0.03 out_middle 0
        stuck 0 rest_fraction 0.4
    }
}
source [file join $clamp_test::root char spice.tcl]

# The clamp deck at the typical corner, as signoff would run it, on the
# stand-in cells. Returns the folder.
proc clamp_test::simulate {changes} {
    variable root
    variable scratch
    variable run
    variable plain
    set corner [escal::char::corner [file join $root signoff escal.limits.toml] typ_1p20V_25C]
    set deck [split [escal::char::read_text [file join $root bench clamp_ls_cc_1.sp]] \n]
    set lines [list [lindex $deck 0] ".include \"[file join $root tests cases iso_cells.spice]\""]
    lappend lines {*}[escal::char::model_lines $corner]
    dict for {name value} [dict merge $plain $changes] {
        lappend lines ".param $name=$value"
    }
    lappend lines {*}[lrange $deck 1 end] .end
    set folder [file join $scratch run[incr run]]
    escal::char::run_folder $folder [join $lines \n]\n
    set ::env(PDK) ihp-sg13g2
    catch {exec sh -c "cd [list $folder] && ngspice -b run.sp > run.log 2>&1"}
    return $folder
}

proc clamp_test::figures {folder} {
    set found {}
    foreach line [split [escal::char::read_text [file join $folder run.log]] \n] {
        if {[regexp {^(\w+_pct)\s*=\s*(\S+)} $line -> name value]} {
            dict set found $name [format %.3f $value]
        }
    }
    return $found
}

proc clamp_test::errors {folder} {
    escal::char::log_errors [escal::char::read_text [file join $folder run.log]]
}

# hand figures

::tcltest::test clamp-1.1 {OUT at 2 % of VDD and 3 % of IN peaks at 5 %; the shifter rests at 40 %} -body {
    set folder [clamp_test::simulate {}]
    list [clamp_test::errors $folder] [clamp_test::figures $folder]
} -result {{} {shifter_off_max_pct 40.000 shifter_off_min_pct 40.000 out_max_pct 5.000}}

::tcltest::test clamp-1.2 {a shifter resting at 70 % of VDD shows as 70 %} -body {
    clamp_test::figures [clamp_test::simulate {rest_fraction 0.7}]
} -result {shifter_off_max_pct 70.000 shifter_off_min_pct 70.000 out_max_pct 5.000}

::tcltest::test clamp-1.3 {a clamp that lets 10 % of VDD through for a part-way IN shows 12 %} -body {
    clamp_test::figures [clamp_test::simulate {out_slope 0 out_middle 0.1}]
} -result {shifter_off_max_pct 40.000 shifter_off_min_pct 40.000 out_max_pct 12.000}

::tcltest::test clamp-1.4 {with the shifter at VSS throughout, the run gives no OUT figure} -body {
    set folder [clamp_test::simulate {stuck 1}]
    list [clamp_test::figures $folder] [lindex [clamp_test::errors $folder] 0]
} -result {{} {Error: ls_cc_1 did not switch both ways before VDDL dropped and after it returned}}

::tcltest::cleanupTests
file delete -force $clamp_test::scratch
