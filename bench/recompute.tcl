# Recomputes the stepped bench's figures from the waveforms that the deck
# wrote, by its own interpolation and integration, and prints how far the
# deck's figures and the applied stimulus are from them.
#   SIGNOFF_DIR=RUN SIGNOFF_VDDL=VOLTS tclsh bench/recompute.tcl

namespace eval recompute {
    # the bench's stimulus, in seconds
    variable period 1e-6
    variable high_time 500e-9
    variable edge 8e-9
    # measured periods: fall and rise instants of the last one
    variable rise_at 2e-6
    variable fall_at 2.5e-6
    variable end_at 3e-6
    # instants at which OUT must sit in its band
    variable checks {1.5e-6 high 2e-6 low 2.5e-6 high 3e-6 low}
    variable band 0.1
    # held states: end of each hold and the averaging window
    variable held_high 50.02e-6
    variable held_low 100.03e-6
    variable window 1e-6
    variable columns {time v(in) v(out) v(vddl) v(vdd) i(vvdd) i(vvddl)}
    # each recomputed figure against the deck's, for the log
    variable notes {}
}

proc recompute::fail {message} {
    error $message {} RECOMPUTE
}

# {name {values}} of a wrdata file written with wr_singlescale and wr_vecnames,
# whose first column, the scale, must rise
proc recompute::read_waveform {path {wanted {}} {what waveform}} {
    variable columns
    if {![llength $wanted]} {
        set wanted $columns
    }
    if {![file readable $path]} {
        fail "no $what $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[llength $lines] < 3} {
        fail "$path holds no $what"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {$names ne $wanted} {
        fail "$path has the columns '$names', not '$wanted'"
    }
    set data [dict create]
    foreach name $names {
        dict set data $name {}
    }
    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    set last -1.0
    set index 1
    foreach line [lrange $lines 1 end] {
        incr index
        if {[llength $line] != [llength $names]} {
            fail "$path line $index has [llength $line] values, not [llength $names]"
        }
        foreach name $names value $line {
            if {![regexp $number $value]} {
                fail "$path line $index: '$value' is no number"
            }
            dict lappend data $name $value
        }
        set scale [lindex $line 0]
        if {$scale <= $last} {
            fail "$path line $index: [lindex $names 0] does not increase"
        }
        set last $scale
    }
    return $data
}

proc recompute::value_at {data name time} {
    set times [dict get $data time]
    set values [dict get $data $name]
    if {$time < [lindex $times 0] || $time > [lindex $times end]} {
        fail "the waveform ends before [format %.4g $time] s"
    }
    set index [lsearch -sorted -real -bisect $times $time]
    if {$index == [llength $times] - 1} {
        return [lindex $values end]
    }
    lassign [lrange $times $index $index+1] t0 t1
    lassign [lrange $values $index $index+1] v0 v1
    return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

# first time after start at which the waveform crosses level in the given sense
proc recompute::crossing {data name level sense start} {
    set times [dict get $data time]
    set values [dict get $data $name]
    set first [expr {max(1, [lsearch -sorted -real -bisect $times $start])}]
    for {set index $first} {$index < [llength $times]} {incr index} {
        set t1 [lindex $times $index]
        if {$t1 <= $start} {
            continue
        }
        set v0 [lindex $values $index-1]
        set v1 [lindex $values $index]
        if {($sense eq "rise" && $v0 < $level && $v1 >= $level)
                || ($sense eq "fall" && $v0 > $level && $v1 <= $level)} {
            set t0 [lindex $times $index-1]
            set time [expr {$t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
            if {$time >= $start} {
                return $time
            }
        }
    }
    fail "$name never crosses [format %.4g $level] ($sense) after [format %.4g $start] s"
}

# trapezoidal integral of a list of samples between two times
proc recompute::integral {times values from to} {
    set total 0.0
    set previous_time $from
    set previous_value {}
    foreach time $times value $values {
        if {$time <= $from} {
            set previous_time $time
            set previous_value $value
            continue
        }
        if {$previous_value eq {}} {
            fail "no sample at or before [format %.4g $from] s"
        }
        if {$previous_time < $from} {
            set previous_value [expr {$previous_value + ($value - $previous_value) * ($from - $previous_time) / ($time - $previous_time)}]
            set previous_time $from
        }
        if {$time >= $to} {
            set end_value [expr {$previous_value + ($value - $previous_value) * ($to - $previous_time) / ($time - $previous_time)}]
            return [expr {$total + 0.5 * ($previous_value + $end_value) * ($to - $previous_time)}]
        }
        set total [expr {$total + 0.5 * ($previous_value + $value) * ($time - $previous_time)}]
        set previous_time $time
        set previous_value $value
    }
    fail "the waveform ends before [format %.4g $to] s"
}

# power drawn by the cell from VDD and VDDL at each sample
proc recompute::power {data} {
    lmap vdd [dict get $data v(vdd)] current [dict get $data i(vvdd)] \
            vddl [dict get $data v(vddl)] low_current [dict get $data i(vvddl)] {
        expr {-($vdd * $current + $vddl * $low_current)}
    }
}

proc recompute::mean {data values from to} {
    return [expr {[integral [dict get $data time] $values $from $to] / ($to - $from)}]
}

# a supply's mean over the two measured periods
proc recompute::level {data name} {
    variable end_at
    variable period
    return [mean $data [dict get $data $name] [expr {$end_at - 2 * $period}] $end_at]
}

# the stimulus as applied: levels in volts, times in seconds
proc recompute::stimulus {data} {
    variable rise_at
    variable fall_at
    variable period
    set vddl [level $data v(vddl)]
    set high [value_at $data v(in) [expr {$rise_at + $period / 4}]]
    set low [value_at $data v(in) [expr {$fall_at + $period / 4}]]
    set swing [expr {$high - $low}]
    set half [expr {$low + $swing / 2}]
    set first [crossing $data v(in) $half rise [expr {$rise_at - $period}]]
    set second [crossing $data v(in) $half rise $rise_at]
    set fall [crossing $data v(in) $half fall $fall_at]
    set edges {}
    foreach {sense start} [list rise $rise_at fall $fall_at] {
        set lower [crossing $data v(in) [expr {$low + 0.1 * $swing}] $sense $start]
        set upper [crossing $data v(in) [expr {$low + 0.9 * $swing}] $sense $start]
        lappend edges [expr {abs($upper - $lower)}]
    }
    return [dict create vddl $vddl high $high low $low period [expr {$second - $first}] \
        high_time [expr {$fall - $second}] rise_edge [lindex $edges 0] fall_edge [lindex $edges 1]]
}

proc recompute::converts {data} {
    variable checks
    variable band
    set vdd [level $data v(vdd)]
    foreach {time state} $checks {
        set out [value_at $data v(out) $time]
        if {($state eq "high" && $out < (1 - $band) * $vdd) || ($state eq "low" && $out > $band * $vdd)} {
            return 0
        }
    }
    return 1
}

# delays (ns) and the energy of the last period (J, static power not taken off)
proc recompute::dynamic {data} {
    variable rise_at
    variable fall_at
    variable end_at
    set vddl [level $data v(vddl)]
    set vdd [level $data v(vdd)]
    set in_rise [crossing $data v(in) [expr {$vddl / 2}] rise $rise_at]
    set out_rise [crossing $data v(out) [expr {$vdd / 2}] rise $rise_at]
    set in_fall [crossing $data v(in) [expr {$vddl / 2}] fall $fall_at]
    set out_fall [crossing $data v(out) [expr {$vdd / 2}] fall $fall_at]
    set energy [integral [dict get $data time] [power $data] $rise_at $end_at]
    return [dict create delay_rise_ns [expr {($out_rise - $in_rise) * 1e9}] \
        delay_fall_ns [expr {($out_fall - $in_fall) * 1e9}] period_energy $energy]
}

# mean power (W) of the two held states
proc recompute::static {data} {
    variable held_high
    variable held_low
    variable window
    set power [power $data]
    set high [mean $data $power [expr {$held_high - $window}] $held_high]
    set low [mean $data $power [expr {$held_low - $window}] $held_low]
    return [expr {($high + $low) / 2}]
}

# the figures that a run's log gives as 'name = number'
proc recompute::printed {path names} {
    if {![file readable $path]} {
        fail "no ngspice log $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^\s*([a-z_]+)\s*=\s*(\S+)\s*$} $line -> name value] && $name in $names} {
            if {![string is double -strict $value]} {
                fail "$path gives $name as '$value'"
            }
            dict set found $name $value
        }
    }
    return $found
}

# The deck's figures against these, with the recomputed stimulus. Returns
# the three printed figures as a dict.
proc recompute::compare {folder vddl} {
    variable period
    variable high_time
    variable edge
    set names {converts delay_rise_ns delay_fall_ns energy_fj static_nw}
    set deck [printed [file join $folder run.log] $names]
    if {![dict exists $deck converts]} {
        fail "[file join $folder run.log] gives no converts"
    }
    set step [read_waveform [file join $folder step.dat]]
    set applied [stimulus $step]
    set stimulus_error [expr {1000 * max(abs([dict get $applied vddl] - $vddl),
        abs([dict get $applied high] - $vddl), abs([dict get $applied low]))}]
    set edge_error [expr {1e9 * max(abs([dict get $applied period] - $period),
        abs([dict get $applied high_time] - $high_time),
        abs([dict get $applied rise_edge] - $edge), abs([dict get $applied fall_edge] - $edge))}]

    variable notes {}
    set own [dict create converts [converts $step]]
    if {[dict get $own converts] != [dict get $deck converts]} {
        lappend notes "converts [dict get $own converts] against [dict get $deck converts]"
        return [dict create recompute_error_pct 100.0 stimulus_error_mv $stimulus_error edge_error_ns $edge_error]
    }
    if {[dict get $own converts]} {
        set own [dict merge $own [dynamic $step]]
        if {[dict exists $deck static_nw]} {
            set static [static [read_waveform [file join $folder hold.dat]]]
            dict set own static_nw [expr {$static * 1e9}]
            dict set own energy_fj [expr {([dict get $own period_energy] - $static * $period) / 2 * 1e15}]
        }
    }
    set error 0.0
    foreach name [lrange $names 1 end] {
        if {[dict exists $deck $name] != [dict exists $own $name]} {
            fail "the deck [expr {[dict exists $deck $name] ? {gives} : {does not give}}] $name where the waveforms [expr {[dict exists $own $name] ? {give} : {do not}}]"
        }
        if {![dict exists $deck $name]} {
            continue
        }
        set theirs [dict get $deck $name]
        set mine [dict get $own $name]
        if {$mine == 0} {
            fail "$name recomputes to 0, so no relative error can be taken"
        }
        set error [expr {max($error, 100 * abs($theirs - $mine) / abs($mine))}]
        lappend notes [format "%s %.6g against %.6g" $name $mine $theirs]
    }
    return [dict create recompute_error_pct $error stimulus_error_mv $stimulus_error edge_error_ns $edge_error]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    foreach name {SIGNOFF_DIR SIGNOFF_VDDL} {
        if {![info exists env($name)]} {
            puts stderr "recompute: $name is not set"
            exit 1
        }
    }
    if {[catch {recompute::compare $env(SIGNOFF_DIR) $env(SIGNOFF_VDDL)} figures]} {
        puts stderr "recompute: $figures"
        exit 1
    }
    foreach note $recompute::notes {
        puts "recomputed: $note"
    }
    dict for {name value} $figures {
        puts [format "%s = %.6g" $name $value]
    }
}
