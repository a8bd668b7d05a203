namespace eval escal::char {
    # Cells with logic: the footprint, the input (or inputs), the supply its
    # swing comes from, the output and its function, and for a shifter the
    # VDDL and VDD range it is held to. An inverting cell gives its sense; a
    # cell of several inputs gives each arc's sense and the level every other
    # input is held at; a tie gives its outputs' constants. "row" axes are
    # the row cells' table.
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
        inv_1 {
            footprint inv
            input A
            input_supply VDD
            output Y
            output_supply VDD
            function !A
            sense negative
            axes row
        }
        iso_lo_1 {
            footprint iso_lo
            inputs {IN ISO}
            input_supply VDD
            output OUT
            output_supply VDD
            function IN&!ISO
            isolation {enable ISO data IN}
            dont_use 1
            arcs {
                IN {sense positive side {ISO 0}}
                ISO {sense negative side {IN 1}}
            }
            axes row
        }
        tie_1 {
            footprint tie
            ties {HI 1 LO 0}
            output_supply VDD
        }
        tap_1 {
            physical 1
        }
        fill_1 {
            physical 1
        }
        fill_2 {
            physical 1
        }
        fill_4 {
            physical 1
        }
    }

    # The span of each kind of table, input slew 20 to 80 % (ns) by output
    # load (pF). A shifter's slews reach past the slowest edge of the kit's
    # sg13g2_inv_1 on VDDL into the input of ls_cc_1 (test char-8.1). Cells
    # whose inputs swing to VDD start at the kit's own first slew and reach
    # the output edges of ls_dl_1 into a few gates (test char-8.2). The
    # points inside each span are placed for each cell by char/sweep.tcl
    # (make axes) into char/axes.tcl.
    variable spans {
        shifter {slews {0.1 50.0} loads {0.001 0.3}}
        row {slews {0.0186 20.0} loads {0.001 0.3}}
    }

    # the placed axes of each cell, by char/sweep.tcl
    variable placed {}

    # no axis holds fewer points, as the kit's own tables, nor more
    variable least_points 7
    variable most_points 15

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

# the kind of table a cell takes, shifter or row
proc escal::char::kind {name} {
    set cell [cell $name]
    return [expr {[dict exists $cell axes] && [dict get $cell axes] eq "row" ? "row" : "shifter"}]
}

# the first and last slew and load of a cell's tables
proc escal::char::span {name} {
    variable spans
    set span [dict get $spans [kind $name]]
    return [list [dict get $span slews] [dict get $span loads]]
}

# the slew and load axes of a cell's tables, as char/sweep.tcl placed them
proc escal::char::axes {name} {
    variable placed
    cell $name
    if {![dict exists $placed $name]} {
        error "$name has no placed axes in char/axes.tcl; make axes places them"
    }
    return [list [dict get $placed $name slews] [dict get $placed $name loads]]
}

proc escal::char::tie {name} {
    return [dict exists [cell $name] ties]
}

# the input pins of a cell, in the order its leakage states count them
proc escal::char::inputs {name} {
    set cell [cell $name]
    if {[dict exists $cell inputs]} {
        return [dict get $cell inputs]
    }
    if {[dict exists $cell input]} {
        return [list [dict get $cell input]]
    }
    return {}
}

proc escal::char::outputs {name} {
    set cell [cell $name]
    if {[dict exists $cell ties]} {
        return [dict keys [dict get $cell ties]]
    }
    return [list [dict get $cell output]]
}

# The arcs of a cell, by input pin. Each arc holds its input and output, the
# supplies their swings come from, its sense, and the level (0 or 1) that
# every other input is held at so that the arc goes through.
proc escal::char::arcs {name} {
    set cell [cell $name]
    if {[tie $name] || [physical $name]} {
        return {}
    }
    if {[dict exists $cell arcs]} {
        set given [dict get $cell arcs]
    } else {
        set sense [expr {[dict exists $cell sense] ? [dict get $cell sense] : "positive"}]
        set given [list [dict get $cell input] [dict create sense $sense side {}]]
    }
    set found {}
    dict for {pin arc} $given {
        if {[dict get $arc sense] ni {positive negative}} {
            error "$name: the arc from $pin has sense '[dict get $arc sense]'"
        }
        set others [lmap other [inputs $name] {expr {$other eq $pin ? [continue] : $other}}]
        if {[lsort [dict keys [dict get $arc side]]] ne [lsort $others]} {
            error "$name: the arc from $pin must hold [join $others {, }], not [join [dict keys [dict get $arc side]] {, }]"
        }
        dict set found $pin [dict create input $pin input_supply [dict get $cell input_supply] \
            output [dict get $cell output] output_supply [dict get $cell output_supply] \
            sense [dict get $arc sense] side [dict get $arc side]]
    }
    return $found
}

# one arc of a cell; with no pin, the cell's only arc
proc escal::char::arc {name {pin ""}} {
    set arcs [arcs $name]
    if {$pin eq ""} {
        if {[dict size $arcs] != 1} {
            error "$name has [dict size $arcs] arcs, so the arc's input must be named"
        }
        return [lindex [dict values $arcs] 0]
    }
    if {![dict exists $arcs $pin]} {
        error "$name has no arc from $pin"
    }
    return [dict get $arcs $pin]
}

# The output's level, 0 or 1, that a Liberty function gives for the inputs'
# levels; only the operators ! & | ^ and parentheses are read.
proc escal::char::evaluate {function levels} {
    set expression ""
    foreach token [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*|[01]|[!&|^()]|\S} $function] {
        if {[regexp {^[A-Za-z_]} $token]} {
            append expression [level $token $levels]
        } elseif {$token in {0 1 ! ^ ( )}} {
            append expression $token
        } elseif {$token in {& |}} {
            append expression " $token$token "
        } else {
            error "function '$function' holds '$token', which the characteriser does not read"
        }
    }
    if {[catch {expr "($expression) ? 1 : 0"} value]} {
        error "function '$function' does not read as an expression"
    }
    return $value
}

proc escal::char::level {pin levels} {
    if {![dict exists $levels $pin]} {
        error "no level of $pin"
    }
    set value [dict get $levels $pin]
    if {$value ni {0 1}} {
        error "$pin is at '$value', not 0 or 1"
    }
    return $value
}

# the axes that char/sweep.tcl placed; without them no cell has a table
namespace eval escal::char {
    variable axes_file [file join [file dirname [file normalize [info script]]] axes.tcl]
    if {[file readable $axes_file]} {
        source $axes_file
    }
}
