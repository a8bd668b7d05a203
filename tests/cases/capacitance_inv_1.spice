* inv_1 drawn as the schematic gives it, with no parasitics
.subckt inv_1 A Y VDD VSS
xn Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
xp Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends
