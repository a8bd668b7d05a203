[[corner]]
name = "typ_1p20V_25C"
vdd = 1.20
temp = 25
