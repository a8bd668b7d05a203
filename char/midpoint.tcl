set here [file dirname [file normalize [info script]]]
foreach part {spice liberty} {
    source [file join $here $part.tcl]
}

namespace eval escal::char {
    # a timing figure this close to ngspice (ns) meets the limit whatever
    # its share
    variable midpoint_floor_ns 0.002
    variable timing_groups {cell_rise cell_fall rise_transition fall_transition}
    # energy tables are named by their group and supply, rise_power_VDD
    variable energy_groups {rise_power fall_power}
    # a midpoint in a results file must match the axes' own to this share
    variable midpoint_match 1e-5
}

# The characteriser's results file of one corner: a corner line, a line of
# column names, then a row a run. Returns a dict with the corner, the
# column names and the rows, each row a dict by column name. A row leaves
# out the columns whose field is empty, the groups its cell does not have.
proc escal::char::read_results {path {first cell}} {
    if {![file readable $path]} {
        error "no results file $path; run make lib first"
    }
    set lines [split [string trimright [read_text $path] \n] \n]
    if {[llength $lines] < 3} {
        error "$path holds no results"
    }
    set corner_line [lindex $lines 0]
    if {[lindex $corner_line 0] ne "corner" || [llength $corner_line] != 8
            || [lsort [dict keys [lrange $corner_line 2 end]]] ne {process temp vdd}} {
        error "$path: the first line must name the corner, its process, vdd and temp, not '$corner_line'"
    }
    set corner [dict create name [lindex $corner_line 1] {*}[lrange $corner_line 2 end]]
    set columns [split [lindex $lines 1] \t]
    if {[lindex $columns 0] ne $first} {
        error "$path: the second line must name the columns, not '[lindex $lines 1]'"
    }
    set rows {}
    set number 2
    foreach line [lrange $lines 2 end] {
        incr number
        set fields [split $line \t]
        if {[llength $fields] != [llength $columns]} {
            error "$path line $number has [llength $fields] fields for [llength $columns] columns"
        }
        set row {}
        foreach column $columns field $fields {
            if {$column in {cell pin state figure}} {
                if {$field eq ""} {
                    error "$path line $number gives no $column"
                }
            } elseif {$field eq ""} {
                continue
            } elseif {![string is double -strict $field]} {
                error "$path line $number gives $column as '$field', which is no number"
            }
            dict set row $column $field
        }
        lappend rows $row
    }
    return [dict create corner $corner columns $columns rows $rows]
}

# The corner of a results file must be the one it is judged at.
proc escal::char::check_corner {path results name process vdd temp} {
    set corner [dict get $results corner]
    if {[dict get $corner name] ne $name || [dict get $corner process] ne $process
            || abs([dict get $corner vdd] - $vdd) > 1e-9 || abs([dict get $corner temp] - $temp) > 1e-9} {
        error "$path was made at [dict get $corner name] ([dict get $corner process],\
            [dict get $corner vdd] V, [dict get $corner temp] C), not at $name ($process, $vdd V, $temp C)"
    }
}

# The timing and power tables of each arc of a cell, by the arc's input and
# then by group name; an energy table's name holds its supply, as in
# rise_power_VDD.
proc escal::char::cell_tables {library name} {
    set found {}
    foreach cell [groups $library cell] {
        if {[lindex $cell 2 0] ne $name} {
            continue
        }
        foreach pin [groups $cell pin] {
            foreach kind {timing internal_power} {
                foreach arc [groups $pin $kind] {
                    set input [attribute $arc related_pin]
                    set suffix [expr {$kind eq "internal_power" ? "_[attribute $arc related_pg_pin]" : ""}]
                    foreach table [lindex $arc 3] {
                        if {[lindex $table 0] ne "group"} {
                            continue
                        }
                        set group [lindex $table 1]$suffix
                        if {[dict exists $found $input $group]} {
                            error "$name has two $group tables from $input"
                        }
                        dict set found $input $group $table
                    }
                }
            }
        }
    }
    if {![dict size $found]} {
        error "the library has no tables of $name"
    }
    return $found
}

# the index of the grid cell whose log-midpoint value is
proc escal::char::midpoint_cell {axis value what} {
    variable midpoint_match
    for {set index 0} {$index < [llength $axis] - 1} {incr index} {
        set middle [expr {sqrt([lindex $axis $index] * [lindex $axis $index+1])}]
        if {abs($value - $middle) <= $midpoint_match * $middle} {
            return $index
        }
    }
    error "$what $value is no log-midpoint of the axis ([join $axis {, }])"
}

