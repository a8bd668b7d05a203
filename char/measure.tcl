namespace eval escal::char {
    # first edge, in ns
    variable lead 5.0
    # least hold before an edge, and the window after each measured edge that
    # its energy is taken over (ns, with four ramps added)
    variable settle 200.0
    # length of the window that a standing current is averaged over, in ns
    variable standing 10.0
    # the bench's own step limit; edges are set by the source's breakpoints
    variable max_step 0.5
    # Leakage is read in a run of its own: each state is held this long (ns)
    # after its edge, because a diode-connected device below threshold lets
    # its node settle over microseconds (ls_dl_1 at the typical corner with
    # IN low drew 6.0 nW 0.3 us after the edge, 1.8 nW at 2 us and 1.445 nW
    # at 9 us, against 1.444 nW at 29 us and after).
    variable leak_hold 50000.0
    # the held state is averaged over two such windows (ns) at its end ...
    variable leak_window 1000.0
    # ... which must agree within this share, or the state has not settled
    variable leak_drift 0.01
    # step limit while a state is held (ns)
    variable leak_step 50.0
    # The hold before each measured edge is searched once a cell, corner and
    # state, by doubling the least hold at most this many times, at the
    # table's first point, where a delay is shortest and so moves most. The
    # holds run this many at a time, and a cell stops once both its states
    # are confirmed.
    variable hold_steps 7
    variable hold_round 4
    # a longer hold may move that delay by at most this share
    variable hold_drift 0.002
}

proc escal::char::ns {value} {
    return [format %.6fn $value]
}

proc escal::char::ramp {slew} {
    variable slew_lower
    variable slew_upper
    return [expr {$slew / (($slew_upper - $slew_lower) / 100.0)}]
}

# Edge start times: a rise that sets the state, then the measured fall and
# rise, and the end of the last window. Each state is held for its own hold
# (ns, high before the fall and low before the rise) plus four ramps.
proc escal::char::edge_times {slew {holds {}}} {
    variable lead
    variable settle
    set ramp [ramp $slew]
    set high [expr {[dict exists $holds high] ? [dict get $holds high] : $settle}]
    set low [expr {[dict exists $holds low] ? [dict get $holds low] : $settle}]
    foreach hold [list $high $low] {
        if {![string is double -strict $hold] || $hold < $settle} {
            error "a hold of '$hold' ns is shorter than the energy window's $settle ns"
        }
    }
    set fall [expr {$lead + $high + 4 * $ramp}]
    set rise [expr {$fall + $low + 4 * $ramp}]
    return [list $lead $fall $rise [expr {$rise + $settle + 4 * $ramp}] $ramp]
}

# the holds that the search tries, shortest first (ns)
proc escal::char::hold_series {} {
    variable settle
    variable hold_steps
    set series {}
    for {set step 0} {$step < $hold_steps} {incr step} {
        lappend series [expr {$settle * 2 ** $step}]
    }
    return $series
}

# The least hold of a series after which no longer hold moves the delay by
# more than the drift share. delays holds {hold delay} pairs, shortest hold
# first, so the longest can only confirm. Returns the hold and its delay, the
# next longer hold and its delay, and the largest share that a longer hold
# moved the delay; or nothing when no hold is confirmed yet.
proc escal::char::least_hold {where delays} {
    variable hold_drift
    set previous 0.0
    foreach pair $delays {
        lassign $pair hold delay
        if {![string is double -strict $hold] || $hold <= $previous} {
            error "$where: the holds must rise, not [join [lmap pair $delays {lindex $pair 0}] {, }]"
        }
        if {![string is double -strict $delay] || $delay <= 0} {
            error "$where: a delay of '$delay' after a hold of $hold ns"
        }
        set previous $hold
    }
    set count [llength $delays]
    for {set index 0} {$index < $count - 1} {incr index} {
        lassign [lindex $delays $index] hold delay
        set moved 0.0
        foreach later [lrange $delays $index+1 end] {
            set moved [expr {max($moved, abs([lindex $later 1] - $delay) / [lindex $later 1])}]
        }
        if {$moved <= $hold_drift} {
            return [list $hold $delay {*}[lindex $delays $index+1] $moved]
        }
    }
    return {}
}

