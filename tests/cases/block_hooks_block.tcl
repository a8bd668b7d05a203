# the test block's floorplan (flow/ls_block/config.mk) with its netlist's
# instances unplaced, as synthesis leaves them
set floorplan {sites 84 rows 6 first R0}
set instances {
    u_shift_a ls_cc_1
    u_shift_b ls_dl_1
    u_shift_c ls_cc_1
    u_shift_d ls_dl_1
    u_inv inv_1
}
