* ls_cc_1 on the vmin bench: least convertible VDDL by bisection
xdut in out vddl vdd 0 ls_cc_1
.include vmin.inc
