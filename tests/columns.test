package require tcltest

namespace eval columns_test {
    variable root [file dirname [file dirname [file join [pwd] [info script]]]]
    variable cases [file join $root tests cases]
    variable script [file join $root flow check_columns.tcl]
    variable scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] columns_test_[pid]]
}

# openroad's exit status, then its report lines with the spacing squeezed
proc columns_test::openroad {settings script} {
    set status [catch {exec env {*}$settings openroad -exit -no_init -no_splash -threads 1 $script 2>@1} output options]
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "openroad did not finish:\n[join [lrange [split $output \n] end-5 end] \n]"
        }
        set status [lindex $code 2]
    }
    set lines [lmap line [split $output \n] {
        if {![regexp {^(columns |usage:|\S+\s+\S+\s+-?[0-9.]+\s+-?[0-9.]+\s+(lower|upper)\s)} $line]} continue
        regsub -all {\s+} [string trim $line] " "
    }]
    list $status {*}$lines
}

proc columns_test::block {name {tap tap_1}} {
    variable root
    variable cases
    variable script
    openroad [list CASE=$name LEF=[file join $root lef escal.lef] SCRIPT=$script TAP=$tap] \
        [file join $cases columns_block.tcl]
}

# the script run as a user runs it, on a database file
proc columns_test::database {path} {
    variable script
    openroad [list CHECK_ODB=$path] $script
}

proc columns_test::write_database {name} {
    variable root
    variable cases
    variable scratch
    file mkdir $scratch
    set path [file join $scratch $name.odb]
    set result [openroad [list CASE=$name LEF=[file join $root lef escal.lef] ODB=$path] \
        [file join $cases columns_block.tcl]]
    if {[lindex $result 0] || ![file exists $path]} {
        error "openroad wrote no database for $name"
    }
    return $path
}

# a file with an ODB tag and then text and stray bytes
proc columns_test::write_garbled {} {
    variable scratch
    file mkdir $scratch
    set path [file join $scratch columns_garbled.odb]
    set channel [open $path wb]
    puts -nonewline $channel "ODB\nthis is no OpenROAD database\n\x00\x01\x02garbled\n"
    close $channel
    return $path
}

::tcltest::test columns-1.1 {shifters on R0 row pairs with a tap beside each row pass} -body {
    columns_test::block pass
} -result {0 {u_shift_a ls_cc_1 10.080 0.000 lower R0 VSS/VDD 1.440 none ok} {u_shift_a ls_cc_1 10.080 0.000 upper MX VDD/VSS none 0.960 ok} {u_shift_b ls_dl_1 30.720 7.560 lower R0 VSS/VDD 0.960 none ok} {u_shift_b ls_dl_1 30.720 7.560 upper MX VDD/VSS none 1.440 ok} {columns pass: 4 rows of 2 two-row instances on VSS/VDD/VSS rails with a tap within 20.000 um}}

::tcltest::test columns-1.2 {a shifter on the MX row pair of rows 1 and 2 fails on its rails} -body {
    columns_test::block mx
} -result {1 {u_shift ls_cc_1 10.080 3.780 lower MX VDD/VSS 1.440 none fail: VDD followpin at y 3.780, not VSS; VSS followpin at y 7.560, not VDD} {u_shift ls_cc_1 10.080 3.780 upper R0 VSS/VDD none 0.960 fail: VSS followpin at y 7.560, not VDD; VDD followpin at y 11.340, not VSS} {columns fail: 2 of 2 rows in 1 of 1 two-row instances}}

::tcltest::test columns-1.3 {a followpin cut into abutting pieces still covers a shifter, and one with a hole does not} -body {
    columns_test::block split
} -result {1 {u_shift_joined ls_cc_1 10.080 0.000 lower R0 VSS/VDD 1.440 6.720 ok} {u_shift_joined ls_cc_1 10.080 0.000 upper MX VDD/VSS none 0.960 ok} {u_shift_broken ls_dl_1 26.880 0.000 lower R0 VSS/VDD 0.960 none ok} {u_shift_broken ls_dl_1 26.880 0.000 upper MX VDD/none 6.720 0.480 fail: no VSS followpin at y 7.560} {columns fail: 1 of 4 rows in 1 of 2 two-row instances}}

::tcltest::test columns-2.1 {taps 19.680 um away, one on each side, pass} -body {
    columns_test::block gap_inside
} -result {0 {u_shift ls_cc_1 21.120 0.000 lower R0 VSS/VDD 19.680 none ok} {u_shift ls_cc_1 21.120 0.000 upper MX VDD/VSS none 19.680 ok} {columns pass: 2 rows of 1 two-row instances on VSS/VDD/VSS rails with a tap within 20.000 um}}

