package require tcltest

namespace eval kit_test {
    variable root [file dirname [file dirname [file join [pwd] [info script]]]]
    variable cases [file join $root tests cases]
    variable scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] kit_test_[pid]]
}
source [file join $kit_test::root char kit.tcl]

# a kit table of two slews by two loads, every energy 1 fJ, and capacitances
# of 3 fF from 2.5 to 3.5 fF
proc kit_test::kit {} {
    return {
        slews {0.1 1.0} loads {0.001 0.01}
        rise_power {{0.001 0.001} {0.001 0.001}} fall_power {{0.001 0.001} {0.001 0.001}}
        capacitance_rise 0.003 range_rise {0.0025 0.0035}
        capacitance_fall 0.003 range_fall {0.0025 0.0035}
    }
}

# our figures at the four points, energy and capacitance, with one point's
# rising-input capacitance replaced
proc kit_test::ours {point capacitance} {
    set found {}
    foreach slew {0.1 1.0} {
        foreach load {0.001 0.01} {
            dict set found "$slew $load" {internal_rise_VDD 0.00105 internal_fall_VDD 0.00095
                capacitance_rise 0.003 capacitance_fall 0.003}
        }
    }
    dict set found $point capacitance_rise $capacitance
    return $found
}

proc kit_test::row {rows name} {
    foreach row $rows {
        if {[lindex $row 0] eq $name} {
            return $row
        }
    }
}

# comparison

::tcltest::test kit-1.1 {an entry just within 10 % above the kit's holds} -body {
    lindex [escal::kit::compare 0.002 0.0021998] 1
} -result 1

::tcltest::test kit-1.2 {an entry just past 10 % above the kit's does not hold} -body {
    lindex [escal::kit::compare 0.002 0.0022002] 1
} -result 0

::tcltest::test kit-1.3 {an entry just past 10 % below the kit's does not hold} -body {
    lindex [escal::kit::compare 0.002 0.0017998] 1
} -result 0

::tcltest::test kit-1.4 {an entry of the other sign does not hold, however close} -body {
    lindex [escal::kit::compare 0.0000001 -0.0000001] 1
} -result 0

::tcltest::test kit-1.5 {a kit entry of 0 is refused} -body {
    list [catch {escal::kit::compare 0 0.001} message] $message
} -result {1 {a kit entry of 0 gives no share}}

::tcltest::test kit-1.6 {a garbled figure is refused} -body {
    list [catch {escal::kit::compare 0.001 0.0O1} message] $message
} -result {1 {'0.001' against '0.0O1' is no pair of numbers}}

# the capacitance's mean and range ends, the odd point first and last

::tcltest::test kit-2.1 {the capacitance range's greatest end, the odd point first} -body {
    set rows [escal::kit::rows [kit_test::kit] [kit_test::ours {0.1 0.001} 0.004]]
    list [lindex [kit_test::row $rows rise_capacitance_high] 4] [lindex [kit_test::row $rows rise_capacitance_low] 4] \
        [format %.6g [lindex [kit_test::row $rows rise_capacitance] 4]]
} -result {0.004 0.003 0.00325}

::tcltest::test kit-2.2 {the capacitance range's least end, the odd point last} -body {
    set rows [escal::kit::rows [kit_test::kit] [kit_test::ours {1.0 0.01} 0.002]]
    list [lindex [kit_test::row $rows rise_capacitance_low] 4] [lindex [kit_test::row $rows rise_capacitance_high] 4] \
        [lindex [kit_test::row $rows rise_capacitance_low] 6]
} -result {0.002 0.003 0}

::tcltest::test kit-2.3 {each energy entry against ours, by the output's edge} -body {
    set rows [escal::kit::rows [kit_test::kit] [kit_test::ours {0.1 0.001} 0.003]]
    list [lmap row [lrange $rows 0 0] {format %.1f [lindex $row 5]}] [lmap row [lrange $rows 4 4] {format %.1f [lindex $row 5]}]
} -result {5.0 -5.0}

::tcltest::test kit-2.4 {a point the runs lack is refused} -body {
    set figures [kit_test::ours {0.1 0.001} 0.003]
    dict unset figures {1.0 0.01}
    list [catch {escal::kit::rows [kit_test::kit] $figures} message] $message
} -result {1 {no run at slew 1.0 ns, load 0.01 pF}}

# the kit's Liberty file

::tcltest::test kit-3.1 {a missing kit Liberty file is refused} -body {
    list [catch {escal::kit::tables [file join $kit_test::scratch nokit.lib] sg13g2_inv_1} message] \
        [string match "no Liberty file *nokit.lib" $message]
} -result {1 1}

::tcltest::test kit-3.2 {a cell the kit's file does not hold is refused} -body {
    set path [file join $::env(PDK_ROOT) [escal::kit::path $escal::kit::liberty typ_1p20V_25C]]
    list [catch {escal::kit::tables $path sg13g2_absent_1} message] [string match "*holds 0 cell groups sg13g2_absent_1, not one" $message]
} -result {1 1}

::tcltest::test kit-3.3 {a garbled kit file is refused} -body {
    list [catch {escal::kit::tables [file join $kit_test::cases capacitance_kit_garbled.lib] sg13g2_inv_1} message] \
        [string match "*not closed by ';'" $message]
} -result {1 1}

::tcltest::test kit-3.4 {a kit cell with no internal energy is refused} -body {
    list [catch {escal::kit::tables [file join $kit_test::cases capacitance_kit.lib] sg13g2_inv_1} message] $message
} -match glob -result {1 {*sg13g2_inv_1 gives no rise_power}}

# The kit's sg13g2_inv_1, as signoff extracts it, through the characteriser's
# deck at every point of the kit's table. Along the kit's lightest load,
# where the internal energy is not a small difference of two large ones,
# every entry keeps the kit's sign and at least three of the seven slews of
# each edge come within 10 %; the capacitance means and range ends come
# within 10 %.
::tcltest::test kit-4.1 {the kit's own entries reproduced at both Liberty corners} -body {
    set escal::kit::work $kit_test::scratch
    set found {}
    foreach corner {typ_1p20V_25C slow_1p08V_125C} {
        set results [escal::char::read_results [escal::kit::reproduce $corner]]
        set lightest [tcl::mathfunc::min {*}[lmap row [dict get $results rows] {
            expr {[dict exists $row load] ? [dict get $row load] : [continue]}
        }]]
        foreach group {rise_power fall_power} {
            set held 0
            set signs 1
            set shares {}
            foreach row [dict get $results rows] {
                if {[dict get $row figure] eq $group && [dict get $row load] == $lightest} {
                    incr held [expr {abs([dict get $row difference_pct]) <= 10}]
                    set signs [expr {$signs && [dict get $row kit] * [dict get $row ours] > 0}]
                    lappend shares [format %.1f [dict get $row difference_pct]]
                }
            }
            puts "    $corner $group at [escal::char::number $lightest] pF (%): [join $shares {, }]"
            lappend found [expr {$held >= 3 && $signs}]
        }
        foreach row [dict get $results rows] {
            if {[string match *capacitance* [dict get $row figure]]} {
                puts "    $corner [dict get $row figure]: kit [dict get $row kit], ours [dict get $row ours] ([dict get $row difference_pct] %)"
                lappend found [dict get $row holds]
            }
        }
    }
    set found
} -cleanup {
    set escal::kit::work build/char
    file delete -force $kit_test::scratch
} -result {1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1}

::tcltest::cleanupTests
