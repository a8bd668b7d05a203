namespace eval escal::char {
    # first edge and the gap between edges, in ns
    variable lead 5.0
    variable settle 200.0
    # length of the window that a standing current is averaged over, in ns
    variable standing 10.0
    # the bench's own step limit; edges are set by the source's breakpoints
    variable max_step 0.5
}

proc escal::char::ns {value} {
    return [format %.6fn $value]
}

proc escal::char::ramp {slew} {
    variable slew_lower
    variable slew_upper
    return [expr {$slew / (($slew_upper - $slew_lower) / 100.0)}]
}

# edge start times: a rise that sets the state, then the measured fall and rise
proc escal::char::edge_times {slew} {
    variable lead
    variable settle
    set ramp [ramp $slew]
    set gap [expr {$settle + 4 * $ramp}]
    return [list $lead [expr {$lead + $gap}] [expr {$lead + 2 * $gap}] [expr {$lead + 3 * $gap}] $ramp]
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

# The deck for one table point: the cell from its extracted netlist, a
# ramp on its input, a capacitor on its output.
proc escal::char::timing_deck {name corner netlist ports slew load} {
    variable delay_threshold
    variable slew_lower
    variable slew_upper
    variable standing
    variable max_step
    set cell [cell $name]
    set input [dict get $cell input]
    set output [dict get $cell output]
    set in_high [supply_value $corner [dict get $cell input_supply]]
    set out_high [supply_value $corner [dict get $cell output_supply]]
    lassign [edge_times $slew] t1 t2 t3 t4 ramp

    set lines [list "* $name at [dict get $corner name], slew $slew ns, load $load pF"]
    lappend lines {*}[model_lines $corner]
    lappend lines ".include \"[file normalize $netlist]\""
    lappend lines "xdut [join [lmap port $ports {node $port}]] $name"
    foreach port $ports {
        if {$port ni [list $input $output]} {
            lappend lines "v[node $port] [node $port] 0 [supply_value $corner $port]"
        }
    }
    set points [list 0 0]
    foreach {start level} [list $t1 $in_high $t2 0 $t3 $in_high] {
        set before [expr {$level == 0 ? $in_high : 0}]
        lappend points [ns $start] $before [ns [expr {$start + $ramp}]] $level
    }
    lappend lines "v[node $input] [node $input] 0 pwl([join $points])"
    lappend lines "cload [node $output] 0 ${load}p"
    lappend lines ".option method=gear reltol=1e-4 chgtol=1e-16 trtol=0.15"
    lappend lines ".tran 1p [ns [expr {$t4 + 1.0}]] 0 [ns $max_step]"

    set in [node $input]
    set out [node $output]
    set middle [expr {$delay_threshold / 100.0}]
    set lower [expr {$slew_lower / 100.0}]
    set upper [expr {$slew_upper / 100.0}]
    foreach {edge sense start} [list fall fall $t2 rise rise $t3] {
        set from [expr {$sense eq "rise" ? $lower : $upper}]
        set to [expr {$sense eq "rise" ? $upper : $lower}]
        lappend lines ".meas tran delay_$edge trig v($in) val=[expr {$middle * $in_high}] $sense=1 td=[ns $start]\
            targ v($out) val=[expr {$middle * $out_high}] $sense=1 td=[ns $start]"
        lappend lines ".meas tran slew_$edge trig v($out) val=[expr {$from * $out_high}] $sense=1 td=[ns $start]\
            targ v($out) val=[expr {$to * $out_high}] $sense=1 td=[ns $start]"
    }
    lappend lines ".meas tran out_set find v($out) at=[ns $t2]"
    lappend lines ".meas tran out_low find v($out) at=[ns $t3]"
    lappend lines ".meas tran out_high find v($out) at=[ns $t4]"
    foreach port [charged_ports $name $ports] {
        set source v[node $port]
        foreach {edge from to} [list fall $t2 $t3 rise $t3 $t4] {
            lappend lines ".meas tran q_${source}_$edge integ i($source) from=[ns $from] to=[ns $to]"
            lappend lines ".meas tran i_${source}_$edge avg i($source) from=[ns [expr {$to - $standing}]] to=[ns $to]"
        }
    }
    lappend lines ".end"
    return "[join $lines \n]\n"
}

# supplies with a voltage, and the input
proc escal::char::charged_ports {name ports} {
    set cell [cell $name]
    set found {}
    foreach port $ports {
        if {$port eq [dict get $cell output] || [string toupper $port] eq "VSS"} {
            continue
        }
        lappend found $port
    }
    return $found
}

proc escal::char::measure_names {name ports} {
    set names {}
    foreach edge {fall rise} {
        lappend names delay_$edge slew_$edge
    }
    lappend names out_set out_low out_high
    foreach port [charged_ports $name $ports] {
        foreach edge {fall rise} {
            lappend names q_v[node $port]_$edge i_v[node $port]_$edge
        }
    }
    return $names
}

# the larger of two figures, for a pin or edge that has two
proc escal::char::worst {first second} {
    return [expr {max($first, $second)}]
}

# Every held state must sit within the settle band of its rail, or the
# point is refused.
proc escal::char::check_settled {name corner slew load values} {
    variable settle_band
    set cell [cell $name]
    set out_high [supply_value $corner [dict get $cell output_supply]]
    set where "$name at [dict get $corner name], slew $slew ns, load $load pF"
    set band [expr {$settle_band * $out_high}]
    foreach {key want} {out_set 1 out_low 0 out_high 1} {
        set volts [dict get $values $key]
        if {$want ? $volts < $out_high - $band : $volts > $band} {
            error "$where: [dict get $cell output] is at [format %.3f $volts] V where it must have settled [expr {$want ? "high" : "low"}]"
        }
    }
}

# The figures of one table point, in ns, pF, pJ and pW.
proc escal::char::timing_figures {name corner ports slew load values} {
    set cell [cell $name]
    set in_high [supply_value $corner [dict get $cell input_supply]]
    set out_high [supply_value $corner [dict get $cell output_supply]]
    lassign [edge_times $slew] t1 t2 t3 t4
    check_settled $name $corner $slew $load $values

    set figures {}
    foreach edge {fall rise} {
        dict set figures delay_$edge [expr {[dict get $values delay_$edge] * 1e9}]
        dict set figures slew_$edge [expr {abs([dict get $values slew_$edge]) * 1e9}]
    }

    set window [expr {($t3 - $t2) * 1e-9}]
    foreach edge {fall rise} {
        set energy 0.0
        set power 0.0
        foreach port [charged_ports $name $ports] {
            if {$port eq [dict get $cell input]} {
                continue
            }
            set volts [supply_value $corner $port]
            set amperes [dict get $values i_v[node $port]_$edge]
            set charge [expr {[dict get $values q_v[node $port]_$edge] - $amperes * $window}]
            set energy [expr {$energy - $volts * $charge}]
            set power [expr {$power - $volts * $amperes}]
        }
        set input v[node [dict get $cell input]]
        set charge [expr {[dict get $values q_${input}_$edge] - [dict get $values i_${input}_$edge] * $window}]
        dict set figures capacitance_$edge [expr {abs($charge) / $in_high * 1e12}]
        dict set figures energy_$edge [expr {$energy * 1e12}]
        # the state after a fall is IN low, after a rise IN high
        dict set figures leakage_$edge [expr {$power * 1e12}]
    }
    # the load's own C V^2 comes from the supply on the rising edge
    dict set figures internal_rise [expr {[dict get $figures energy_rise] - $load * $out_high * $out_high}]
    dict set figures internal_fall [dict get $figures energy_fall]
    return $figures
}
