package require tcltest

namespace eval recompute_test {
    variable root [file dirname [file dirname [file join [pwd] [info script]]]]
    variable scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] recompute_test_[pid]]
    variable run 0
    # a run as the deck should see it: times in s, charge in C, power in W
    variable plain {
        vddl 0.4 vdd 1.2 in_high 0.4 period 1e-6 high 500e-9 rise_ramp 10e-9 fall_ramp 10e-9
        delay_rise 5e-9 delay_fall 15e-9 out_ramp 2e-9 out_low 0.0 out_high 1.2
        charge 50e-15 power_vdd 1.2e-9 power_vddl 0.2e-9 end 3e-6
    }
}
source [file join $recompute_test::root bench recompute.tcl]

proc recompute_test::pwl {points time} {
    lassign [lrange $points 0 1] previous_time previous_value
    if {$time <= $previous_time} {
        return $previous_value
    }
    foreach {point value} [lrange $points 2 end] {
        if {$time <= $point} {
            return [expr {$previous_value + ($value - $previous_value) * ($time - $previous_time) / ($point - $previous_time)}]
        }
        set previous_time $point
        set previous_value $value
    }
    return $previous_value
}

# piecewise-linear waveforms sampled at every corner, so that interpolation
# and trapezoidal integration are exact
proc recompute_test::waveforms {spec} {
    dict with spec {}
    set in [list 0.0 0.0]
    set out [list 0.0 $out_low]
    set current [list 0.0 0.0]
    for {set k 0} {$k < 4} {incr k} {
        set rise [expr {$k * $period}]
        set fall [expr {$rise + $rise_ramp / 2 + $high - $fall_ramp / 2}]
        lappend in $rise 0.0 [expr {$rise + $rise_ramp}] $in_high $fall $in_high [expr {$fall + $fall_ramp}] 0.0
        set up [expr {$rise + $rise_ramp / 2 + $delay_rise}]
        set down [expr {$fall + $fall_ramp / 2 + $delay_fall}]
        set half [expr {$out_ramp / 2}]
        lappend out [expr {$up - $half}] $out_low [expr {$up + $half}] $out_high \
            [expr {$down - $half}] $out_high [expr {$down + $half}] $out_low
        lappend current [expr {$up - $half}] 0.0 $up [expr {-2 * $charge / $out_ramp}] [expr {$up + $half}] 0.0
    }
    set times [lsort -real -unique [list {*}[lmap {time value} [concat $in $out $current] {set time}] $end]]
    set times [lmap time $times {expr {$time <= $end ? $time : [continue]}}]
    set rows {}
    foreach time $times {
        lappend rows [list $time [pwl $in $time] [pwl $out $time] $vddl $vdd \
            [expr {[pwl $current $time] - $power_vdd / $vdd}] [expr {-$power_vddl / $vddl}]]
    }
    return $rows
}

proc recompute_test::write {path rows} {
    set channel [open $path w]
    puts $channel " time            v(in)           v(out)          v(vddl)         v(vdd)          i(vvdd)         i(vvddl)"
    foreach row $rows {
        puts $channel [join [lmap value $row {format %.12e $value}] "  "]
    }
    close $channel
}

# the figures that the waveforms give, in closed form
proc recompute_test::truth {spec} {
    dict with spec {}
    set static [expr {$power_vdd + $power_vddl}]
    return [dict create converts 1 delay_rise_ns [expr {$delay_rise * 1e9}] \
        delay_fall_ns [expr {$delay_fall * 1e9}] energy_fj [expr {$vdd * $charge / 2 * 1e15}] \
        static_nw [expr {$static * 1e9}]]
}

