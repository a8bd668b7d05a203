package require tcltest

namespace eval block_hooks_test {
    variable root [file dirname [file dirname [file join [pwd] [info script]]]]
    variable cases [file join $root tests cases]
    variable hooks [file join $root flow ls_block]
}

proc block_hooks_test::config {name} {
    variable hooks
    set channel [open [file join $hooks config.mk]]
    set text [read $channel]
    close $channel
    if {![regexp -line "^(?:export )?$name = (.*)\$" $text -> value]} {
        error "no $name in config.mk"
    }
    string trim $value
}

# openroad's exit status, then the case's report lines
proc block_hooks_test::openroad {settings} {
    variable root
    variable cases
    variable hooks
    set settings [concat [list ESCAL_CELLS=[config ESCAL_CELLS] TAP_CELL_NAME=[config TAP_CELL_NAME] \
        ESCAL_COLUMNS=[config ESCAL_COLUMNS] ESCAL_COLUMN_DEPTH=[config ESCAL_COLUMN_DEPTH] \
        LEF=[file join $root lef escal.lef] HOOKS=$hooks] $settings]
    set status [catch {exec env {*}$settings openroad -exit -no_init -no_splash -threads 1 \
        [file join $cases block_hooks_case.tcl] 2>@1} output options]
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "openroad did not finish:\n[join [lrange [split $output \n] end-5 end] \n]"
        }
        set status [lindex $code 2]
    }
    set lines [lmap line [split $output \n] {
        if {![regexp {^(core|shifter|taps|stray|overlap|error:) } $line]} continue
        set line
    }]
    list $status {*}$lines
}

# the test block's own floorplan from its description
proc block_hooks_test::block {args} {
    variable cases
    openroad [concat [list LAYOUT=[file join $cases block_hooks_block.tcl]] $args]
}

# a core of the given sites and rows, the first row R0 unless told
proc block_hooks_test::core {sites args} {
    openroad [concat [list SITES=$sites ROWS=6 FIRST=R0 SHIFTERS=4] $args]
}

proc block_hooks_test::hundredths {value} {
    expr {round($value * 100)}
}

# the tap columns of the first row, then every pair of tap centres more than
# 20 um apart and every row end more than 10 um from the nearest centre
proc block_hooks_test::limits {result} {
    set width [hundredths [lindex [lsearch -inline -index 0 [lrange $result 1 end] core] 1]]
    set found {}
    set broken {}
    foreach line [lsearch -all -inline -index 0 [lrange $result 1 end] taps] {
        set row [lindex $line 1]
        set columns [lrange $line 3 end]
        if {![llength $found]} {
            set found $columns
        } elseif {$columns ne $found} {
            lappend broken "row $row: columns $columns"
        }
        if {![llength $columns]} {
            lappend broken "row $row: no tap"
            continue
        }
        set centres [lmap x $columns {expr {[hundredths $x] + 48}}]
        foreach left [lrange $centres 0 end-1] right [lrange $centres 1 end] {
            if {$right - $left > 2000} {
                lappend broken [format "row %s: centres %.2f and %.2f are %.2f um apart" \
                    $row [expr {$left / 100.0}] [expr {$right / 100.0}] [expr {($right - $left) / 100.0}]]
            }
        }
        if {[lindex $centres 0] > 1000} {
            lappend broken [format "row %s: left end %.2f um from the first centre" \
                $row [expr {[lindex $centres 0] / 100.0}]]
        }
        if {$width - [lindex $centres end] > 1000} {
            lappend broken [format "row %s: right end %.2f um from the centre at %.2f" \
                $row [expr {($width - [lindex $centres end]) / 100.0}] [expr {[lindex $centres end] / 100.0}]]
        }
    }
    list $found $broken
}

# the block's own floorplan
::tcltest::test block_hooks-1.1 {the test block's shifters fill column 0.96 then 9.12 bottom up, R0 and FIRM, with taps at 0.00, 17.28 and 33.60 um in all six rows} -body {
    block_hooks_test::block
} -result {0 {core 40.32 22.68} {shifter u_shift_a ls_cc_1 0.96 0.00 R0 FIRM} {shifter u_shift_b ls_dl_1 0.96 7.56 R0 FIRM} {shifter u_shift_c ls_cc_1 9.12 0.00 R0 FIRM} {shifter u_shift_d ls_dl_1 9.12 7.56 R0 FIRM} {taps 0.00 R0 0.00 17.28 33.60} {taps 3.78 MX 0.00 17.28 33.60} {taps 7.56 R0 0.00 17.28 33.60} {taps 11.34 MX 0.00 17.28 33.60} {taps 15.12 R0 0.00 17.28 33.60} {taps 18.90 MX 0.00 17.28 33.60}}

::tcltest::test block_hooks-1.2 {a core whose first row is MX puts the shifters on the pairs from rows 1 and 3} -body {
    block_hooks_test::core 84 FIRST=MX
} -result {0 {core 40.32 22.68} {shifter u_shift_a ls_cc_1 0.96 3.78 R0 FIRM} {shifter u_shift_b ls_dl_1 0.96 11.34 R0 FIRM} {shifter u_shift_c ls_cc_1 9.12 3.78 R0 FIRM} {shifter u_shift_d ls_dl_1 9.12 11.34 R0 FIRM} {taps 0.00 MX 0.00 17.28 33.60} {taps 3.78 R0 0.00 17.28 33.60} {taps 7.56 MX 0.00 17.28 33.60} {taps 11.34 R0 0.00 17.28 33.60} {taps 15.12 MX 0.00 17.28 33.60} {taps 18.90 R0 0.00 17.28 33.60}}

