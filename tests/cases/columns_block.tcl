set platform $env(FLOW_HOME)/platforms/ihp-sg13g2/lef
read_lef $platform/sg13g2_tech.lef
read_lef $platform/sg13g2_stdcell.lef
read_lef $env(LEF)
read_def $env(DEF)

if {[info exists env(ODB)]} {
    write_db $env(ODB)
    exit 0
}

# the procs alone, without the script's own read and exit
namespace eval escal::columns {
    variable procs_only 1
}
source $env(SCRIPT)
exit [escal::columns::run [ord::get_db_block] $env(TAP)]