proc escal::char::supply_value {corner port} {
    set port [string toupper $port]
    if {$port eq "VSS"} {
        return 0.0
    }
    if {$port eq "VDD"} {
        return [dict get $corner vdd]
    }
    set name [string tolower $port]
    if {![dict exists $corner params $name]} {
        error "port $port has no corner parameter $name"
    }
    return [dict get $corner params $name]
}

proc escal::char::node {port} {
    return [string tolower $port]
}

# the ports that are no signal of the cell, VSS among them
proc escal::char::cell_supplies {name ports} {
    set signals [concat [inputs $name] [outputs $name]]
    return [lmap port $ports {expr {$port in $signals ? [continue] : $port}}]
}

# A deck's title, models, the cell from its extracted netlist and a source on
# each of its supplies. head replaces the corner's own model lines.
proc escal::char::dut_lines {name corner netlist ports title {head {}}} {
    set lines [list "* $name at [dict get $corner name], $title"]
    lappend lines {*}[expr {[llength $head] ? $head : [model_lines $corner]}]
    lappend lines ".include \"[file normalize $netlist]\""
    lappend lines "xdut [join [lmap port $ports {node $port}]] $name"
    foreach port [cell_supplies $name $ports] {
        lappend lines "v[node $port] [node $port] 0 [supply_value $corner $port]"
    }
    return $lines
}

# The output's edge that an input edge makes through an arc
proc escal::char::output_edge {arc input_edge} {
    if {[dict get $arc sense] eq "positive"} {
        return $input_edge
    }
    return [expr {$input_edge eq "rise" ? "fall" : "rise"}]
}

# The deck for one table point of one arc: the cell from its extracted
# netlist, a ramp on the arc's input, every other input held where the arc
# goes through, a capacitor on the output, each state held as holds gives.
# The input falls first, then rises; figures are named by the output's edge.
proc escal::char::timing_deck {name corner netlist ports slew load {holds {}} {head {}} {pin ""}} {
    variable delay_threshold
    variable slew_lower
    variable slew_upper
    variable standing
    variable max_step
    set arc [arc $name $pin]
    set input [dict get $arc input]
    set output [dict get $arc output]
    set in_high [supply_value $corner [dict get $arc input_supply]]
    set out_high [supply_value $corner [dict get $arc output_supply]]
    lassign [edge_times $slew $holds] t1 t2 t3 t4 ramp
    set window [energy_window $slew]

    set lines [dut_lines $name $corner $netlist $ports "$input to $output, slew $slew ns, load $load pF" $head]
    dict for {side level} [dict get $arc side] {
        lappend lines "v[node $side] [node $side] 0 [expr {$level * $in_high}]"
    }
    set points [list 0 0]
    foreach {start level} [list $t1 $in_high $t2 0 $t3 $in_high] {
        set before [expr {$level == 0 ? $in_high : 0}]
        lappend points [ns $start] $before [ns [expr {$start + $ramp}]] $level
    }
    lappend lines "v[node $input] [node $input] 0 pwl([join $points])"
    lappend lines "cload [node $output] 0 ${load}p"
    # The input's charge is integrated on 1 fF, so that the node reads in fC.
    # It starts from 0 V, because the input's standing gate current would
    # otherwise hold it thousands of volts up, past the measures' digits.
    lappend lines "fqinput 0 qinput v[node $input] 1" "cqinput qinput 0 1f" "rqinput qinput 0 1e15" \
        ".ic v(qinput)=0"
    lappend lines ".option method=gear reltol=1e-4 chgtol=1e-16 trtol=0.15"
    lappend lines ".tran 1p [ns [expr {$t4 + 1.0}]] 0 [ns $max_step]"

    set in [node $input]
    set out [node $output]
    set middle [expr {$delay_threshold / 100.0}]
    set lower [expr {$slew_lower / 100.0}]
    set upper [expr {$slew_upper / 100.0}]
    foreach {input_edge start} [list fall $t2 rise $t3] {
        set edge [output_edge $arc $input_edge]
        set from [expr {$edge eq "rise" ? $lower : $upper}]
        set to [expr {$edge eq "rise" ? $upper : $lower}]
        lappend lines ".meas tran delay_$edge trig v($in) val=[expr {$middle * $in_high}] $input_edge=1 td=[ns $start]\
            targ v($out) val=[expr {$middle * $out_high}] $edge=1 td=[ns $start]"
        lappend lines ".meas tran slew_$edge trig v($out) val=[expr {$from * $out_high}] $edge=1 td=[ns $start]\
            targ v($out) val=[expr {$to * $out_high}] $edge=1 td=[ns $start]"
    }
    lappend lines ".meas tran out_set find v($out) at=[ns $t2]"
    lappend lines ".meas tran out_low find v($out) at=[ns $t3]"
    lappend lines ".meas tran out_high find v($out) at=[ns $t4]"
    foreach port [supply_ports $name $ports] {
        set source v[node $port]
        foreach {input_edge from} [list fall $t2 rise $t3] {
            set edge [output_edge $arc $input_edge]
            set to [expr {$from + $window}]
            lappend lines ".meas tran q_${source}_$edge integ i($source) from=[ns $from] to=[ns $to]"
            lappend lines ".meas tran i_${source}_$edge avg i($source) from=[ns [expr {$to - $standing}]] to=[ns $to]"
        }
    }
    foreach {input_edge from} [list fall $t2 rise $t3] {
        set edge [output_edge $arc $input_edge]
        set to [expr {$from + $window}]
        lappend lines ".meas tran i_v${in}_$edge avg i(v$in) from=[ns [expr {$to - $standing}]] to=[ns $to]"
        lappend lines ".meas tran qin_start_$input_edge find v(qinput) at=[ns $from]"
        lappend lines ".meas tran qin_end_$input_edge find v(qinput) at=[ns [expr {$from + $ramp}]]"
        lappend lines ".meas tran qin_cross_$input_edge find v(qinput) when v($out)=[expr {$middle * $out_high}] $edge=1 td=[ns $from]"
    }
    lappend lines ".end"
    return "[join $lines \n]\n"
}

