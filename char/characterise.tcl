set here [file dirname [file normalize [info script]]]
foreach part {spice cells measure liberty held compare} {
    source [file join $here $part.tcl]
}

namespace eval escal::char {
    variable config signoff/escal.limits.toml
    variable lef build/lef/escal.lef
    variable extracted build/extracted
    variable work build/char
    variable output build/lib
    variable lef_sizes [file join $here lef_sizes.tcl]
    variable simulator ngspice
}

# The figures of a table point of a cell, by the Liberty group each belongs
# to: the timing groups, the input's capacitance by the input's edge, and
# each supply's internal energy as group_SUPPLY.
proc escal::char::result_columns {name ports} {
    set columns {
        cell_rise delay_rise cell_fall delay_fall
        rise_transition slew_rise fall_transition slew_fall
        rise_capacitance capacitance_rise fall_capacitance capacitance_fall
    }
    foreach port [supply_ports $name $ports] {
        lappend columns rise_power_$port internal_rise_$port fall_power_$port internal_fall_$port
    }
    return $columns
}

proc escal::char::sizes {lef} {
    variable lef_sizes
    if {![file readable $lef]} {
        error "no LEF $lef"
    }
    set text [exec env LEF=$lef openroad -exit -no_init -no_splash $lef_sizes 2>@1]
    set found {}
    foreach line [split $text \n] {
        if {[lindex $line 0] eq "size"} {
            lassign $line - cell width height
            dict set found $cell [expr {$width * $height}]
        }
    }
    return $found
}

# the log-midpoints of an axis, one between each pair of neighbours
proc escal::char::midpoints {axis} {
    set found {}
    foreach low [lrange $axis 0 end-1] high [lrange $axis 1 end] {
        lappend found [number [expr {sqrt($low * $high)}]]
    }
    return $found
}

proc escal::char::run_path {corner_name name leaf} {
    variable work
    return [file normalize [file join $work $corner_name $name $leaf]]
}

# a run's folder within its cell's; a cell with more than one arc gives each
# arc's runs the input's name
proc escal::char::arc_leaf {name pin leaf} {
    return [expr {[dict size [arcs $name]] > 1 ? "${pin}_$leaf" : $leaf}]
}

# the words that name an arc in a message
proc escal::char::arc_text {name pin} {
    if {[dict size [arcs $name]] > 1} {
        return "$name from $pin"
    }
    return $name
}

# The hold of each state of each arc of each cell, from a series of runs at
# its span's first point, where every table starts. nets maps each cell to
# its netlist and ports; the result maps each cell and arc input to a record
# of its high and of its low state.
proc escal::char::find_holds {corner nets} {
    variable simulator
    variable hold_round
    set corner_name [dict get $corner name]
    set series [hold_series]
    set open {}
    dict for {name net} $nets {
        foreach pin [dict keys [arcs $name]] {
            lappend open [list $name $pin]
        }
    }
    set delays {}
    set holds {}
    for {set first 0} {[llength $open] && $first < [llength $series]} {incr first $hold_round} {
        set round [lrange $series $first [expr {$first + $hold_round - 1}]]
        set folders {}
        foreach key $open {
            lassign $key name pin
            lassign [dict get $nets $name] netlist ports
            lassign [span $name] slews loads
            foreach hold $round {
                set folder [run_path $corner_name $name [arc_leaf $name $pin hold[number $hold]]]
                run_folder $folder [timing_deck $name $corner $netlist $ports [lindex $slews 0] [lindex $loads 0] \
                    [list high $hold low $hold] {} $pin]
                lappend folders $folder
            }
        }
        run_all $folders $simulator

        foreach key $open {
            lassign $key name pin
            lassign [span $name] slews loads
            set arc [arc $name $pin]
            foreach hold $round {
                set folder [run_path $corner_name $name [arc_leaf $name $pin hold[number $hold]]]
                check_settled $name $corner [lindex $slews 0] [lindex $loads 0] \
                    [measures $folder {out_set out_low out_high}] $pin
                set values [measures $folder {delay_fall delay_rise}]
                foreach {state input_edge} {high fall low rise} {
                    set delay [dict get $values delay_[output_edge $arc $input_edge]]
                    dict lappend delays [list $name $pin $state] [list $hold [expr {$delay * 1e9}]]
                }
            }
            foreach state {high low} {
                # a longer round can overturn a hold that an earlier one took
                set found [least_hold "[arc_text $name $pin] at $corner_name, held $state" \
                    [dict get $delays [list $name $pin $state]]]
                if {[llength $found]} {
                    dict set holds $name $pin $state $found
                } elseif {[dict exists $holds $name $pin $state]} {
                    dict unset holds $name $pin $state
                }
            }
        }
        set open [lmap key $open {
            expr {[dict exists $holds {*}$key high] && [dict exists $holds {*}$key low] ? [continue] : $key}
        }]
    }

    foreach key $open {
        lassign $key name pin
        foreach state {high low} {
            if {![dict exists $holds $name $pin $state]} {
                lassign [lrange [dict get $delays [list $name $pin $state]] end-1 end] shorter longer
                error "[arc_text $name $pin] at $corner_name, held $state: the delay still moved from\
                    [number [lindex $shorter 1]] ns to [number [lindex $longer 1]] ns between holds of\
                    [number [lindex $shorter 0]] and [number [lindex $longer 0]] ns, and no hold up to\
                    [number [lindex $series end]] ns is confirmed"
            }
        }
    }
    return $holds
}

