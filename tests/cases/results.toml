# a configuration for the results generator's tests

[[corner]]
name = "typ_1p20V_25C"
process = "tt"
vdd = 1.20
temp = 25
params = {vddl = 0.40}

[[corner]]
name = "slow_1p08V_125C"
process = "ss"
vdd = 1.08
temp = 125
params = {vddl = 0.40}

[[spec]]
name = "area_ls_cc_1"
figure = "ls_cc_1.area_um2"
max = 65
unit = "um2"

[[spec]]
name = "converts_ls_cc_1"
figure = "step_ls_cc_1.converts"
min = 1
at = {vddl = 0.40}
cell = "ls_cc_1"

[[spec]]
name = "delay_fall_cold_ls_cc_1"
figure = "step_ls_cc_1.delay_fall_ns"
max = 50
unit = "ns"
at = {vddl = 0.40, temp = -40}
corners = ["slow_1p08V_125C"]
cell = "ls_cc_1"

[[spec]]
name = "vmin_ls_cc_1"
figure = "vmin_ls_cc_1.vmin_mv"
max = 400
unit = "mV"
cell = "ls_cc_1"

[[spec]]
name = "steps_ls_cc_1"
figure = "step_ls_cc_1.converts"
at = {vddl = [0.05, 0.40]}
cell = "ls_cc_1"
stretch = true

[[spec]]
name = "rise_ls_cc_1"
figure = "step_ls_cc_1.delay_rise_ns"
unit = "ns"
at = {vddl = 0.40}
cell = "ls_cc_1"
stretch = true

[[spec]]
name = "fall_ls_cc_1"
figure = "step_ls_cc_1.delay_fall_ns"
unit = "ns"
at = {vddl = 0.40}
cell = "ls_cc_1"
stretch = true

[[spec]]
name = "energy_ls_cc_1"
figure = "step_ls_cc_1.energy_fj"
unit = "fJ"
at = {vddl = 0.40}
cell = "ls_cc_1"
stretch = true

[[spec]]
name = "static_ls_cc_1"
figure = "step_ls_cc_1.static_nw"
unit = "nW"
at = {vddl = 0.40}
cell = "ls_cc_1"
stretch = true

[[spec]]
name = "converts_ls_dl_1"
figure = "step_ls_dl_1.converts"
min = 1
at = {vddl = 0.40}
cell = "ls_dl_1"

[[spec]]
name = "rise_ls_dl_1"
figure = "step_ls_dl_1.delay_rise_ns"
unit = "ns"
at = {vddl = 0.40}
cell = "ls_dl_1"
stretch = true

[[spec]]
name = "fall_ls_dl_1"
figure = "step_ls_dl_1.delay_fall_ns"
unit = "ns"
at = {vddl = 0.40}
cell = "ls_dl_1"
stretch = true

[[spec]]
name = "vmin_ls_dl_1"
figure = "vmin_ls_dl_1.vmin_mv"
max = 200
unit = "mV"
cell = "ls_dl_1"