# the energy of an edge is taken from its start over this window (ns)
proc escal::char::energy_window {slew} {
    variable settle
    return [expr {$settle + 4 * [ramp $slew]}]
}

proc escal::char::measure_names {name ports {pin ""}} {
    set names {}
    foreach edge {fall rise} {
        lappend names delay_$edge slew_$edge
    }
    lappend names out_set out_low out_high
    foreach port [supply_ports $name $ports] {
        foreach edge {fall rise} {
            lappend names q_v[node $port]_$edge i_v[node $port]_$edge
        }
    }
    set input [node [dict get [arc $name $pin] input]]
    foreach edge {fall rise} {
        lappend names i_v${input}_$edge qin_start_$edge qin_end_$edge qin_cross_$edge
    }
    return $names
}

# An output at each named moment must sit within the settle band of the
# rail it was driven to (1 high, 0 low), or the run is refused.
proc escal::char::check_band {name corner where output supply wanted values} {
    variable settle_band
    set out_high [supply_value $corner $supply]
    set band [expr {$settle_band * $out_high}]
    foreach {key want} $wanted {
        set volts [dict get $values $key]
        if {$want ? $volts < $out_high - $band : $volts > $band} {
            error "$where: $output is at [format %.3f $volts] V where it must have settled [expr {$want ? "high" : "low"}]"
        }
    }
}

# Every held state must sit within the settle band of its rail, or the
# point is refused. The arc's input is high at the first and last moment
# and low at the middle one.
proc escal::char::check_settled {name corner slew load values {pin ""}} {
    set arc [arc $name $pin]
    set high [expr {[dict get $arc sense] eq "positive"}]
    set low [expr {!$high}]
    check_band $name $corner "$name at [dict get $corner name], slew $slew ns, load $load pF" \
        [dict get $arc output] [dict get $arc output_supply] \
        [list out_set $high out_low $low out_high $high] $values
}

