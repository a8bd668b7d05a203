set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench midpoint.tcl]

namespace eval capacitance {
    variable ours_path {build/lib/escal_{corner}.lib}
    variable kit_path {ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_{corner}.lib}
    variable holds_path {build/char/{corner}/holds.tsv}
    variable grid_path {build/char/{corner}/grid.tsv}
    # the kit's cell as signoff extracts it, as ESCAL's cells are (make extract)
    variable kit_netlist {build/extracted/{cell}.spice}
    variable names {capacitance rise_capacitance fall_capacitance}
    # the Liberty figures must agree with a run on signoff's netlist within
    # this share (percent), or they are not this circuit's
    variable agreement_pct 0.5
    # capacitive_load_unit, in fF
    variable units {ff 1.0 pf 1000.0}
}

proc capacitance::fail {message} {
    error $message {} CAPACITANCE
}

proc capacitance::number {path what value} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
        fail "$path: $what '$value' is no number"
    }
    return $value
}

proc capacitance::scale {path unit} {
    variable units
    if {[llength $unit] != 2} {
        fail "$path: capacitive_load_unit '$unit' is not (number, unit)"
    }
    lassign $unit factor name
    set name [string tolower $name]
    if {![dict exists $units $name]} {
        fail "$path: capacitive_load_unit in '$name', neither ff nor pf"
    }
    return [expr {[number $path capacitive_load_unit $factor] * [dict get $units $name]}]
}

# the input pin's capacitances of one cell in a Liberty file, in fF, read
# with the characteriser's reader (ESCAL's files and the kit's alike)

proc capacitance::input_capacitance {path cell} {
    variable names
    if {[catch {escal::char::read_liberty $path} library]} {
        fail $library
    }
    set scale [scale $path [escal::char::attribute $library capacitive_load_unit]]
    set found [lmap group [escal::char::groups $library cell] {
        expr {[lindex $group 2] eq [list $cell] ? $group : [continue]}
    }]
    if {[llength $found] != 1} {
        fail "$path holds [llength $found] cell groups $cell, not one"
    }
    set group [lindex $found 0]
    foreach kind {bus bundle} {
        if {[llength [escal::char::groups $group $kind]]} {
            fail "$path: cell $cell has a $kind group, which is not read"
        }
    }
    set inputs {}
    foreach pin [escal::char::groups $group pin] {
        set direction [lmap item [lindex $pin 3] {
            expr {[lrange $item 0 1] eq {attribute direction} ? [lindex $item 2] : [continue]}
        }]
        if {[llength $direction] != 1} {
            fail "$path: pin [lindex $pin 2] of $cell has [llength $direction] directions, not one"
        }
        if {[lindex $direction 0] eq "input"} {
            lappend inputs $pin
        }
    }
    if {[llength $inputs] != 1} {
        fail "$path: cell $cell has [llength $inputs] input pins, not one"
    }
    set pin [lindex $inputs 0]
    set values [dict create pin [lindex $pin 2]]
    foreach name $names {
        set given [lmap item [lindex $pin 3] {
            expr {[lrange $item 0 1] eq [list attribute $name] ? [lindex $item 2] : [continue]}
        }]
        if {[llength $given] != 1} {
            fail "$path: pin [lindex $pin 2] of $cell gives $name [llength $given] times, not once"
        }
        dict set values $name [expr {[number $path "$cell $name" [lindex $given 0]] * $scale}]
    }
    return $values
}

# Each capacitance of ours in percent of the kit's, and the one of largest
# magnitude; where two are equally large the first in names counts.
proc capacitance::differences {ours theirs} {
    variable names
    set found {}
    set largest {}
    foreach name $names {
        set kit [dict get $theirs $name]
        if {$kit <= 0} {
            fail "the kit's $name is $kit, so no percentage can be taken"
        }
        set percent [expr {100.0 * ([dict get $ours $name] - $kit) / $kit}]
        dict set found ${name}_pct $percent
        if {$largest eq {} || abs($percent) > abs($largest)} {
            set largest $percent
        }
    }
    dict set found difference_pct $largest
    return $found
}

proc capacitance::report {cell kit_cell ours_file kit_file} {
    set ours [input_capacitance $ours_file $cell]
    set theirs [input_capacitance $kit_file $kit_cell]
    set lines {}
    foreach name [lrange [dict keys $ours] 1 end] {
        lappend lines [format "* %s: %s pin %s %.6g fF, %s pin %s %.6g fF" $name \
            $cell [dict get $ours pin] [dict get $ours $name] \
            $kit_cell [dict get $theirs pin] [dict get $theirs $name]]
    }
    dict for {name value} [differences $ours $theirs] {
        lappend lines [format "%s = %.4f" $name $value]
    }
    return [join $lines \n]
}

