package require tcltest

namespace eval sweep_test {
    variable root [file dirname [file dirname [file join [pwd] [info script]]]]
    variable scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] sweep_test_[pid]]
}
source [file join $sweep_test::root char sweep.tcl]

# A cell whose every figure is given by a formula in the slew s (ns) and
# load l (pF), at one corner and one arc, as the sweep's simulation.
proc sweep_test::simulate {formula wanted} {
    set found {}
    dict for {name keys} $wanted {
        foreach key $keys {
            lassign $key corner pin s l
            set value [expr $formula]
            dict set found $name $key [dict create cell_rise $value cell_fall $value \
                rise_transition $value fall_transition $value rise_power_VDD $value fall_power_VDD $value]
        }
    }
    return $found
}

proc sweep_test::run {formula {span {{0.1 50.0} {0.001 0.3}}}} {
    escal::sweep::run [dict create cell [dict create span $span pins A]] typ [list sweep_test::simulate $formula]
}

# figures of a two by two grid whose log-midpoint reads share percent off
# the bilinear table of its four corners
proc sweep_test::grid {share} {
    set figures {}
    foreach s {1.0 4.0} {
        foreach l {0.01 0.04} {
            dict set figures [escal::sweep::key typ A $s $l] [dict create rise_power_VDD [expr {$s + 10 * $l}]]
        }
    }
    # the table reads 2 + 0.2 there, a third of the way along each index;
    # ngspice's figure sits share below it
    set middle [expr {2.2 / (1 + $share / 100.0)}]
    dict set figures [escal::sweep::key typ A 2 0.02] [dict create rise_power_VDD $middle]
    return $figures
}

# the dense axis

::tcltest::test sweep-1.1 {the swept axis holds both ends on an even number of steps of at most a quarter octave} -body {
    set axis [escal::sweep::dense 0.1 50.0]
    set widest 0.0
    foreach low [lrange $axis 0 end-1] high [lrange $axis 1 end] {
        set widest [expr {max($widest, $high / $low)}]
    }
    list [lindex $axis 0] [lindex $axis end] [expr {([llength $axis] - 1) % 2}] [expr {$widest <= pow(2, 0.25) * 1.0001}]
} -result {0.1 50 0 1}

::tcltest::test sweep-1.2 {an axis that does not rise is refused} -body {
    list [catch {escal::sweep::dense 0.3 0.1} message] $message
} -result {1 {a swept axis must rise from above zero, not from '0.3' to '0.1'}}

# placement

::tcltest::test sweep-2.1 {a straight figure takes the least points, each step within 3 times} -body {
    set dense [escal::sweep::dense 0.1 50.0]
    lassign [escal::sweep::place $dense [list [list 0 [lmap s $dense {expr {1 + $s}}]]]] axis worst
    set widest 0.0
    foreach low [lrange $axis 0 end-1] high [lrange $axis 1 end] {
        set widest [expr {max($widest, $high / $low)}]
    }
    list [llength $axis] [lindex $axis 0] [lindex $axis end] [expr {$widest <= 3.0}] [expr {$worst < 1e-9}]
} -result {7 0.1 50 1 1}

::tcltest::test sweep-2.2 {a bent figure takes more points, and its steps hold the target} -body {
    set dense [escal::sweep::dense 0.1 50.0]
    lassign [escal::sweep::place $dense [list [list 0 [lmap s $dense {expr {pow($s, 0.8)}}]]]] axis worst
    list [expr {[llength $axis] > 7}] [expr {$worst <= 1.0}]
} -result {1 1}

::tcltest::test sweep-2.3 {a figure that no placement holds takes at most the placement's points, with its error} -body {
    set dense [escal::sweep::dense 0.1 50.0]
    lassign [escal::sweep::place $dense [list [list 0 [lmap s $dense {expr {2 + sin(20 * log($s))}}]]]] axis worst
    list [expr {[llength $axis] <= $escal::sweep::placed_points}] [expr {$worst > 1.0}]
} -result {1 1}

# paths over five points, two steps of two or one of four, with two points
# at least
proc sweep_test::path {errors target} {
    set saved $escal::char::least_points
    set escal::char::least_points 2
    try {
        return [escal::sweep::path {1 2 3 4 5} $errors 3 $target]
    } finally {
        set escal::char::least_points $saved
    }
}

::tcltest::test sweep-2.6 {where no path holds the target, the least error wins, the wide step's the lesser} -body {
    sweep_test::path {0 {2 3.0 4 1.0} 2 {4 3.0}} 0.5
} -result {{0 4} 1.0}

::tcltest::test sweep-2.7 {where no path holds the target, the least error wins, the two steps' the lesser} -body {
    sweep_test::path {0 {2 1.0 4 3.0} 2 {4 1.0}} 0.5
} -result {{0 2 4} 1.0}

