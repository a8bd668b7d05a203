namespace eval escal::columns {
    variable site CoreSite
    variable layer Metal1
    variable reach 20.0
    variable usage "usage: CHECK_ODB=block.odb openroad -exit -no_init -no_splash -threads 1 flow/check_columns.tcl
(openroad passes no arguments to its script, so the database is named by CHECK_ODB)"
    variable layout "%-16s %-10s %9s %9s  %-5s  %-6s  %-9s %9s %9s  %s"
}

proc escal::columns::microns {block value} {
    if {$value eq "none"} {
        return none
    }
    format %.3f [expr {double($value) / [$block getDbUnitsPerMicron]}]
}

proc escal::columns::site_height {block} {
    variable site
    foreach lib [[$block getDataBase] getLibs] {
        set found [$lib findSite $site]
        if {$found ne "NULL"} {
            return [$found getHeight]
        }
    }
    error "no $site site in the libraries"
}

# special wiring boxes on the rail layer, by net
proc escal::columns::rails {block} {
    variable layer
    set rails {}
    foreach net [$block getNets] {
        foreach wire [$net getSWires] {
            foreach box [$wire getWires] {
                if {![$box isVia] && [[$box getTechLayer] getName] eq $layer} {
                    dict lappend rails [$net getName] [list [$box xMin] [$box yMin] [$box xMax] [$box yMax]]
                }
            }
        }
    }
    return $rails
}

# the net whose boxes, taken together, cross the edge at y over all of x0 to
# x1 (a followpin may be cut into pieces)
proc escal::columns::rail_net {rails x0 x1 y} {
    set nets {}
    dict for {net boxes} $rails {
        set spans [lmap box $boxes {
            lassign $box xmin ymin xmax ymax
            if {$ymin >= $y || $ymax <= $y} continue
            list $xmin $xmax
        }]
        set covered $x0
        foreach span [lsort -integer -index 0 $spans] {
            lassign $span xmin xmax
            if {$xmin > $covered} {
                break
            }
            set covered [expr {max($covered, $xmax)}]
        }
        if {$covered >= $x1} {
            lappend nets $net
        }
    }
    if {$nets eq {}} {
        return none
    }
    join $nets +
}

proc escal::columns::row_orient {block x y} {
    foreach row [$block getRows] {
        set box [$row getBBox]
        if {[$box yMin] == $y && [$box xMin] <= $x && $x < [$box xMax]} {
            return [$row getOrient]
        }
    }
    return none
}

# x spans of the placed taps, by origin y
proc escal::columns::taps {block tap} {
    set taps {}
    foreach inst [$block getInsts] {
        if {[[$inst getMaster] getName] eq $tap && [$inst isPlaced]} {
            set box [$inst getBBox]
            dict lappend taps [lindex [$inst getLocation] 1] [list [$box xMin] [$box xMax]]
        }
    }
    return $taps
}

# edge-to-edge gaps to the nearest tap on each side; a tap that overlaps the
# instance counts on neither side
proc escal::columns::gaps {spans x0 x1} {
    set left none
    set right none
    foreach span $spans {
        lassign $span xmin xmax
        if {$xmax <= $x0} {
            set gap [expr {$x0 - $xmax}]
            if {$left eq "none" || $gap < $left} {
                set left $gap
            }
        } elseif {$xmin >= $x1} {
            set gap [expr {$xmin - $x1}]
            if {$right eq "none" || $gap < $right} {
                set right $gap
            }
        }
    }
    list $left $right
}

