package require tcltest

namespace eval bench_test {
    variable root [file dirname [file dirname [file join [pwd] [info script]]]]
    variable cases [file join $root tests cases]
    variable scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] bench_test_[pid]]
    variable run 0
}
source [file join $bench_test::root char spice.tcl]
source [file join $bench_test::root bench recompute.tcl]

# Runs a bench body on one cell at the typical corner, as signoff would:
# models, temperature and parameters around the deck. Returns the folder.
proc bench_test::simulate {body cell netlist {params {}} {vddl 0.4}} {
    variable root
    variable scratch
    variable run
    set corner [escal::char::corner [file join $root signoff escal.limits.toml] typ_1p20V_25C]
    dict set corner params vddl $vddl
    set lines [list "* bench test [incr run]" ".include \"$netlist\""]
    lappend lines "xdut in out vddl vdd 0 $cell" ".include \"[file join $root bench $body]\""
    lappend lines {*}[escal::char::model_lines $corner]
    dict for {name value} $params {
        lappend lines ".param $name=$value"
    }
    lappend lines .end
    set folder [file join $scratch run$run]
    escal::char::run_folder $folder [join $lines \n]\n
    set ::env(PDK) ihp-sg13g2
    catch {exec sh -c "cd [list $folder] && ngspice -b run.sp > run.log 2>&1"}
    return $folder
}

proc bench_test::cells {} {
    variable cases
    return [file join $cases bench_cells.spice]
}

# 'name = number' lines of a run's log
proc bench_test::printed {folder} {
    set found {}
    foreach line [split [escal::char::read_text [file join $folder run.log]] \n] {
        if {[regexp {^(\w+)\s*=\s*(\S+)} $line -> name value]} {
            dict set found $name $value
        }
    }
    return $found
}

proc bench_test::figures {folder} {
    set found [dict filter [printed $folder] key converts delay_* energy_fj static_nw vmin_mv]
    return [dict map {name value} $found {format %g $value}]
}

proc bench_test::errors {folder} {
    escal::char::log_errors [escal::char::read_text [file join $folder run.log]]
}

proc bench_test::near {value expected share} {
    expr {abs($value - $expected) <= $share * abs($expected)}
}

# the stepped bench, against hand calculations

::tcltest::test bench-1.1 {energy of two switched 1 pF loads is C V^2 / 2 a transition from each supply} -body {
    set figures [bench_test::figures [bench_test::simulate step.inc bench_cap [bench_test::cells]]]
    # (1 pF x 1.2 V^2 + 1 pF x 0.4 V^2) / 2, and the load's gate of about 3 fF
    list [dict get $figures converts] [bench_test::near [dict get $figures energy_fj] 800.0 0.02]
} -result {1 1}

::tcltest::test bench-1.2 {static power is the resistors' V^2 / R from both supplies} -body {
    set figures [bench_test::figures [bench_test::simulate step.inc bench_cap [bench_test::cells]]]
    # 1.2 V^2 / 1.2 Mohm + 0.4 V^2 / 0.4 Mohm
    bench_test::near [dict get $figures static_nw] 1600.0 0.001
} -result 1

foreach {number up down} {1.3 1 3 1.4 3 1} {
    ::tcltest::test bench-$number "delays are ln 2 R C of each edge: ${up}k x 1 pF rising, ${down}k x 1 pF falling" -body [list apply {{up down} {
        set figures [bench_test::figures [bench_test::simulate step.inc bench_cap [bench_test::cells] [list up_ohms ${up}k down_ohms ${down}k]]]
        list [bench_test::near [dict get $figures delay_rise_ns] [expr {log(2) * $up}] 0.05] \
            [bench_test::near [dict get $figures delay_fall_ns] [expr {log(2) * $down}] 0.05]
    }} $up $down] -result {1 1}
}

