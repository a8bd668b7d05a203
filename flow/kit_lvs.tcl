namespace eval kit_lvs {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable block build/block
    variable work build/kit_lvs
    variable top ls_block
    variable swap {in_b in_c}
    variable limit 600
    variable usage {usage: tclsh flow/kit_lvs.tcl REPORT RUN CELL...
(from the repository root; RUN names the run for the report's first line, CELL every master of the block)}
}
source [file join $kit_lvs::root layout klayout_lvs.tcl]

# OpenROAD runs this same file to write the block's CDL
proc kit_lvs::write_block_cdl {} {
    read_db $::env(KIT_LVS_ODB)
    write_cdl -masters $::env(KIT_LVS_MASTERS) $::env(KIT_LVS_CDL)
}

proc kit_lvs::block_cdl {odb masters cdl} {
    variable root
    set log [file rootname $cdl].out
    file delete -force $cdl
    set ::env(KIT_LVS_ODB) $odb
    set ::env(KIT_LVS_MASTERS) $masters
    set ::env(KIT_LVS_CDL) $cdl
    set status [catch {exec timeout -k 10 300 openroad -exit -no_init -no_splash -threads 1 \
        [file join $root flow kit_lvs.tcl] >& $log}]
    unset ::env(KIT_LVS_ODB) ::env(KIT_LVS_MASTERS) ::env(KIT_LVS_CDL)
    if {$status || ![file isfile $cdl]} {
        error "openroad wrote no CDL of the block (see $log)"
    }
}

# the control: two nets exchanged on every instance of the top subcircuit,
# while its own port list stays as it was
proc kit_lvs::swap_nets {text top first second} {
    set inside 0
    set counts [dict create $first 0 $second 0]
    set output {}
    foreach line [klayout_lvs::join_continuations $text] {
        set words [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $words 0]]
        if {$keyword eq ".subckt"} {
            set inside [string equal -nocase [lindex $words 1] $top]
        } elseif {$keyword eq ".ends"} {
            set inside 0
        } elseif {$inside && [string match x* $keyword]} {
            set swapped [list [lindex $words 0]]
            foreach word [lrange $words 1 end] {
                if {[string equal -nocase $word $first]} {
                    set word $second
                    dict incr counts $first
                } elseif {[string equal -nocase $word $second]} {
                    set word $first
                    dict incr counts $second
                }
                lappend swapped $word
            }
            set line [join $swapped]
        }
        lappend output $line
    }
    dict for {net count} $counts {
        if {$count == 0} {
            error "no instance of $top connects to $net, so there is nothing to swap"
        }
    }
    return [join $output \n]
}

proc kit_lvs::schematics {cells} {
    variable block
    variable work
    variable top
    variable swap

    # masters
    file mkdir $work/masters
    set masters {}
    foreach cell $cells {
        klayout_lvs::deck_netlist build/netlist/$cell.spice $cell $work/masters/$cell.spice
        append masters [klayout_lvs::read_text $work/masters/$cell.spice] \n
    }
    klayout_lvs::write_text $work/masters.spice $masters

    # block
    block_cdl $block/6_final.odb $work/masters.spice $work/$top.cdl
    set cdl [klayout_lvs::read_text $work/$top.cdl]
    if {![regexp -nocase -line "^\\.subckt $top\\s" $cdl]} {
        error "$work/$top.cdl has no subcircuit $top"
    }
    klayout_lvs::write_text $work/$top.spice "$masters\n$cdl"
    klayout_lvs::write_text $work/${top}_swapped.spice "$masters\n[swap_nets $cdl $top {*}$swap]\n"
}

proc kit_lvs::top_labels {gds target} {
    variable root
    variable top
    klayout_lvs::run_tool 300 [file rootname $target].out $::env(PYTHON_EXE) \
        [file join $root flow top_labels.py] $gds $target $top
    set output [klayout_lvs::read_text [file rootname $target].out]
    if {![regexp -line {^removed ([0-9]+) labels below} $output -> removed]} {
        error "top_labels.py gave no count (see [file rootname $target].out)"
    }
    return $removed
}

# the deck's wall time and the verdict of its own log, then the exit status
# of lvs_verdict.py (0 match, 1 mismatch, 2 unreadable) and its line
proc kit_lvs::run_case {name layout schematic options} {
    variable root
    variable work
    variable top
    variable limit
    set python $::env(PYTHON_EXE)
    set deck [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech klayout tech lvs run_lvs.py]
    set run $work/$name

    file delete -force $run
    set start [clock milliseconds]
    if {[catch {klayout_lvs::run_tool $limit $work/$name.out $python $deck --layout=$layout \
            --netlist=$schematic --run_dir=$run --topcell=$top {*}$options} message]} {
        return [list [expr {([clock milliseconds] - $start) / 1000.0}] none 2 "deck failed: $message"]
    }
    set wall [expr {([clock milliseconds] - $start) / 1000.0}]

    set result $run/[file rootname [file tail $layout]]
    if {[catch {klayout_lvs::read_deck_log $result.log} logged]} {
        return [list $wall none 2 "unreadable: $logged"]
    }
    set lvsdb $result.lvsdb
    set status [catch {exec $python [file join $root flow lvs_verdict.py] $lvsdb $top 2>@1} output details]
    if {$status} {
        set code [dict get $details -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : 2}]
    }
    set line [lindex [split $output \n] 0]
    if {$status ni {0 1}} {
        set status 2
        set line "unreadable: [regsub {^lvs_verdict: } $line {}]"
    }
    return [list $wall $logged $status $line]
}

