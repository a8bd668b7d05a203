* three inverters with 100 fF on the node after the first
.subckt char_cap_inverter A X VDD VSS
xm1 first A VSS VSS sg13_lv_nmos w=1u l=0.13u
xm2 first A VDD VDD sg13_lv_pmos w=2u l=0.13u
xm3 second first VSS VSS sg13_lv_nmos w=1u l=0.13u
xm4 second first VDD VDD sg13_lv_pmos w=2u l=0.13u
xm5 X second VSS VSS sg13_lv_nmos w=1u l=0.13u
xm6 X second VDD VDD sg13_lv_pmos w=2u l=0.13u
cfirst first VSS 100f
.ends