::tcltest::test sweep-2.8 {of the paths that hold the target, the fewest points win} -body {
    sweep_test::path {0 {2 1.0 4 1.5} 2 {4 1.0}} 2.0
} -result {{0 4} 1.5}

::tcltest::test sweep-2.9 {where no path holds the target, the fewest points of the least error win} -body {
    sweep_test::path {0 {2 3.0 4 3.0} 2 {4 3.0}} 0.5
} -result {{0 4} 3.0}

::tcltest::test sweep-2.4 {a timing figure within 2 ps of the chord counts as no error} -body {
    set dense [escal::sweep::dense 0.1 50.0]
    lassign [escal::sweep::place $dense [list [list 1 [lmap s $dense {expr {0.001 * sqrt($s)}}]]]] axis worst
    list [llength $axis] $worst
} -result {7 0.0}

::tcltest::test sweep-2.5 {a curve of the wrong length is refused} -body {
    set dense [escal::sweep::dense 0.1 50.0]
    list [catch {escal::sweep::place $dense [list [list 0 {1 2 3}]]} message] $message
} -result {1 {a swept curve has 3 values for 37 points}}

# the midpoint check

::tcltest::test sweep-3.1 {a midpoint 2.01 % off the table is a miss} -body {
    set items [escal::sweep::misses {{1.0 4.0} {0.01 0.04}} typ A [sweep_test::grid 2.01]]
    list [llength $items] [format %.2f [lindex $items 0 0]] [lrange [lindex $items 0] 1 5]
} -result {1 2.01 {rise_power_VDD typ A 0 0}}

::tcltest::test sweep-3.2 {a midpoint 1.99 % off the table is no miss} -body {
    llength [escal::sweep::misses {{1.0 4.0} {0.01 0.04}} typ A [sweep_test::grid 1.99]]
} -result 0

::tcltest::test sweep-3.3 {the worst of two misses, the larger first} -body {
    lindex [escal::sweep::worst {{3.5 cell_rise} {2.5 cell_fall}}] 1
} -result cell_rise

::tcltest::test sweep-3.4 {the worst of two misses, the larger last} -body {
    lindex [escal::sweep::worst {{2.5 cell_rise} {3.5 cell_fall}}] 1
} -result cell_fall

::tcltest::test sweep-3.5 {a missing point stops the check} -body {
    set figures [sweep_test::grid 2.01]
    dict unset figures [escal::sweep::key typ A 4.0 0.04]
    list [catch {escal::sweep::misses {{1.0 4.0} {0.01 0.04}} typ A $figures} message] $message
} -result {1 {no figures at typ, A, 4, 0.04}}

::tcltest::test sweep-3.6 {a figure of 0 at a midpoint stops the check} -body {
    set figures [sweep_test::grid 2.01]
    dict set figures [escal::sweep::key typ A 2 0.02] rise_power_VDD 0
    list [catch {escal::sweep::misses {{1.0 4.0} {0.01 0.04}} typ A $figures} message] $message
} -result {1 {rise_power_VDD at typ from A is 0 at slew 2 ns, load 0.02 pF, so no share can be taken}}

# the axis a miss joins

::tcltest::test sweep-4.1 {a miss joins the slew axis where its edge error along the slews is larger} -body {
    escal::sweep::choose {{1 2} {1 2}} {3.0 1.0}
} -result slews

::tcltest::test sweep-4.2 {a miss joins the load axis where its edge error along the loads is larger} -body {
    escal::sweep::choose {{1 2} {1 2}} {1.0 3.0}
} -result loads

::tcltest::test sweep-4.3 {a miss joins the other axis where the one it would join is full and the other's error is over the limit} -body {
    escal::sweep::choose [list {1 2} [lrepeat 15 0]] {2.01 3.0}
} -result slews

::tcltest::test sweep-4.7 {a miss joins no axis where the one it would join is full and the other's error is within the limit} -body {
    escal::sweep::choose [list {1 2} [lrepeat 15 0]] {1.99 3.0}
} -result {}

::tcltest::test sweep-4.4 {a miss joins no axis where both are full} -body {
    escal::sweep::choose [list [lrepeat 15 0] [lrepeat 15 0]] {1.0 3.0}
} -result {}

# Two misses of one grid cell's row, each along the slews, and the round's
# share of one point: the worse miss's midpoint joins, whichever comes first.
proc sweep_test::two_misses {first second} {
    set axes {{1.0 4.0 16.0} {0.01 0.04}}
    set figures {}
    foreach s {1.0 2 4.0 8 16.0} {
        foreach l {0.01 0.04} {
            dict set figures [escal::sweep::key typ A $s $l] [dict create cell_rise [expr {$s * $s}]]
        }
    }
    foreach s {1.0 4.0 16.0} {
        dict set figures [escal::sweep::key typ A $s 0.02] [dict create cell_rise [expr {$s * $s}]]
    }
    set items [list [list $first cell_rise typ A 0 0 2 0.02] [list $second cell_rise typ A 1 0 8 0.02]]
    set saved $escal::sweep::added_per_round
    set escal::sweep::added_per_round 1
    set added [escal::sweep::additions $axes $items $figures]
    set escal::sweep::added_per_round $saved
    return $added
}