# A run folder: the waveforms of spec, and a log that prints the hand
# figures, each scaled by the factor given in printed (or replaced where the
# factor is a dict entry 'value').
proc recompute_test::folder {changes {printed {}}} {
    variable plain
    variable scratch
    variable run
    set spec [dict merge $plain $changes]
    set folder [file join $scratch run[incr run]]
    file mkdir $folder
    write [file join $folder step.dat] [waveforms $spec]
    dict with spec {}
    write [file join $folder hold.dat] [lmap time {0.0 25e-6 50.02e-6 75e-6 100.03e-6} {
        list $time 0.0 0.0 $vddl $vdd [expr {-$power_vdd / $vdd}] [expr {-$power_vddl / $vddl}]
    }]
    set lines {}
    dict for {name value} [truth $spec] {
        if {[dict exists $printed $name]} {
            set value [expr {$value * [dict get $printed $name]}]
        }
        lappend lines [format "%s = %.10e" $name $value]
    }
    set channel [open [file join $folder run.log] w]
    puts $channel [join $lines \n]
    close $channel
    return $folder
}

proc recompute_test::compare {folder {vddl 0.4}} {
    set figures [recompute::compare $folder $vddl]
    dict map {name value} $figures {format %.4f $value}
}

# recomputation of hand-made waveforms

::tcltest::test recompute-1.1 {waveforms that match the printed figures give no error} -body {
    recompute_test::compare [recompute_test::folder {}]
} -result {recompute_error_pct 0.0000 stimulus_error_mv 0.0000 edge_error_ns 0.0000}

::tcltest::test recompute-1.2 {delays, energy and static power in closed form: 5 ns, 15 ns, 1.2 V x 50 fC / 2, 1.4 nW} -body {
    set folder [recompute_test::folder {}]
    set step [recompute::read_waveform [file join $folder step.dat]]
    set dynamic [recompute::dynamic $step]
    set static [recompute::static [recompute::read_waveform [file join $folder hold.dat]]]
    list [format %.4f [dict get $dynamic delay_rise_ns]] [format %.4f [dict get $dynamic delay_fall_ns]] \
        [format %.4f [expr {([dict get $dynamic period_energy] - $static * 1e-6) / 2 * 1e15}]] \
        [format %.4f [expr {$static * 1e9}]]
} -result {5.0000 15.0000 30.0000 1.4000}

::tcltest::test recompute-1.3 {the stimulus in closed form: period, high time and 10 to 90 % edges} -body {
    set folder [recompute_test::folder {period 1.002e-6 rise_ramp 12e-9}]
    set applied [recompute::stimulus [recompute::read_waveform [file join $folder step.dat]]]
    lmap name {vddl high low period high_time rise_edge fall_edge} {format %.4g [dict get $applied $name]}
} -result {0.4 0.4 0 1.002e-06 5e-07 9.6e-09 8e-09}

# the 1 % bound and the greatest error

