package require tcltest

# every test file runs in this interpreter so the counts add up
::tcltest::configure -testdir [file dirname [file normalize [info script]]] \
    -singleproc true -verbose {e}

set passed 0
set failed 0
set skipped 0
proc ::tcltest::cleanupTestsHook {} {
    variable numTests
    incr ::passed $numTests(Passed)
    incr ::failed $numTests(Failed)
    incr ::skipped $numTests(Skipped)
}

foreach file [lsort [glob -directory [::tcltest::testsDirectory] *.test]] {
    puts "== [file tail $file]"
    if {[catch {source $file} message]} {
        puts "$file: $message"
        incr failed
    }
}

if {$skipped} {
    puts "$passed passed, $failed failed, $skipped skipped"
} else {
    puts "$passed passed, $failed failed"
}
exit [expr {$failed > 0}]
