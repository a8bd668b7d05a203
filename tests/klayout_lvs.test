package require tcltest

namespace eval klayout_lvs_test {
    variable root [file dirname [file dirname [file join [pwd] [info script]]]]
    variable cases [file join $root tests cases]
    variable scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] klayout_lvs_test_[pid]]
}
source [file join $klayout_lvs_test::root layout klayout_lvs.tcl]

proc klayout_lvs_test::runner {args} {
    variable root
    set here [pwd]
    cd $root
    set status [catch {exec [info nameofexecutable] layout/klayout_lvs.tcl {*}$args 2>@1} output]
    cd $here
    return [list $status [lindex [split $output \n] 0]]
}

# doubles the width of the first transistor in the netlist
proc klayout_lvs_test::widen_first_device {source target} {
    set channel [open $source r]
    set lines [split [read $channel] \n]
    close $channel
    set index [lsearch -regexp $lines {^[XxMm]\S*\s.*\sw=[0-9.]+[a-z]*}]
    if {$index < 0} {
        error "no transistor with w= in $source"
    }
    regexp {\sw=([0-9.]+)([a-z]*)} [lindex $lines $index] -> value unit
    lset lines $index [regsub {\sw=[0-9.]+[a-z]*} [lindex $lines $index] " w=[expr {2 * $value}]$unit"]
    set channel [open $target w]
    puts -nonewline $channel [join $lines \n]
    close $channel
}

::tcltest::test klayout_lvs-1.1 {ls_cc_1 abutted to tap_1 matches its schematic} -body {
    klayout_lvs_test::runner ls_cc_1
} -result {0 {klayout-lvs ls_cc_1: match}}

::tcltest::test klayout_lvs-1.2 {a doubled device width fails} -setup {
    file mkdir $klayout_lvs_test::scratch
    klayout_lvs_test::widen_first_device [file join $klayout_lvs_test::root build netlist ls_cc_1.spice] \
        [file join $klayout_lvs_test::scratch ls_cc_1.spice]
} -body {
    klayout_lvs_test::runner ls_cc_1 --netlist [file join $klayout_lvs_test::scratch ls_cc_1.spice] \
        --work [file join $klayout_lvs_test::scratch work]
} -cleanup {
    file delete -force $klayout_lvs_test::scratch
} -match glob -result {1 {klayout-lvs ls_cc_1: netlists do not match*}}

::tcltest::test klayout_lvs-2.1 {a deck that writes no result fails} -body {
    klayout_lvs_test::runner ls_cc_1 --deck [file join $klayout_lvs_test::cases klayout_lvs_silent_deck.py] \
        --work [file join $klayout_lvs_test::scratch work]
} -cleanup {
    file delete -force $klayout_lvs_test::scratch
} -match glob -result {1 {klayout-lvs ls_cc_1: no result*}}

::tcltest::test klayout_lvs-2.2 {a deck that runs past the time limit fails} -body {
    klayout_lvs_test::runner ls_cc_1 --deck [file join $klayout_lvs_test::cases klayout_lvs_slow_deck.py] \
        --timeout 2 --work [file join $klayout_lvs_test::scratch work]
} -cleanup {
    file delete -force $klayout_lvs_test::scratch
} -match glob -result {1 {klayout-lvs ls_cc_1: *timed out*}}

::tcltest::test klayout_lvs-2.3 {inv_1 with fill_1 between it and tap_1 matches} -body {
    klayout_lvs_test::runner inv_1 --filler fill_1 --work [file join $klayout_lvs_test::scratch work]
} -cleanup {
    file delete -force $klayout_lvs_test::scratch
} -result {0 {klayout-lvs inv_1 with fill_1: match}}

::tcltest::test klayout_lvs-2.4 {a filler column that holds devices fails} -body {
    klayout_lvs_test::runner inv_1 --filler tie_1 --work [file join $klayout_lvs_test::scratch work]
} -cleanup {
    file delete -force $klayout_lvs_test::scratch
} -match glob -result {1 {klayout-lvs inv_1 with tie_1: netlists do not match*}}

::tcltest::test klayout_lvs-3.1 {the result reader accepts a well-formed match} -body {
    dict get [klayout_lvs::read_lvsdb [file join $klayout_lvs_test::cases klayout_lvs_match.lvsdb.txt] ls_cc_1_tapped] verdict
} -result match

::tcltest::test klayout_lvs-3.2 {a truncated result file fails} -body {
    list [catch {klayout_lvs::judge [file join $klayout_lvs_test::cases klayout_lvs_truncated.lvsdb.txt] \
        no_such.log ls_cc_1_tapped} message] $message
} -match glob -result {1 {cannot read*unbalanced*}}

::tcltest::test klayout_lvs-3.3 {a result file with an unknown status fails} -body {
    list [catch {klayout_lvs::judge [file join $klayout_lvs_test::cases klayout_lvs_unknown_status.lvsdb.txt] \
        no_such.log ls_cc_1_tapped} message] $message
} -match glob -result {1 {cannot read*unknown status*}}

::tcltest::cleanupTests
