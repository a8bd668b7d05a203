package require tcltest

namespace eval runner_test {
    variable root [file dirname [file dirname [file join [pwd] [info script]]]]
    variable scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] runner_test_[pid]]
}

# tests/all.tcl in a scratch folder beside the given test files; returns its
# last line and exit status
proc runner_test::run {files} {
    variable root
    variable scratch
    file delete -force $scratch
    file mkdir $scratch
    file copy [file join $root tests all.tcl] $scratch
    dict for {name text} $files {
        set channel [open [file join $scratch $name] w]
        puts $channel "package require tcltest\n$text\n::tcltest::cleanupTests"
        close $channel
    }
    set status [catch {exec tclsh [file join $scratch all.tcl] 2>@1} output]
    set lines [lsearch -all -inline -not -exact [split [string trim $output] \n] "child process exited abnormally"]
    return [list [lindex $lines end] $status]
}

::tcltest::test runner-1.1 {a test body that sets the global names passed and failed leaves the counts alone} -body {
    runner_test::run {
        a.test {::tcltest::test a-1 {} -body {set passed 0; set failed 0; set skipped 0} -result 0}
        b.test {::tcltest::test b-1 {} -body {expr 1} -result 1
                ::tcltest::test b-2 {} -body {expr 2} -result 2}
    }
} -cleanup {
    file delete -force $runner_test::scratch
} -result {{3 passed, 0 failed} 0}

::tcltest::test runner-1.2 {a failing test is counted and fails the run} -body {
    runner_test::run {
        a.test {::tcltest::test a-1 {} -body {expr 1} -result 2}
        b.test {::tcltest::test b-1 {} -body {expr 1} -result 1}
    }
} -cleanup {
    file delete -force $runner_test::scratch
} -result {{1 passed, 1 failed} 1}

::tcltest::test runner-1.3 {a test file that does not load is counted as a failure} -body {
    runner_test::run {
        a.test {::tcltest::test a-1 {} -body {expr 1} -result 1
                error "a file that stops"}
    }
} -cleanup {
    file delete -force $runner_test::scratch
} -result {{0 passed, 1 failed} 1}

::tcltest::cleanupTests
