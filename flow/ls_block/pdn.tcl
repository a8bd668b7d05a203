source [file join [file dirname [info script]] escal.tcl]

set block [ord::get_db_block]
set tech [[ord::get_db] getTech]
set core [$block getCoreArea]
set die [$block getDieArea]

# global connections, a second supply's net only where a cell has its pin;
# global_connect skips dont_touch instances
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
foreach supply {VDDL VDDH} {
    set used 0
    foreach inst [escal_instances] {
        if {[[$inst getMaster] findMTerm $supply] ne "NULL"} {
            set used 1
        }
    }
    if {!$used} {
        continue
    }
    if {[$block findNet $supply] eq "NULL"} {
        set created [odb::dbNet_create $block $supply]
        $created setSpecial
        $created setSigType POWER
    }
    add_global_connection -net $supply -pin_pattern "^$supply\$" -power
}
set touched {}
foreach inst [[ord::get_db_block] getInsts] {
    if {[$inst isDoNotTouch]} {
        lappend touched $inst
        $inst setDoNotTouch 0
    }
}
global_connect
foreach inst $touched {
    $inst setDoNotTouch 1
}

# Metal1 followpins and TopMetal1 straps, the straps clear of the shifter
# columns: a via stack from a VDD rail through Metal2 at a VDDL bar would
# short VDD to VDDL
set strap_width 1.8
set strap_spacing 1.8
set strap_pitch [escal_um 30.0]
set margin [escal_um 2.0]
set pair [escal_um [expr {2 * $strap_width + $strap_spacing}]]
set blocked {}
foreach span [escal_column_spans] {
    lappend blocked [list [expr {[lindex $span 0] - $margin}] [expr {[lindex $span 1] + $margin}]]
}
proc clear {x} {
    upvar blocked blocked pair pair core core
    if {$x < [$core xMin] || $x + $pair > [$core xMax]} {
        return 0
    }
    foreach span $blocked {
        if {$x + $pair > [lindex $span 0] && $x < [lindex $span 1]} {
            return 0
        }
    }
    return 1
}
set straps {}
set step [escal_um 0.48]
for {set target [expr {[$core xMin] + $strap_pitch / 2 - $pair / 2}]} {$target < [$core xMax]} {incr target $strap_pitch} {
    for {set shift 0} {$shift < [$core dx]} {incr shift $step} {
        if {[clear [expr {$target + $shift}]]} {
            lappend straps [expr {$target + $shift}]
            break
        }
        if {[clear [expr {$target - $shift}]]} {
            lappend straps [expr {$target - $shift}]
            break
        }
    }
}
set straps [lsort -integer -unique $straps]
if {![llength $straps]} {
    error "escal: no room for a power strap clear of the shifter columns"
}

set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {TopMetal1}
add_pdn_stripe -grid {grid} -layer {Metal1} -width {0.44} -pitch {7.56} -offset {0} -followpins
foreach x $straps {
    add_pdn_stripe -grid {grid} -layer {TopMetal1} -width $strap_width -spacing $strap_spacing \
        -pitch [expr {[$core dx] / double([$block getDefUnits])}] \
        -offset [expr {($x - [$core xMin]) / double([$block getDefUnits])}] \
        -number_of_straps 1 -extend_to_boundary
}
add_pdn_connect -grid {grid} -layers {Metal1 TopMetal1}
puts "escal: power straps at [lmap x $straps {format %.2f [expr {($x - [$core xMin]) / double([$block getDefUnits])}]}] um from the core's edge"

# each VDDL or VDDH column continues on Metal2 below the core, a strap below the
# core joins the columns, and the leftmost column runs on to the block pin
set metal2 [$tech findLayer Metal2]
foreach supply {VDDL VDDH} {
    set net [$block findNet $supply]
    if {$net eq "NULL"} {
        continue
    }
    set bars {}
    foreach iterm [$net getITerms] {
        set bottom [[[$iterm getInst] getBBox] yMin]
        foreach shape [$iterm getGeometries] {
            lassign $shape layer box
            if {$layer eq $metal2 && [$box yMin] == $bottom && [$box dy] > [$box dx]} {
                dict lappend bars [list [$box xMin] [$box xMax]] $bottom
            }
        }
    }
    if {![dict size $bars]} {
        continue
    }
    set wire [odb::dbSWire_create $net ROUTED]
    set strap_low [expr {[$core yMin] - [escal_um 2.5]}]
    set strap_high [expr {$strap_low + [escal_um 0.5]}]
    set left {}
    set right {}
    dict for {bar bottoms} $bars {
        lassign $bar x_low x_high
        set bottom [tcl::mathfunc::min {*}$bottoms]
        odb::dbSBox_create $wire $metal2 $x_low $strap_low $x_high $bottom STRIPE
        if {$left eq "" || $x_low < [lindex $left 0]} {
            set left $bar
        }
        if {$right eq "" || $x_high > [lindex $right 1]} {
            set right $bar
        }
    }
    odb::dbSBox_create $wire $metal2 [lindex $left 0] $strap_low [lindex $right 1] $strap_high STRIPE
    odb::dbSBox_create $wire $metal2 [lindex $left 0] [$die yMin] [lindex $left 1] $strap_low STRIPE
    set term [odb::dbBTerm_create $net $supply]
    $term setIoType INOUT
    $term setSigType POWER
    set pin [odb::dbBPin_create $term]
    odb::dbBox_create $pin $metal2 [lindex $left 0] [$die yMin] [lindex $left 1] [expr {[$die yMin] + [escal_um 1.0]}]
    $pin setPlacementStatus FIRM
    puts [format "escal: %s pin at x = %.3f um, %d columns" $supply \
        [expr {([lindex $left 0] + [lindex $left 1]) / 2.0 / [$block getDefUnits]}] [dict size $bars]]
}
