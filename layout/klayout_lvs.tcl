namespace eval klayout_lvs {
    variable here [file dirname [file normalize [info script]]]
    variable tap tap_1
    variable limit 300
    variable mos_models {sg13_lv_nmos sg13_lv_pmos sg13_hv_nmos sg13_hv_pmos}
    variable usage {usage: tclsh layout/klayout_lvs.tcl CELL ?--filler NAME? ?--netlist PATH? ?--work DIR? ?--deck PATH? ?--timeout SECONDS?}
}

proc klayout_lvs::read_text {path} {
    if {![file isfile $path]} {
        error "missing $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc klayout_lvs::write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# SPICE lines with their + continuations joined
proc klayout_lvs::join_continuations {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[string match +* $line] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string trimleft [string range $line 1 end]]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# schematic netlist for the deck
#
# xschem writes kit transistors as subcircuit calls (XM1 ... sg13_lv_nmos),
# which the deck's reader takes for empty subcircuits, so the devices would
# vanish from the schematic side.  They are rewritten as M elements.
proc klayout_lvs::deck_netlist {source cell target} {
    variable mos_models
    set lines [join_continuations [read_text $source]]

    set ports {}
    set found 0
    set output {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".end"} {
            continue
        }
        if {$first eq ".subckt" && [string equal -nocase [lindex $words 1] $cell]} {
            if {$found} {
                error "$source defines $cell twice"
            }
            set found 1
            foreach word [lrange $words 2 end] {
                if {[string first = $word] >= 0} {
                    break
                }
                lappend ports $word
            }
        }
        if {[string match x* $first]} {
            set model {}
            foreach word [lrange $words 1 end] {
                if {[string first = $word] < 0} {
                    set model [string tolower $word]
                }
            }
            if {$model in $mos_models} {
                set line "M[string range [string trimleft $line] 1 end]"
            }
        }
        lappend output $line
    }
    if {!$found} {
        error "$source has no .subckt $cell line"
    }
    if {[llength $ports] == 0} {
        error "$source: subcircuit $cell has no ports"
    }
    write_text $target "[join $output \n]\n"
    return $ports
}

# A filler holds no device, so the schematic leaves it out. Its rails and
# well only join the tap's to the cell's.
proc klayout_lvs::wrapper_netlist {path cell ports tap tap_ports rows filler} {
    set text "* $cell with $rows $tap abutted on its left edge"
    if {$filler ne ""} {
        append text ", $filler between them"
    }
    append text "\n"
    append text ".include $cell.spice\n"
    append text ".include $tap.spice\n\n"
    append text ".subckt ${cell}_tapped [join $ports]\n"
    append text "Xcell [join $ports] $cell\n"
    for {set row 0} {$row < $rows} {incr row} {
        append text "Xtap$row [join $tap_ports] $tap\n"
    }
    append text ".ends\n"
    write_text $path $text
}

# lvsdb reader

proc klayout_lvs::parse_lvsdb {text} {
    set pattern {#[^\n]*|[()]|'(?:[^'\\]|\\.)*'|"(?:[^"\\]|\\.)*"|[^\s,()'"#]+|\S}
    set spans [regexp -all -inline -indices -- $pattern $text]
    if {[string range $text {*}[lindex $spans 0]] ne "#%lvsdb-klayout"} {
        error "no #%lvsdb-klayout header"
    }

    # nodes are {node KEY CHILDREN}, words are {word TEXT}; a word joined to
    # the bracket that follows it is that section's key
    set stack {}
    set children {}
    set word_end -2
    foreach span $spans {
        lassign $span start end
        set token [string range $text $start $end]
        switch -glob -- $token {
            #* {
                continue
            }
            ( {
                set key {}
                if {$word_end == $start - 1} {
                    set key [lindex $children end 1]
                    set children [lrange $children 0 end-1]
                }
                lappend stack [list $key $children]
                set children {}
            }
            ) {
                if {[llength $stack] == 0} {
                    error "unbalanced ')'"
                }
                lassign [lindex $stack end] key parent
                set stack [lrange $stack 0 end-1]
                lappend parent [list node $key $children]
                set children $parent
            }
            '* - \"* {
                if {[string length $token] < 2 || [string index $token end] ne [string index $token 0]} {
                    error "unterminated string $token"
                }
                lappend children [list word [subst -nocommands -novariables [string range $token 1 end-1]]]
            }
            default {
                lappend children [list word $token]
                set word_end $end
            }
        }
    }
    if {[llength $stack] > 0} {
        error "unbalanced '(', the file ends inside [llength $stack] open sections"
    }
    return $children
}

