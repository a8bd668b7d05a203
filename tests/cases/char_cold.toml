# A slow, cold corner at which ls_cc_1 does not convert: VDDL = 0.30 V lies
# below its least convertible VDDL there (383.75 mV in the spec run at
# revision cff8887).
[[corner]]
name = "slow_cold"
process = "ss"
vdd = 1.08
temp = -40
params = {vddl = 0.30, vddh = 3.00}
