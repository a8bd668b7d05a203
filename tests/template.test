package require tcltest

namespace eval template_test {
    variable root [file dirname [file dirname [file join [pwd] [info script]]]]
    variable scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] template_test_[pid]]
    variable magic [list magic -dnull -noconsole -rcfile \
        $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc]
}

# draws one island in a two-row cell of 17 sites whose VDD band starts at
# band_x1, and returns magic's exit code with the first line of the error
proc template_test::island {x1 y1 x2 y2 band_x1} {
    variable root
    variable scratch
    variable magic
    file mkdir $scratch
    set script [file join $scratch island.tcl]
    set channel [open $script w]
    puts $channel [string map [list @ROOT@ $root @X1@ $x1 @Y1@ $y1 @X2@ $x2 @Y2@ $y2 @BAND@ $band_x1] {
        cd @ROOT@
        source layout/template.tcl
        if {[catch {
            escal::begin island_test 2 17 {VDD VSS}
            set band [escal::nwell_band @BAND@]
            escal::island @X1@ @Y1@ @X2@ @Y2@ $band
        } message]} {
            puts stderr "error: $message"
            exit 1
        }
        exit 0
    }]
    close $channel
    set status [catch {exec {*}$magic $script </dev/null 2>@1} output]
    set error [string range [lsearch -inline -regexp [split $output \n] {^error: }] 7 end]
    return [list $status $error]
}

::tcltest::test island-1.1 {an island at the template margins is drawn} -body {
    template_test::island 2.10 1.75 3.53 5.81 5.33
} -result {0 {}}

::tcltest::test island-1.2 {an island 0.01 um below the window fails} -body {
    lindex [template_test::island 2.10 0.89 3.53 5.81 5.33] 0
} -result 1

::tcltest::test island-1.3 {an island 0.01 um above the window fails} -body {
    lindex [template_test::island 2.10 1.75 3.53 6.67 5.33] 0
} -result 1

::tcltest::test island-1.4 {an island 0.01 um inside the left margin fails} -body {
    template_test::island 2.09 1.75 3.53 5.81 5.33
} -match glob -result {1 {*closer than 2.10 to a side edge*}}

::tcltest::test island-1.5 {an island 0.01 um inside the right margin fails} -body {
    template_test::island 4.00 1.75 6.07 5.81 2.00
} -match glob -result {1 {*closer than 2.10 to a side edge*}}

::tcltest::test island-1.6 {an island 0.01 um short of its clearance to the VDD band fails} -body {
    template_test::island 2.10 1.75 3.53 5.81 5.32
} -match glob -result {1 {*from the VDD band, under 1.80*}}

# draws, in a two-row cell of 17 sites with its VDD band from 5.84 and an
# island at 2.10..4.04, a VDD well extension, and returns magic's exit code
# with the first line of the error
proc template_test::extension {x1 y1 x2 y2} {
    variable root
    variable scratch
    variable magic
    file mkdir $scratch
    set script [file join $scratch extension.tcl]
    set channel [open $script w]
    puts $channel [string map [list @ROOT@ $root @X1@ $x1 @Y1@ $y1 @X2@ $x2 @Y2@ $y2] {
        cd @ROOT@
        source layout/template.tcl
        if {[catch {
            escal::begin extension_test 2 17 {VDD VSS}
            set band [escal::nwell_band 5.84]
            escal::island 2.10 1.75 4.04 5.90 $band
            escal::well_extension @X1@ @Y1@ @X2@ @Y2@ $band
        } message]} {
            puts stderr "error: $message"
            exit 1
        }
        exit 0
    }]
    close $channel
    set status [catch {exec {*}$magic $script </dev/null 2>@1} output]
    set error [string range [lsearch -inline -regexp [split $output \n] {^error: }] 7 end]
    return [list $status $error]
}

::tcltest::test extension-1.1 {an extension at the window and the island clearance is drawn} -body {
    template_test::extension 5.84 0.90 6.96 6.66
} -result {0 {}}

::tcltest::test extension-1.8 {an extension at the right margin is drawn} -body {
    template_test::extension 5.84 0.90 7.54 6.66
} -result {0 {}}

::tcltest::test extension-1.2 {an extension 0.01 um below the window fails} -body {
    template_test::extension 5.84 0.89 6.96 6.66
} -match glob -result {1 {*leaves the window*}}

::tcltest::test extension-1.3 {an extension 0.01 um above the window fails} -body {
    template_test::extension 5.84 0.90 6.96 6.67
} -match glob -result {1 {*leaves the window*}}

::tcltest::test extension-1.4 {an extension 0.01 um inside the right margin fails} -body {
    template_test::extension 5.84 0.90 7.55 6.66
} -match glob -result {1 {*closer than 0.62 to a side edge*}}

::tcltest::test extension-1.7 {an extension 0.01 um inside the left margin fails} -body {
    template_test::extension 0.61 0.90 1.00 6.66
} -match glob -result {1 {*closer than 0.62 to a side edge*}}

::tcltest::test extension-1.5 {an extension 0.01 um short of its clearance to the island fails} -body {
    template_test::extension 5.83 0.90 6.96 6.66
} -match glob -result {1 {*from an island, under 1.80*}}

::tcltest::test extension-1.6 {an extension clear of the VDD band fails} -body {
    template_test::extension 6.00 0.90 7.00 1.70
} -match glob -result {1 {*does not overlap the VDD band*}}

::tcltest::test implant-1.1 {a garbled implant list stops the GDS step} -setup {
    file mkdir $template_test::scratch
    set list [file join $template_test::scratch garbled.implant]
    set channel [open $list w]
    puts $channel "0 0 1"
    close $channel
} -body {
    set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
    list [catch {exec $python [file join $template_test::root layout implant.py] \
        [file join $template_test::root build gds tap_1.gds] $list 2>@1} output] \
        [string match "*expected x1 y1 x2 y2*" $output]
} -result {1 1}

file delete -force $template_test::scratch
::tcltest::cleanupTests