# the holds of an arc's two states, in ns, from find_holds' record
proc escal::char::held_record {holds name pin} {
    set record [dict get $holds $name $pin]
    return [dict create high [lindex [dict get $record high] 0] low [lindex [dict get $record low] 0]]
}

# The table points that a one-run deck checks in each arc: the first, where
# a delay is shortest and the hold matters most, and the last, whose load
# lies farthest from the hold run's and whose state is read latest.
proc escal::char::check_points {name} {
    lassign [axes $name] slews loads
    return [list [list [lindex $slews 0] [lindex $loads 0]] [list [lindex $slews end] [lindex $loads end]]]
}

# the kind of entry that a figure of timing_figures makes
proc escal::char::figure_kind {key} {
    switch -glob -- $key {
        delay_* - slew_* {return time}
        capacitance_* {return capacitance}
        internal_* {return energy}
    }
    error "no kind of entry is known for figure $key"
}

# Every Liberty figure of one point of the held tables against the same
# point's one-run deck, a row a figure: the cell, arc input, slew, load,
# Liberty group, the held figure, the one-run figure, the share in percent
# and whether it agrees. columns maps each group to its figure.
proc escal::char::check_full {name pin slew load columns held full} {
    set rows {}
    dict for {group key} $columns {
        foreach side {held full} {
            if {![dict exists [set $side] $key]} {
                error "$name from $pin at slew $slew ns, load $load pF: the $side run gives no $key"
            }
        }
        lassign [escal::compare::agrees [figure_kind $key] [dict get $held $key] [dict get $full $key]] \
            - percent holds
        lappend rows [list $name $pin $slew $load $group [dict get $held $key] [dict get $full $key] $percent $holds]
    }
    return $rows
}

proc escal::char::check_text {corner rows} {
    set lines [list [corner_line $corner] [join {cell pin slew load figure held full difference_pct agrees} \t]]
    foreach row $rows {
        lassign $row name pin slew load group held full percent holds
        lappend lines [join [list $name $pin $slew $load $group [number $held] [number $full] \
            [format %.5f $percent] $holds] \t]
    }
    return "[join $lines \n]\n"
}

