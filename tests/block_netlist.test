package require tcltest

namespace eval block_netlist_test {
    variable root [file dirname [file dirname [file join [pwd] [info script]]]]
    variable cases [file join $root tests cases]
    variable script [file join $root flow check_netlist.tcl]
    variable scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] block_netlist_test_[pid]]
    variable physical {tap_1 fill_1 fill_2 fill_4}
}

# openroad's exit status, then the check's own lines
proc block_netlist_test::openroad {settings script} {
    set status [catch {exec env {*}$settings openroad -exit -no_init -no_splash -threads 1 $script 2>@1} output options]
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "openroad did not finish:\n[join [lrange [split $output \n] end-5 end] \n]"
        }
        set status [lindex $code 2]
    }
    set lines [lmap line [split $output \n] {
        if {![regexp {^(netlist|usage:)} $line]} continue
        set line
    }]
    list $status {*}$lines
}

proc block_netlist_test::blocks {netlist final {physical ""}} {
    variable root
    variable cases
    variable script
    if {$physical eq ""} {
        set physical $block_netlist_test::physical
    }
    openroad [list NETLIST=$netlist FINAL=$final LEF=[file join $root lef escal.lef] SCRIPT=$script \
        PHYSICAL_CELLS=$physical] [file join $cases block_netlist_case.tcl]
}

proc block_netlist_test::user {settings} {
    variable script
    openroad [concat [list -u NETLIST_ODB -u CHECK_ODB -u PHYSICAL_CELLS] $settings] $script
}

set block_netlist_test::channel {u_tie tie_1 u_shift ls_cc_1 u_clamp iso_lo_1 u_out inv_1}

::tcltest::test block_netlist-1.1 {a routed block that keeps every master and adds taps and fillers passes} -body {
    block_netlist_test::blocks $block_netlist_test::channel \
        [concat $block_netlist_test::channel {tap_1 tap_1 tap_2 tap_1 fill_a fill_4}]
} -result {0 {netlist pass: 4 instances kept their masters; the flow added 3 physical cells (fill_4 1, tap_1 2)}}

::tcltest::test block_netlist-1.2 {inv_1 swapped for the kit's inverter of the same footprint fails} -body {
    block_netlist_test::blocks $block_netlist_test::channel {u_tie tie_1 u_shift ls_cc_1 u_clamp iso_lo_1 u_out sg13g2_inv_1}
} -result {1 {netlist: u_out was inv_1 and is sg13g2_inv_1 in the routed block} {netlist fail: 1 of 4 instances changed or added}}

::tcltest::test block_netlist-1.3 {one shifter swapped for the other fails} -body {
    block_netlist_test::blocks $block_netlist_test::channel {u_tie tie_1 u_shift ls_dl_1 u_clamp iso_lo_1 u_out inv_1}
} -result {1 {netlist: u_shift was ls_cc_1 and is ls_dl_1 in the routed block} {netlist fail: 1 of 4 instances changed or added}}

::tcltest::test block_netlist-1.4 {a buffer put on an input port fails} -body {
    block_netlist_test::blocks $block_netlist_test::channel [concat $block_netlist_test::channel {input1 sg13g2_buf_1}]
} -result {1 {netlist: input1 (sg13g2_buf_1) was added by the flow} {netlist fail: 1 of 4 instances changed or added}}

::tcltest::test block_netlist-1.5 {an instance that the flow removed fails} -body {
    block_netlist_test::blocks $block_netlist_test::channel {u_tie tie_1 u_shift ls_cc_1 u_out inv_1}
} -result {1 {netlist: u_clamp (iso_lo_1) is missing from the routed block} {netlist fail: 1 of 4 instances changed or added}}

::tcltest::test block_netlist-1.6 {a filler that is not named as a physical cell fails} -body {
    block_netlist_test::blocks $block_netlist_test::channel [concat $block_netlist_test::channel {fill_a fill_4}] tap_1
} -result {1 {netlist: fill_a (fill_4) was added by the flow} {netlist fail: 1 of 4 instances changed or added}}

::tcltest::test block_netlist-2.1 {a netlist with no instance fails} -body {
    block_netlist_test::blocks {} {tap_a tap_1}
} -match glob -result {1 {netlist fail: the netlist holds no instance*}}

::tcltest::test block_netlist-2.2 {databases written to files pass as a user runs the check} -setup {
    file mkdir $block_netlist_test::scratch
    set path [file join $block_netlist_test::scratch final.odb]
    exec env NETLIST=$block_netlist_test::channel FINAL=[concat $block_netlist_test::channel {tap_a tap_1}] \
        LEF=[file join $block_netlist_test::root lef escal.lef] WRITE=$path \
        openroad -exit -no_init -no_splash -threads 1 [file join $block_netlist_test::cases block_netlist_case.tcl] 2>@1
} -body {
    block_netlist_test::user [list NETLIST_ODB=$path.netlist CHECK_ODB=$path PHYSICAL_CELLS=$block_netlist_test::physical]
} -cleanup {
    file delete -force $block_netlist_test::scratch
} -result {0 {netlist pass: 4 instances kept their masters; the flow added 1 physical cells (tap_1 1)}}

::tcltest::test block_netlist-2.3 {a missing database fails} -body {
    block_netlist_test::user [list NETLIST_ODB=/nonexistent/1_synth.odb CHECK_ODB=/nonexistent/6_final.odb PHYSICAL_CELLS=tap_1]
} -result {1 {netlist fail: missing database /nonexistent/1_synth.odb}}

::tcltest::test block_netlist-2.4 {a garbled database fails} -setup {
    file mkdir $block_netlist_test::scratch
    set path [file join $block_netlist_test::scratch block_netlist_garbled.odb]
    set output [open $path w]
    puts $output "this is not an OpenROAD database"
    close $output
} -body {
    block_netlist_test::user [list NETLIST_ODB=$path CHECK_ODB=$path PHYSICAL_CELLS=tap_1]
} -cleanup {
    file delete -force $block_netlist_test::scratch
} -match glob -result {1 {netlist fail: cannot read *block_netlist_garbled.odb*}}

::tcltest::test block_netlist-2.5 {without its databases the check gives its usage and fails} -body {
    lrange [block_netlist_test::user {}] 0 1
} -result {2 {usage: NETLIST_ODB=1_synth.odb CHECK_ODB=6_final.odb PHYSICAL_CELLS='tap_1 fill_1' openroad -exit -no_init -no_splash -threads 1 flow/check_netlist.tcl}}

::tcltest::cleanupTests