proc klayout_lvs::status_of {word} {
    set statuses {0 mismatch mismatch mismatch 1 match match match X nomatch nomatch nomatch W warning warning warning S skipped skipped skipped}
    if {[dict exists $statuses $word]} {
        return [dict get $statuses $word]
    }
    return {}
}

proc klayout_lvs::describe {item} {
    if {[lindex $item 0] eq "word"} {
        return [lindex $item 1]
    }
    if {[llength [lindex $item 2]] == 0} {
        return "(none)"
    }
    error "a name was expected"
}

proc klayout_lvs::read_log_entries {node circuit} {
    set errors {}
    foreach entry [lindex $node 2] {
        lassign $entry kind key children
        if {$kind ne "node" || $key ni {M entry}} {
            error "circuit $circuit: unexpected item in its log"
        }
        lassign [lindex $children 0] level_kind level
        if {$level_kind ne "word"} {
            error "circuit $circuit: log entry without a level"
        }
        set message {}
        foreach child [lrange $children 1 end] {
            if {[lindex $child 0] eq "node" && [lindex $child 1] in {B description}} {
                set message [lindex $child 2 0 1]
            }
        }
        switch -- $level {
            I - info - W - warning {}
            E - error {
                lappend errors "$circuit: $message"
            }
            default {
                error "circuit $circuit: log entry of unknown level '$level'"
            }
        }
    }
    return $errors
}

proc klayout_lvs::read_pairs {node circuit} {
    set counts {mismatch 0 nomatch 0 skipped 0}
    foreach pair [lindex $node 2] {
        lassign $pair kind key children
        if {$kind ne "node" || $key ni {P D X N pin device circuit net} || [llength $children] < 2} {
            error "circuit $circuit: unexpected item in its cross-reference"
        }
        foreach child [lrange $children 2 end] {
            if {[lindex $child 0] ne "word"} {
                continue
            }
            set status [status_of [lindex $child 1]]
            if {$status eq ""} {
                error "circuit $circuit: unknown status '[lindex $child 1]'"
            }
            if {[dict exists $counts $status]} {
                dict incr counts $status
            }
        }
    }
    return $counts
}