# The figures of one table point, in ns, pF and pJ, counted as the kit's
# own Liberty counts them. Capacitance is named by the input's edge, every
# other figure by the output's.
#
# An input's capacitance at a point is the charge it takes from the start of
# its edge until the later of the ramp's end and the output's delay
# threshold, over its swing. Charge that the output's swing pulls through the
# input after that does not load the driver before the driven edge.
#
# Each supply's internal energy is half of what it gives over both edges,
# less leakage and, for the supply that charges the load, the load's C V^2,
# so the rise and fall entries of a supply are equal. Booking the charge of
# the cell's own output node on the edge that draws it would leave a falling
# entry of about nothing that turns negative where the input couples charge
# back into the supply.
proc escal::char::timing_figures {name corner ports slew load values {pin ""}} {
    variable delay_threshold
    set arc [arc $name $pin]
    set in_high [supply_value $corner [dict get $arc input_supply]]
    set out_supply [dict get $arc output_supply]
    set out_high [supply_value $corner $out_supply]
    check_settled $name $corner $slew $load $values $pin

    set figures {}
    foreach edge {fall rise} {
        dict set figures delay_$edge [expr {[dict get $values delay_$edge] * 1e9}]
        dict set figures slew_$edge [expr {abs([dict get $values slew_$edge]) * 1e9}]
    }

    set ramp [ramp $slew]
    set middle [expr {$delay_threshold / 100.0}]
    set input v[node [dict get $arc input]]
    foreach input_edge {fall rise} {
        set edge [output_edge $arc $input_edge]
        set delay [dict get $figures delay_$edge]
        if {$delay > (1 - $middle) * $ramp} {
            set end [dict get $values qin_cross_$input_edge]
            set duration [expr {$middle * $ramp + $delay}]
        } else {
            set end [dict get $values qin_end_$input_edge]
            set duration $ramp
        }
        set charge [expr {($end - [dict get $values qin_start_$input_edge]) * 1e-15
            - [dict get $values i_${input}_$edge] * $duration * 1e-9}]
        dict set figures capacitance_$input_edge [expr {abs($charge) / $in_high * 1e12}]
    }

    set window [expr {[energy_window $slew] * 1e-9}]
    foreach port [supply_ports $name $ports] {
        set volts [supply_value $corner $port]
        set energy 0.0
        foreach edge {fall rise} {
            set amperes [dict get $values i_v[node $port]_$edge]
            set charge [expr {[dict get $values q_v[node $port]_$edge] - $amperes * $window}]
            set energy [expr {$energy - $volts * $charge}]
        }
        if {$port eq $out_supply} {
            set energy [expr {$energy - $load * 1e-12 * $out_high * $out_high}]
        }
        foreach edge {fall rise} {
            dict set figures internal_${edge}_$port [expr {$energy / 2 * 1e12}]
        }
    }
    return $figures
}

# The input states of the leakage run, each a dict of levels by input pin:
# high then low for a cell with one input, every combination for more, and
# one state with none for a cell with no input.
proc escal::char::leakage_states {name} {
    set pins [inputs $name]
    set states {}
    for {set count [expr {(1 << [llength $pins]) - 1}]} {$count >= 0} {incr count -1} {
        set state {}
        set bit [llength $pins]
        foreach pin $pins {
            incr bit -1
            dict set state $pin [expr {($count >> $bit) & 1}]
        }
        lappend states $state
    }
    return $states
}

# a state's name in measures: high or low for one input, else its levels
proc escal::char::state_label {state} {
    if {[dict size $state] == 0} {
        return held
    }
    if {[dict size $state] == 1} {
        return [expr {[lindex [dict values $state] 0] ? "high" : "low"}]
    }
    return [join [lmap {pin value} $state {string cat [node $pin] $value}] _]
}

proc escal::char::state_text {state} {
    if {[dict size $state] == 0} {
        return "with no input"
    }
    return "with [join [lmap {pin value} $state {string cat $pin [expr {$value ? " high" : " low"}]}] { and }]"
}

# a state's condition in Liberty's when
proc escal::char::state_when {state} {
    return [join [lmap {pin value} $state {expr {$value ? $pin : "!$pin"}}] &]
}

# Times of the leakage run: the start of each state's edge, and the end, in
# ns. Every state is held for the leakage hold after its edge.
proc escal::char::leakage_times {count slew} {
    variable lead
    variable leak_hold
    set ramp [ramp $slew]
    set starts {}
    for {set index 0} {$index < $count} {incr index} {
        lappend starts [expr {$lead + $index * ($ramp + $leak_hold)}]
    }
    return [list $starts [expr {$lead + $count * ($ramp + $leak_hold)}] $ramp]
}

