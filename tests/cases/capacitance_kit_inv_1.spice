* a stand-in for the kit's sg13g2_inv_1 as signoff extracts it: the devices
* of capacitance_inv_1.spice under the kit cell's name and port order
.subckt sg13g2_inv_1 Y A VDD VSS
xn Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
xp Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends
