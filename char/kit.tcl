set here [file dirname [file normalize [info script]]]
source [file join $here characterise.tcl]
source [file join $here midpoint.tcl]

namespace eval escal::kit {
    # the kit's cell, as signoff extracts it, and the ESCAL cell whose
    # record it takes
    variable cell sg13g2_inv_1
    variable record inv_1
    variable netlist build/extracted/{cell}.spice
    variable liberty {ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_{corner}.lib}
    variable work build/char
    # a reproduced entry holds within this share (percent) and the kit's sign
    variable within_pct 10.0
}

proc escal::kit::path {template corner} {
    variable cell
    return [string map [list {{corner}} $corner {{cell}} $cell] $template]
}

# A table's axes: its own index where it carries one, as the kit's tables
# do, else its template's.
proc escal::kit::table_axes {library table} {
    set own {}
    foreach name {index_1 index_2} {
        foreach item [lindex $table 3] {
            if {[lrange $item 0 1] eq [list attribute $name]} {
                lappend own [escal::char::split_numbers [lindex $item 2 0]]
            }
        }
    }
    if {[llength $own] == 2} {
        return $own
    }
    return [escal::char::table_axes $library $table]
}

# The kit cell's internal energy tables and input capacitance from the
# kit's Liberty file: the axes, each table's rows by slew, and the
# capacitances with their ranges, in pF and pJ.
proc escal::kit::tables {path name} {
    set library [escal::char::read_liberty $path]
    set found [lmap group [escal::char::groups $library cell] {
        expr {[lindex $group 2 0] eq $name ? $group : [continue]}
    }]
    if {[llength $found] != 1} {
        error "$path holds [llength $found] cell groups $name, not one"
    }
    set cell [lindex $found 0]
    set result {}
    foreach pin [escal::char::groups $cell pin] {
        set direction [escal::char::attribute $pin direction]
        if {$direction eq "input"} {
            foreach edge {rise fall} {
                dict set result capacitance_$edge [escal::char::attribute $pin ${edge}_capacitance]
                set range [escal::char::attribute $pin ${edge}_capacitance_range]
                if {[llength $range] != 2} {
                    error "$path: $name's ${edge}_capacitance_range is '$range', not two numbers"
                }
                dict set result range_$edge $range
            }
        }
        foreach power [escal::char::groups $pin internal_power] {
            foreach group {rise_power fall_power} {
                set tables [escal::char::groups $power $group]
                if {[llength $tables] != 1} {
                    error "$path: $name gives [llength $tables] $group tables, not one"
                }
                set table [lindex $tables 0]
                lassign [table_axes $library $table] slews loads
                set rows [lmap row [escal::char::attribute $table values] {escal::char::split_numbers $row}]
                if {[llength $rows] != [llength $slews] || [llength [lindex $rows 0]] != [llength $loads]} {
                    error "$path: $name's $group is not [llength $slews] by [llength $loads]"
                }
                dict set result slews $slews
                dict set result loads $loads
                dict set result $group $rows
            }
        }
    }
    foreach key {capacitance_rise capacitance_fall rise_power fall_power} {
        if {![dict exists $result $key]} {
            error "$path: $name gives no $key"
        }
    }
    return $result
}

# The kit's cell through the characteriser's own decks at every point of
# the kit's table, from held states as the ESCAL cells are, each held for
# the energy window; returns each point's figures.
proc escal::kit::simulate {corner_name slews loads} {
    variable cell
    variable record
    variable netlist
    variable work
    if {![dict exists $escal::char::cells $cell]} {
        dict set escal::char::cells $cell [escal::char::cell $record]
    }
    set corner [escal::char::corner $escal::char::config $corner_name]
    set source [path $netlist $corner_name]
    set ports [escal::char::subckt_ports $source $cell]
    set folder [file normalize [file join $work kit_$corner_name $cell]]
    file delete -force $folder
    set holds [dict create high $escal::char::settle low $escal::char::settle]
    set nodes [escal::char::held_nodes $cell $ports [escal::char::internal_nets $source $cell]]
    set held [file join $folder held]
    escal::char::run_folder $held [escal::char::hold_deck $cell $corner $source $ports "" $holds $nodes $slews]
    escal::char::run_all [list $held] $escal::char::simulator
    set voltages [escal::char::held_voltages $held $nodes $slews]

    set runs [escal::char::edge_runs $cell $corner $source $ports "" $voltages $slews $loads [file join $folder grid]]
    escal::char::run_all [lmap run $runs {lindex $run 2}] $escal::char::simulator
    set found [escal::char::edge_figures $cell $corner $ports "" $runs]
    return $found
}

