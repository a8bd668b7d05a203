# The hold of each arc is simulated once a corner, and every edge starts
# from the voltages it leaves, given as initial conditions. ngspice's
# snapshots are not used for this: resumed in a fresh ngspice, one moved a
# delay of ls_dl_1 by 1.5 % (doc/liberty.rst, "Characterisation time").

namespace eval escal::char {
    # a net name that an .ic line can carry
    variable net_pattern {^[A-Za-z0-9_#$./:<>\[\]-]+$}
    # nets a line of .ic carries
    variable ic_per_line 6
}

# The nets inside a cell's extracted subcircuit that no port names, each
# once, in the order first met. Only the element lines that signoff's
# extraction writes are read (R and C with two nets, X with its nets before
# the model and parameters); any other line inside the subcircuit stops the
# job, because a net it holds would start from no held voltage.
proc escal::char::internal_nets {netlist name} {
    variable net_pattern
    if {![file readable $netlist]} {
        error "no netlist $netlist for $name"
    }
    # continuation lines join the line before them
    set lines {}
    foreach line [split [read_text $netlist] \n] {
        if {[regexp {^\+(.*)$} $line -> rest] && [llength $lines]} {
            lset lines end "[lindex $lines end] $rest"
        } else {
            lappend lines $line
        }
    }
    set inside 0
    set ports {}
    set nets {}
    set ended 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words] || [string match {\**} [lindex $words 0]]} {
            continue
        }
        set first [string tolower [lindex $words 0]]
        if {!$inside} {
            if {$first eq ".subckt" && [string equal -nocase [lindex $words 1] $name]} {
                set inside 1
                set ports [lmap port [lrange $words 2 end] {string tolower $port}]
            }
            continue
        }
        if {$first eq ".ends"} {
            set ended 1
            break
        }
        switch -- [string index $first 0] {
            r - c {
                if {[llength $words] < 4} {
                    error "$netlist: '$line' gives no two nets and a value"
                }
                set terminals [lrange $words 1 2]
            }
            x {
                set terminals {}
                foreach word [lrange $words 1 end] {
                    if {[string first = $word] >= 0} {
                        break
                    }
                    lappend terminals $word
                }
                if {[llength $terminals] < 2} {
                    error "$netlist: '$line' gives no nets and model"
                }
                set terminals [lrange $terminals 0 end-1]
            }
            default {
                error "$netlist: '$line' is no R, C or X line, so the nets it holds are not known"
            }
        }
        foreach net $terminals {
            set net [string tolower $net]
            if {![regexp $net_pattern $net]} {
                error "$netlist: net '$net' cannot be named in an .ic line"
            }
            if {$net ni $ports && $net ne "0" && $net ni $nets} {
                lappend nets $net
            }
        }
    }
    if {!$inside} {
        error "$netlist holds no subcircuit $name"
    }
    if {!$ended} {
        error "$netlist: subcircuit $name has no .ends"
    }
    return $nets
}

# The nodes whose voltages a held state gives: the cell's outputs, which no
# source drives, and its internal nets.
proc escal::char::held_nodes {name ports nets} {
    set driven [concat [inputs $name] [cell_supplies $name $ports]]
    set nodes {}
    foreach port $ports {
        if {$port ni $driven} {
            lappend nodes [node $port]
        }
    }
    foreach net $nets {
        lappend nodes xdut.$net
    }
    return $nodes
}

# The times of an arc's hold run, in ns: the start of the setting rise, the
# moment the high state is read at the span's first slew, the start of the
# fall, the moment the low state is read at the first slew, and the ramp of
# both edges, the first slew's. The fall starts where a one-run deck at the
# span's last slew starts its measured fall, so that the high state of every
# slew is read before it.
proc escal::char::hold_times {name holds} {
    variable lead
    lassign [span $name] slews
    set first [ramp [lindex $slews 0]]
    lassign [edge_times [lindex $slews end] $holds] - fall
    set high_read [expr {[dict get $holds high] + 4 * $first}]
    set low_read [expr {$fall + [dict get $holds low] + 4 * $first - $lead}]
    return [list $lead $high_read $fall $low_read $first]
}

