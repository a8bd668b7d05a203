source layout/template.tcl

escal::begin tap_1 1 2 {VDD VSS} {CORE WELLTAP}
escal::rails
escal::nwell_band
escal::psd_band 0
escal::rail_tap ntap 1 0 $escal::cell_width
escal::rail_tap ptap 0 0 $escal::cell_width
escal::finish