::tcltest::test columns-2.2 {taps 20.160 um away, one on each side, fail} -body {
    columns_test::block gap_past
} -result {1 {u_shift ls_cc_1 21.120 0.000 lower R0 VSS/VDD 20.160 none fail: nearest tap_1 20.160 um away, over 20.000 um} {u_shift ls_cc_1 21.120 0.000 upper MX VDD/VSS none 20.160 fail: nearest tap_1 20.160 um away, over 20.000 um} {columns fail: 2 of 2 rows in 1 of 1 two-row instances}}

::tcltest::test columns-3.1 {the nearer tap is on the left and the one past the limit on the right} -body {
    columns_test::block nearer_left
} -result {0 {u_shift ls_cc_1 21.120 0.000 lower R0 VSS/VDD 1.920 24.000 ok} {u_shift ls_cc_1 21.120 0.000 upper MX VDD/VSS 0.960 21.120 ok} {columns pass: 2 rows of 1 two-row instances on VSS/VDD/VSS rails with a tap within 20.000 um}}

::tcltest::test columns-3.2 {the nearer tap is on the right and the one past the limit on the left} -body {
    columns_test::block nearer_right
} -result {0 {u_shift ls_cc_1 25.920 0.000 lower R0 VSS/VDD 24.000 1.920 ok} {u_shift ls_cc_1 25.920 0.000 upper MX VDD/VSS 21.120 0.960 ok} {columns pass: 2 rows of 1 two-row instances on VSS/VDD/VSS rails with a tap within 20.000 um}}

::tcltest::test columns-3.3 {a tap in the lower row only, with another in the row above the shifter, fails the upper row} -body {
    columns_test::block one_row
} -result {1 {u_shift ls_cc_1 10.080 0.000 lower R0 VSS/VDD 1.440 none ok} {u_shift ls_cc_1 10.080 0.000 upper MX VDD/VSS none none fail: no tap_1 in the row} {columns fail: 1 of 2 rows in 1 of 1 two-row instances}}

::tcltest::test columns-4.1 {a missing database file fails} -body {
    columns_test::database [file join $columns_test::scratch none.odb]
} -result [list 1 "columns fail: cannot read database [file join $columns_test::scratch none.odb]"]

::tcltest::test columns-4.2 {a garbled database file fails} -body {
    columns_test::database [columns_test::write_garbled]
} -cleanup {
    file delete -force $columns_test::scratch
} -result [list 1 "columns fail: [file join $columns_test::scratch columns_garbled.odb] is not a readable OpenROAD database"]

::tcltest::test columns-4.3 {a database cut short fails} -body {
    set path [columns_test::write_database pass]
    set channel [open $path r+]
    chan truncate $channel 20000
    close $channel
    columns_test::database $path
} -cleanup {
    file delete -force $columns_test::scratch
} -result [list 1 "columns fail: [file join $columns_test::scratch pass.odb] is not a readable OpenROAD database"]

::tcltest::test columns-4.4 {a block with no two-row instance fails} -body {
    columns_test::block no_shifter
} -result {1 {columns fail: block columns_no_shifter holds no two-row instance (7.560 um tall)}}

::tcltest::test columns-4.5 {a missing VSS followpin at a shifter's top edge fails} -body {
    columns_test::block no_vss
} -result {1 {u_shift ls_cc_1 10.080 0.000 lower R0 VSS/VDD 1.440 none ok} {u_shift ls_cc_1 10.080 0.000 upper MX VDD/none none 0.960 fail: no VSS followpin at y 7.560} {columns fail: 1 of 2 rows in 1 of 1 two-row instances}}

::tcltest::test columns-4.6 {a tap master missing from the libraries fails} -body {
    columns_test::block pass tap_2
} -result {1 {columns fail: tap master tap_2 not found in the libraries}}

::tcltest::test columns-4.7 {without CHECK_ODB the script gives its usage and fails} -body {
    lrange [columns_test::openroad {-u CHECK_ODB} $columns_test::script] 0 1
} -result {2 {usage: CHECK_ODB=block.odb openroad -exit -no_init -no_splash -threads 1 flow/check_columns.tcl}}

::tcltest::test columns-5.1 {a written database checked as a user runs the script gives the block's own report} -body {
    expr {[columns_test::database [columns_test::write_database pass]] eq [columns_test::block pass]}
} -cleanup {
    file delete -force $columns_test::scratch
} -result 1

::tcltest::cleanupTests