# Where a held state is read for the edges of one slew, in ns: three ramps
# of that slew past the first slew's later than at the first slew, so that
# an edge run that starts from it and holds it for the lead follows the hold
# that a one-run deck at that slew gives its edge.
proc escal::char::read_time {name base slew} {
    lassign [span $name] slews
    return [expr {$base + 3 * ([ramp $slew] - [ramp [lindex $slews 0]])}]
}

# The hold run of one arc at the span's first load: from the operating
# point with the input low, it rises, is held high, falls and is held low.
# Each node's voltage is read for each slew where each held state ends, as
# high_J_K and low_J_K for the J-th slew and K-th node.
proc escal::char::hold_deck {name corner netlist ports pin holds nodes slews} {
    variable max_step
    set arc [arc $name $pin]
    set input [dict get $arc input]
    set in_high [supply_value $corner [dict get $arc input_supply]]
    lassign [span $name] - loads
    lassign [hold_times $name $holds] rise high_base fall low_base ramp
    set stop $low_base
    foreach slew $slews {
        if {[read_time $name $high_base $slew] >= $fall} {
            error "$name: the high state at slew $slew ns would be read after the hold run's fall"
        }
        set stop [expr {max($stop, [read_time $name $low_base $slew])}]
    }

    set lines [dut_lines $name $corner $netlist $ports "hold run of $input to [dict get $arc output]"]
    dict for {side level} [dict get $arc side] {
        lappend lines "v[node $side] [node $side] 0 [expr {$level * $in_high}]"
    }
    set points [list 0 0 [ns $rise] 0 [ns [expr {$rise + $ramp}]] $in_high \
        [ns $fall] $in_high [ns [expr {$fall + $ramp}]] 0]
    lappend lines "v[node $input] [node $input] 0 pwl([join $points])"
    lappend lines "cload [node [dict get $arc output]] 0 [lindex $loads 0]p"
    lappend lines ".option method=gear reltol=1e-4 chgtol=1e-16 trtol=0.15"
    # past the last read, which a measure at the very end can miss
    lappend lines ".tran 1p [ns [expr {$stop + 1.0}]] 0 [ns $max_step]"
    set index 0
    foreach slew $slews {
        set high [ns [read_time $name $high_base $slew]]
        set low [ns [read_time $name $low_base $slew]]
        set count 0
        foreach node $nodes {
            lappend lines ".meas tran high_${index}_$count find v($node) at=$high"
            lappend lines ".meas tran low_${index}_$count find v($node) at=$low"
            incr count
        }
        incr index
    }
    lappend lines ".end"
    return "[join $lines \n]\n"
}

# The held voltages of a hold run: for each state and slew, each node's
# volts.
proc escal::char::held_voltages {folder nodes slews} {
    set names {}
    for {set index 0} {$index < [llength $slews]} {incr index} {
        for {set count 0} {$count < [llength $nodes]} {incr count} {
            lappend names high_${index}_$count low_${index}_$count
        }
    }
    set values [measures $folder $names]
    set found {}
    foreach state {high low} {
        set index 0
        foreach slew $slews {
            set count 0
            foreach node $nodes {
                dict set found $state $slew $node [dict get $values ${state}_${index}_$count]
                incr count
            }
            incr index
        }
    }
    return $found
}

# the end of an edge run's transient at a slew (ns)
proc escal::char::edge_stop {slew} {
    variable lead
    return [expr {$lead + [energy_window $slew] + 1.0}]
}