# The verdict is match or mismatch, with the reasons for a mismatch.  A file
# that cannot be read or parsed, or that holds anything unexpected in its
# cross-reference part, raises an error instead.
proc klayout_lvs::read_lvsdb {path top} {
    set tree [parse_lvsdb [read_text $path]]

    set xrefs {}
    foreach item $tree {
        lassign $item kind key children
        if {$kind ne "node" || $key ni {J layout H reference Z xref V version B description}} {
            error "unexpected [expr {$kind eq "word" ? "word '$key'" : "section '$key'"}] at top level"
        }
        if {$key in {Z xref}} {
            lappend xrefs $children
        }
    }
    if {[llength $xrefs] != 1} {
        error "[llength $xrefs] cross-reference sections instead of one"
    }

    set reasons {}
    set compared 0
    set top_seen 0
    foreach circuit [lindex $xrefs 0] {
        lassign $circuit kind key children
        if {$kind eq "node" && $key in {L log}} {
            lappend reasons {*}[read_log_entries $circuit comparison]
            continue
        }
        if {$kind ne "node" || $key ni {X circuit} || [llength $children] < 2} {
            error "unexpected item in the cross-reference section"
        }
        incr compared
        set layout [describe [lindex $children 0]]
        set schematic [describe [lindex $children 1]]
        set name "$layout/$schematic"
        set status {}
        foreach child [lrange $children 2 end] {
            lassign $child child_kind child_key
            if {$child_kind eq "word"} {
                if {$status ne "" || [status_of $child_key] eq ""} {
                    error "circuit $name: unexpected word '$child_key'"
                }
                set status [status_of $child_key]
            } elseif {$child_key in {L log}} {
                lappend reasons {*}[read_log_entries $child $name]
            } elseif {$child_key in {Z xref}} {
                dict for {kind count} [read_pairs $child $name] {
                    if {$count > 0} {
                        lappend reasons "$name: $count pairs with status $kind"
                    }
                }
            } elseif {$child_key ni {B description}} {
                error "circuit $name: unexpected section '$child_key'"
            }
        }
        if {$status eq ""} {
            error "circuit $name has no status"
        }
        if {$layout eq "(none)" || $schematic eq "(none)"} {
            lappend reasons "circuit $name has no counterpart"
        } elseif {$status ne "match"} {
            lappend reasons "circuit $name: $status"
        }
        if {[string equal -nocase $layout $top] && [string equal -nocase $schematic $top]} {
            set top_seen 1
        }
    }
    if {$compared == 0} {
        lappend reasons "the deck compared no circuit (a cell without devices drops out of the comparison)"
    } elseif {!$top_seen} {
        lappend reasons "no comparison of $top"
    }
    return [dict create verdict [expr {[llength $reasons] == 0 ? "match" : "mismatch"}] reasons $reasons]
}

# deck log reader

