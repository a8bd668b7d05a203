source [file join [file dirname [info script]] escal.tcl]

# The shifters are CLASS CORE, so the macro placer leaves them to global
# placement, which puts a two-row cell on any row pair. On a pair whose lower
# row is MX its VSS rails lie on VDD followpins, and check_placement does not
# report it. Each is therefore placed FIRM, in columns at fixed x, on pairs
# whose lower row is R0 (a VSS followpin at the bottom).
set block [ord::get_db_block]
set core [$block getCoreArea]
set rows [escal_rows]
set site_width [[[lindex $rows 0] getSite] getWidth]
set depth $::env(ESCAL_COLUMN_DEPTH)

set pairs {}
for {set index 0} {$index + 1 < [llength $rows]} {incr index} {
    if {[[lindex $rows $index] getOrient] eq "R0"} {
        lappend pairs [lindex $rows $index]
        incr index
    }
}
if {[llength $pairs] < $depth} {
    error "escal: $depth shifters a column need $depth row pairs, the core has [llength $pairs]"
}

set shifters [escal_shifters]
set columns $::env(ESCAL_COLUMNS)
if {[llength $shifters] > [llength $columns] * $depth} {
    error "escal: [llength $shifters] shifters do not fit [llength $columns] columns of $depth"
}

set index 0
foreach inst $shifters {
    set column [lindex $columns [expr {$index / $depth}]]
    set row [lindex $pairs [expr {$index % $depth}]]
    set x [expr {[$core xMin] + [escal_um $column]}]
    if {([escal_um $column]) % $site_width} {
        error "escal: column $column um is off the site grid"
    }
    if {$x + [[$inst getMaster] getWidth] > [$core xMax]} {
        error "escal: column $column um runs past the core"
    }
    $inst setOrient R0
    $inst setLocation $x [lindex [$row getOrigin] 1]
    $inst setPlacementStatus FIRM
    puts [format "escal: %s (%s) at %.3f %.3f um" [$inst getName] [[$inst getMaster] getName] \
        [expr {$x / double([$block getDefUnits])}] \
        [expr {[lindex [$row getOrigin] 1] / double([$block getDefUnits])}]]
    incr index
}

# columns closer than a shifter's width would stack one on another
foreach inst $shifters {
    set box [$inst getBBox]
    foreach other $shifters {
        set near [$other getBBox]
        if {$inst ne $other && [$box xMax] > [$near xMin] && [$near xMax] > [$box xMin]
                && [$box yMax] > [$near yMin] && [$near yMax] > [$box yMin]} {
            error "escal: [$inst getName] and [$other getName] overlap, so the columns $columns are closer than a shifter's width"
        }
    }
}
