* cells with the ports of iso_lo_1 and ls_cc_1 and known behaviour, for the
* isolation and clamp bench tests; tanh steps keep the transient smooth

* VDD current of leak_ohms plus in_siemens times v(IN); OUT a share of VDD
* and of IN, with out_middle more while IN lies between 30 and 70 % of VDD
.subckt iso_lo_1 IN ISO OUT VDD VSS
r_leak VDD VSS {leak_ohms}
g_in VDD VSS IN VSS {in_siemens}
b_out OUT VSS v = {out_base}*v(VDD) + {out_slope}*v(IN)
+ + {out_middle}*v(VDD)*0.5*(tanh((v(IN) - 0.3*v(VDD))/0.01) - tanh((v(IN) - 0.7*v(VDD))/0.01))
.ends

* OUT follows IN while VDDL is above 0.2 V and rests at rest_fraction of VDD
* below it; with stuck at 1 it stays at VSS
.subckt ls_cc_1 IN OUT VDDL VDD VSS
b_out OUT VSS v = (1 - {stuck})*v(VDD)*(0.5*(1 + tanh((v(VDDL) - 0.2)/0.02))*0.5*(1 + tanh((v(IN) - 0.5*v(VDDL))/0.02))
+ + 0.5*(1 - tanh((v(VDDL) - 0.2)/0.02))*{rest_fraction})
.ends
