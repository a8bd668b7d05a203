source layout/template.tcl
namespace import escal::rect escal::via1 escal::poly_contact

escal::begin ls_cc_1 2 17 {IN OUT VDDL VDD VSS}
escal::rails
escal::bar VDDL

# VDDL island in the middle, as wide as M7's two fingers need; the VDD band
# on the right, grown up into the top row over M4's long channel
set band [escal::nwell_band 6.24]
escal::island 2.10 1.79 4.44 6.66 $band
escal::well_extension 6.24 3.78 7.16 6.66 $band
escal::psd_band 0 6.24
escal::psd_band 1 6.24
escal::rail_tap ntap 1 7.75 $escal::cell_width
# pSD between the two rows' bands, over M4's channel and M3's VDD contact
escal::implant 6.24 3.60 7.72 3.96

# M7, the VDDL inverter's pull-up: two fingers across the VDD rail, so their
# cuts start above it; pSD runs 0.31 past the gates before the island tap
set m7 [escal::mos pmos 2.41 2.10 3.68 0.33 2 "" 4.23]
escal::gate_caps $m7 above
escal::implant 2.41 5.78 4.13 6.09
escal::tap ntap 2.41 6.12 4.13 6.42

# M1 on IN, five fingers along the bottom row, clear of the neighbours' VDD
# wells at the left edge; its gate bar joins M7's gates and M8's gate
set m1 [escal::mos nmos 0.61 0.48 1.00 0.60 5]
escal::gate_caps $m1 below
foreach gate [dict get $m1 gates] {rect poly [lindex $gate 0] 1.48 [lindex $gate 1] 1.55}
rect poly 0.95 1.55 5.47 1.75
foreach gate [dict get $m7 gates] {rect poly [lindex $gate 0] 1.55 [lindex $gate 1] 2.10}

# M8, the VDDL inverter's pull-down, its gate across, above M1's first VSS
# column; its gate reaches the bar beside its VSS contact, where IN lands
set m8 [escal::mos_across nmos 0.61 1.90 0.30 0.80]
rect poly 0.98 1.75 1.40 3.04
poly_contact 1.25 2.00

# M2 on INB, one finger between the island and the VDD band in the top row
set m2 [escal::mos nmos 4.75 5.00 2.00 0.50 1]
escal::gate_caps $m2 above
rect poly 5.09 4.45 5.59 5.00
poly_contact 5.34 4.60

# M4, load on N2 with its gate on N1: a long channel across the VDD rail
set m4 [escal::mos_across pmos 6.55 2.06 0.15 3.50]
rect poly 6.05 2.70 6.46 2.90
poly_contact 5.95 2.80

# M3, load on N1 with its gate on N2: its VDD contact sits on the rail
set m3 [escal::mos_across pmos 7.24 3.63 0.15 1.00]
rect poly 7.64 4.35 7.81 4.65
poly_contact 7.81 4.50

# output inverter
set m5 [escal::mos pmos 7.11 2.06 1.12 0.13 1]
set m6 [escal::mos nmos 7.11 0.48 0.74 0.13 1]
rect poly 7.45 0.30 7.58 3.36
rect poly 7.36 1.60 7.45 1.90
poly_contact 7.21 1.75

# VSS straps: M1's sources, M6, M8 through M1's first column, M2 to the top rail
foreach x {0.76 2.72 4.68} {rect metal1 [expr {$x - 0.08}] 0 [expr {$x + 0.08}] 0.55}
rect metal1 0.68 0.50 0.84 2.10
rect metal1 7.18 0 7.34 1.20
rect metal1 4.82 6.90 4.98 7.56

# VDD straps: M4's source and M5's source up to the rail
rect metal1 6.62 2.13 6.78 3.78
rect metal1 7.18 2.08 7.34 3.78

# VDDL: the bar to the island tap on Metal2; M7's sources up to the tap
rect metal2 0.38 6.15 2.66 6.35
via1 2.56 6.25
foreach x {2.56 3.98} {rect metal1 [expr {$x - 0.08}] 5.70 [expr {$x + 0.08}] 6.25}

# INB: M8's drain, M7's drain and M2's gate, on Metal2 across the VDD rail
rect metal1 0.68 3.15 1.75 3.31
via1 1.60 3.23
rect metal2 1.50 3.08 1.70 4.70
rect metal2 1.50 4.50 5.44 4.70
via1 3.27 4.60
via1 5.34 4.60

# N1: M1's drains, the output inverter's gates, M4's gate, and M3's drain on
# Metal2 down past M5
foreach x {1.74 3.70 5.66} {rect metal1 [expr {$x - 0.08}] 1.40 [expr {$x + 0.08}] 1.82}
rect metal1 1.66 1.66 7.15 1.82
rect metal1 5.87 1.66 6.03 2.88
via1 7.00 1.75
rect metal2 6.90 1.60 7.10 5.37
via1 7.00 5.22
rect metal1 6.85 5.07 7.47 5.37

# N2: M2's drain, M4's drain and M3's gate
rect metal1 5.70 6.07 7.89 6.23
rect metal1 7.73 4.42 7.89 6.23

# OUT
rect metal1 7.60 0.46 7.89 3.13

# names
escal::name INB metal1 1.20 3.23
escal::name N1 metal1 4.00 1.74
escal::name N2 metal1 6.40 6.15

# pins
rect metal1 1.10 1.85 1.40 2.15
escal::pin IN signal input metal1 1.10 1.85 1.40 2.15
escal::pin OUT signal output metal1 7.60 0.46 7.89 3.13

escal::finish
