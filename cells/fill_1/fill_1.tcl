source layout/template.tcl

escal::begin fill_1 1 1 {VDD VSS} {CORE SPACER}
escal::rails
escal::nwell_band
escal::psd_band 0
escal::finish
