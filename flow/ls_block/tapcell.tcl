source [file join [file dirname [info script]] escal.tcl]

# tapcell drops a tap that falls on a FIRM shifter without a warning, so the
# tap_1 columns are placed here: one on each side of every group of shifter
# columns, and more between them so that no two columns are more than 20 um
# apart (centre to centre) and no row end lies more than 10 um from a tap.
set block [ord::get_db_block]
set core [$block getCoreArea]
set rows [escal_rows]
set site_width [[[lindex $rows 0] getSite] getWidth]
set tap [[ord::get_db] findMaster $::env(TAP_CELL_NAME)]
if {$tap eq "NULL"} {
    error "escal: no master $::env(TAP_CELL_NAME)"
}
set width [$tap getWidth]
set pitch [escal_um 20.0]

proc snap {x} {
    upvar site_width site_width core core
    expr {[$core xMin] + round(double($x - [$core xMin]) / $site_width) * $site_width}
}

# groups closer than two taps share the taps outside them
set spans {}
foreach span [escal_column_spans] {
    if {[llength $spans] && [lindex $span 0] - [lindex $spans end 1] < 2 * $width} {
        lset spans end 1 [lindex $span 1]
    } else {
        lappend spans $span
    }
}
set columns {}
foreach span $spans {
    lassign $span low high
    lappend columns [expr {$low - $width}] $high
}
foreach x $columns {
    if {$x < [$core xMin] || $x + $width > [$core xMax]} {
        error "escal: a tap column beside a shifter at [format %.2f [expr {($x - [$core xMin]) / double([$block getDefUnits])}]] um from the core's edge falls off the core"
    }
}

# centres of the taps, with the row ends as limits at half the pitch
set columns [lsort -integer -unique $columns]
set filled {}
set previous [expr {[$core xMin] - $pitch / 2 - $width / 2}]
foreach x [concat $columns [list [expr {[$core xMax] + $pitch / 2 - $width / 2}]]] {
    set gap [expr {$x - $previous}]
    if {$gap > $pitch} {
        foreach span $spans {
            if {[lindex $span 0] > $previous && [lindex $span 1] < $x + $width} {
                error [format "escal: shifters span more than 20 um between the tap columns at %.2f and %.2f um from the core's edge" \
                    [expr {($previous - [$core xMin]) / double([$block getDefUnits])}] \
                    [expr {($x - [$core xMin]) / double([$block getDefUnits])}]]
            }
        }
    }
    # even steps, snapped to the sites; a snap can widen one step past the
    # pitch, so a step is added until none is
    for {set count [expr {($gap + $pitch - 1) / $pitch - 1}]} {$count > 0} {incr count} {
        set added {}
        set last $previous
        set fits 1
        for {set step 1} {$step <= $count} {incr step} {
            set next [snap [expr {$previous + $step * $gap / ($count + 1)}]]
            if {$next - $last > $pitch} {
                set fits 0
            }
            lappend added $next
            set last $next
        }
        if {$fits && $x - $last <= $pitch} {
            break
        }
    }
    if {$count > 0} {
        lappend filled {*}$added
    }
    if {$x <= [$core xMax] - $width} {
        lappend filled $x
    }
    set previous $x
}

set count 0
foreach row $rows {
    set y [lindex [$row getOrigin] 1]
    foreach x $filled {
        set name "tap_[incr count]"
        set inst [odb::dbInst_create $block $tap $name]
        $inst setOrient [$row getOrient]
        $inst setLocation $x $y
        $inst setPlacementStatus FIRM
    }
}
puts "escal: [llength $filled] tap columns at [lmap x $filled {format %.2f [expr {($x - [$core xMin]) / double([$block getDefUnits])}]}] um from the core's edge, $count taps"
