set here [file dirname [file normalize [info script]]]
foreach part {spice cells measure liberty} {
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

proc escal::char::characterise {corner_name cells} {
    variable config
    variable lef
    variable extracted
    variable work
    variable output
    variable slews
    variable loads
    variable simulator

    check_grid $slews $loads
    set corner [corner $config $corner_name]
    set target [file join $output [library_name $corner].lib]
    file delete $target
    set areas [sizes $lef]

    # one run folder a table point
    set runs {}
    set folders {}
    set supplies {}
    set leaks {}
    foreach name $cells {
        if {![dict exists $areas $name]} {
            error "$name has no macro in $lef"
        }
        if {[physical $name]} {
            continue
        }
        set netlist [file join $extracted $name.spice]
        set ports [subckt_ports $netlist $name]
        dict set supplies $name [cell_supplies $name $ports]
        set folder [file normalize [file join $work $corner_name $name leakage]]
        file delete -force $folder
        run_folder $folder [leakage_deck $name $corner $netlist $ports]
        dict set leaks $name [list $ports $folder]
        lappend folders $folder
        foreach slew $slews {
            foreach load $loads {
                set folder [file normalize [file join $work $corner_name $name s${slew}_l$load]]
                file delete -force $folder
                run_folder $folder [timing_deck $name $corner $netlist $ports $slew $load]
                lappend runs [list $name $ports $slew $load $folder]
                lappend folders $folder
            }
        }
    }
    run_all $folders $simulator

    set grids {}
    foreach run $runs {
        lassign $run name ports slew load folder
        check_settled $name $corner $slew $load [measures $folder {out_set out_low out_high}]
        set values [measures $folder [measure_names $name $ports]]
        dict set grids $name "$slew $load" [timing_figures $name $corner $ports $slew $load $values]
    }
    set leakages {}
    dict for {name run} $leaks {
        lassign $run ports folder
        dict set leakages $name [leakage_figures $name $corner $ports \
            [measures $folder [leakage_names $name $ports]]]
    }

    set parts [list [liberty_header $corner]]
    foreach name $cells {
        if {[physical $name]} {
            lappend parts [physical_cell $name [dict get $areas $name]]
        } else {
            lappend parts [shifter_cell $name [dict get $areas $name] [dict get $supplies $name] \
                [dict get $grids $name] [dict get $leakages $name]]
        }
    }
    lappend parts "\}"

    # written whole or not at all
    file mkdir $output
    write_text $target.part "[join $parts \n]\n"
    file rename -force $target.part $target
    return $target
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
