namespace eval escal::netlist {
    variable usage "usage: NETLIST_ODB=1_synth.odb CHECK_ODB=6_final.odb PHYSICAL_CELLS='tap_1 fill_1' openroad -exit -no_init -no_splash -threads 1 flow/check_netlist.tcl
(openroad passes no arguments to its script, so the databases are named by NETLIST_ODB and CHECK_ODB)"
}

proc escal::netlist::open_block {path} {
    if {![file isfile $path]} {
        error "missing database $path"
    }
    set database [odb::dbDatabase_create]
    if {[catch {odb::read_db $database $path} message]} {
        error "cannot read $path: $message"
    }
    set chip [$database getChip]
    if {$chip eq "NULL" || [$chip getBlock] eq "NULL"} {
        error "$path holds no block"
    }
    return [$chip getBlock]
}

proc escal::netlist::masters {block} {
    set found {}
    foreach inst [$block getInsts] {
        dict set found [$inst getName] [[$inst getMaster] getName]
    }
    return $found
}

# Every instance of the netlist must reach the routed block under its own
# master, and the flow may add only physical cells (taps and fillers). A
# resizer that swaps a cell keeps its instance name, so names alone would
# miss it.
proc escal::netlist::compare {netlist final physical} {
    set before [masters $netlist]
    set after [masters $final]
    if {![dict size $before]} {
        error "the netlist holds no instance, so there is nothing to compare"
    }
    set faults {}
    dict for {name master} $before {
        if {![dict exists $after $name]} {
            lappend faults "$name ($master) is missing from the routed block"
        } elseif {[dict get $after $name] ne $master} {
            lappend faults "$name was $master and is [dict get $after $name] in the routed block"
        }
    }
    set added {}
    dict for {name master} $after {
        if {[dict exists $before $name]} {
            continue
        }
        if {$master in $physical} {
            dict incr added $master
        } else {
            lappend faults "$name ($master) was added by the flow"
        }
    }
    list [dict size $before] $added $faults
}

proc escal::netlist::run {netlist final physical} {
    if {[catch {compare $netlist $final $physical} result]} {
        puts "netlist fail: $result"
        return 1
    }
    lassign $result kept added faults
    foreach fault $faults {
        puts "netlist: $fault"
    }
    set physical_count [tcl::mathop::+ 0 {*}[dict values $added]]
    if {[llength $faults]} {
        puts "netlist fail: [llength $faults] of $kept instances changed or added"
        return 1
    }
    puts "netlist pass: $kept instances kept their masters; the flow added $physical_count physical cells ([join [lmap {master count} [lsort -stride 2 $added] {list $master $count}] {, }])"
    return 0
}

if {![info exists escal::netlist::procs_only]} {
    foreach name {NETLIST_ODB CHECK_ODB PHYSICAL_CELLS} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            puts $escal::netlist::usage
            exit 2
        }
    }
    if {[catch {
        set status [escal::netlist::run [escal::netlist::open_block $::env(NETLIST_ODB)] \
            [escal::netlist::open_block $::env(CHECK_ODB)] $::env(PHYSICAL_CELLS)]
    } message]} {
        puts "netlist fail: $message"
        exit 1
    }
    exit $status
}
