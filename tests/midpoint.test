package require tcltest

namespace eval midpoint_test {
    variable root [file dirname [file dirname [file join [pwd] [info script]]]]
    variable cases [file join $root tests cases]
    variable scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] midpoint_test_[pid]]
    variable corner {SIGNOFF_CORNER typ_1p20V_25C SIGNOFF_PROCESS tt SIGNOFF_VDD 1.2 SIGNOFF_TEMP 25 SIGNOFF_VDDL 0.4}
}
source [file join $midpoint_test::root bench midpoint.tcl]

proc midpoint_test::library {{edit {}}} {
    variable cases
    set text [escal::char::read_text [file join $cases midpoint_grid.lib]]
    if {[llength $edit]} {
        set text [string map $edit $text]
    }
    file mkdir [file join $midpoint_test::scratch lib]
    set path [file join $midpoint_test::scratch lib edited.lib]
    escal::char::write_text $path $text
    return [escal::char::read_liberty $path]
}

proc midpoint_test::results {{edit {}}} {
    variable cases
    set lines [split [string trimright [escal::char::read_text [file join $cases midpoint_results.tsv]] \n] \n]
    set lines [{*}$edit $lines]
    file mkdir $midpoint_test::scratch
    set path [file join $midpoint_test::scratch midpoints.tsv]
    escal::char::write_text $path "[join $lines \n]\n"
    return $path
}

# sets one figure of the results file's row (counted from 0 after the
# header) to value
proc midpoint_test::set_figure {row group value lines} {
    set columns [split [lindex $lines 1] \t]
    set fields [split [lindex $lines [expr {$row + 2}]] \t]
    lset fields [lsearch -exact $columns $group] $value
    lset lines [expr {$row + 2}] [join $fields \t]
    return $lines
}

proc midpoint_test::differences {{edit {set lines}} {library_edit {}}} {
    set results [escal::char::read_results [results $edit]]
    escal::char::midpoint_differences [library $library_edit] $results grid_cell
}

# a scratch project of the case files with the Liberty file edited
proc midpoint_test::project {library_edit} {
    variable cases
    variable scratch
    set project [file join $scratch edited_project]
    file delete -force $project
    file mkdir [file join $project build char typ_1p20V_25C] [file join $project build lib]
    escal::char::write_text [file join $project build lib escal_typ_1p20V_25C.lib] \
        [string map $library_edit [escal::char::read_text [file join $cases midpoint_grid.lib]]]
    file copy [file join $cases midpoint_holds.tsv] [file join $project build char typ_1p20V_25C holds.tsv]
    file copy [file join $cases midpoint_results.tsv] [file join $project build char typ_1p20V_25C midpoints.tsv]
    return $project
}

# the bench on cell in a project folder, by default a scratch one of the case
# files; returns its exit status and what it printed
proc midpoint_test::bench {{edit {set lines}} {environment {}} {cell grid_cell} {project {}}} {
    variable root
    variable cases
    variable scratch
    variable corner
    if {$project eq ""} {
        set project [file join $scratch project]
        file delete -force $project
        file mkdir [file join $project build char typ_1p20V_25C] [file join $project build lib]
        file copy [file join $cases midpoint_grid.lib] [file join $project build lib escal_typ_1p20V_25C.lib]
        file copy [file join $cases midpoint_holds.tsv] [file join $project build char typ_1p20V_25C holds.tsv]
        if {$edit ne "none"} {
            file copy [results $edit] [file join $project build char typ_1p20V_25C midpoints.tsv]
        }
    }
    file mkdir [file join $scratch run]
    set header [file join $scratch header.spice]
    set model_corner [escal::char::corner [file join $root signoff escal.limits.toml] typ_1p20V_25C]
    escal::char::write_text $header "[join [escal::char::model_lines $model_corner] \n]\n"
    set files [list SIGNOFF_HEADER $header SIGNOFF_DIR [file join $scratch run] \
        SIGNOFF_NETLIST [file join $root build extracted ls_cc_1.spice]]
    set settings [dict merge $corner $files $environment]
    set command [list env]
    foreach {name value} $settings {
        if {$value ne ""} {
            lappend command $name=$value
        }
    }
    foreach name [dict keys $settings] {
        if {[dict get $settings $name] eq ""} {
            set command [linsert $command 1 -u $name]
        }
    }
    set here [pwd]
    cd $project
    set status [catch {exec {*}$command tclsh [file join $root bench midpoint.tcl] $cell 2>@1} output]
    cd $here
    return [list $status $output]
}