proc kit_lvs::main {arguments} {
    variable usage
    variable block
    variable work
    variable top
    variable swap

    set cells [lassign $arguments report revision]
    if {$report eq "" || $revision eq "" || [llength $cells] == 0} {
        puts stderr $usage
        exit 1
    }
    foreach variable {PDK_ROOT PYTHON_EXE} {
        if {![info exists ::env($variable)] || $::env($variable) eq ""} {
            puts "kit-lvs: $variable is not set"
            exit 1
        }
    }
    foreach tool [list $::env(PYTHON_EXE) openroad timeout] {
        if {[auto_execok $tool] eq ""} {
            puts "kit-lvs: $tool not found"
            exit 1
        }
    }
    foreach path [concat $block/6_final.odb $block/6_final.gds [lmap cell $cells {string cat build/netlist/$cell.spice}]] {
        if {![file isfile $path]} {
            puts "kit-lvs: missing $path"
            exit 1
        }
    }

    file delete -force $work
    file mkdir $work
    if {[catch {
        schematics $cells
        set removed [top_labels $block/6_final.gds $work/top_labels.gds]
    } message]} {
        puts "kit-lvs: $message"
        exit 1
    }

    set written $block/6_final.gds
    set labelled $work/top_labels.gds
    set plain $work/$top.spice
    set swapped $work/${top}_swapped.spice
    set strict --run_mode=flat
    set ignore {--run_mode=flat --ignore_top_ports_mismatch}
    set cases [list \
        a {top labels only} $labelled {as written} $plain $strict \
        b {as ORFS wrote it} $written {as written} $plain $ignore \
        c {as ORFS wrote it} $written "[join $swap { and }] swapped" $swapped $ignore \
        d {top labels only} $labelled "[join $swap { and }] swapped" $swapped $strict]

    set lines [list "# Generated by flow/kit_lvs.tcl ($revision)." \
        "# The top-label copy is $written with the $removed labels below $top removed." \
        [join {case layout schematic options wall_s deck verdict} \t]]
    set statuses {}
    set decks {}
    foreach {name layout_entry layout schematic_entry schematic options} $cases {
        lassign [run_case $name $layout $schematic $options] wall deck status verdict
        dict set statuses $name $status
        dict set decks $name $deck
        set line [join [list $name $layout_entry $schematic_entry $options [format %.1f $wall] $deck $verdict] \t]
        puts $line
        lappend lines $line
    }
    file mkdir [file dirname $report]
    klayout_lvs::write_text $report "[join $lines \n]\n"

    set faults {}
    dict for {name status} $statuses {
        if {$status == 2} {
            lappend faults "case $name could not be read"
        }
    }
    # in strict mode the deck and lvs_verdict.py apply the same port check
    foreach name {a d} {
        set verdict [lindex {match mismatch} [dict get $statuses $name]]
        if {$verdict ne "" && [dict get $decks $name] ne $verdict} {
            lappend faults "case $name: the deck's log says [dict get $decks $name] and lvs_verdict.py $verdict"
        }
    }
    if {[dict get $statuses a] == 1} {
        lappend faults "case a does not match"
    }
    if {[dict get $statuses d] == 0} {
        lappend faults "case d matches a schematic with [join $swap { and }] swapped"
    }
    if {[llength $faults] > 0} {
        puts "kit-lvs fail: [join $faults {; }] (see $report)"
        exit 1
    }
    puts "kit-lvs pass: case a matches and case d does not (see $report)"
    exit 0
}

if {[info commands write_cdl] ne ""} {
    kit_lvs::write_block_cdl
} elseif {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    kit_lvs::main $::argv
}