# the level that every output must settle to in a state
proc escal::char::expected_outputs {name state} {
    set cell [cell $name]
    if {[tie $name]} {
        return [dict get $cell ties]
    }
    return [list [dict get $cell output] [evaluate [dict get $cell function] $state]]
}

proc escal::char::input_supply {name} {
    set cell [cell $name]
    return [expr {[dict exists $cell input_supply] ? [dict get $cell input_supply] : "VDD"}]
}

# The leakage run of one cell: an input edge into each state, the state held,
# and the power of every supply averaged over the last two windows of each.
proc escal::char::leakage_deck {name corner netlist ports} {
    variable leak_window
    variable leak_step
    set cell [cell $name]
    set states [leakage_states $name]
    set in_high [supply_value $corner [input_supply $name]]
    lassign [span $name] slews loads
    lassign [leakage_times [llength $states] [lindex $slews 0]] starts end ramp

    set lines [dut_lines $name $corner $netlist $ports "leakage in each held state"]
    foreach input [inputs $name] {
        set points [list 0 0]
        set previous 0
        foreach state $states start $starts {
            set level [expr {[dict get $state $input] * $in_high}]
            lappend points [ns $start] $previous [ns [expr {$start + $ramp}]] $level
            set previous $level
        }
        lappend lines "v[node $input] [node $input] 0 pwl([join $points])"
    }
    foreach output [outputs $name] {
        lappend lines "cload_[node $output] [node $output] 0 [lindex $loads 0]p"
    }
    lappend lines ".option method=gear reltol=1e-4 chgtol=1e-16 trtol=0.15"
    lappend lines ".tran 1n [ns $end] 0 [ns $leak_step]"

    set stops [concat [lrange $starts 1 end] [list $end]]
    foreach state $states stop $stops {
        set label [state_label $state]
        foreach output [outputs $name] {
            lappend lines ".meas tran [node $output]_$label find v([node $output]) at=[ns $stop]"
        }
        foreach port [supply_ports $name $ports] {
            set source v[node $port]
            set middle [expr {$stop - $leak_window}]
            set start [expr {$middle - $leak_window}]
            lappend lines ".meas tran i_${source}_${label}_a avg i($source) from=[ns $start] to=[ns $middle]"
            lappend lines ".meas tran i_${source}_${label}_b avg i($source) from=[ns $middle] to=[ns $stop]"
        }
    }
    lappend lines ".end"
    return "[join $lines \n]\n"
}

# supplies with a voltage
proc escal::char::supply_ports {name ports} {
    return [lmap port [cell_supplies $name $ports] {expr {[string toupper $port] eq "VSS" ? [continue] : $port}}]
}

proc escal::char::leakage_names {name ports} {
    set names {}
    foreach state [leakage_states $name] {
        set label [state_label $state]
        foreach output [outputs $name] {
            lappend names [node $output]_$label
        }
        foreach port [supply_ports $name $ports] {
            lappend names i_v[node $port]_${label}_a i_v[node $port]_${label}_b
        }
    }
    return $names
}

# Leakage in pW in each input state, by the state's label. Every output must
# sit in its settle band at the end of each state, and the two windows must
# agree within the drift share, or the state is refused as unsettled.
proc escal::char::leakage_figures {name corner ports values} {
    variable leak_drift
    set cell [cell $name]
    set where "$name at [dict get $corner name], leakage"
    set supply [dict get $cell output_supply]
    set figures {}
    foreach state [leakage_states $name] {
        set label [state_label $state]
        foreach {output want} [expected_outputs $name $state] {
            check_band $name $corner $where $output $supply [list [node $output]_$label $want] $values
        }
        set earlier 0.0
        set later 0.0
        foreach port [supply_ports $name $ports] {
            set volts [supply_value $corner $port]
            set earlier [expr {$earlier - $volts * [dict get $values i_v[node $port]_${label}_a]}]
            set later [expr {$later - $volts * [dict get $values i_v[node $port]_${label}_b]}]
        }
        if {abs($later - $earlier) > $leak_drift * abs($later)} {
            error "$where: [state_text $state] the power moved from [format %.4g [expr {$earlier * 1e12}]] pW to [format %.4g [expr {$later * 1e12}]] pW between the last two windows, so the state has not settled"
        }
        dict set figures leakage_$label [expr {$later * 1e12}]
    }
    return $figures
}