# One comparison: the share by which ours differs from the kit's entry,
# and whether it holds (within the share and of the kit's sign).
proc escal::kit::compare {kit ours} {
    variable within_pct
    if {![string is double -strict $kit] || ![string is double -strict $ours]} {
        error "'$kit' against '$ours' is no pair of numbers"
    }
    if {$kit == 0} {
        error "a kit entry of 0 gives no share"
    }
    set percent [expr {100.0 * ($ours - $kit) / abs($kit)}]
    set holds [expr {abs($percent) <= $within_pct && ($ours > 0) == ($kit > 0)}]
    return [list $percent $holds]
}

# Every energy entry of the kit's table against ours, and each edge's
# capacitance mean and range ends. Each row holds the figure, the slew and
# load (empty for a capacitance), the kit's value, ours, the share and
# whether it holds.
proc escal::kit::rows {kit figures} {
    set found {}
    foreach group {rise_power fall_power} edge {rise fall} {
        foreach slew [dict get $kit slews] kit_row [dict get $kit $group] {
            foreach load [dict get $kit loads] value $kit_row {
                set point "$slew $load"
                if {![dict exists $figures $point]} {
                    error "no run at slew $slew ns, load $load pF"
                }
                set ours [dict get $figures $point internal_${edge}_VDD]
                lappend found [list $group $slew $load $value $ours {*}[compare $value $ours]]
            }
        }
    }
    foreach edge {rise fall} {
        set values [lmap point [dict keys $figures] {dict get $figures $point capacitance_$edge}]
        set mean [expr {[tcl::mathfunc::double [::tcl::mathop::+ {*}$values]] / [llength $values]}]
        lassign [dict get $kit range_$edge] low high
        foreach {name theirs ours} [list ${edge}_capacitance [dict get $kit capacitance_$edge] $mean \
                ${edge}_capacitance_low $low [tcl::mathfunc::min {*}$values] \
                ${edge}_capacitance_high $high [tcl::mathfunc::max {*}$values]] {
            lappend found [list $name {} {} $theirs $ours {*}[compare $theirs $ours]]
        }
    }
    return $found
}

# The results file of one corner: the corner line, the column names and a
# row a comparison.
proc escal::kit::text {corner rows} {
    set lines [list [escal::char::corner_line $corner] [join {cell pin figure slew load kit ours difference_pct holds} \t]]
    foreach row $rows {
        lassign $row figure slew load kit ours percent holds
        lappend lines [join [list sg13g2_inv_1 A $figure $slew $load \
            [escal::char::number $kit] [escal::char::number $ours] [format %.3f $percent] $holds] \t]
    }
    return "[join $lines \n]\n"
}

proc escal::kit::reproduce {corner_name} {
    variable cell
    variable liberty
    variable work
    set kit [tables [file join $::env(PDK_ROOT) [path $liberty $corner_name]] $cell]
    set figures [simulate $corner_name [dict get $kit slews] [dict get $kit loads]]
    set corner [escal::char::corner $escal::char::config $corner_name]
    set rows [rows $kit $figures]
    set target [file join $work $corner_name kit.tsv]
    file mkdir [file dirname $target]
    escal::char::write_text $target.part [text $corner $rows]
    file rename -force $target.part $target
    return $target
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh char/kit.tcl CORNER"
        exit 2
    }
    if {[catch {escal::kit::reproduce [lindex $argv 0]} result]} {
        puts stderr "kit: $result"
        exit 1
    }
    puts "wrote $result"
}
