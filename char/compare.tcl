# usage: tclsh char/compare.tcl REFERENCE.lib OURS.lib
# exits 1 when an entry disagrees or either file holds an entry the other lacks

set here [file dirname [file normalize [info script]]]
foreach part {spice liberty} {
    source [file join $here $part.tcl]
}

namespace eval escal::compare {
    variable share_pct 0.1
    # below these the solver's tolerances decide (ns, pF and pJ); leakage
    # takes the share alone
    variable floors {time 1e-4 capacitance 1e-5 energy 1e-5 leakage 0}
    variable kinds {
        cell_rise time cell_fall time rise_transition time fall_transition time
        rise_power energy fall_power energy
        capacitance capacitance rise_capacitance capacitance fall_capacitance capacitance
        rise_capacitance_range capacitance fall_capacitance_range capacitance
        cell_leakage_power leakage leakage_power leakage
    }
}

# The kind of an entry's group or attribute: time, capacitance, energy or
# leakage.
proc escal::compare::kind {group} {
    variable kinds
    if {![dict exists $kinds $group]} {
        error "no kind of entry is known for $group"
    }
    return [dict get $kinds $group]
}

# One entry against its reference: the difference, its share of the
# reference in percent, and whether it agrees.
proc escal::compare::agrees {kind ours reference} {
    variable share_pct
    variable floors
    if {![dict exists $floors $kind]} {
        error "no floor is known for entries of kind '$kind'"
    }
    if {![string is double -strict $ours] || ![string is double -strict $reference]} {
        error "'$ours' against '$reference' is no pair of numbers"
    }
    set difference [expr {$ours - $reference}]
    if {$reference == 0} {
        set percent [expr {$difference == 0 ? 0.0 : Inf}]
    } else {
        set percent [expr {100.0 * abs($difference) / abs($reference)}]
    }
    set holds [expr {$percent <= $share_pct || abs($difference) <= [dict get $floors $kind]}]
    return [list $difference $percent $holds]
}

# Every measured entry of a Liberty file, by a key that names it: each
# value of each timing and energy table, each input's capacitances and
# their ranges' ends, and each cell's leakage. Each entry holds its kind
# and value. A table's key holds its axes' values, so a table on other
# axes has other keys.
proc escal::compare::entries {path} {
    set library [escal::char::read_liberty $path]
    set found {}
    foreach cell [escal::char::groups $library cell] {
        set name [lindex $cell 2 0]
        foreach item [lindex $cell 3] {
            if {[lrange $item 0 1] eq {attribute cell_leakage_power}} {
                add found [list $name cell_leakage_power] leakage [lindex $item 2]
            }
        }
        foreach group [escal::char::groups $cell leakage_power] {
            set when [expr {[catch {escal::char::attribute $group when} condition] ? "" : $condition}]
            add found [list $name leakage_power $when] leakage [escal::char::attribute $group value]
        }
        foreach pin [escal::char::groups $cell pin] {
            set pin_name [lindex $pin 2 0]
            foreach item [lindex $pin 3] {
                lassign $item type attribute value
                if {$type ne "attribute" || ![string match *capacitance* $attribute] || $attribute eq "max_capacitance"} {
                    continue
                }
                if {[string match *_range $attribute]} {
                    if {[llength $value] != 2} {
                        error "$path: $name $pin_name's $attribute is '$value', not two numbers"
                    }
                    foreach end {low high} number $value {
                        add found [list $name $pin_name $attribute $end] [kind $attribute] $number
                    }
                } else {
                    add found [list $name $pin_name $attribute] [kind $attribute] $value
                }
            }
            foreach arc_kind {timing internal_power} {
                foreach arc [escal::char::groups $pin $arc_kind] {
                    set related [escal::char::attribute $arc related_pin]
                    set supply [expr {$arc_kind eq "internal_power" ? [escal::char::attribute $arc related_pg_pin] : ""}]
                    foreach table [lindex $arc 3] {
                        if {[lindex $table 0] ne "group"} {
                            continue
                        }
                        set group [lindex $table 1]
                        set kind [kind $group]
                        lassign [escal::char::table_axes $library $table] slews loads
                        set rows [lmap row [escal::char::attribute $table values] {escal::char::split_numbers $row}]
                        if {[llength $rows] != [llength $slews]} {
                            error "$path: $name $pin_name $group from $related has [llength $rows] rows for [llength $slews] slews"
                        }
                        foreach slew $slews row $rows {
                            if {[llength $row] != [llength $loads]} {
                                error "$path: $name $pin_name $group from $related has a row of [llength $row] for [llength $loads] loads"
                            }
                            foreach load $loads value $row {
                                add found [list $name $pin_name $related $supply $group $slew $load] $kind $value
                            }
                        }
                    }
                }
            }
        }
    }
    if {![dict size $found]} {
        error "$path holds no entry to compare"
    }
    return $found
}

