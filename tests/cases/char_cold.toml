[[corner]]
name = "slow_cold"
process = "ss"
vdd = 1.08
temp = -40
params = {vddl = 0.40, vddh = 3.00}