proc escal::char::characterise {corner_name cells} {
    variable config
    variable lef
    variable extracted
    variable work
    variable output
    variable simulator

    set corner [corner $config $corner_name]
    set target [file join $output [library_name $corner].lib]
    set results [file join $work $corner_name]
    set midpoint_file [file join $results midpoints.tsv]
    set grid_file [file join $results grid.tsv]
    set hold_file [file join $results holds.tsv]
    set check_file [file join $results full.tsv]
    file delete $target $midpoint_file $grid_file $hold_file $check_file
    set areas [sizes $lef]

    set nets {}
    set supplies {}
    foreach name $cells {
        if {![dict exists $areas $name]} {
            error "$name has no macro in $lef"
        }
        if {[physical $name]} {
            continue
        }
        if {[llength [arcs $name]]} {
            check_grid {*}[axes $name]
        }
        set netlist [file join $extracted $name.spice]
        set ports [subckt_ports $netlist $name]
        dict set nets $name [list $netlist $ports]
        # no run of an earlier characterisation stays to be counted
        file delete -force [file join $results $name]
        dict set supplies $name [cell_supplies $name $ports]
    }

    # holds first, because every timing run takes them
    set holds [find_holds $corner $nets]

    # leakage, the hold run of each arc, and the one-run decks that the
    # held tables are checked against
    set folders {}
    set leaks {}
    set hold_runs {}
    set full_runs {}
    dict for {name net} $nets {
        lassign $net netlist ports
        set folder [run_path $corner_name $name leakage]
        run_folder $folder [leakage_deck $name $corner $netlist $ports]
        dict set leaks $name $folder
        lappend folders $folder
        if {![dict size [arcs $name]]} {
            continue
        }
        set nodes [held_nodes $name $ports [internal_nets $netlist $name]]
        foreach pin [dict keys [arcs $name]] {
            set held [held_record $holds $name $pin]
            lassign [axes $name] slews
            set read [concat $slews [midpoints $slews]]
            set folder [run_path $corner_name $name [arc_leaf $name $pin held]]
            run_folder $folder [hold_deck $name $corner $netlist $ports $pin $held $nodes $read]
            dict set hold_runs [list $name $pin] [list $folder $nodes $read]
            lappend folders $folder
            foreach point [check_points $name] {
                lassign $point slew load
                set folder [run_path $corner_name $name [arc_leaf $name $pin full_s${slew}_l$load]]
                run_folder $folder [timing_deck $name $corner $netlist $ports $slew $load $held {} $pin]
                lappend full_runs [list $name $pin $slew $load $folder]
                lappend folders $folder
            }
        }
    }
    run_all $folders $simulator

    # every table point from the held states: the grid, and the log-midpoint
    # of every grid cell
    set edge_runs {}
    set folders {}
    dict for {key run} $hold_runs {
        lassign $key name pin
        lassign $run folder nodes read
        lassign [dict get $nets $name] netlist ports
        set voltages [held_voltages $folder $nodes $read]
        lassign [axes $name] slews loads
        foreach {kind slew_axis load_axis} [list grid $slews $loads midpoint [midpoints $slews] [midpoints $loads]] {
            set runs [edge_runs $name $corner $netlist $ports $pin $voltages $slew_axis $load_axis \
                [run_path $corner_name $name [arc_leaf $name $pin $kind]]]
            dict set edge_runs [list $kind $name $pin] $runs
            lappend folders {*}[lmap run $runs {lindex $run 2}]
        }
    }
    run_all $folders $simulator

    set tables {grid {} midpoint {}}
    dict for {key runs} $edge_runs {
        lassign $key kind name pin
        set ports [lindex [dict get $nets $name] 1]
        dict set tables $kind $name $pin [edge_figures $name $corner $ports $pin $runs]
    }

    # each held table against its one-run decks
    set checks {}
    foreach run $full_runs {
        lassign $run name pin slew load folder
        set ports [lindex [dict get $nets $name] 1]
        set values [measures $folder [measure_names $name $ports $pin]]
        set full [timing_figures $name $corner $ports $slew $load $values $pin]
        lappend checks {*}[check_full $name $pin $slew $load [result_columns $name $ports] \
            [dict get $tables grid $name $pin "$slew $load"] $full]
    }
    set leakages {}
    dict for {name folder} $leaks {
        set ports [lindex [dict get $nets $name] 1]
        dict set leakages $name [leakage_figures $name $corner $ports \
            [measures $folder [leakage_names $name $ports]]]
    }

    lassign [template_names [dict keys $nets]] templates template_of
    set parts [list [liberty_header $corner $templates]]
    foreach name $cells {
        if {[physical $name]} {
            lappend parts [physical_cell $name [dict get $areas $name]]
        } else {
            set grids [expr {[dict exists $tables grid $name] ? [dict get $tables grid $name] : {}}]
            set template [expr {[dict exists $template_of $name] ? [dict get $template_of $name] : $name}]
            lappend parts [logic_cell $name [dict get $areas $name] [dict get $supplies $name] \
                $grids [dict get $leakages $name] $template]
        }
    }
    lappend parts "\}"

    # each written whole or not at all, the Liberty file last
    file mkdir $output $results
    set columns {}
    dict for {name net} $nets {
        dict set columns $name [result_columns $name [lindex $net 1]]
    }
    write_whole $check_file [check_text $corner $checks]
    set failed [lmap row $checks {expr {[lindex $row end] ? [continue] : $row}}]
    if {[llength $failed]} {
        error "[llength $failed] of [llength $checks] figures of the held tables differ from their one-run decks past\
            $escal::compare::share_pct % and the floor (see $check_file), the first\
            [lrange [lindex $failed 0] 0 4]: [number [lindex $failed 0 5]] against [number [lindex $failed 0 6]]"
    }
    write_whole $midpoint_file [results_text $corner $columns [dict get $tables midpoint]]
    write_whole $grid_file [results_text $corner $columns [dict get $tables grid]]
    write_whole $hold_file [hold_text $corner $holds]
    write_whole $target "[join $parts \n]\n"
    return $target
}

