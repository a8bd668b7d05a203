source layout/template.tcl

escal::begin fill_4 1 4 {VDD VSS} {CORE SPACER}
escal::rails
escal::nwell_band
escal::psd_band 0
escal::finish
