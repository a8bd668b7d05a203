package require tcltest

namespace eval netlist_test {
    variable root [file dirname [file dirname [file join [pwd] [info script]]]]
    variable scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] netlist_test_[pid]]
}

# runs the Makefile's netlist rule on a schematic whose text is given
proc netlist_test::netlist {text} {
    variable root
    variable scratch
    file delete -force $scratch
    file mkdir $scratch/cells/broken
    foreach suffix {sch sym} {
        set channel [open $scratch/cells/broken/broken.$suffix w]
        puts -nonewline $channel $text
        close $channel
    }
    set status [catch {exec make -s -C $scratch -f [file join $root Makefile] build/netlist/broken.spice 2>@1} output]
    list $status [file exists $scratch/build/netlist/broken.spice] [string match {*did not parse*} $output]
}

::tcltest::test netlist-1.1 {a garbled schematic stops the netlist step and leaves no netlist} -body {
    netlist_test::netlist "\x01\x02 not a schematic\n"
} -cleanup {
    file delete -force $netlist_test::scratch
} -result {1 0 1}

::tcltest::test netlist-1.2 {an empty schematic stops the netlist step} -body {
    netlist_test::netlist ""
} -cleanup {
    file delete -force $netlist_test::scratch
} -result {1 0 1}

::tcltest::cleanupTests
