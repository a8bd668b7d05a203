package require tcltest

namespace eval footprint_test {
    variable root [file dirname [file dirname [file join [pwd] [info script]]]]
    variable cases [file join $root tests cases]
    variable scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] footprint_test_[pid]]
    variable shifters {ls_cc_1 ls_dl_1}
}
source [file join $footprint_test::root char spice.tcl]

# OpenROAD's reports on a block of both shifters with the given Liberty file,
# as a dict by section: each equivalence section gives the cells the resizer
# would swap in (a cell it lists marked with * is left out, because its
# footprint differs), the buffers section every shifter it names
proc footprint_test::reports {liberty} {
    variable root
    variable cases
    variable shifters
    set status [catch {exec env LIBERTY=$liberty LEF=[file join $root build lef escal.lef] CASES=$cases \
        openroad -exit -no_init -no_splash [file join $cases footprint_equiv.tcl] 2>@1} output]
    if {$status || ![regexp -line {^== end$} $output]} {
        error "openroad did not finish its reports:\n[join [lrange [split $output \n] end-5 end] \n]"
    }
    set found {}
    foreach section [lrange [regexp -all -inline -line {^== .*$} $output] 0 end-1] {
        set name [string range $section 3 end]
        set start [expr {[string first $section $output] + [string length $section]}]
        set text [string range $output $start [expr {[string first "\n== " $output $start] - 1}]]
        if {$name eq "buffers"} {
            if {![string match "*Buffer Report:*" $text]} {
                error "the buffer section holds no buffer report"
            }
            dict set found $name [lmap cell $shifters {expr {[regexp -line "^$cell\\s" $text] ? $cell : [continue]}}]
            continue
        }
        if {![regexp {The following ([0-9]+) cells are equivalent to (\S+)} $text -> count cell]} {
            error "section $name holds no equivalence report"
        }
        set rows [regexp -all -inline -line {^\*?\w+(?=\s+[0-9.]+\s+[0-9.]+\s)} $text]
        if {[llength $rows] != $count} {
            error "section $name reports $count cells and lists [llength $rows]"
        }
        dict set found $name [lsort [lmap row $rows {expr {[string index $row 0] eq "*" ? [continue] : $row}}]]
    }
    return $found
}

# a copy of a built Liberty file with one edit
proc footprint_test::edited {corner old new} {
    variable root
    variable scratch
    file mkdir $scratch
    set text [escal::char::read_text [file join $root build lib escal_$corner.lib]]
    if {[string first $old $text] < 0} {
        error "the built Liberty file holds no '$old'"
    }
    set path [file join $scratch edited_$corner.lib]
    escal::char::write_text $path [string map [list $old $new] $text]
    return $path
}

foreach corner {typ_1p20V_25C slow_1p08V_125C} {
    ::tcltest::test footprint-1.1-$corner "at $corner each shifter matches no other cell's footprint, and is no buffer" -body {
        set found [footprint_test::reports [file join $footprint_test::root build lib escal_$corner.lib]]
        lmap section {{footprint ls_cc_1} {footprint ls_dl_1} {usable ls_cc_1} {usable ls_dl_1} buffers} {
            dict get $found $section
        }
    } -result {ls_cc_1 ls_dl_1 ls_cc_1 ls_dl_1 {}}
}

::tcltest::test footprint-2.1 {without dont_use, the footprints alone keep a footprint-matching resizer apart} -body {
    set found [footprint_test::reports [footprint_test::edited typ_1p20V_25C "dont_use : true;\n    is_level_shifter" "is_level_shifter"]]
    lmap section {{footprint ls_cc_1} {footprint ls_dl_1} {usable ls_cc_1}} {dict get $found $section}
} -cleanup {
    file delete -force $footprint_test::scratch
} -result {ls_cc_1 ls_dl_1 {ls_cc_1 ls_dl_1}}

::tcltest::test footprint-2.2 {without dont_use and with one footprint, the two shifters are sizes of one cell} -body {
    set path [footprint_test::edited typ_1p20V_25C "dont_use : true;\n    is_level_shifter" "is_level_shifter"]
    set text [string map {"cell_footprint : ls_dl;" "cell_footprint : ls_cc;"} [escal::char::read_text $path]]
    escal::char::write_text $path $text
    set found [footprint_test::reports $path]
    lmap section {{footprint ls_cc_1} {footprint ls_dl_1}} {dict get $found $section}
} -cleanup {
    file delete -force $footprint_test::scratch
} -result {{ls_cc_1 ls_dl_1} {ls_cc_1 ls_dl_1}}

::tcltest::test footprint-2.4 {without footprints, dont_use alone keeps the other shifter out} -body {
    set path [footprint_test::edited typ_1p20V_25C "cell_footprint : ls_cc;" ""]
    set text [string map {"cell_footprint : ls_dl;" ""} [escal::char::read_text $path]]
    escal::char::write_text $path $text
    set found [footprint_test::reports $path]
    lmap section {{footprint ls_cc_1} {usable ls_cc_1} {usable ls_dl_1}} {dict get $found $section}
} -cleanup {
    file delete -force $footprint_test::scratch
} -result {ls_cc_1 ls_cc_1 ls_dl_1}

::tcltest::test footprint-2.3 {a missing Liberty file fails rather than reporting nothing} -body {
    list [catch {footprint_test::reports [file join $footprint_test::scratch none.lib]} message] [string match "openroad did not finish*" $message]
} -result {1 1}

::tcltest::cleanupTests
