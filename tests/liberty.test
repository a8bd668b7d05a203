package require tcltest

namespace eval liberty_test {
    variable root [file dirname [file dirname [file join [pwd] [info script]]]]
    variable cases [file join $root tests cases]
    variable scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] liberty_test_[pid]]
}

# tool's read of the platform's standard cells at corner and then liberty;
# returns its exit status (0, another code, the signal that killed it, or the
# error that kept it from starting) and the lines a clean read does not print
proc liberty_test::run {tool corner liberty} {
    variable scratch
    set cells [file join $::env(FLOW_HOME) platforms ihp-sg13g2 lib sg13g2_stdcell_$corner.lib]
    file mkdir $scratch
    if {[string match *abc $tool]} {
        # ABC refuses a library of fewer than three cell classes it may use,
        # which the ESCAL file alone is, and marks none of its complaints as
        # warnings, so every line but its command and summaries counts
        set command [list $tool -s -c "read_lib $cells $liberty"]
        set clean {^(|======== ABC command line .*|Library "[^"]*" from "[^"]*" has [0-9]+ cells .*|Updated library "[^"]*" with additional [0-9]+ cells from library "[^"]*"\.)$}
    } else {
        # OpenSTA and OpenROAD print nothing on a clean read
        set script [file join $scratch read.tcl]
        set channel [open $script w]
        puts $channel "read_liberty $cells\nread_liberty $liberty"
        close $channel
        set command [list $tool -exit -no_init -no_splash $script]
        set clean {^$}
    }

    set here [pwd]
    cd $scratch
    set failed [catch {exec {*}$command 2>@1} output options]
    cd $here

    # exec adds a line of its own on a failed exit or a signal
    set status 0
    if {$failed} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] in {CHILDSTATUS CHILDKILLED}} {
            set status [lindex $code 2]
            regsub {\n?child (process exited abnormally|killed: [^\n]*)$} $output {} output
        } else {
            set status [lindex $code 1]
        }
    }
    return [list $status [lsearch -all -inline -not -regexp [split $output \n] $clean]]
}

# the built library

foreach corner {typ_1p20V_25C slow_1p08V_125C} {
    foreach {number tool} {1 yosys-abc 2 sta 3 openroad} {
        ::tcltest::test liberty-1.$number-$corner "$tool reads the built $corner file after the standard cells with no warning" -body {
            liberty_test::run $tool $corner [file join $liberty_test::root build lib escal_$corner.lib]
        } -cleanup {
            file delete -force $liberty_test::scratch
        } -result {0 {}}
    }
}

# the check on planted files

foreach {number tool} {1 yosys-abc 2 sta 3 openroad} {
    ::tcltest::test liberty-2.$number "$tool reads a clean file with no warning" -body {
        liberty_test::run $tool typ_1p20V_25C [file join $liberty_test::cases liberty_clean.lib]
    } -cleanup {
        file delete -force $liberty_test::scratch
    } -result {0 {}}
}

::tcltest::test liberty-3.1 {yosys-abc aborts on a table whose own index_1 has another count than its template's} -body {
    lassign [liberty_test::run yosys-abc typ_1p20V_25C [file join $liberty_test::cases liberty_index.lib]] status lines
    list $status [llength $lines] [string match {*Assertion*Vec_FltSize(vIndex1) == Vec_FltSize(vInd1)*failed.} [lindex $lines 0]]
} -cleanup {
    file delete -force $liberty_test::scratch
} -result {SIGABRT 1 1}

::tcltest::test liberty-3.2 {sta warns of a time unit it does not know} -body {
    liberty_test::run sta typ_1p20V_25C [file join $liberty_test::cases liberty_unit.lib]
} -cleanup {
    file delete -force $liberty_test::scratch
} -match glob -result {0 {{Warning *: */liberty_unit.lib line 8, unknown unit suffix nsec.}}}

::tcltest::test liberty-3.3 {openroad warns of a time unit it does not know} -body {
    liberty_test::run openroad typ_1p20V_25C [file join $liberty_test::cases liberty_unit.lib]
} -cleanup {
    file delete -force $liberty_test::scratch
} -match glob -result {0 {{\[WARNING STA-*\] */liberty_unit.lib line 8, unknown unit suffix nsec.}}}

::tcltest::test liberty-3.4 {yosys-abc's complaint of a time unit, which it marks as no warning, counts} -body {
    liberty_test::run yosys-abc typ_1p20V_25C [file join $liberty_test::cases liberty_unit.lib]
} -cleanup {
    file delete -force $liberty_test::scratch
} -result {0 {{Liberty parser cannot read "time_unit".  Assuming   time_unit : "1ns".}}}

::tcltest::test liberty-3.5 {yosys-abc exits 0 on a missing file, and its complaint counts} -body {
    liberty_test::run yosys-abc typ_1p20V_25C [file join $liberty_test::cases liberty_none.lib]
} -cleanup {
    file delete -force $liberty_test::scratch
} -match glob -result {0 {{Cannot open input file "*/liberty_none.lib". }}}

::tcltest::test liberty-3.6 {sta fails on a missing file} -body {
    liberty_test::run sta typ_1p20V_25C [file join $liberty_test::cases liberty_none.lib]
} -cleanup {
    file delete -force $liberty_test::scratch
} -match glob -result {1 {{Error: cannot read file */liberty_none.lib.}}}

::tcltest::test liberty-3.7 {openroad fails on a missing file} -body {
    liberty_test::run openroad typ_1p20V_25C [file join $liberty_test::cases liberty_none.lib]
} -cleanup {
    file delete -force $liberty_test::scratch
} -match glob -result {1 {{Error: read.tcl, 2 cannot read file */liberty_none.lib.}}}

::tcltest::test liberty-3.8 {a missing tool of ABC's form fails} -body {
    liberty_test::run nokit-abc typ_1p20V_25C [file join $liberty_test::cases liberty_clean.lib]
} -cleanup {
    file delete -force $liberty_test::scratch
} -result {ENOENT {{couldn't execute "nokit-abc": no such file or directory}}}

::tcltest::test liberty-3.9 {a missing tool of OpenSTA's form fails} -body {
    liberty_test::run nokit-sta typ_1p20V_25C [file join $liberty_test::cases liberty_clean.lib]
} -cleanup {
    file delete -force $liberty_test::scratch
} -result {ENOENT {{couldn't execute "nokit-sta": no such file or directory}}}

::tcltest::cleanupTests
