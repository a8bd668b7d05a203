source layout/template.tcl
namespace import escal::rect escal::via1 escal::poly_contact

escal::begin ls_dl_1 2 17 {IN OUT VDDL VDD VSS}
escal::rails
escal::bar VDDL

# VDDL island on the left; on the right the VDD band, grown above and below
# the rows over the stacked PMOS column, so each branch stacks away from the
# VDD rail with its supply contact under it
set band [escal::nwell_band 6.08]
escal::island 2.10 1.75 4.28 5.90 $band
escal::well_extension 6.08 0.90 7.20 6.66 $band
escal::psd_band 0 6.08
escal::psd_band 1 6.08
escal::rail_tap ntap 1 7.20 $escal::cell_width
# pSD between the two rows' bands, over the column's VDD contact
escal::implant 6.08 3.60 7.12 3.96

# VDDL inverter: M11 in the island, two fingers whose cuts stop below the VDD
# rail; its VDDL columns are contacted above the rail as well
set m11 [escal::mos pmos 2.41 2.06 2.90 0.25 2 3.33]
foreach gate [dict get $m11 gates] {
    rect poly [lindex $gate 0] 1.41 [lindex $gate 1] 2.06
    rect poly [lindex $gate 0] 4.96 [lindex $gate 1] 5.14
}
foreach x {2.56 3.82} {
    escal::contact_column pdc $x 4.23 4.89
    rect metal1 [expr {$x - 0.08}] 4.18 [expr {$x + 0.08}] 5.56
}
escal::tap ntap 2.41 5.33 3.97 5.63

# M12 in the left margin, its long gate across
set m12 [escal::mos_across nmos 1.00 1.70 0.50 1.00]

# bottom row: M1 (four fingers on IN) sharing its last VSS column with M9,
# whose diffusion ends NW.d short of the well extension
set m1 [escal::mos nmos 0.57 0.48 0.75 0.50 4]
escal::gate_caps $m1 below
foreach gate [dict get $m1 gates] {
    rect poly [lindex $gate 0] 1.23 [lindex $gate 1] 1.41
}
rect poly 0.91 1.41 4.05 1.60
rect poly 1.57 1.41 1.80 2.35
poly_contact 1.78 2.20
set m9 [escal::mos nmos 4.09 0.48 0.75 1.00 1]
escal::gate_caps $m9 below
lassign [lindex [dict get $m9 gates] 0] x1 x2
rect poly $x1 1.23 $x2 1.55
poly_contact 4.93 1.70

# top row: M2 (four fingers on INB)
set m2 [escal::mos nmos 1.60 6.33 0.75 0.50 4]
escal::gate_caps $m2 above
foreach gate [dict get $m2 gates] {
    rect poly [lindex $gate 0] 6.15 [lindex $gate 1] 6.33
}
rect poly 1.94 5.97 5.08 6.15
poly_contact 1.90 5.98

# the stacked PMOS column at x = 6.64: the left branch runs down from the
# rail (M7, M3, M5 to N1) and the right branch runs up (M8, M4, M6 to N2)
set m5 [escal::mos_across pmos 6.39 1.33 0.50 0.30]
set m3 [escal::mos_across pmos 6.49 2.01 0.15 0.50]
set m7 [escal::mos_across pmos 6.39 2.95 0.50 0.30]
set m8 [escal::mos_across pmos 6.39 3.63 0.50 0.30]
set m4 [escal::mos_across pmos 6.49 4.31 0.15 0.50]
set m6 [escal::mos_across pmos 6.39 5.25 0.50 0.30]

# diode straps: each gate to its drain through a poly contact on the left
poly_contact 6.17 1.82
rect metal1 6.04 1.40 6.72 1.83
rect poly 6.02 3.05 6.32 3.59
poly_contact 6.17 3.20
rect metal1 6.04 3.07 6.72 3.28
rect poly 6.02 3.97 6.32 4.51
poly_contact 6.17 4.36
rect metal1 6.04 4.28 6.72 4.44
poly_contact 6.17 5.74
rect metal1 6.04 5.66 6.30 6.16

# cross-coupled gates: M3 on the left (N2), M4 on the right (N1)
rect poly 6.24 2.48 6.44 2.78
poly_contact 6.17 2.63
via1 6.17 2.63
rect poly 6.84 4.78 7.04 5.08
poly_contact 7.11 4.93
via1 7.11 4.93

# M10, the output pull-up, below the rail tap with its source strapped up to
# the rail; its gate contact sits between it and M3
set m10 [escal::mos_across pmos 7.49 2.12 0.30 0.30]
rect metal1 7.56 2.90 7.72 3.78
rect poly 7.30 2.46 7.45 2.76
poly_contact 7.225 2.66

# VSS straps
rect metal1 1.17 0 1.33 1.98
foreach x {0.72 2.48 4.24} {rect metal1 [expr {$x - 0.08}] 0 [expr {$x + 0.08}] 1.21}
foreach x {1.75 3.51 5.27} {rect metal1 [expr {$x - 0.08}] 6.35 [expr {$x + 0.08}] 7.56}

# VDDL to M11 and the island tap
via1 0.48 5.48
rect metal1 0.33 5.40 3.95 5.56

# INB: M11 and M12 drains to M2's gates
via1 1.25 3.23
via1 3.19 3.23
rect metal2 1.15 3.13 3.29 3.33
rect metal2 1.15 3.13 1.35 6.08
rect metal2 1.15 5.88 2.00 6.08
via1 1.90 5.98

# N1: M1 drains, M9 gate, M5 drain, M4 gate
foreach x {1.60 3.36} {rect metal1 [expr {$x - 0.08}] 1.21 [expr {$x + 0.08}] 1.83}
rect metal1 1.52 1.67 7.26 1.83
via1 7.11 1.75
rect metal2 7.01 1.60 7.21 5.08

# N2: M2 drains, M6 drain, M3 gate
foreach x {2.63 4.39} {rect metal1 [expr {$x - 0.08}] 6.00 [expr {$x + 0.08}] 6.40}
rect metal1 2.55 6.00 6.72 6.16
via1 6.17 6.08
rect metal2 6.07 2.48 6.27 6.23

# N4: only M4 and M6, its contact padded to Metal1's least area
rect metal1 6.49 5.25 6.79 5.55

# N3: M3/M5 node to M10's gate, short of M10's drain via
rect metal1 6.56 2.08 7.305 2.24
rect metal1 7.145 2.08 7.305 2.82

# OUT: M10 drain down to M9's drain
via1 7.64 2.27
rect metal2 7.54 1.00 7.74 2.42
rect metal2 5.52 1.00 7.74 1.20
via1 5.62 1.10

# names
escal::name INB metal1 3.19 2.60
escal::name N1 metal1 3.00 1.75
escal::name N2 metal1 5.00 6.08
escal::name N3 metal1 6.90 2.16
escal::name N4 metal1 6.64 5.40
escal::name N5 metal1 6.64 3.10
escal::name N6 metal1 6.64 4.46

# pins
rect metal1 1.65 2.05 1.95 2.35
escal::pin IN signal input metal1 1.65 2.05 1.95 2.35
rect metal1 5.47 0.46 5.77 1.25
escal::pin OUT signal output metal1 5.47 0.46 5.77 1.25

escal::finish