proc midpoint_test::printed {output name} {
    regexp -line "^$name = (\\S+)$" $output -> value
    return $value
}

# interpolation

# At the first midpoint t = sqrt(2) - 1 along the slews and u = (sqrt(3) - 1)/2
# along the loads, so the table reads (1 - t)(1.0 + 0.4 u) + t (2.0 + 0.6 u)
# = 1.590946.
::tcltest::test midpoint-1.1 {the table between grid points against the bilinear formula} -body {
    set library [midpoint_test::library]
    set table [dict get [escal::char::cell_tables $library grid_cell] A cell_rise]
    format %.6f [escal::char::interpolate $library $table [expr {sqrt(2)}] [expr {0.01 * sqrt(3)}]]
} -cleanup {
    file delete -force $midpoint_test::scratch
} -result 1.590946

::tcltest::test midpoint-1.2 {the table at a grid point is the point's own value} -body {
    set library [midpoint_test::library]
    set table [dict get [escal::char::cell_tables $library grid_cell] A cell_fall]
    escal::char::interpolate $library $table 2 0.09
} -cleanup {
    file delete -force $midpoint_test::scratch
} -result 5.5

::tcltest::test midpoint-1.3 {a slew just past the table's axis is refused} -body {
    set library [midpoint_test::library]
    set table [dict get [escal::char::cell_tables $library grid_cell] A cell_fall]
    list [catch {escal::char::interpolate $library $table 4.001 0.05} message] $message
} -cleanup {
    file delete -force $midpoint_test::scratch
} -match glob -result {1 {slew 4.001 lies outside the table's axis*}}

::tcltest::test midpoint-1.4 {the log-midpoints of an axis} -body {
    source [file join $midpoint_test::root char characterise.tcl]
    escal::char::midpoints {0.1 0.4 3.6}
} -result {0.2 1.2}

# largest difference

::tcltest::test midpoint-2.1 {results equal to the tables differ by no more than their rounding} -body {
    set largest [escal::char::largest_difference [midpoint_test::differences]]
    expr {[lindex $largest 5] < 1e-3}
} -cleanup {
    file delete -force $midpoint_test::scratch
} -result 1

::tcltest::test midpoint-2.2 {the larger of two unequal differences, the larger in the first row} -body {
    set largest [escal::char::largest_difference [midpoint_test::differences \
        {apply {{lines} {midpoint_test::set_figure 1 cell_fall 4.40 [midpoint_test::set_figure 0 cell_rise 1.50 $lines]}}}]]
    list [lindex $largest 0] [lindex $largest 1] [lindex $largest 2] [format %.3f [lindex $largest 5]]
} -cleanup {
    file delete -force $midpoint_test::scratch
} -result {cell_rise 1.41421 0.0173205 6.063}

::tcltest::test midpoint-2.3 {the larger of two unequal differences, the larger in the second row} -body {
    set largest [escal::char::largest_difference [midpoint_test::differences \
        {apply {{lines} {midpoint_test::set_figure 1 cell_fall 4.00 [midpoint_test::set_figure 0 cell_rise 1.55 $lines]}}}]]
    list [lindex $largest 0] [lindex $largest 1] [lindex $largest 2] [format %.3f [lindex $largest 5]]
} -cleanup {
    file delete -force $midpoint_test::scratch
} -result {cell_fall 1.41421 0.0519615 6.108}

::tcltest::test midpoint-2.4 {the largest of one group leaves the other groups out} -body {
    set items [midpoint_test::differences {midpoint_test::set_figure 0 rise_power_VDD 0.0190}]
    list [lindex [escal::char::largest_difference $items] 0] \
        [expr {[lindex [escal::char::largest_difference $items cell_rise] 5] < 1e-3}] \
        [lindex [escal::char::largest_difference $items rise_power] 0]
} -cleanup {
    file delete -force $midpoint_test::scratch
} -result {rise_power_VDD 1 rise_power_VDD}

# the limit and the 2 ps floor

# every rise transition 0.05 ns in the table and in the results but the first
# row's, which is value
proc midpoint_test::flat_transition {value lines} {
    foreach row {0 1 2 3} {
        set lines [set_figure $row rise_transition [expr {$row ? 0.05 : $value}] $lines]
    }
    return $lines
}

namespace eval midpoint_test {
    variable flat_table [list {"0.2, 0.5, 1.3"} {"0.05, 0.05, 0.05"} {"0.3, 0.6, 1.4"} {"0.05, 0.05, 0.05"} \
        {"0.5, 0.8, 1.7"} {"0.05, 0.05, 0.05"}]
}

::tcltest::test midpoint-3.1 {a table 2.01 % off ngspice prints past the 2 % limit} -body {
    # the table reads 2.250516 there, so ngspice at that over 1.0201 puts it 2.01 % above
    set lines [midpoint::group_lines [midpoint_test::differences {midpoint_test::set_figure 1 cell_rise 2.206172}]]
    midpoint_test::printed [join $lines \n] cell_rise_pct
} -cleanup {
    file delete -force $midpoint_test::scratch
} -result 2.0100

::tcltest::test midpoint-3.2 {a table 1.99 % off ngspice prints within the limit} -body {
    set lines [midpoint::group_lines [midpoint_test::differences {midpoint_test::set_figure 1 cell_rise 2.206605}]]
    midpoint_test::printed [join $lines \n] cell_rise_pct
} -cleanup {
    file delete -force $midpoint_test::scratch
} -result 1.9900

::tcltest::test midpoint-3.3 {a transition 1.9 ps off ngspice meets the limit whatever its share} -body {
    set items [midpoint_test::differences {midpoint_test::flat_transition 0.0519} $midpoint_test::flat_table]
    lindex [escal::char::largest_difference $items rise_transition] 5
} -cleanup {
    file delete -force $midpoint_test::scratch
} -result {}

::tcltest::test midpoint-3.4 {a transition 2.1 ps off ngspice counts with its share} -body {
    set items [midpoint_test::differences {midpoint_test::flat_transition 0.0521} $midpoint_test::flat_table]
    format %.2f [lindex [escal::char::largest_difference $items rise_transition] 5]
} -cleanup {
    file delete -force $midpoint_test::scratch
} -result 4.03

::tcltest::test midpoint-3.5 {an energy counts with its share however small its difference} -body {
    set items [midpoint_test::differences {midpoint_test::set_figure 0 fall_power_VDD 0.0388}]
    format %.2f [lindex [escal::char::largest_difference $items fall_power] 5]
} -cleanup {
    file delete -force $midpoint_test::scratch
} -result 2.27

# missing and garbled input

::tcltest::test midpoint-4.1 {every group prints a figure} -body {
    set lines [midpoint::group_lines [midpoint_test::differences]]
    llength [regexp -all -inline -line {^[A-Za-z_]+_pct = [0-9.]+$} [join $lines \n]]
} -cleanup {
    file delete -force $midpoint_test::scratch
} -result 6

::tcltest::test midpoint-4.2 {a missing results file fails the bench} -body {
    midpoint_test::bench none
} -cleanup {
    file delete -force $midpoint_test::scratch
} -match glob -result {1 {midpoint: no results file build/char/typ_1p20V_25C/midpoints.tsv*}}

::tcltest::test midpoint-4.3 {a garbled figure fails the bench} -body {
    midpoint_test::bench {midpoint_test::set_figure 2 cell_fall 4.2O757}
} -cleanup {
    file delete -force $midpoint_test::scratch
} -match glob -result {1 {*line 5 gives cell_fall as '4.2O757', which is no number*}}

::tcltest::test midpoint-4.4 {a row cut short fails the bench} -body {
    midpoint_test::bench {apply {{lines} {lset lines 3 [join [lrange [split [lindex $lines 3] \t] 0 end-1] \t]; set lines}}}
} -cleanup {
    file delete -force $midpoint_test::scratch
} -match glob -result {1 {*line 4 has 9 fields for 10 columns*}}

::tcltest::test midpoint-4.5 {a missing midpoint fails the bench rather than reading the others} -body {
    midpoint_test::bench {apply {{lines} {lrange $lines 0 end-1}}}
} -cleanup {
    file delete -force $midpoint_test::scratch
} -match glob -result {1 {*give grid_cell's cell_rise from A at 3 of its 4 midpoints*}}

::tcltest::test midpoint-4.6 {a midpoint given twice fails the bench} -body {
    midpoint_test::bench {apply {{lines} {lset lines end [lindex $lines end-1]; set lines}}}
} -cleanup {
    file delete -force $midpoint_test::scratch
} -match glob -result {1 {*give grid_cell's cell_rise from A twice*}}

::tcltest::test midpoint-4.7 {a point that is no log-midpoint of the axes fails the bench} -body {
    midpoint_test::bench {midpoint_test::set_figure 0 load 0.02}
} -cleanup {
    file delete -force $midpoint_test::scratch
} -match glob -result {1 {*load 0.02 is no log-midpoint of the axis*}}

::tcltest::test midpoint-4.8 {results made at another temperature fail the bench} -body {
    midpoint_test::bench {set lines} {SIGNOFF_TEMP 125}
} -cleanup {
    file delete -force $midpoint_test::scratch
} -match glob -result {1 {*was made at typ_1p20V_25C (tt, 1.2 V, 25 C), not at typ_1p20V_25C (tt, 1.2 V, 125 C)*}}

::tcltest::test midpoint-4.9 {a bench run outside signoff, with no corner set, fails} -body {
    midpoint_test::bench {set lines} {SIGNOFF_CORNER {}}
} -cleanup {
    file delete -force $midpoint_test::scratch
} -match glob -result {1 {midpoint: SIGNOFF_CORNER is not set*}}

::tcltest::test midpoint-4.10 {a results file with no corner line fails the bench} -body {
    midpoint_test::bench {apply {{lines} {lrange $lines 1 end}}}
} -cleanup {
    file delete -force $midpoint_test::scratch
} -match glob -result {1 {*the first line must name the corner*}}

::tcltest::test midpoint-4.13 {a bench run with no netlist from signoff fails} -body {
    midpoint_test::bench {set lines} {SIGNOFF_NETLIST {}}
} -cleanup {
    file delete -force $midpoint_test::scratch
} -match glob -result {1 {midpoint: SIGNOFF_NETLIST is not set*}}

::tcltest::test midpoint-4.11 {a cell the library does not hold fails the bench} -body {
    midpoint_test::bench {apply {{lines} {string map {grid_cell other_cell} $lines}}}
} -cleanup {
    file delete -force $midpoint_test::scratch
} -match glob -result {1 {*give grid_cell's cell_rise from A at 0 of its 4 midpoints*}}

::tcltest::test midpoint-4.13 {a results row of an arc the library does not hold fails the bench} -body {
    midpoint_test::bench {apply {{lines} {lset lines end [string map {"grid_cell\tA\t" "grid_cell\tB\t"} [lindex $lines end]]; set lines}}}
} -cleanup {
    file delete -force $midpoint_test::scratch
} -match glob -result {1 {*an arc of grid_cell from B, which the library does not have*}}

::tcltest::test midpoint-4.12 {a zero from ngspice fails rather than dividing} -body {
    midpoint_test::bench {midpoint_test::set_figure 0 rise_power_VDD 0}
} -cleanup {
    file delete -force $midpoint_test::scratch
} -match glob -result {1 {*rise_power_VDD of grid_cell at slew 1.41421 ns, load 0.0173205 pF is 0*}}

::tcltest::test midpoint-4.14 {an empty figure of a table the library holds fails the bench} -body {
    midpoint_test::bench {midpoint_test::set_figure 1 fall_power_VDD {}}
} -cleanup {
    file delete -force $midpoint_test::scratch
} -match glob -result {1 {*the results give no fall_power_VDD figure*}}

::tcltest::test midpoint-4.15 {an energy of a supply the library has no table of fails the bench} -body {
    midpoint_test::bench {apply {{lines} {string map {fall_power_VDD fall_power_VDDL} $lines}}}
} -cleanup {
    file delete -force $midpoint_test::scratch
} -match glob -result {1 {*the results give grid_cell's fall_power_VDDL from A, which the library does not have*}}

::tcltest::test midpoint-4.16 {an internal power group that names no supply fails the bench} -body {
    midpoint_test::bench {set lines} {} grid_cell [midpoint_test::project {"related_pg_pin : VDD;" ""}]
} -cleanup {
    file delete -force $midpoint_test::scratch
} -match glob -result {1 {*internal_power * has no attribute related_pg_pin*}}

# the bench on the built ls_cc_1, run again on a netlist of signoff's

::tcltest::test midpoint-6.1 {the built ls_cc_1 agrees with a run on its extracted netlist} -body {
    lassign [midpoint_test::bench {} {} ls_cc_1 $midpoint_test::root] status output
    list $status [expr {[midpoint_test::printed $output resimulated_pct] < 0.01}] \
        [expr {[midpoint_test::printed $output largest_pct] > 0}]
} -cleanup {
    file delete -force $midpoint_test::scratch
} -result {0 1 1}

::tcltest::test midpoint-6.2 {a netlist with a wider output PMOS is not the characterised circuit} -body {
    set netlist [file join $midpoint_test::scratch other.spice]
    file mkdir $midpoint_test::scratch
    set text [escal::char::read_text [file join $midpoint_test::root build extracted ls_cc_1.spice]]
    escal::char::write_text $netlist [regsub -all {w=1\.12u} $text {w=2.24u}]
    midpoint_test::bench {} [list SIGNOFF_NETLIST $netlist] ls_cc_1 $midpoint_test::root
} -cleanup {
    file delete -force $midpoint_test::scratch
} -match glob -result {1 {*differ from a run on signoff's netlist by * %, more than 0.5 %, so they are not this circuit's*}}

# the page of the tables between grid points

# a scratch build folder with the case files at the typical corner; leave
# names a file to leave out, holds_corner replaces the holds file's corner
# line, and full and before replace the one-run checks and the earlier
# time table with other texts
proc midpoint_test::page {{leave {}} {holds_corner {}} {full {}} {before {}}} {
    variable cases
    variable scratch
    set work [file join $scratch build char]
    set output [file join $scratch build lib]
    set record [file join $scratch record]
    file delete -force $scratch
    file mkdir [file join $work typ_1p20V_25C] $output $record
    foreach {source target} [list midpoint_results.tsv [file join $work typ_1p20V_25C midpoints.tsv] \
            midpoint_holds.tsv [file join $work typ_1p20V_25C holds.tsv] \
            midpoint_kit.tsv [file join $work typ_1p20V_25C kit.tsv] \
            page_full.tsv [file join $work typ_1p20V_25C full.tsv] \
            page_times.tsv [file join $work times.tsv] \
            page_times_before.tsv [file join $record before.tsv] \
            page_held_trial.tsv [file join $record trial.tsv] \
            page_compare.txt [file join $record compare.txt] \
            midpoint_grid.lib [file join $output escal_typ_1p20V_25C.lib]] {
        if {[file tail $target] ne $leave} {
            file copy -force [file join $cases $source] $target
        }
    }
    foreach {text target} [list $full [file join $work typ_1p20V_25C full.tsv] $before [file join $record before.tsv]] {
        if {$text ne ""} {
            escal::char::write_text $target $text
        }
    }
    if {$holds_corner ne ""} {
        set path [file join $work typ_1p20V_25C holds.tsv]
        set lines [split [escal::char::read_text $path] \n]
        escal::char::write_text $path [join [lreplace $lines 0 0 $holds_corner] \n]
    }
    set saved [list $escal::report::times $escal::report::record $escal::report::before_times \
        $escal::report::trial $escal::report::comparisons]
    set escal::report::work $work
    set escal::report::output $output
    set escal::report::times [file join $work times.tsv]
    set escal::report::record $record
    set escal::report::before_times before.tsv
    set escal::report::trial trial.tsv
    set escal::report::comparisons compare.txt
    set status [catch {escal::report::page "the test run" typ_1p20V_25C} text]
    set escal::report::work build/char
    set escal::report::output build/lib
    lassign $saved escal::report::times escal::report::record escal::report::before_times \
        escal::report::trial escal::report::comparisons
    return [list $status $text]
}

::tcltest::test midpoint-5.1 {the page gives each cell's largest difference and its holds} -setup {
    source [file join $midpoint_test::root char report.tcl]
} -body {
    lassign [midpoint_test::page] status text
    list $status [string match "*Run: the test run.*" $text] [regexp {\* - grid_cell\s+- A\s+- typ_1p20V_25C\s+- low\s+- 1600} $text]
} -cleanup {
    file delete -force $midpoint_test::scratch
} -result {0 1 1}

::tcltest::test midpoint-5.5 {the page gives the kit's entries reproduced} -body {
    lassign [midpoint_test::page] status text
    list $status [regexp {\* - typ_1p20V_25C\s+- rise_power\s+- 2 of 2\s+- 5.3\s+- 6.1\s+- 0\s+- 4.5 to 6.1} $text] \
        [regexp {\* - typ_1p20V_25C\s+- rise_capacitance_low\s+- 2.5764\s+- 2.654\d\s+- 3.0} $text]
} -cleanup {
    file delete -force $midpoint_test::scratch
} -result {0 1 1}

::tcltest::test midpoint-5.7 {the page's time tables: this run's, and the earlier run's hold as its one-run transients less this run's edges, the kit's left out} -body {
    lassign [midpoint_test::page] status text
    list $status [regexp {This run, the test run, 2 workers:} $text] \
        [regexp {\* - typ_1p20V_25C\s+- grid_cell\s+- 6\s+- 2\s+- 1\s+- 10\s+- 1\s+- 14} $text] \
        [regexp {Before held states, the earlier test run, 2 workers\.} $text] \
        [regexp {\* - typ_1p20V_25C\s+- grid_cell\s+- 9\s+- 2\s+- 15\s+- 10\s+- 1\s+- 28} $text] \
        [regexp {\* - typ_1p20V_25C\s+- all, wall 15 s\s+- 9\s+- 2\s+- 15\s+- 10\s+- 1\s+- 28} $text] \
        [regexp {\* - kit_typ_1p20V_25C\s+- sg13g2_inv_1\s+- 2} $text] [regexp {kit_typ_1p20V_25C\s+- all} $text]
} -cleanup {
    file delete -force $midpoint_test::scratch
} -result {0 1 1 1 1 1 1 0}

::tcltest::test midpoint-5.8 {an earlier time table with a cell that this run has no edges of stops the page} -body {
    set before [string map {grid_cell other_cell} [escal::char::read_text [file join $midpoint_test::cases page_times_before.tsv]]]
    midpoint_test::page {} {} {} $before
} -cleanup {
    file delete -force $midpoint_test::scratch
} -result {1 {no edge time of other_cell at typ_1p20V_25C to split the one-run transients by}}

::tcltest::test midpoint-5.9 {the one-run checks' largest difference, found where it comes first and where it comes last} -body {
    set lines [split [string trim [escal::char::read_text [file join $midpoint_test::cases page_full.tsv]]] \n]
    set found {}
    foreach rows [list [lrange $lines 2 end] [lreverse [lrange $lines 2 end]]] {
        lassign [midpoint_test::page {} {} "[join [concat [lrange $lines 0 1] $rows] \n]\n"] status text
        lappend found $status [regexp {\* - typ_1p20V_25C\s+- grid_cell\s+- A\s+- 2\s+- 0.0300\s+- cell_fall \(slew 1 ns, load 0.01 pF\)\s+- yes} $text]
    }
    set found
} -cleanup {
    file delete -force $midpoint_test::scratch
} -result {0 1 0 1}

::tcltest::test midpoint-5.10 {a missing one-run check file, time table or trial stops the page} -body {
    set found {}
    foreach name {full.tsv times.tsv trial.tsv} {
        lappend found [lindex [midpoint_test::page $name] 0]
    }
    set found
} -cleanup {
    file delete -force $midpoint_test::scratch
} -result {1 1 1}

::tcltest::test midpoint-5.6 {a missing file of the kit's entries stops the page} -body {
    midpoint_test::page kit.tsv
} -cleanup {
    file delete -force $midpoint_test::scratch
} -match glob -result {1 {no results file *kit.tsv*}}

::tcltest::test midpoint-5.2 {a missing holds file stops the page} -body {
    midpoint_test::page holds.tsv
} -cleanup {
    file delete -force $midpoint_test::scratch
} -match glob -result {1 {no results file *holds.tsv*}}

::tcltest::test midpoint-5.3 {a missing Liberty file stops the page} -body {
    midpoint_test::page escal_typ_1p20V_25C.lib
} -cleanup {
    file delete -force $midpoint_test::scratch
} -match glob -result {1 {no Liberty file *}}

::tcltest::test midpoint-5.4 {a holds file made at another temperature stops the page} -body {
    midpoint_test::page {} "corner typ_1p20V_25C process tt vdd 1.2 temp 125"
} -cleanup {
    file delete -force $midpoint_test::scratch
} -match glob -result {1 {*holds.tsv was made at typ_1p20V_25C (tt, 1.2 V, 125 C), not at typ_1p20V_25C (tt, 1.2 V, 25 C)}}

::tcltest::cleanupTests