::tcltest::test sweep-4.5 {the worse of two misses joins the axis first, the worse first} -body {
    sweep_test::two_misses 3.0 2.5
} -result {slews 2 loads {}}

::tcltest::test sweep-4.6 {the worse of two misses joins the axis first, the worse last} -body {
    sweep_test::two_misses 2.5 3.0
} -result {slews 8 loads {}}

# whole runs on formulas

::tcltest::test sweep-5.1 {a table that holds between its points is left as placed} -body {
    set result [dict get [sweep_test::run {1 + $s + 10 * $l}] cell]
    list [llength [dict get $result rounds]] [dict get $result misses] [expr {[dict get $result axes] eq [dict get $result placed]}]
} -result {1 0 1}

# A bend in the product of slew and load moves along each axis with the
# other, so axes placed alone from curves at three values of the other miss
# between them, and the placement on the plane holds every midpoint.
::tcltest::test sweep-5.2 {a table placed on the plane holds where the axes placed alone miss} -body {
    set result [dict get [sweep_test::run {1 + $s + 3 * $s * $l / ($s * $l + 0.0005)}] cell]
    lassign [dict get $result placement] - - along_slews along_loads plane
    list [expr {$along_slews <= 1.0 && $along_loads <= 1.2}] [expr {$plane <= $escal::sweep::plane_target_pct}] \
        [dict get $result misses] [llength [dict get $result rounds]]
} -result {1 1 0 1}

# A ripple along the slews that steps of the swept plane cannot follow
# within the target; the finer midpoints of the refinement can.
::tcltest::test sweep-5.5 {a table that misses between its points is refined until it holds} -body {
    set result [dict get [sweep_test::run {2 + 0.3 * sin(3 * log($s)) + $l}] cell]
    set first [lindex [dict get $result rounds] 0]
    list [expr {[dict get $first misses] > 0}] [dict get $result misses] \
        [expr {[llength [lindex [dict get $result axes] 0]] > [llength [lindex [dict get $result placed] 0]]}] \
        [expr {[lindex [dict get $result axes] 1] eq [lindex [dict get $result placed] 1]}]
} -result {1 0 1 1}

::tcltest::test sweep-5.3 {an axis that reaches 15 points stops with its misses listed} -body {
    set result [dict get [sweep_test::run {2 + sin(20 * log($s)) + $l}] cell]
    lassign [dict get $result axes] slews loads
    list [llength $slews] [expr {[dict get $result misses] > 0}] [llength [dict get [lindex [dict get $result rounds] end] worst]]
} -result {15 1 8}

::tcltest::test sweep-5.4 {a simulation that leaves out a point stops the run} -body {
    proc sweep_test::lossy {wanted} {
        set found [sweep_test::simulate {1 + $s} $wanted]
        dict for {name points} $found {
            dict unset found $name [lindex [dict keys $points] 0]
        }
        return $found
    }
    list [catch {escal::sweep::run {cell {span {{0.1 50.0} {0.001 0.3}} pins A}} typ sweep_test::lossy} message] \
        [string match "the simulation gave no figures of cell at *" $message]
} -result {1 1}

# the extracted netlists

::tcltest::test sweep-6.1 {a missing netlist stops the sweep} -body {
    set saved $escal::char::extracted
    set escal::char::extracted $sweep_test::scratch
    set status [catch {escal::sweep::prepare inv_1} message]
    set escal::char::extracted $saved
    list $status [string match "no netlist *inv_1.spice for inv_1; run signoff extract first" $message]
} -result {1 1}

::tcltest::test sweep-6.2 {a netlist that holds no subcircuit of the cell stops the sweep} -body {
    file mkdir $sweep_test::scratch
    escal::char::write_text [file join $sweep_test::scratch inv_1.spice] "* garbled\n.subckt other A Y VDD VSS\n.ends\n"
    set saved $escal::char::extracted
    set escal::char::extracted $sweep_test::scratch
    set status [catch {escal::sweep::prepare inv_1} message]
    set escal::char::extracted $saved
    list $status [string match "*inv_1.spice holds no subcircuit inv_1" $message]
} -cleanup {
    file delete -force $sweep_test::scratch
} -result {1 1}

::tcltest::test sweep-6.3 {a cell with no arcs has no tables to place} -body {
    list [catch {escal::sweep::prepare tie_1} message] $message
} -result {1 {tie_1 has no arcs, so it has no tables to place}}

::tcltest::cleanupTests