proc escal::compare::add {foundName key kind value} {
    upvar 1 $foundName found
    if {[dict exists $found $key]} {
        error "two entries $key"
    }
    if {![string is double -strict $value]} {
        error "entry $key is '$value', no number"
    }
    dict set found $key [list $kind $value]
}

# Every entry of ours against the reference's. Returns, for each kind, the
# entry with the largest share (key, reference, ours, difference, percent,
# holds), the count of entries and the count that disagree; and the keys
# that only one file holds.
proc escal::compare::compare {reference ours} {
    set summary {}
    set only {}
    dict for {key entry} $reference {
        if {![dict exists $ours $key]} {
            lappend only [list reference $key]
            continue
        }
        lassign $entry kind theirs
        lassign [dict get $ours $key] our_kind mine
        if {$our_kind ne $kind} {
            error "$key is $kind in one file and $our_kind in the other"
        }
        lassign [agrees $kind $mine $theirs] difference percent holds
        if {![dict exists $summary $kind]} {
            dict set summary $kind [dict create count 0 misses 0 largest {}]
        }
        dict with summary $kind {
            incr count
            incr misses [expr {!$holds}]
            # a miss outranks any entry that agrees, then the larger share
            set rank [list [expr {!$holds}] $percent]
            if {![llength $largest] || [lindex $rank 0] > [lindex $largest 6 0]
                    || ([lindex $rank 0] == [lindex $largest 6 0] && $percent > [lindex $largest 6 1])} {
                set largest [list $key $theirs $mine $difference $percent $holds $rank]
            }
        }
    }
    dict for {key entry} $ours {
        if {![dict exists $reference $key]} {
            lappend only [list ours $key]
        }
    }
    return [list $summary $only]
}

# The report's lines and whether every entry agrees.
proc escal::compare::report {reference_path ours_path} {
    variable share_pct
    variable floors
    lassign [compare [entries $reference_path] [entries $ours_path]] summary only
    set lines [list "reference [file tail $reference_path]" "rebuilt [file tail $ours_path]" \
        "limit $share_pct % or the floor ([join [lmap {kind floor} $floors {expr {$floor > 0 ? "$kind $floor" : [continue]}}] {, }])"]
    set passed 1
    foreach kind [lsort [dict keys $summary]] {
        dict with summary $kind {
            lassign $largest key theirs mine difference percent holds
            lappend lines [format "%-12s %6d entries, %d disagree; largest %.4f %% (%s against %s) at %s" \
                $kind $count $misses $percent [escal::char::number $mine] [escal::char::number $theirs] $key]
            if {$misses} {
                set passed 0
            }
        }
    }
    foreach item $only {
        lassign $item side key
        lappend lines "only in the [expr {$side eq "ours" ? "rebuilt" : "reference"}] file: $key"
        set passed 0
    }
    lappend lines [expr {$passed ? "AGREE" : "DISAGREE"}]
    return [list $lines $passed]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh char/compare.tcl REFERENCE.lib OURS.lib"
        exit 2
    }
    if {[catch {escal::compare::report {*}$argv} result]} {
        puts stderr "compare: $result"
        exit 1
    }
    lassign $result lines passed
    puts [join $lines \n]
    exit [expr {!$passed}]
}
