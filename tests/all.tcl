package require tcltest

# every test file runs in this interpreter so the counts add up
::tcltest::configure -testdir [file dirname [file normalize [info script]]] \
    -singleproc true -verbose {e}

# the counts live in a namespace of their own, because test bodies run at
# the global level and may set any global name
namespace eval ::all_tests {
    variable passed 0
    variable failed 0
    variable skipped 0
}
proc ::tcltest::cleanupTestsHook {} {
    variable numTests
    incr ::all_tests::passed $numTests(Passed)
    incr ::all_tests::failed $numTests(Failed)
    incr ::all_tests::skipped $numTests(Skipped)
}

foreach file [lsort [glob -directory [::tcltest::testsDirectory] *.test]] {
    puts "== [file tail $file]"
    if {[catch {source $file} message]} {
        puts "$file: $message"
        incr ::all_tests::failed
    }
}

namespace eval ::all_tests {
    if {$skipped} {
        puts "$passed passed, $failed failed, $skipped skipped"
    } else {
        puts "$passed passed, $failed failed"
    }
    exit [expr {$failed > 0}]
}
