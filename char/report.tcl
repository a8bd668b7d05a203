set here [file dirname [file normalize [info script]]]
source [file join $here characterise.tcl]
source [file join $here midpoint.tcl]
source [file join [file dirname $here] bench results.tcl]
source [file join $here kit.tcl]

namespace eval escal::report {
    variable work build/char
    variable output build/lib
    variable config [file join [file dirname $here] signoff escal.limits.toml]
}

# The kit's own entries against the same netlist through the characteriser's
# deck: for each corner and edge, how many of the table's entries hold within
# the share, the median and the largest share, and the lightest load's;
# each capacitance figure with the kit's.
proc escal::report::kit_rows {corners} {
    variable work
    variable config
    set energy {}
    set capacitance {}
    foreach corner $corners {
        set path [file join $work $corner kit.tsv]
        set results [escal::char::read_results $path]
        set setting [escal::char::corner $config $corner]
        escal::char::check_corner $path $results $corner [dict get $setting process] [dict get $setting vdd] [dict get $setting temp]
        set rows [dict get $results rows]
        set loads [lmap row $rows {expr {[dict exists $row load] ? [dict get $row load] : [continue]}}]
        if {![llength $loads]} {
            error "$path holds no energy entries"
        }
        set lightest [tcl::mathfunc::min {*}$loads]
        foreach group {rise_power fall_power} {
            set shares {}
            set light {}
            set held 0
            set signs 0
            foreach row $rows {
                if {[dict get $row figure] ne $group} {
                    continue
                }
                set share [dict get $row difference_pct]
                lappend shares $share
                incr held [expr {abs($share) <= $escal::kit::within_pct}]
                incr signs [expr {[dict get $row kit] * [dict get $row ours] <= 0}]
                if {[dict get $row load] == $lightest} {
                    lappend light $share
                }
            }
            if {![llength $shares]} {
                error "$path holds no $group entries"
            }
            set sorted [lsort -real [lmap share $shares {expr {abs($share)}}]]
            set middle [expr {[llength $sorted] / 2}]
            set median [expr {[llength $sorted] % 2 ? [lindex $sorted $middle]
                : ([lindex $sorted $middle-1] + [lindex $sorted $middle]) / 2.0}]
            lappend energy [list $corner $group "$held of [llength $shares]" [format %.1f $median] \
                [format %.1f [lindex $sorted end]] $signs \
                "[format %.1f [tcl::mathfunc::min {*}$light]] to [format %.1f [tcl::mathfunc::max {*}$light]]"]
        }
        foreach row $rows {
            if {[string match *capacitance* [dict get $row figure]]} {
                lappend capacitance [list $corner [dict get $row figure] [format %.4f [expr {1000 * [dict get $row kit]}]] \
                    [format %.4f [expr {1000 * [dict get $row ours]}]] [format %.1f [dict get $row difference_pct]]]
            }
        }
    }
    return [list $energy $capacitance]
}

proc escal::report::cell_of {point} {
    lassign $point group slew load simulated read percent
    set family [escal::char::group_family $group]
    set supply [expr {$family eq $group ? "" : "[string range $group [string length $family]+1 end], "}]
    return "[format %.2f $percent] (${supply}slew [format %.3g $slew] ns, load [format %.3g $load] pF)"
}

