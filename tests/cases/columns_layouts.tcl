# every case has four CoreSite rows of 120 sites from R0 on a 57.60 by
# 15.12 um die, with 0.44 um Metal1 followpins on the row edges
set die {57.60 15.12}
set orients {R0 MX R0 MX}
set sites 120
set rail_width 0.44

# net, y, then the x extent (um)
set followpins {
    VDD 3.78 0.00 57.60
    VDD 11.34 0.00 57.60
    VSS 0.00 0.00 57.60
    VSS 7.56 0.00 57.60
    VSS 15.12 0.00 57.60
}

# instance, master, x and y (um), orientation
dict set layouts pass insts {
    u_shift_a ls_cc_1 10.08 0.00 R0
    u_shift_b ls_dl_1 30.72 7.56 R0
    u_inv inv_1 0.00 3.78 MX
    u_tap_0 tap_1 7.68 0.00 R0
    u_tap_1 tap_1 19.20 3.78 MX
    u_tap_2 tap_1 28.80 7.56 R0
    u_tap_3 tap_1 40.32 11.34 MX
}

dict set layouts mx insts {
    u_shift ls_cc_1 10.08 3.78 MX
    u_tap_1 tap_1 7.68 3.78 MX
    u_tap_2 tap_1 19.20 7.56 R0
}

# the VSS followpin at 7.56 um in three pieces, the last two 2 um apart
dict set layouts split insts {
    u_shift_joined ls_cc_1 10.08 0.00 R0
    u_shift_broken ls_dl_1 26.88 0.00 R0
    u_tap_0 tap_1 7.68 0.00 R0
    u_tap_1 tap_1 19.20 3.78 MX
    u_tap_2 tap_1 24.96 0.00 R0
    u_tap_3 tap_1 35.52 3.78 MX
}
dict set layouts split followpins {
    VDD 3.78 0.00 57.60
    VDD 11.34 0.00 57.60
    VSS 0.00 0.00 57.60
    VSS 7.56 0.00 14.00
    VSS 7.56 14.00 30.00
    VSS 7.56 32.00 57.60
    VSS 15.12 0.00 57.60
}

dict set layouts gap_inside insts {
    u_shift ls_cc_1 21.12 0.00 R0
    u_tap_0 tap_1 0.48 0.00 R0
    u_tap_1 tap_1 48.96 3.78 MX
}

dict set layouts gap_past insts {
    u_shift ls_cc_1 21.12 0.00 R0
    u_tap_0 tap_1 0.00 0.00 R0
    u_tap_1 tap_1 49.44 3.78 MX
}

dict set layouts nearer_left insts {
    u_shift ls_cc_1 21.12 0.00 R0
    u_tap_0_left tap_1 18.24 0.00 R0
    u_tap_0_right tap_1 53.28 0.00 R0
    u_tap_1_far tap_1 0.00 3.78 MX
    u_tap_1_left tap_1 19.20 3.78 MX
    u_tap_1_right tap_1 50.40 3.78 MX
}

dict set layouts nearer_right insts {
    u_shift ls_cc_1 25.92 0.00 R0
    u_tap_0_left tap_1 0.96 0.00 R0
    u_tap_0_right tap_1 36.00 0.00 R0
    u_tap_1_left tap_1 3.84 3.78 MX
    u_tap_1_right tap_1 35.04 3.78 MX
    u_tap_1_far tap_1 54.24 3.78 MX
}

dict set layouts one_row insts {
    u_shift ls_cc_1 10.08 0.00 R0
    u_tap_0 tap_1 7.68 0.00 R0
    u_tap_2 tap_1 19.20 7.56 R0
}

dict set layouts no_shifter insts {
    u_inv inv_1 10.08 0.00 R0
    u_tap_0 tap_1 7.68 0.00 R0
    u_tap_1 tap_1 7.68 3.78 MX
}

# no VSS followpin at 7.56 um
dict set layouts no_vss insts {
    u_shift ls_cc_1 10.08 0.00 R0
    u_tap_0 tap_1 7.68 0.00 R0
    u_tap_1 tap_1 19.20 3.78 MX
}
dict set layouts no_vss followpins {
    VDD 3.78 0.00 57.60
    VDD 11.34 0.00 57.60
    VSS 0.00 0.00 57.60
    VSS 15.12 0.00 57.60
}
