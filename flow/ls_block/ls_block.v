// Four low-voltage channels, each a shifter, its isolation clamp and an
// output inverter. IN_A to IN_D swing to VDDL; ISO and the outputs are at
// VDD. Channel D is never isolated, so tie_1 holds its clamp open.
module ls_block (
    input  wire in_a,
    input  wire in_b,
    input  wire in_c,
    input  wire in_d,
    input  wire iso,
    output wire out_a,
    output wire out_b,
    output wire out_c,
    output wire out_d
);

    wire shifted_a, shifted_b, shifted_c, shifted_d;
    wire clamped_a, clamped_b, clamped_c, clamped_d;
    wire tie_high, tie_low;

    tie_1 u_tie (.HI(tie_high), .LO(tie_low));

    ls_cc_1 u_shift_a (.IN(in_a), .OUT(shifted_a));
    ls_dl_1 u_shift_b (.IN(in_b), .OUT(shifted_b));
    ls_dl_1 u_shift_c (.IN(in_c), .OUT(shifted_c));
    ls_cc_1 u_shift_d (.IN(in_d), .OUT(shifted_d));

    iso_lo_1 u_clamp_a (.IN(shifted_a), .ISO(iso), .OUT(clamped_a));
    iso_lo_1 u_clamp_b (.IN(shifted_b), .ISO(iso), .OUT(clamped_b));
    iso_lo_1 u_clamp_c (.IN(shifted_c), .ISO(iso), .OUT(clamped_c));
    iso_lo_1 u_clamp_d (.IN(shifted_d), .ISO(tie_low), .OUT(clamped_d));

    inv_1 u_out_a (.A(clamped_a), .Y(out_a));
    inv_1 u_out_b (.A(clamped_b), .Y(out_b));
    inv_1 u_out_c (.A(clamped_c), .Y(out_c));
    inv_1 u_out_d (.A(clamped_d), .Y(out_d));

endmodule