# The DC deck carries the same load, because with OUT high the load's gate
# leakage (about 25 pW) is drawn from the cell's VDD.
::tcltest::test bench-1.5 {static power of ls_dl_1's held states matches the DC operating point} -body {
    set netlist [file join $bench_test::root build extracted ls_dl_1.spice]
    set held [bench_test::printed [bench_test::simulate step.inc ls_dl_1 $netlist]]
    set result {}
    foreach {state level} {low_power 0 high_power 0.4} {
        set deck [join [list "* ls_dl_1 at DC" ".include \"$netlist\"" \
            {*}[escal::char::model_lines [escal::char::corner [file join $bench_test::root signoff escal.limits.toml] typ_1p20V_25C]] \
            "xdut in out vddl vdd 0 ls_dl_1" "vin in 0 $level" "vvddl vddl 0 0.4" "vvdd vdd 0 1.2" \
            ".include sg13g2_stdcell.spice" "vvdd_load vdd_load 0 1.2" "xload load out vdd_load 0 sg13g2_inv_1" \
            .control op "let power = -(v(vdd)*i(vvdd) + v(vddl)*i(vvddl))" "print power" .endc .end] \n]
        set folder [file join $bench_test::scratch dc_$state]
        escal::char::run_folder $folder $deck\n
        catch {exec sh -c "cd [list $folder] && ngspice -b run.sp > run.log 2>&1"}
        lappend result [bench_test::near [dict get $held $state] [dict get [bench_test::printed $folder] power] 0.01]
    }
    set result
} -result {1 1}

# the 10 % bands that decide converts

foreach {number what params expected} {
    2.1 {OUT low at 9.9 % of VDD converts} {low_fraction 0.099} 1
    2.2 {OUT low at 10.1 % of VDD does not convert} {low_fraction 0.101} 0
    2.3 {OUT high at 90.1 % of VDD converts} {high_fraction 0.901} 1
    2.4 {OUT high at 89.9 % of VDD does not convert} {high_fraction 0.899} 0
} {
    ::tcltest::test bench-$number $what -body [list apply {{params} {
        set folder [bench_test::simulate step.inc bench_levels [bench_test::cells] $params]
        list [bench_test::errors $folder] [bench_test::figures $folder]
    }} $params] -result [list {} [expr {$expected ? "converts 1 *" : "converts 0"}]] -match glob
}

::tcltest::test bench-2.5 {where the cell does not convert, converts = 0 is the only figure} -body {
    bench_test::figures [bench_test::simulate step.inc bench_stuck [bench_test::cells]]
} -result {converts 0}

::tcltest::test bench-2.6 {where the cell converts, each figure is printed once} -body {
    set figures [bench_test::figures [bench_test::simulate step.inc bench_cap [bench_test::cells]]]
    lsort [dict keys $figures]
} -result {converts delay_fall_ns delay_rise_ns energy_fj static_nw}

# the vmin bisection

# vmin is set by the edge that needs the higher VDDL, in either order
foreach {number up down expected} {
    3.1 0.15 0.01 0.15
    3.2 0.01 0.31 0.31
    3.3 0.31 0.15 0.31
    3.4 0.15 0.31 0.31
} {
    ::tcltest::test bench-$number "pull-up from $up V and pull-down from $down V give a vmin within one bracket above $expected V" -body [list apply {{up down expected} {
        set folder [bench_test::simulate vmin.inc bench_threshold [bench_test::cells] [list threshold_up $up threshold_down $down]]
        set vmin [dict get [bench_test::figures $folder] vmin_mv]
        list [bench_test::errors $folder] [expr {$vmin >= 1000 * $expected && $vmin <= 1000 * $expected + 480.0 / 256}]
    }} $up $down $expected] -result {{} 1}
}

::tcltest::test bench-3.5 {a cell that never converts fails the bisection} -body {
    set folder [bench_test::simulate vmin.inc bench_stuck [bench_test::cells]]
    list [bench_test::figures $folder] [lindex [bench_test::errors $folder] 0]
} -result {{} {Error: no least convertible VDDL between 0.02 and 0.5 V (converts 0 at 0.5 V, 0 at 0.02 V)}}

::tcltest::test bench-3.6 {a cell that converts at 20 mV leaves no answer in the range, and fails} -body {
    set folder [bench_test::simulate vmin.inc bench_threshold [bench_test::cells] {threshold_up 0.005 threshold_down 0.005}]
    list [bench_test::figures $folder] [lindex [bench_test::errors $folder] 0]
} -result {{} {Error: no least convertible VDDL between 0.02 and 0.5 V (converts 1 at 0.5 V, 1 at 0.02 V)}}

::tcltest::cleanupTests
file delete -force $bench_test::scratch
