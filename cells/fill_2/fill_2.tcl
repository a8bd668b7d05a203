source layout/template.tcl

escal::begin fill_2 1 2 {VDD VSS} {CORE SPACER}
escal::rails
escal::nwell_band
escal::psd_band 0
escal::finish
