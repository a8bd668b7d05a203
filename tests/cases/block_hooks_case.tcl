set platform $env(FLOW_HOME)/platforms/ihp-sg13g2/lef
read_lef $platform/sg13g2_tech.lef
read_lef $platform/sg13g2_stdcell.lef
read_lef $env(LEF)

# the block described in LAYOUT, or SITES by ROWS rows with the first row
# FIRST and SHIFTERS two-row instances, built as initialize_floorplan leaves them
if {[info exists env(LAYOUT)]} {
    source $env(LAYOUT)
} else {
    set floorplan [list sites $env(SITES) rows $env(ROWS) first $env(FIRST)]
    set instances {}
    for {set index 0} {$index < $env(SHIFTERS)} {incr index} {
        lappend instances u_shift_[format %c [expr {97 + $index}]] [expr {$index % 2 ? "ls_dl_1" : "ls_cc_1"}]
    }
}
set database [ord::get_db]
set block [odb::dbBlock_create [odb::dbChip_create $database [$database getTech]] ls_block]
$block setDefUnits 1000
set site [[$database findMaster tap_1] getSite]
set sites [dict get $floorplan sites]
set width [expr {$sites * [$site getWidth]}]
set height [expr {[dict get $floorplan rows] * [$site getHeight]}]
set orient [dict get $floorplan first]
for {set index 0} {$index < [dict get $floorplan rows]} {incr index} {
    odb::dbRow_create $block ROW_$index $site 4800 [expr {7560 + $index * [$site getHeight]}] \
        $orient HORIZONTAL $sites [$site getWidth]
    set orient [expr {$orient eq "R0" ? "MX" : "R0"}]
}
$block setDieArea [odb::Rect x 0 0 [expr {$width + 9600}] [expr {$height + 15120}]]
$block setCoreArea [odb::Rect x 4800 7560 [expr {4800 + $width}] [expr {7560 + $height}]]
foreach {name master} $instances {
    odb::dbInst_create $block [$database findMaster $master] $name
}

# the hooks as the flow sources them, at the global level
foreach hook {post_floorplan tapcell} {
    if {[catch {source [file join $env(HOOKS) $hook.tcl]} message]} {
        puts "error: $message"
        exit 1
    }
}

set block [ord::get_db_block]
set core [$block getCoreArea]
proc um {value} {
    format %.2f [expr {$value / double([[ord::get_db_block] getDefUnits])}]
}
puts "core [um [expr {[$core xMax] - [$core xMin]}]] [um [expr {[$core yMax] - [$core yMin]}]]"

# shifters by name, from the core's lower left corner
set shifters {}
set taps {}
foreach inst [$block getInsts] {
    set master [[$inst getMaster] getName]
    if {$master eq $env(TAP_CELL_NAME)} {
        lappend taps $inst
    } elseif {[[$inst getMaster] getHeight] > [[[lindex [$block getRows] 0] getSite] getHeight]} {
        lappend shifters [list [$inst getName] $inst]
    }
}
set shifters [lmap pair [lsort -index 0 $shifters] {lindex $pair 1}]
foreach inst $shifters {
    lassign [$inst getLocation] x y
    puts "shifter [$inst getName] [[$inst getMaster] getName] [um [expr {$x - [$core xMin]}]]\
        [um [expr {$y - [$core yMin]}]] [$inst getOrient] [$inst getPlacementStatus]"
}

# tap columns per row, bottom up; a tap off its row's orientation or not
# FIRM is reported on its own
set rows [lsort -integer -index 0 [lmap row [$block getRows] {list [lindex [$row getOrigin] 1] $row}]]
set placed {}
foreach pair $rows {
    lassign $pair y row
    set columns {}
    foreach inst $taps {
        if {[lindex [$inst getLocation] 1] != $y} continue
        lappend placed $inst
        if {[$inst getOrient] eq [$row getOrient] && [$inst getPlacementStatus] eq "FIRM"} {
            lappend columns [expr {[lindex [$inst getLocation] 0] - [$core xMin]}]
        } else {
            puts "stray [$inst getName] at [um [expr {[lindex [$inst getLocation] 0] - [$core xMin]}]]\
                [um [expr {$y - [$core yMin]}]] [$inst getOrient] [$inst getPlacementStatus]"
        }
    }
    puts "taps [um [expr {$y - [$core yMin]}]] [$row getOrient] [lmap x [lsort -integer $columns] {um $x}]"
}
foreach inst $taps {
    if {$inst ni $placed} {
        lassign [$inst getLocation] x y
        puts "stray [$inst getName] at [um [expr {$x - [$core xMin]}]] [um [expr {$y - [$core yMin]}]] off every row"
    }
}

# any two placed instances that share area
set insts [concat $shifters $taps]
for {set first 0} {$first < [llength $insts]} {incr first} {
    set one [[lindex $insts $first] getBBox]
    for {set second [expr {$first + 1}]} {$second < [llength $insts]} {incr second} {
        set other [[lindex $insts $second] getBBox]
        if {[$one xMin] < [$other xMax] && [$other xMin] < [$one xMax]
                && [$one yMin] < [$other yMax] && [$other yMin] < [$one yMax]} {
            puts "overlap [[lindex $insts $first] getName] [[lindex $insts $second] getName]"
        }
    }
}
