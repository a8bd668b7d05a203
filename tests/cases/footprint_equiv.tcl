# OpenROAD's resizer reports on a block of both shifters, read with the kit's
# typical cells as a block flow reads them. LIBERTY names the ESCAL file.
set kit $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
read_lef $kit/lef/sg13g2_tech.lef
read_lef $kit/lef/sg13g2_stdcell.lef
read_lef $env(LEF)
read_liberty $kit/lib/sg13g2_stdcell_typ_1p20V_25C.lib
read_liberty $env(LIBERTY)
read_verilog $env(CASES)/footprint_block.v
link_design footprint_block

# by footprint, dont_use cells included, and by function, dont_use cells left out
foreach cell {ls_cc_1 ls_dl_1} {
    puts "== footprint $cell"
    report_equiv_cells -match_cell_footprint -all [get_lib_cells */$cell]
    puts "== usable $cell"
    report_equiv_cells [get_lib_cells */$cell]
}
puts "== buffers"
report_buffers
puts "== end"
