* ls_dl_1 on the stepped bench: IN from 0 to VDDL at 1 MHz, sg13g2_inv_1 load
xdut in out vddl vdd 0 ls_dl_1
.include step.inc
