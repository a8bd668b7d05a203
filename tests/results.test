package require tcltest

namespace eval results_test {
    variable root [file dirname [file dirname [file join [pwd] [info script]]]]
    variable cases [file join $root tests cases]
    variable scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] results_test_[pid]]
    variable run 0
}
source [file join $results_test::root bench results.tcl]

# A run folder with the fixture's values and report, each changed by a
# script on its lines; returns the folder.
proc results_test::run_folder {{values_edit {set lines}} {report_edit {set lines}}} {
    variable cases
    variable scratch
    variable run
    set folder [file join $scratch run[incr run]]
    file mkdir [file join $folder spec]
    foreach {source target edit} [list results_values.csv spec/values.csv $values_edit results_report.json report.json $report_edit] {
        set lines [split [string trimright [results::read_text [file join $cases $source]]] \n]
        set lines [apply [list {lines} $edit] $lines]
        # an edit that leaves nothing takes the file away
        if {![llength $lines]} {
            continue
        }
        results::write_text [file join $folder $target] [join $lines \n]\n
    }
    return $folder
}

# the pages made from a run folder, as {name text}
proc results_test::pages {folder} {
    variable cases
    set doc [file join $folder doc]
    results::main [file join $cases results.toml] $folder $doc [file join $folder plots] "the test run" {ls_cc_1 ls_dl_1}
    set found {}
    foreach name {ls_cc_1 ls_dl_1 index} {
        dict set found $name [results::read_text [file join $doc $name.rst]]
    }
    return $found
}

proc results_test::failure {args} {
    catch {pages [run_folder {*}$args]} message
    return $message
}

# the table rows of a page, a line each, cells joined by |
proc results_test::table_rows {text} {
    set rows {}
    foreach line [split $text \n] {
        if {[regexp {^   \* - (.*)$} $line -> first]} {
            lappend rows $first
        } elseif {[regexp {^     -(?: (.*))?$} $line -> cell]} {
            lset rows end "[lindex $rows end]|$cell"
        }
    }
    return $rows
}

# the pages

::tcltest::test results-1.1 {a step that does not convert reads "does not convert"} -body {
    set text [dict get [results_test::pages [results_test::run_folder]] ls_cc_1]
    lsearch -inline -all [results_test::table_rows $text] 50|*
} -result {{50|does not convert|||} {50|does not convert|||}}

::tcltest::test results-1.2 {a converting step gives every figure} -body {
    set text [dict get [results_test::pages [results_test::run_folder]] ls_cc_1]
    lsearch -inline -all [results_test::table_rows $text] 400|*
} -result {400|4.585|11.07|39.33|0.3921 400|3.862|11.48|26.04|3.788 {400|not measured|72.5|not measured|not measured}}

::tcltest::test results-1.3 {a cell that misses rows keeps its tables and names each missed row with its limit} -body {
    set text [dict get [results_test::pages [results_test::run_folder]] ls_cc_1]
    list [lsearch -inline -all [results_test::table_rows $text] *_ls_cc_1|*] [string match "*\nslow_1p08V_125C at -40 C\n---*" $text]
} -result {{{area_ls_cc_1|at most 65 um2|67.76 um2 (at most 65) at the bounding box of ls_cc_1|tool: the bounding box} {delay_fall_cold_ls_cc_1|at most 50 ns|72.5 ns (at most 50) at slow_1p08V_125C temp=-40 vddl=0.4|the re-size is the next issue}} 1}

::tcltest::test results-1.4 {a cell that meets every binding row says so} -body {
    string match "*Every binding row of ls_dl_1 is met in this run.*" [dict get [results_test::pages [results_test::run_folder]] ls_dl_1]
} -result 1

::tcltest::test results-1.5 {the run is named on every page} -body {
    lmap {name text} [results_test::pages [results_test::run_folder]] {string match "*Run: the test run*" $text}
} -result {1 1 1}

::tcltest::test results-1.6 {the index sets vmin and the 400 mV figures side by side} -body {
    set rows [results_test::table_rows [dict get [results_test::pages [results_test::run_folder]] index]]
    list [lsearch -inline -all -regexp $rows {^ls_\w+(\|[^|]*){3}$}] [lsearch -inline -all $rows {ls_dl_1|typ*}]
} -result {{{ls_cc_1|310.6|256.2|not found} {ls_dl_1|175.6|96.88|not found}} {{ls_dl_1|typ_1p20V_25C|4.807|14.23|not measured|not measured}}}