proc klayout_lvs::read_deck_log {path} {
    set text [read_text $path]
    set match [regexp -line {INFO : Congratulations! Netlists match\.$} $text]
    set mismatch [regexp -line {ERROR : Netlists don't match$} $text]
    if {$match && !$mismatch} {
        return match
    }
    if {$mismatch && !$match} {
        return mismatch
    }
    error "no single verdict in $path"
}

proc klayout_lvs::judge {lvsdb log top} {
    if {![file isfile $lvsdb]} {
        error "no result, the deck wrote no $lvsdb"
    }
    if {[catch {read_lvsdb $lvsdb $top} result]} {
        error "cannot read $lvsdb: $result"
    }
    if {[dict get $result verdict] ne "match"} {
        error "netlists do not match: [join [lrange [dict get $result reasons] 0 4] {; }]"
    }
    if {[read_deck_log $log] ne "match"} {
        error "netlists do not match: the deck log says so although $lvsdb records a match"
    }
    return match
}

proc klayout_lvs::run_tool {limit output args} {
    if {[catch {exec timeout -k 10 $limit {*}$args >& $output} message options]} {
        set code [dict get $options -errorcode]
        switch -- [lindex $code 0] {
            CHILDSTATUS {
                set status [lindex $code 2]
                if {$status in {124 137}} {
                    error "[file tail [lindex $args 1]] timed out after $limit s"
                }
                error "[file tail [lindex $args 1]] exited with status $status (see $output)"
            }
            CHILDKILLED {
                error "[file tail [lindex $args 1]] was killed by [lindex $code 2]"
            }
            default {
                error "cannot run [lindex $args 1]: $message"
            }
        }
    }
}

proc klayout_lvs::run {cell options} {
    variable here
    variable tap
    set netlist [dict get $options netlist]
    set work [dict get $options work]
    set deck [dict get $options deck]
    set limit [dict get $options timeout]
    set filler [dict get $options filler]

    # tools
    foreach variable {PDK_ROOT PYTHON_EXE} {
        if {![info exists ::env($variable)] || $::env($variable) eq ""} {
            error "$variable is not set"
        }
    }
    set python $::env(PYTHON_EXE)
    if {$deck eq ""} {
        set deck [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech klayout tech lvs run_lvs.py]
    }
    foreach tool [list $python klayout timeout] {
        if {[auto_execok $tool] eq ""} {
            error "$tool not found"
        }
    }

    # inputs
    set gds build/gds/$cell.gds
    set tap_gds build/gds/$tap.gds
    set tap_netlist build/netlist/$tap.spice
    set inputs [list $deck $gds $netlist]
    if {$cell ne $tap} {
        lappend inputs $tap_gds $tap_netlist
    }
    if {$filler ne ""} {
        if {$cell eq $tap} {
            error "a filler goes between $tap and a cell, not beside $tap alone"
        }
        lappend inputs build/gds/$filler.gds
    }
    foreach path $inputs {
        if {![file isfile $path]} {
            error "missing $path"
        }
    }

    # fresh work folder
    file mkdir $work
    set run $work/run
    file delete -force $run $work/${cell}_tapped.gds $work/${cell}_tapped.spice $work/deck.out

    # layout and schematic
    set ports [deck_netlist $netlist $cell $work/$cell.spice]
    if {$cell eq $tap} {
        set top $cell
        set layout $gds
        set schematic $work/$cell.spice
    } else {
        set top ${cell}_tapped
        set layout $work/$top.gds
        set schematic $work/$top.spice
        set tap_ports [deck_netlist $tap_netlist $tap $work/$tap.spice]
        set columns {}
        if {$filler ne ""} {
            set columns [list --filler $filler build/gds/$filler.gds]
        }
        run_tool 120 $work/abut_tap.out $python [file join $here abut_tap.py] $cell $gds $tap_gds $layout {*}$columns
        if {![regexp -line {^rows ([0-9]+)$} [read_text $work/abut_tap.out] -> rows] || $rows < 1} {
            error "abut_tap.py gave no row count (see $work/abut_tap.out)"
        }
        wrapper_netlist $schematic $cell $ports $tap $tap_ports $rows $filler
    }

    # deck
    run_tool $limit $work/deck.out $python $deck --layout=$layout --netlist=$schematic \
        --run_dir=$run --topcell=$top
    return [judge $run/$top.lvsdb $run/$top.log $top]
}

proc klayout_lvs::main {arguments} {
    variable usage
    variable limit
    set cell {}
    set options [dict create filler {} netlist {} work {} deck {} timeout $limit]
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments argument]
        switch -- $argument {
            --filler - --netlist - --work - --deck - --timeout {
                if {[llength $arguments] == 0} {
                    puts stderr $usage
                    exit 1
                }
                set arguments [lassign $arguments value]
                dict set options [string range $argument 2 end] $value
            }
            default {
                if {[string match -* $argument] || $cell ne ""} {
                    puts stderr $usage
                    exit 1
                }
                set cell $argument
            }
        }
    }
    set seconds [dict get $options timeout]
    if {$cell eq "" || ![string is integer -strict $seconds] || $seconds < 1} {
        puts stderr $usage
        exit 1
    }
    if {[dict get $options netlist] eq ""} {
        dict set options netlist build/netlist/$cell.spice
    }
    set name $cell
    set folder $cell
    if {[dict get $options filler] ne ""} {
        append name " with [dict get $options filler]"
        append folder _[dict get $options filler]
    }
    if {[dict get $options work] eq ""} {
        dict set options work build/lvs/$folder
    }

    if {[catch {run $cell $options} result]} {
        puts "klayout-lvs $name: $result"
        exit 1
    }
    if {$result ne "match"} {
        puts "klayout-lvs $name: unexpected verdict '$result'"
        exit 1
    }
    puts "klayout-lvs $name: match"
    exit 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    klayout_lvs::main $::argv
}