# The input capacitance of a cell by the characteriser's own deck at one
# table point, with the holds given, in fF by the input's edge. The kit's
# cell takes the record of the ESCAL cell it is compared with.
proc capacitance::simulated {cell record netlist setting holds folder slew load} {
    if {![dict exists $escal::char::cells $cell]} {
        dict set escal::char::cells $cell $record
    }
    set ports [escal::char::subckt_ports $netlist $cell]
    foreach pin [concat [escal::char::inputs $cell] [escal::char::outputs $cell]] {
        if {$pin ni $ports} {
            fail "$netlist: $cell has no port $pin"
        }
    }
    set head [list ".include \"[file normalize [dict get $setting header]]\""]
    escal::char::run_folder $folder [escal::char::timing_deck $cell $setting $netlist $ports $slew $load $holds $head]
    escal::char::run_all [list $folder]
    set values [escal::char::measures $folder [escal::char::measure_names $cell $ports]]
    set figures [escal::char::timing_figures $cell $setting $ports $slew $load $values]
    return [dict create rise_capacitance [expr {1000 * [dict get $figures capacitance_rise]}] \
        fall_capacitance [expr {1000 * [dict get $figures capacitance_fall]}]]
}

# the holds of a cell's one arc, from the characteriser's holds file
proc capacitance::holds {path setting cell} {
    set results [escal::char::read_results $path]
    escal::char::check_corner $path $results [dict get $setting name] \
        [dict get $setting process] [dict get $setting vdd] [dict get $setting temp]
    set held {}
    foreach row [dict get $results rows] {
        if {[dict get $row cell] eq $cell} {
            dict set held [dict get $row state] [dict get $row hold_ns]
        }
    }
    if {![dict exists $held high] || ![dict exists $held low]} {
        fail "$path gives no hold of both states of $cell"
    }
    return $held
}

# The characteriser's capacitances of a cell at the first point of its
# table, in fF by the input's edge, from its grid results; returns the
# point's slew and load and the figures.
proc capacitance::first_point {path setting cell} {
    set results [escal::char::read_results $path]
    escal::char::check_corner $path $results [dict get $setting name] \
        [dict get $setting process] [dict get $setting vdd] [dict get $setting temp]
    lassign [escal::char::axes $cell] slews loads
    set slew [lindex $slews 0]
    set load [lindex $loads 0]
    foreach row [dict get $results rows] {
        if {[dict get $row cell] eq $cell && [dict get $row slew] == $slew && [dict get $row load] == $load} {
            set found {}
            foreach name {rise_capacitance fall_capacitance} {
                if {![dict exists $row $name]} {
                    fail "$path gives no $name of $cell at slew $slew ns, load $load pF"
                }
                dict set found $name [expr {1000 * [dict get $row $name]}]
            }
            return [list $slew $load $found]
        }
    }
    fail "$path gives no point of $cell at slew $slew ns, load $load pF"
}

# The cell on signoff's netlist and the kit's cell on its own extraction, by
# one deck at the first point of the cell's table. ESCAL's run must agree
# with the characteriser's figures there; the two runs give the comparison
# by one method, whatever method either Liberty file was made by.
proc capacitance::compare_runs {cell kit_cell grid_file setting holds kit_netlist} {
    variable agreement_pct
    set folder [file normalize [dict get $setting folder]]
    set record [escal::char::cell $cell]
    lassign [first_point $grid_file $setting $cell] slew load ours
    set mine [simulated $cell $record [dict get $setting netlist] $setting $holds [file join $folder $cell] $slew $load]
    set theirs [simulated $kit_cell $record $kit_netlist $setting $holds [file join $folder $kit_cell] $slew $load]
    set lines {}
    set disagreement 0.0
    foreach name {rise_capacitance fall_capacitance} {
        lappend lines [format "* %s by one deck: %s %.6g fF, %s %.6g fF, each as signoff extracts it" \
            $name $cell [dict get $mine $name] $kit_cell [dict get $theirs $name]]
        set disagreement [expr {max($disagreement,
            100.0 * abs([dict get $mine $name] - [dict get $ours $name]) / [dict get $ours $name])}]
    }
    lappend lines [format "resimulated_pct = %.4f" $disagreement]
    if {$disagreement > $agreement_pct} {
        fail "[join $lines \n]\n$cell's characterised capacitance differs from a run on signoff's netlist by\
            [format %.3f $disagreement] %, more than $agreement_pct %, so it is not this circuit's"
    }
    set largest {}
    foreach name {rise_capacitance fall_capacitance} {
        set percent [expr {100.0 * ([dict get $mine $name] - [dict get $theirs $name]) / [dict get $theirs $name]}]
        lappend lines [format "simulated_%s_pct = %.4f" $name $percent]
        if {$largest eq {} || abs($percent) > abs($largest)} {
            set largest $percent
        }
    }
    lappend lines [format "same_deck_pct = %.4f" $largest]
    return [join $lines \n]
}

proc capacitance::path {template corner} {
    return [string map [list {{corner}} $corner] $template]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh bench/capacitance.tcl CELL KIT_CELL"
        exit 2
    }
    lassign $argv cell kit_cell
    if {[catch {
        set setting [midpoint::signoff_setting]
        set corner [dict get $setting name]
        set ours_file [capacitance::path $capacitance::ours_path $corner]
        set kit_file [file join $env(PDK_ROOT) [capacitance::path $capacitance::kit_path $corner]]
        set text [capacitance::report $cell $kit_cell $ours_file $kit_file]
        set holds [capacitance::holds [capacitance::path $capacitance::holds_path $corner] $setting $cell]
        append text \n [capacitance::compare_runs $cell $kit_cell \
            [capacitance::path $capacitance::grid_path $corner] $setting $holds \
            [string map [list {{cell}} $kit_cell] $capacitance::kit_netlist]]
    } result]} {
        puts stderr "capacitance: $result"
        exit 1
    }
    puts $text
}