# Every midpoint figure of one cell against the table. Each item holds the
# group, the slew and load, ngspice's figure, the table's, the difference
# in percent of ngspice's, whether it counts against the limit (a timing
# figure within the floor does not), and the arc's input. Every grid cell of
# every arc must have exactly one row.
proc escal::char::midpoint_differences {library results name} {
    variable midpoint_floor_ns
    variable timing_groups
    set arcs [cell_tables $library $name]
    set seen {}
    set items {}
    foreach row [dict get $results rows] {
        if {[dict get $row cell] ne $name} {
            continue
        }
        if {![dict exists $row pin]} {
            error "the results give no arc input of $name"
        }
        set pin [dict get $row pin]
        foreach column {slew load} {
            if {![dict exists $row $column]} {
                error "the results give no $column of a point of $name from $pin"
            }
        }
        if {![dict exists $arcs $pin]} {
            error "the results give an arc of $name from $pin, which the library does not have"
        }
        set tables [dict get $arcs $pin]
        set slew [dict get $row slew]
        set load [dict get $row load]
        foreach group [dict keys $row] {
            if {[table_group $group] && ![dict exists $tables $group]} {
                error "the results give $name's $group from $pin, which the library does not have"
            }
        }
        foreach group [arc_groups $tables $pin $name] {
            if {![dict exists $row $group]} {
                error "the results give no $group figure"
            }
            set table [dict get $tables $group]
            lassign [table_axes $library $table] slews loads
            set key [list [midpoint_cell $slews $slew slew] [midpoint_cell $loads $load load]]
            if {[dict exists $seen $pin $group $key]} {
                error "the results give $name's $group from $pin twice in the grid cell at slew $slew ns, load $load pF"
            }
            dict set seen $pin $group $key 1
            set simulated [dict get $row $group]
            set read [interpolate $library $table $slew $load]
            if {$simulated == 0} {
                error "ngspice's $group of $name at slew $slew ns, load $load pF is 0, so no share can be taken"
            }
            set difference [expr {$read - $simulated}]
            set percent [expr {100.0 * abs($difference) / abs($simulated)}]
            set counts [expr {$group ni $timing_groups || abs($difference) > $midpoint_floor_ns}]
            lappend items [list $group $slew $load $simulated $read $percent $counts $pin]
        }
    }
    dict for {pin tables} $arcs {
        foreach group [arc_groups $tables $pin $name] {
            lassign [table_axes $library [dict get $tables $group]] slews loads
            set wanted [expr {([llength $slews] - 1) * ([llength $loads] - 1)}]
            set found [expr {[dict exists $seen $pin $group] ? [dict size [dict get $seen $pin $group]] : 0}]
            if {$found != $wanted} {
                error "the results give $name's $group from $pin at $found of its $wanted midpoints"
            }
        }
    }
    return $items
}

# whether a results column names a table: a timing group, or an energy
# group with its supply
proc escal::char::table_group {column} {
    variable timing_groups
    return [expr {$column in $timing_groups || [group_family $column] ne $column}]
}

# a point's figures by the Liberty table each belongs to
proc escal::char::table_figures {name ports figures} {
    set found {}
    foreach {group key} [result_columns $name $ports] {
        if {[table_group $group]} {
            dict set found $group [dict get $figures $key]
        }
    }
    return $found
}

# The tables of an arc that the midpoints judge: every timing group, and
# each energy group of at least one supply.
proc escal::char::arc_groups {tables pin name} {
    variable timing_groups
    variable energy_groups
    foreach group $timing_groups {
        if {![dict exists $tables $group]} {
            error "$name has no $group table from $pin"
        }
    }
    foreach group $energy_groups {
        if {![llength [dict keys $tables ${group}_*]]} {
            error "$name has no $group table from $pin"
        }
    }
    return [lmap group [dict keys $tables] {expr {[table_group $group] ? $group : [continue]}}]
}

# the group a table's name belongs to, rise_power for rise_power_VDDL
proc escal::char::group_family {group} {
    variable energy_groups
    foreach family $energy_groups {
        if {[string match ${family}_* $group]} {
            return $family
        }
    }
    return $group
}

# The item with the largest difference that counts, among items of the
# given groups (all when none are named; an energy group takes in every
# supply's table); an empty list when none counts.
proc escal::char::largest_difference {items {groups {}}} {
    set largest {}
    foreach item $items {
        lassign $item group - - - - percent counts
        if {!$counts || ([llength $groups] && $group ni $groups && [group_family $group] ni $groups)} {
            continue
        }
        if {![llength $largest] || $percent > [lindex $largest 5]} {
            set largest $item
        }
    }
    return $largest
}