# The edge runs of one arc from one held state (high, whose edge is the
# input's fall, or low, the input's rise) at one slew, one load after
# another in one ngspice: for each {slew load} of points the load and ramp
# are altered, the transient is run from the held voltages, its measures
# and its last time are taken as pK_NAME for the K-th point, and its vectors
# are dropped, so that a run that fails leaves no earlier point's vectors to
# measure. The names are those of timing_deck for the same edge, with
# out_set (before the fall) or out_low and out_high (before and after the
# rise). ngspice's own run times close the log.
proc escal::char::edge_deck {name corner netlist ports pin state voltages points} {
    variable lead
    variable delay_threshold
    variable slew_lower
    variable slew_upper
    variable standing
    variable max_step
    variable ic_per_line
    if {$state ni {high low}} {
        error "a held state is high or low, not '$state'"
    }
    if {![llength $points]} {
        error "an edge run needs a point"
    }
    set arc [arc $name $pin]
    set input [dict get $arc input]
    set output [dict get $arc output]
    set in_high [supply_value $corner [dict get $arc input_supply]]
    set out_high [supply_value $corner [dict get $arc output_supply]]
    set input_edge [expr {$state eq "high" ? "fall" : "rise"}]
    set edge [output_edge $arc $input_edge]
    set before [expr {$state eq "high" ? $in_high : 0}]
    set after [expr {$state eq "high" ? 0 : $in_high}]
    set in [node $input]
    set out [node $output]
    set middle [expr {$delay_threshold / 100.0}]
    set from [expr {($edge eq "rise" ? $slew_lower : $slew_upper) / 100.0}]
    set to [expr {($edge eq "rise" ? $slew_upper : $slew_lower) / 100.0}]

    lassign [lindex $points 0] slew load
    set lines [dut_lines $name $corner $netlist $ports "$input $input_edge from the held $state state"]
    dict for {side level} [dict get $arc side] {
        lappend lines "v[node $side] [node $side] 0 [expr {$level * $in_high}]"
    }
    lappend lines "v$in $in 0 pwl(0 $before 1n $before 2n $after)"
    lappend lines "cload $out 0 ${load}p"
    lappend lines "fqinput 0 qinput v$in 1" "cqinput qinput 0 1f" "rqinput qinput 0 1e15"
    set conditions [list "v(qinput)=0"]
    dict for {node volts} $voltages {
        lappend conditions "v($node)=$volts"
    }
    for {set first 0} {$first < [llength $conditions]} {incr first $ic_per_line} {
        lappend lines ".ic [join [lrange $conditions $first [expr {$first + $ic_per_line - 1}]]]"
    }
    lappend lines ".option method=gear reltol=1e-4 chgtol=1e-16 trtol=0.15"
    lappend lines ".control"
    set index 0
    foreach point $points {
        lassign $point slew load
        set ramp [ramp $slew]
        set start $lead
        set window [energy_window $slew]
        set end [expr {$start + $window}]
        set p p${index}_
        lappend lines "alter @cload\[capacitance\] = [format %.6e [expr {$load * 1e-12}]]"
        lappend lines "alter @v$in\[pwl\] = \[ 0 $before [ns $start] $before [ns [expr {$start + $ramp}]] $after \]"
        lappend lines "tran 1p [ns [edge_stop $slew]] 0 [ns $max_step]"
        lappend lines "meas tran ${p}delay_$edge trig v($in) val=[expr {$middle * $in_high}] $input_edge=1 td=[ns $start]\
            targ v($out) val=[expr {$middle * $out_high}] $edge=1 td=[ns $start]"
        lappend lines "meas tran ${p}slew_$edge trig v($out) val=[expr {$from * $out_high}] $edge=1 td=[ns $start]\
            targ v($out) val=[expr {$to * $out_high}] $edge=1 td=[ns $start]"
        if {$state eq "high"} {
            lappend lines "meas tran ${p}out_set find v($out) at=[ns $start]"
        } else {
            lappend lines "meas tran ${p}out_low find v($out) at=[ns $start]"
            lappend lines "meas tran ${p}out_high find v($out) at=[ns $end]"
        }
        foreach port [supply_ports $name $ports] {
            set source v[node $port]
            lappend lines "meas tran ${p}q_${source}_$edge integ i($source) from=[ns $start] to=[ns $end]"
            lappend lines "meas tran ${p}i_${source}_$edge avg i($source) from=[ns [expr {$end - $standing}]] to=[ns $end]"
        }
        lappend lines "meas tran ${p}i_v${in}_$edge avg i(v$in) from=[ns [expr {$end - $standing}]] to=[ns $end]"
        lappend lines "meas tran ${p}qin_start_$input_edge find v(qinput) at=[ns $start]"
        lappend lines "meas tran ${p}qin_end_$input_edge find v(qinput) at=[ns [expr {$start + $ramp}]]"
        lappend lines "meas tran ${p}qin_cross_$input_edge find v(qinput) when v($out)=[expr {$middle * $out_high}] $edge=1 td=[ns $start]"
        lappend lines "let ${p}end = time\[length(time) - 1\]" "print ${p}end" "destroy all"
        incr index
    }
    lappend lines "rusage all" ".endc" ".end"
    return "[join $lines \n]\n"
}