# the page's text from each corner's Liberty file and characteriser results
proc escal::report::page {run corners} {
    variable work
    variable output
    variable config
    set groups [concat $escal::char::timing_groups $escal::char::energy_groups]
    set floor "[format %g [expr {1000 * $escal::char::midpoint_floor_ns}]] ps"
    set rows {}
    set hold_rows {}
    foreach corner $corners {
        set results [escal::char::read_results [file join $work $corner midpoints.tsv]]
        set holds [escal::char::read_results [file join $work $corner holds.tsv]]
        set setting [escal::char::corner $config $corner]
        foreach path [list midpoints.tsv holds.tsv] data [list $results $holds] {
            escal::char::check_corner [file join $work $corner $path] $data $corner \
                [dict get $setting process] [dict get $setting vdd] [dict get $setting temp]
        }
        set library [escal::char::read_liberty [file join $output escal_$corner.lib]]
        set cells [lsort -unique [lmap row [dict get $results rows] {dict get $row cell}]]
        foreach cell $cells {
            set items [escal::char::midpoint_differences $library $results $cell]
            foreach pin [lsort -unique [lmap item $items {lindex $item 7}]] {
                set mine [lmap item $items {expr {[lindex $item 7] eq $pin ? $item : [continue]}}]
                set row [list $cell $pin $corner]
                foreach group $groups {
                    set largest [escal::char::largest_difference $mine [list $group]]
                    lappend row [expr {[llength $largest] ? [cell_of $largest] : "within $floor"}]
                }
                set largest [escal::char::largest_difference $mine]
                lappend row [expr {[llength $largest] ? [format %.2f [lindex $largest 5]] : "within $floor"}]
                lappend rows $row
            }
        }
        foreach hold [dict get $holds rows] {
            lappend hold_rows [list [dict get $hold cell] [dict get $hold pin] $corner [dict get $hold state] \
                [dict get $hold hold_ns] [dict get $hold delay_ns] \
                [dict get $hold longer_hold_ns] [dict get $hold longer_delay_ns] \
                [format %.3f [dict get $hold moved_pct]]]
        }
    }
    if {![llength $rows]} {
        error "no cell has midpoint results at [join $corners {, }]"
    }
    lassign [kit_rows $corners] kit_energy kit_capacitance

    set text ".. Generated by char/report.tcl (make lib) from the characteriser's results of\n"
    append text "   the run named below; edit the generator, not this file.\n\n"
    append text [results::title "Liberty between grid points" =] \n
    append text "Run: $run.\n\n"
    append text "The characteriser simulates the log-midpoint of every grid cell of the\n"
    append text "tables (slew and load each the geometric mean of their neighbours) on the\n"
    append text "netlist that ``signoff extract`` writes, at the same holds as the grid. Each\n"
    append text "figure is compared with the table as OpenSTA interpolates it, linearly in\n"
    append text "both index values between the four grid points around the midpoint. The\n"
    append text "specification's limit is 2 % of ngspice's figure, and a timing figure\n"
    append text "within $floor meets it whatever its share. Energy is the internal energy of\n"
    append text "the rise_power and fall_power tables.\n\n"
    append text [results::title "Counting" -] \n
    append text "Delays run from the input's 50 % to the output's 50 %, and transitions\n"
    append text "from 20 to 80 % of the output's swing, as in the kit's own Liberty; a\n"
    append text "shifter's input slew is given at the VDDL swing. The input is a ramp.\n\n"
    append text "An input's capacitance at a table point is the charge that the input\n"
    append text "takes from the start of its edge until the later of the ramp's end and\n"
    append text "the output's 50 % crossing, less its standing gate current over that\n"
    append text "time, over the input's swing. The pin's rise_capacitance and\n"
    append text "fall_capacitance are the means over every point of its table, named by\n"
    append text "the input's edge, and their ranges hold the least and the greatest, which\n"
    append text "OpenSTA takes as the early and late load. The capacitance is the mean of\n"
    append text "the two.\n\n"
    append text "Each supply with a voltage has its own internal_power group\n"
    append text "(``related_pg_pin``). Its internal energy is half of what the supply gives\n"
    append text "over both edges, each taken over 200 ns and four ramps from the edge's\n"
    append text "start, less the supply's standing current over the same time and, for the\n"
    append text "supply that charges the output, the load's C V^2. The rise_power and\n"
    append text "fall_power entries of a supply are therefore equal, and positive wherever\n"
    append text "the cell draws energy at all. VSS, which returns the charge of every\n"
    append text "supply, is not counted.\n\n"
    append text "The kit's own sg13g2_inv_1, as ``signoff extract`` writes it, is run through\n"
    append text "the same deck at every point of the kit's 7 x 7 table and compared with\n"
    append text "the kit's Liberty entries. The kit's heavier loads take tens to hundreds\n"
    append text "of fJ of C V^2 against an internal energy of about 2 fJ, so their entries\n"
    append text "are a small difference of two large figures. Within is the count within\n"
    append text "[format %g $escal::kit::within_pct] %, and Sign the count of entries of the other sign.\n\n"
    append text [results::list_table {Corner Table Within {Median (%)} {Largest (%)} Sign {Lightest load (%)}} $kit_energy] \n
    append text [results::list_table {Corner Figure {Kit (fF)} {ESCAL deck (fF)} {Difference (%)}} $kit_capacitance] \n
    append text [results::title "Largest difference at the midpoints" -] \n
    append text "Each entry is the largest difference in percent of ngspice's figure, with\n"
    append text "the midpoint where it occurs, for the arc from the input named. The last\n"
    append text "column is the arc's largest, and the largest over a cell's arcs is the\n"
    append text "figure of the specification row (``midpoint_CELL.largest_pct``).\n\n"
    append text [results::list_table [list Cell Input Corner {*}$groups Largest] $rows {8 6 10 12 12 12 12 12 12 8}] \n
    append text [results::title "Holds before the measured edges" -] \n
    append text "Each state of an arc's input is held before its measured edge (high\n"
    append text "before the input falls, low before it rises) for the least hold of a doubling series after which no\n"
    append text "longer hold moves that edge's delay by more than [format %g [expr {100 * $escal::char::hold_drift}]] %. The series runs at\n"
    append text "the table's first point, the smallest slew and load, where the delays are\n"
    append text "shortest. The moved column is the largest move by any longer hold in the\n"
    append text "series.\n\n"
    append text [results::list_table {Cell Input Corner State {Hold (ns)} {Delay (ns)} {Longer hold (ns)} {Delay (ns)} {Moved (%)}} \
        $hold_rows]
    return $text
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 3} {
        puts stderr "usage: tclsh char/report.tcl RUN_TEXT OUTPUT CORNER..."
        exit 2
    }
    lassign $argv run target
    if {[catch {escal::report::page $run [lrange $argv 2 end]} text]} {
        puts stderr "report: $text"
        exit 1
    }
    escal::char::write_text $target.part $text
    file rename -force $target.part $target
    puts "wrote $target"
}