::tcltest::test results-1.7 {the plots are drawn, one a cell and condition} -body {
    set folder [results_test::run_folder]
    exec -ignorestderr tclsh [file join $results_test::root bench results.tcl] [file join $results_test::cases results.toml] \
        $folder [file join $folder doc] [file join $folder plots] "the test run" ls_cc_1 ls_dl_1
    lsort [lmap path [glob -directory [file join $folder plots] *.png] {file tail $path}]
} -result {ls_cc_1_slow_1p08V_125C.png ls_cc_1_typ_1p20V_25C.png ls_dl_1_slow_1p08V_125C.png ls_dl_1_typ_1p20V_25C.png}

# missing and garbled inputs

foreach {number what values report expected} {
    2.1 {a missing values.csv fails} {list} {set lines} {no file */spec/values.csv}
    2.2 {values.csv with another header fails} {lset lines 0 row,where,value; set lines} {set lines} {*/spec/values.csv does not start with the header of signoff's values.csv}
    2.3 {a value that is no number fails} {lset lines 3 {converts_ls_cc_1,slow_1p08V_125C vddl=0.4,yes,,layout}; set lines} {set lines} {*/spec/values.csv line 4 can't be read: *}
    2.4 {a value from a schematic fails} {lset lines 3 {converts_ls_cc_1,slow_1p08V_125C vddl=0.4,1.0,,schematic}; set lines} {set lines} {*/spec/values.csv line 4 is not from an extracted netlist: *}
    2.5 {two different values for one point fail} {lappend lines {steps_ls_cc_1,typ_1p20V_25C vddl=0.4,0.0,,layout}} {set lines} {two values for ls_cc_1 steps typ_1p20V_25C 0.400 converts: 1.0 and 0.0 (row steps_ls_cc_1)}
    2.6 {a row that the configuration does not hold fails} {lappend lines {nothing_1,typ_1p20V_25C,1.0,,layout}} {set lines} {values.csv names the row nothing_1, which the configuration does not hold}
    2.7 {a corner that the configuration does not hold fails} {lappend lines {steps_ls_cc_1,nokit_corner vddl=0.4,1.0,,layout}} {set lines} {values.csv names the corner nokit_corner, which the configuration does not hold}
    2.8 {unreadable conditions fail} {lappend lines {steps_ls_cc_1,typ_1p20V_25C vddl,1.0,,layout}} {set lines} {can't read the conditions 'typ_1p20V_25C vddl'}
    2.9 {a cell with no bench values fails} {lsearch -inline -all -not $lines *ls_dl_1*} {set lines} {the run gave no bench values for ls_dl_1}
    2.10 {a report without spec items fails} {set lines} {list "\{\"verdict\": \"PARTIAL\", \"checks\": \{\}\}"} {*/report.json has no spec items: the run did not check the specification}
    2.11 {a missing report fails} {set lines} {list} {no file */report.json}
    2.12 {a report that is not JSON fails} {set lines} {list "\{\"checks\": "} {*/report.json is not JSON: *}
} {
    ::tcltest::test results-$number $what -body [list results_test::failure $values $report] -result $expected -match glob
}

::tcltest::test results-2.13 {the script exits 1 with its reason, and writes no page} -body {
    set folder [results_test::run_folder {list}]
    set status [catch {exec tclsh [file join $results_test::root bench results.tcl] [file join $results_test::cases results.toml] \
        $folder [file join $folder doc] [file join $folder plots] "the test run" ls_cc_1} message]
    list $status [string match "results: no file */spec/values.csv" $message] [file exists [file join $folder doc ls_cc_1.rst]]
} -result {1 1 0}

# the stretch rows

::tcltest::test results-3.1 {the committed stretch rows are what the generator writes} -body {
    set committed [results::read_text [file join $results_test::root signoff escal.stretch.toml]]
    set cells [regsub {^.*\nBENCHED := ([^\n]*)\n.*$} [results::read_text [file join $results_test::root Makefile]] {\1}]
    expr {[exec tclsh [file join $results_test::root bench stretch.tcl] {*}$cells] eq [string trimright $committed \n]}
} -result 1

::tcltest::test results-3.2 {the stretch generator without cells fails} -body {
    list [catch {exec tclsh [file join $results_test::root bench stretch.tcl]} message] $message
} -result {1 {usage: tclsh bench/stretch.tcl CELL...}}

::tcltest::test results-3.3 {a stretch row at every step and condition, and one cold vmin row a cell} -body {
    set text [results::read_text [file join $results_test::root signoff escal.stretch.toml]]
    list [regexp -all {name = "delay_rise_ls_dl_1_\d+mv_(typ|slow|cold)"} $text] [regexp -all {name = "vmin_cold_} $text]
} -result {30 2}

::tcltest::cleanupTests
file delete -force $results_test::scratch
