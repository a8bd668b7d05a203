set kit [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lef]
read_lef [file join $kit sg13g2_tech.lef]
read_lef [file join $kit sg13g2_stdcell.lef]
read_lef $env(LEF)

set lib [[ord::get_db] findLib [file rootname [file tail $env(LEF)]]]
if {$lib eq "NULL" || $lib eq ""} {
    puts stderr "no library read from $env(LEF)"
    exit 1
}
foreach master [$lib getMasters] {
    puts "size [$master getName] [ord::dbu_to_microns [$master getWidth]] [ord::dbu_to_microns [$master getHeight]]"
}
exit 0
