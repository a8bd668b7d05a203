* ls_dl_1 on the vmin bench: least convertible VDDL by bisection
xdut in out vddl vdd 0 ls_dl_1
.include vmin.inc
