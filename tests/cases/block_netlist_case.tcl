# Builds a netlist block and a routed block in two databases from the
# instance lists in NETLIST and FINAL (name master pairs), then runs the
# check on them. An empty WRITE writes nothing; a path writes the final
# database there and stops.
set platform $env(FLOW_HOME)/platforms/ihp-sg13g2/lef

proc block_of {name instances} {
    global platform env
    set database [odb::dbDatabase_create]
    odb::read_lef $database $platform/sg13g2_tech.lef
    odb::read_lef $database $platform/sg13g2_stdcell.lef
    odb::read_lef $database $env(LEF)
    set chip [odb::dbChip_create $database [$database getTech]]
    set block [odb::dbBlock_create $chip $name]
    foreach {instance master} $instances {
        set found [$database findMaster $master]
        if {$found eq "NULL"} {
            error "no master $master"
        }
        odb::dbInst_create $block $found $instance
    }
    return $block
}

set netlist [block_of ls_block $env(NETLIST)]
set final [block_of ls_block $env(FINAL)]
if {[info exists env(WRITE)] && $env(WRITE) ne ""} {
    odb::write_db [$final getDataBase] $env(WRITE)
    odb::write_db [$netlist getDataBase] $env(WRITE).netlist
    exit 0
}

namespace eval escal::netlist {
    variable procs_only 1
}
source $env(SCRIPT)
exit [escal::netlist::run $netlist $final $env(PHYSICAL_CELLS)]
