namespace eval escal::char {
    # timing cells: the input, the supply its swing comes from, the output
    # and its function, and the VDDL and VDD range the cell is held to
    variable cells {
        ls_cc_1 {
            input IN
            input_supply VDDL
            output OUT
            output_supply VDD
            function IN
            input_range {0.40 0.50}
            output_range {1.08 1.20}
        }
        ls_dl_1 {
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

    # table axes, input slew 20 to 80 % (ns) by output load (pF)
    variable slews {0.1 1.0 3.0 6.0 20.0}
    variable loads {0.001 0.005 0.03 0.1 0.3}

    # the kit's own tables reach this load (pF)
    variable least_top_load 0.3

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

# Both axes rise strictly from above zero, and the loads reach the kit's
# heaviest, so that no block load falls past the table's edge.
proc escal::char::check_grid {slews loads} {
    variable least_top_load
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
            set previous $value
        }
    }
    if {[lindex $loads end] < $least_top_load} {
        error "the loads stop at [lindex $loads end] pF, short of the kit's $least_top_load pF"
    }
}