foreach {number what printed expected} {
    2.1 {a rise delay printed 1.1 % high is just past 1 %} {delay_rise_ns 1.011} 1.1000
    2.2 {a rise delay printed 0.9 % high is just inside 1 %} {delay_rise_ns 1.009} 0.9000
    2.3 {rise 0.5 % and fall 0.8 % off give the fall's 0.8 %} {delay_rise_ns 1.005 delay_fall_ns 0.992} 0.8000
    2.4 {rise 0.8 % and fall 0.5 % off give the rise's 0.8 %} {delay_rise_ns 0.992 delay_fall_ns 1.005} 0.8000
    2.5 {an energy printed 1.1 % low gives 1.1 %} {energy_fj 0.989} 1.1000
    2.6 {a static power printed 1.1 % high gives 1.1 %} {static_nw 1.011} 1.1000
    2.7 {a factor of 2 on the energy shows} {energy_fj 2.0} 100.0000
} {
    ::tcltest::test recompute-$number $what -body [list apply {{printed} {
        dict get [recompute_test::compare [recompute_test::folder {} $printed]] recompute_error_pct
    }} $printed] -result $expected
}

::tcltest::test recompute-2.8 {rise and fall delays swapped in the log show} -body {
    dict get [recompute_test::compare [recompute_test::folder {} {delay_rise_ns 3.0 delay_fall_ns 0.33333333333}]] recompute_error_pct
} -result 200.0000

# the stimulus bounds

foreach {number what changes vddl name expected} {
    3.1 {VDDL applied 1.1 mV high is just past 1 mV} {vddl 0.4011 in_high 0.4011} 0.4 stimulus_error_mv 1.1000
    3.2 {VDDL applied 0.9 mV high is just inside 1 mV} {vddl 0.4009 in_high 0.4009} 0.4 stimulus_error_mv 0.9000
    3.3 {IN 1.1 mV above a right VDDL gives 1.1 mV} {in_high 0.4011} 0.4 stimulus_error_mv 1.1000
    3.4 {VDDL 1.1 mV off with IN 0.5 mV off gives the VDDL's 1.1 mV} {vddl 0.4011 in_high 0.4005} 0.4 stimulus_error_mv 1.1000
    3.5 {IN 1.1 mV off with VDDL 0.5 mV off gives the IN's 1.1 mV} {vddl 0.4005 in_high 0.4011} 0.4 stimulus_error_mv 1.1000
    3.6 {a period of 1000.11 ns is just past 0.1 ns} {period 1.00011e-6} 0.4 edge_error_ns 0.1100
    3.7 {a period of 1000.09 ns is just inside 0.1 ns} {period 1.00009e-6} 0.4 edge_error_ns 0.0900
    3.8 {a 10 to 90 % rise of 8.12 ns with the period 0.05 ns off gives 0.12 ns} {rise_ramp 10.15e-9 period 1.00005e-6} 0.4 edge_error_ns 0.1200
    3.9 {a period 0.12 ns off with the rise 0.04 ns off gives 0.12 ns} {rise_ramp 10.05e-9 period 1.00012e-6} 0.4 edge_error_ns 0.1200
    3.10 {a high time 0.11 ns long is just past 0.1 ns} {high 500.11e-9} 0.4 edge_error_ns 0.1100
    3.11 {a 10 to 90 % fall of 7.88 ns gives 0.12 ns} {fall_ramp 9.85e-9} 0.4 edge_error_ns 0.1200
} {
    ::tcltest::test recompute-$number $what -body [list apply {{changes vddl name} {
        dict get [recompute_test::compare [recompute_test::folder $changes] $vddl] $name
    }} $changes $vddl $name] -result $expected
}

# converts, recomputed

::tcltest::test recompute-4.1 {OUT high at 89.9 % of VDD where the deck says converts gives 100 %} -body {
    dict get [recompute_test::compare [recompute_test::folder {out_high 1.0788}]] recompute_error_pct
} -result 100.0000

::tcltest::test recompute-4.2 {OUT high at 90.1 % of VDD converts, as the deck says} -body {
    set folder [recompute_test::folder {out_high 1.0812}]
    recompute::converts [recompute::read_waveform [file join $folder step.dat]]
} -result 1

::tcltest::test recompute-4.3 {a deck that says converts = 0 where the waveforms convert gives 100 %} -body {
    set folder [recompute_test::folder {}]
    set channel [open [file join $folder run.log] w]
    puts $channel "converts = 0"
    close $channel
    dict get [recompute_test::compare $folder] recompute_error_pct
} -result 100.0000

# missing, empty and garbled inputs

proc recompute_test::broken {edit} {
    set folder [recompute_test::folder {}]
    apply [list {folder} $edit] $folder
    catch {recompute::compare $folder 0.4} message
    regsub -all [string map {. \\.} $folder] $message FOLDER
}

proc recompute_test::rewrite {path script} {
    set channel [open $path r]
    set lines [split [string trimright [read $channel]] \n]
    close $channel
    set lines [apply [list {lines} $script] $lines]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

foreach {number what edit expected} {
    5.1 {a missing waveform fails} {file delete [file join $folder step.dat]}
        {no waveform FOLDER/step.dat}
    5.2 {an empty waveform fails} {close [open [file join $folder step.dat] w]}
        {FOLDER/step.dat holds no waveform}
    5.3 {a value that is no number fails} {recompute_test::rewrite [file join $folder step.dat] {lset lines 5 [string map {e-0 x-0} [lindex $lines 5]]; set lines}}
        {FOLDER/step.dat line 6: '*' is no number}
    5.4 {a row with a value missing fails} {recompute_test::rewrite [file join $folder step.dat] {lset lines 7 [lrange [lindex $lines 7] 0 end-1]; set lines}}
        {FOLDER/step.dat line 8 has 6 values, not 7}
    5.5 {other columns fail} {recompute_test::rewrite [file join $folder step.dat] {lset lines 0 [string map {v(out) v(x)} [lindex $lines 0]]; set lines}}
        {FOLDER/step.dat has the columns *, not *}
    5.6 {a time that goes back fails} {recompute_test::rewrite [file join $folder step.dat] {set lines [linsert $lines 4 [lindex $lines 2]]}}
        {FOLDER/step.dat line 5: time does not increase}
    5.7 {a run that stops at 2.8 us fails} {recompute_test::rewrite [file join $folder step.dat] {lmap line $lines {expr {[string is double -strict [lindex $line 0]] && [lindex $line 0] > 2.8e-6 ? [continue] : $line}}}}
        {the waveform ends before 3e-06 s}
    5.8 {a static power printed without its held states fails} {file delete [file join $folder hold.dat]}
        {no waveform FOLDER/hold.dat}
    5.9 {a log without converts fails} {recompute_test::rewrite [file join $folder run.log] {lrange $lines 1 end}}
        {FOLDER/run.log gives no converts}
    5.10 {a garbled figure in the log fails} {recompute_test::rewrite [file join $folder run.log] {lset lines 1 "delay_rise_ns = 4.9e"; set lines}}
        {FOLDER/run.log gives delay_rise_ns as '4.9e'}
    5.11 {a delay missing from the log where the cell converts fails} {recompute_test::rewrite [file join $folder run.log] {lreplace $lines 1 1}}
        {the deck does not give delay_rise_ns where the waveforms give}
    5.12 {a missing log fails} {file delete [file join $folder run.log]}
        {no ngspice log FOLDER/run.log}
} {
    ::tcltest::test recompute-$number $what -body [list recompute_test::broken $edit] -result $expected -match glob
}

::tcltest::test recompute-5.13 {the script exits 1 with its reason where SIGNOFF_DIR holds no run} -body {
    set folder [file join $recompute_test::scratch empty]
    file mkdir $folder
    set status [catch {exec env SIGNOFF_DIR=$folder SIGNOFF_VDDL=0.4 tclsh [file join $recompute_test::root bench recompute.tcl]} message]
    list $status [regsub -all [string map {. \\.} $folder] $message FOLDER]
} -result {1 {recompute: no ngspice log FOLDER/run.log}}

::tcltest::test recompute-5.14 {the script exits 1 where SIGNOFF_VDDL is not set} -body {
    set status [catch {exec env -u SIGNOFF_VDDL SIGNOFF_DIR=/nonexistent tclsh [file join $recompute_test::root bench recompute.tcl]} message]
    list $status $message
} -result {1 {recompute: SIGNOFF_VDDL is not set}}

::tcltest::test recompute-5.15 {the script prints the three figures for a good run} -body {
    set folder [recompute_test::folder {}]
    set output [exec env SIGNOFF_DIR=$folder SIGNOFF_VDDL=0.4 tclsh [file join $recompute_test::root bench recompute.tcl]]
    lmap line [split $output \n] {expr {[string match recomputed:* $line] ? [continue] : [lindex $line 0]}}
} -result {recompute_error_pct stimulus_error_mv edge_error_ns}

::tcltest::cleanupTests
file delete -force $recompute_test::scratch