# The measure names of one held state's edge, as timing_deck names them.
proc escal::char::edge_names {name ports pin state} {
    set arc [arc $name $pin]
    set input_edge [expr {$state eq "high" ? "fall" : "rise"}]
    set edge [output_edge $arc $input_edge]
    set names [list delay_$edge slew_$edge]
    lappend names {*}[expr {$state eq "high" ? {out_set} : {out_low out_high}}]
    foreach port [supply_ports $name $ports] {
        lappend names q_v[node $port]_$edge i_v[node $port]_$edge
    }
    set input [node [dict get $arc input]]
    lappend names i_v${input}_$edge qin_start_$input_edge qin_end_$input_edge qin_cross_$input_edge
    return $names
}

# The measures of every point of an edge run, a dict of values a point in
# the order of its points. A transient that stopped short of its end stops
# the reader, because ngspice measures what it has.
proc escal::char::edge_measures {folder names points} {
    set found {}
    set index 0
    foreach point $points {
        set prefixed [lmap name [list end {*}$names] {string cat p${index}_ $name}]
        set values [measures $folder $prefixed]
        set stop [edge_stop [lindex $point 0]]
        set end [expr {[dict get $values p${index}_end] * 1e9}]
        if {abs($end - $stop) > 1e-6 * $stop} {
            error "[file join $folder run.log]: the transient of point $index (slew [lindex $point 0] ns,\
                load [lindex $point 1] pF) ended at [format %.6g $end] ns, not at [format %.6g $stop] ns"
        }
        set result {}
        foreach name $names {
            dict set result $name [dict get $values p${index}_$name]
        }
        lappend found $result
        incr index
    }
    return $found
}

# The edge runs of one arc from its hold run's voltages: for each held state
# and slew, one folder, named base_STATE_sSLEW, that runs every load.
# Returns the runs, each {state points folder}, for edge_figures.
proc escal::char::edge_runs {name corner netlist ports pin voltages slews loads base} {
    set runs {}
    foreach state {high low} {
        foreach slew $slews {
            set points [lmap load $loads {list $slew $load}]
            set folder ${base}_${state}_s$slew
            run_folder $folder [edge_deck $name $corner $netlist $ports $pin $state \
                [dict get $voltages $state $slew] $points]
            lappend runs [list $state $points $folder]
        }
    }
    return $runs
}

# Each point's figures, from the edge runs of both its held states.
proc escal::char::edge_figures {name corner ports pin runs} {
    set measured {}
    foreach run $runs {
        lassign $run state points folder
        foreach point $points values [edge_measures $folder [edge_names $name $ports $pin $state] $points] {
            dict set measured $point $state $values
        }
    }
    set found {}
    dict for {point states} $measured {
        lassign $point slew load
        foreach state {high low} {
            if {![dict exists $states $state]} {
                error "$name at slew $slew ns, load $load pF has no edge run from the held $state state"
            }
        }
        set values [dict merge [dict get $states high] [dict get $states low]]
        dict set found $point [timing_figures $name $corner $ports $slew $load $values $pin]
    }
    return $found
}