# spacing of the tap columns
::tcltest::test block_hooks-2.1 {a core 80.16 um wide gets taps at 0.00, 17.28, 35.52, 53.28 and 71.52 um, none over 20 um apart nor over 10 um from a row end} -body {
    block_hooks_test::limits [block_hooks_test::core 167]
} -result {{0.00 17.28 35.52 53.28 71.52} {}}

::tcltest::test block_hooks-2.2 {a core 27.36 um (57 sites) wide ends 9.60 um past the tap centre at 17.76, 19.60 um from a tap 10 um beyond it, and gets no column} -body {
    block_hooks_test::limits [block_hooks_test::core 57]
} -result {{0.00 17.28} {}}

::tcltest::test block_hooks-2.3 {a core 27.84 um (58 sites) wide ends 10.08 um past the tap centre at 17.76 and gets a column at 27.36 um, flush with the row end} -body {
    block_hooks_test::limits [block_hooks_test::core 58]
} -result {{0.00 17.28 27.36} {}}

::tcltest::test block_hooks-2.4 {columns at 0.96 and 29.76 um leave taps 41 sites (19.68 um) apart between them and get none added} -body {
    block_hooks_test::limits [block_hooks_test::block {ESCAL_COLUMNS=0.96 29.76}]
} -result {{0.00 9.12 28.80 37.92} {}}

::tcltest::test block_hooks-2.5 {columns at 0.96 and 30.24 um leave taps 42 sites (20.16 um) apart and get one at 19.20 um, midway} -body {
    block_hooks_test::limits [block_hooks_test::block {ESCAL_COLUMNS=0.96 30.24}]
} -result {{0.00 9.12 19.20 29.28 38.40} {}}

# columns added between two limits are snapped to the site grid, which can
# push one gap past the limit
::tcltest::test block_hooks-2.6 {a core 67.68 um wide keeps every tap within 20 um of the next and 10 um of the row end} -body {
    lindex [block_hooks_test::limits [block_hooks_test::core 141]] 1
} -result {}

::tcltest::test block_hooks-2.7 {columns at 0.96 and 49.92 um, taps 83 sites (39.84 um) apart, get columns no more than 20 um apart between them} -body {
    lindex [block_hooks_test::limits [block_hooks_test::core 125 {ESCAL_COLUMNS=0.96 49.92}]] 1
} -result {}

# hook errors
::tcltest::test block_hooks-3.1 {three shifter columns side by side span 24.48 um between their taps and fail} -body {
    block_hooks_test::core 84 SHIFTERS=6 {ESCAL_COLUMNS=0.96 9.12 17.28}
} -result {1 {error: escal: shifters span more than 20 um between the tap columns at 0.00 and 25.44 um from the core's edge}}

::tcltest::test block_hooks-3.2 {a column at 1.00 um is off the site grid} -body {
    block_hooks_test::block {ESCAL_COLUMNS=1.00 9.12}
} -result {1 {error: escal: column 1.00 um is off the site grid}}

::tcltest::test block_hooks-3.3 {four shifters do not fit one column two deep} -body {
    block_hooks_test::block ESCAL_COLUMNS=0.96
} -result {1 {error: escal: 4 shifters do not fit 1 columns of 2}}

::tcltest::test block_hooks-3.4 {a column at 32.64 um runs 0.48 um past the core} -body {
    block_hooks_test::block {ESCAL_COLUMNS=0.96 32.64}
} -result {1 {error: escal: column 32.64 um runs past the core}}

::tcltest::test block_hooks-3.5 {six rows from R0 hold three row pairs, too few for four deep} -body {
    block_hooks_test::block ESCAL_COLUMN_DEPTH=4
} -result {1 {error: escal: 4 shifters a column need 4 row pairs, the core has 3}}

::tcltest::test block_hooks-3.6 {four rows from MX hold one row pair, too few for two deep} -body {
    block_hooks_test::core 84 ROWS=4 FIRST=MX
} -result {1 {error: escal: 2 shifters a column need 2 row pairs, the core has 1}}

::tcltest::test block_hooks-3.7 {a column at 0.00 um leaves its left tap off the core} -body {
    block_hooks_test::block {ESCAL_COLUMNS=0.00 9.12}
} -result {1 {error: escal: a tap column beside a shifter at -0.96 um from the core's edge falls off the core}}

::tcltest::test block_hooks-3.8 {a column flush with the core's right edge at 32.16 um leaves its right tap off the core} -body {
    block_hooks_test::block {ESCAL_COLUMNS=0.96 32.16}
} -result {1 {error: escal: a tap column beside a shifter at 40.32 um from the core's edge falls off the core}}

# overlaps, which the hooks either avoid or refuse
::tcltest::test block_hooks-4.1 {columns at 0.96 and 9.60 um, a site apart, get no tap on a shifter or on another tap} -body {
    lsearch -all -inline [block_hooks_test::block {ESCAL_COLUMNS=0.96 9.60}] overlap*
} -result {}

::tcltest::test block_hooks-4.2 {columns at 0.96 and 4.80 um would put one shifter on another and fail} -body {
    block_hooks_test::block {ESCAL_COLUMNS=0.96 4.80}
} -result {1 {error: escal: u_shift_a and u_shift_c overlap, so the columns 0.96 4.80 are closer than a shifter's width}}

::tcltest::cleanupTests
