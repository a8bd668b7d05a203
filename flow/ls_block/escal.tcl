# procs shared by the hooks of the test block

proc escal_cells {} {
    return $::env(ESCAL_CELLS)
}

proc escal_instances {} {
    set found {}
    foreach inst [[ord::get_db_block] getInsts] {
        if {[[$inst getMaster] getName] in [escal_cells]} {
            lappend found $inst
        }
    }
    return $found
}

proc escal_site_height {} {
    return [[[lindex [[ord::get_db_block] getRows] 0] getSite] getHeight]
}

proc escal_two_row {inst} {
    expr {[[$inst getMaster] getHeight] == 2 * [escal_site_height]}
}

# two-row instances, by name, so that a netlist places the same way every run
proc escal_shifters {} {
    set found {}
    foreach inst [escal_instances] {
        if {[escal_two_row $inst]} {
            lappend found [list [$inst getName] $inst]
        }
    }
    return [lmap pair [lsort -index 0 $found] {lindex $pair 1}]
}

proc escal_um {value} {
    return [expr {round($value * [[ord::get_db_block] getDefUnits])}]
}

proc escal_rows {} {
    set rows {}
    foreach row [[ord::get_db_block] getRows] {
        lappend rows [list [lindex [$row getOrigin] 1] $row]
    }
    return [lmap pair [lsort -integer -index 0 $rows] {lindex $pair 1}]
}

# x extents of the shifter columns, neighbours merged; the taps and straps
# follow the columns, so an unplaced shifter stops the flow here
proc escal_column_spans {} {
    set spans {}
    foreach inst [escal_shifters] {
        if {![$inst isPlaced]} {
            error "escal: [$inst getName] is not placed, so no tap or strap can be set beside its column (POST_FLOORPLAN_TCL places the shifters)"
        }
        set box [$inst getBBox]
        lappend spans [list [$box xMin] [$box xMax]]
    }
    set merged {}
    foreach span [lsort -integer -index 0 $spans] {
        lassign $span low high
        if {[llength $merged] && $low <= [lindex $merged end 1]} {
            lset merged end 1 [expr {max([lindex $merged end 1], $high)}]
        } else {
            lappend merged $span
        }
    }
    return $merged
}
