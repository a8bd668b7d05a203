namespace eval escal::char {
    # timing cells: the topology's footprint, the input, the supply its swing
    # comes from, the output and its function, and the VDDL and VDD range the
    # cell is held to
    variable cells {
        ls_cc_1 {
            footprint ls_cc
            input IN
            input_supply VDDL
            output OUT
            output_supply VDD
            function IN
            input_range {0.40 0.50}
            output_range {1.08 1.20}
        }
        ls_dl_1 {
            footprint ls_dl
            input IN
            input_supply VDDL
            output OUT
            output_supply VDD
            function IN
            input_range {0.20 0.50}
            output_range {1.08 1.20}
        }
        tap_1 {
            physical 1
        }
    }

    # Table axes, input slew 20 to 80 % (ns) by output load (pF). The points
    # crowd where the output transitions bend: where the input ramp starts to
    # set the output edge, and where the load starts to set it. The slew axis
    # reaches past the slowest edge of the kit's sg13g2_inv_1 on VDDL into the
    # input of ls_cc_1 (test char-8.1), with two points past 20 ns, where a
    # single step from 18 to 50 ns left up to 36 % at the midpoint.
    variable slews {0.1 0.28 0.8 2.2 3.6 10.0 20.0 30.0 50.0}
    variable loads {0.001 0.003 0.008 0.016 0.037 0.11 0.3}

    # the kit's own tables reach this load (pF)
    variable least_top_load 0.3

    # OpenSTA interpolates linearly in the index, so between neighbours this
    # far apart the log-midpoint still sees 93 % of the chord's error
    variable widest_step 3.0

    # the kit's thresholds, in percent of each pin's own swing
    variable delay_threshold 50
    variable slew_lower 20
    variable slew_upper 80

    # settled means within this share of the rail
    variable settle_band 0.10
}

proc escal::char::cell {name} {
    variable cells
    if {![dict exists $cells $name]} {
        error "no characterisation data for cell $name"
    }
    return [dict get $cells $name]
}

proc escal::char::physical {name} {
    set cell [cell $name]
    return [expr {[dict exists $cell physical] && [dict get $cell physical]}]
}

# Both axes rise strictly from above zero, no step is wider than the widest
# ratio, and the loads reach the kit's heaviest, so that no block load falls
# past the table's edge.
proc escal::char::check_grid {slews loads} {
    variable least_top_load
    variable widest_step
    foreach axis {slews loads} {
        set values [set $axis]
        if {[llength $values] < 2} {
            error "the $axis axis needs two points at least, not '$values'"
        }
        set previous 0.0
        foreach value $values {
            if {![string is double -strict $value] || $value <= $previous} {
                error "the $axis axis must rise from above zero: $values"
            }
            if {$previous > 0 && $value > $widest_step * $previous * (1 + 1e-9)} {
                error "the $axis axis steps from $previous to $value, more than $widest_step times"
            }
            set previous $value
        }
    }
    if {[lindex $loads end] < $least_top_load} {
        error "the loads stop at [lindex $loads end] pF, short of the kit's $least_top_load pF"
    }
}
