* two inverters with 100 fF on the node between them
.subckt char_cap_buffer A X VDD VSS
xm1 mid A VSS VSS sg13_lv_nmos w=1u l=0.13u
xm2 mid A VDD VDD sg13_lv_pmos w=2u l=0.13u
xm3 X mid VSS VSS sg13_lv_nmos w=1u l=0.13u
xm4 X mid VDD VDD sg13_lv_pmos w=2u l=0.13u
cmid mid VSS 100f
.ends
