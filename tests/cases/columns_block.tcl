set platform $env(FLOW_HOME)/platforms/ihp-sg13g2/lef
read_lef $platform/sg13g2_tech.lef
read_lef $platform/sg13g2_stdcell.lef
read_lef $env(LEF)
source [file join [file dirname [info script]] columns_layouts.tcl]

set database [ord::get_db]
set tech [$database getTech]
set block [odb::dbBlock_create [odb::dbChip_create $database $tech] columns_$env(CASE)]
$block setDefUnits 1000
set layout [dict merge [list followpins $followpins] [dict get $layouts $env(CASE)]]
proc dbu {microns} {
    expr {round($microns * [[ord::get_db_block] getDbUnitsPerMicron])}
}

# die and rows, the core on the rows as read_def leaves it
$block setDieArea [odb::Rect x 0 0 [dbu [lindex $die 0]] [dbu [lindex $die 1]]]
$block setCoreArea [$block getDieArea]
foreach lib [$database getLibs] {
    set site [$lib findSite CoreSite]
    if {$site ne "NULL"} break
}
set index 0
foreach orient $orients {
    odb::dbRow_create $block ROW_$index $site 0 [expr {$index * [$site getHeight]}] \
        $orient HORIZONTAL $sites [$site getWidth]
    incr index
}

# followpins
set metal1 [$tech findLayer Metal1]
set half [expr {[dbu $rail_width] / 2}]
set wires {}
foreach {name y left right} [dict get $layout followpins] {
    if {![dict exists $wires $name]} {
        set net [odb::dbNet_create $block $name]
        $net setSpecial
        $net setSigType [expr {$name eq "VDD" ? "POWER" : "GROUND"}]
        $net setWildConnected
        dict set wires $name [odb::dbSWire_create $net ROUTED]
    }
    odb::dbSBox_create [dict get $wires $name] $metal1 [dbu $left] [expr {[dbu $y] - $half}] \
        [dbu $right] [expr {[dbu $y] + $half}] FOLLOWPIN $odb::dbSBox_HORIZONTAL
}

# instances, their supply pins on the followpin nets
foreach {name master x y orient} [dict get $layout insts] {
    set inst [odb::dbInst_create $block [$database findMaster $master] $name]
    $inst setOrient $orient
    $inst setLocation [dbu $x] [dbu $y]
    $inst setPlacementStatus PLACED
    foreach supply [dict keys $wires] {
        set iterm [$inst findITerm $supply]
        if {$iterm ne "NULL"} {
            $iterm connect [$block findNet $supply]
            $iterm setSpecial
        }
    }
}

if {[info exists env(ODB)]} {
    write_db $env(ODB)
    exit 0
}

# the procs alone, without the script's own read and exit
namespace eval escal::columns {
    variable procs_only 1
}
source $env(SCRIPT)
exit [escal::columns::run [ord::get_db_block] $env(TAP)]