proc escal::char::write_whole {path text} {
    write_text $path.part $text
    file rename -force $path.part $path
}

proc escal::char::corner_line {corner} {
    return "corner [dict get $corner name] process [dict get $corner process] vdd [dict get $corner vdd] temp [dict get $corner temp]"
}

# A results file: the corner, the column names, and a row for each point of
# each arc. columns maps each cell to its result_columns; the columns are
# those of every cell, and a cell leaves empty the groups it does not have.
proc escal::char::results_text {corner columns figures} {
    set groups {}
    dict for {name pairs} $columns {
        foreach group [dict keys $pairs] {
            if {$group ni $groups} {
                lappend groups $group
            }
        }
    }
    set lines [list [corner_line $corner] [join [list cell pin slew load {*}$groups] \t]]
    dict for {name arcs} $figures {
        set pairs [dict get $columns $name]
        dict for {pin points} $arcs {
            dict for {point values} $points {
                lassign $point slew load
                set row [list $name $pin $slew $load]
                foreach group $groups {
                    lappend row [expr {[dict exists $pairs $group] ? [number [dict get $values [dict get $pairs $group]]] : ""}]
                }
                lappend lines [join $row \t]
            }
        }
    }
    return "[join $lines \n]\n"
}

proc escal::char::hold_text {corner holds} {
    set lines [list [corner_line $corner] \
        [join {cell pin state slew load hold_ns delay_ns longer_hold_ns longer_delay_ns moved_pct} \t]]
    dict for {name arcs} $holds {
        lassign [span $name] slews loads
        dict for {pin states} $arcs {
            dict for {state record} $states {
                lassign $record hold delay longer later moved
                lappend lines [join [list $name $pin $state [lindex $slews 0] [lindex $loads 0] [number $hold] \
                    [number $delay] [number $longer] [number $later] [number [expr {100 * $moved}]]] \t]
            }
        }
    }
    return "[join $lines \n]\n"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 2} {
        puts stderr "usage: characterise.tcl CORNER CELL ..."
        exit 2
    }
    if {[catch {escal::char::characterise [lindex $argv 0] [lrange $argv 1 end]} result]} {
        puts stderr "characterise: $result"
        exit 1
    }
    puts "wrote $result"
}