# prints a line for each row of each two-row instance and returns the
# counts {failed rows, rows, failed instances, instances}
proc escal::columns::check {block {tap tap_1}} {
    variable layer
    variable layout
    variable reach
    set height [site_height $block]
    if {[[$block getDataBase] findMaster $tap] eq "NULL"} {
        error "tap master $tap not found in the libraries"
    }
    set insts [lmap inst [$block getInsts] {
        if {[[$inst getMaster] getHeight] != 2 * $height} continue
        set inst
    }]
    if {$insts eq {}} {
        error "block [$block getName] holds no two-row instance ([microns $block [expr {2 * $height}]] um tall)"
    }
    set rails [rails $block]
    if {$rails eq {}} {
        error "block [$block getName] holds no special wiring on $layer"
    }
    set taps [taps $block $tap]
    set limit [expr {round($reach * [$block getDbUnitsPerMicron])}]

    puts [format $layout instance master "x (um)" "y (um)" row orient rails "tap left" "tap right" result]
    set failed_rows 0
    set failed_insts 0
    foreach inst $insts {
        set name [$inst getName]
        set master [[$inst getMaster] getName]
        lassign [$inst getLocation] x y
        set box [$inst getBBox]
        set x0 [$box xMin]
        set x1 [$box xMax]
        set edges [lmap level {0 1 2} {
            set edge [expr {$y + $level * $height}]
            list $edge [rail_net $rails $x0 $x1 $edge]
        }]

        set failed 0
        foreach level {0 1} part {lower upper} wanted {{VSS VDD} {VDD VSS}} {
            set row_y [expr {$y + $level * $height}]
            set orient [row_orient $block $x0 $row_y]
            set reasons {}
            if {![$inst isPlaced]} {
                lappend reasons "not placed"
            }
            if {$orient eq "none"} {
                lappend reasons "no row at y [microns $block $row_y]"
            }

            # followpins at the row's bottom and top edges
            set nets {}
            foreach edge [lrange $edges $level $level+1] want $wanted {
                lassign $edge edge_y net
                lappend nets $net
                if {$net eq "none"} {
                    lappend reasons "no $want followpin at y [microns $block $edge_y]"
                } elseif {$net ne $want} {
                    lappend reasons "$net followpin at y [microns $block $edge_y], not $want"
                }
            }

            set spans [expr {[dict exists $taps $row_y] ? [dict get $taps $row_y] : {}}]
            lassign [gaps $spans $x0 $x1] left right
            set nearest [lsort -integer [lsearch -all -inline -not [list $left $right] none]]
            if {$nearest eq {}} {
                lappend reasons "no $tap in the row"
            } elseif {[lindex $nearest 0] > $limit} {
                lappend reasons "nearest $tap [microns $block [lindex $nearest 0]] um away, over [format %.3f $reach] um"
            }

            if {$reasons eq {}} {
                set result ok
            } else {
                set result "fail: [join $reasons {; }]"
                incr failed
            }
            puts [format $layout $name $master [microns $block $x] [microns $block $y] $part $orient \
                [join $nets /] [microns $block $left] [microns $block $right] $result]
        }
        incr failed_rows $failed
        incr failed_insts [expr {$failed > 0}]
    }
    list $failed_rows [expr {2 * [llength $insts]}] $failed_insts [llength $insts]
}

# the verdict line, and 0 on a pass
proc escal::columns::run {block {tap tap_1}} {
    variable reach
    if {[catch {check $block $tap} counts]} {
        puts "columns fail: $counts"
        return 1
    }
    lassign $counts failed_rows rows failed_insts insts
    if {$failed_rows} {
        puts "columns fail: $failed_rows of $rows rows in $failed_insts of $insts two-row instances"
        return 1
    }
    puts "columns pass: $rows rows of $insts two-row instances on VSS/VDD/VSS rails with a tap within [format %.3f $reach] um"
    return 0
}

proc escal::columns::main {} {
    variable usage
    if {![info exists ::env(CHECK_ODB)] || $::env(CHECK_ODB) eq ""} {
        puts stderr $usage
        return 2
    }
    set path $::env(CHECK_ODB)
    if {![file isfile $path] || ![file readable $path]} {
        puts "columns fail: cannot read database $path"
        return 1
    }

    # a failed read_db leaves a database that crashes openroad when touched,
    # so nothing reads it after an error
    if {[catch {read_db $path}]} {
        puts "columns fail: $path is not a readable OpenROAD database"
        return 1
    }
    set block [ord::get_db_block]
    if {$block eq "NULL"} {
        puts "columns fail: database $path holds no block"
        return 1
    }
    run $block
}

if {![info exists escal::columns::procs_only]} {
    exit [escal::columns::main]
}
