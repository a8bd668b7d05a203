source layout/template.tcl
namespace import escal::rect escal::via1 escal::poly_contact

escal::begin ls_cc_1 2 17 {IN OUT VDDL VDD VSS}
escal::rails
escal::bar VDDL

# VDD band on the right, VDDL island on the left
set band [escal::nwell_band 5.33]
escal::island 2.10 1.75 3.53 5.50 $band
escal::psd_band 0 5.33
escal::psd_band 1 5.33
escal::rail_tap ntap 1 7.10 $escal::cell_width

# VDDL inverter, M7 in the island above M8 on one gate
# the rail crosses M7, so its cuts stay below the rail
set m7 [escal::mos pmos 2.41 2.06 2.40 0.13 1 3.29]
set m8 [escal::mos nmos 2.195 0.515 0.15 0.50 1]
rect poly 2.565 0.335 3.065 1.51
rect poly 2.75 1.81 2.88 4.64
escal::tap ntap 2.41 4.96 3.22 5.26

# input pair and their gate bars
set m1 [escal::mos nmos 3.645 0.48 0.50 0.30 4]
escal::gate_caps $m1 below
foreach gate [dict get $m1 gates] {rect poly [lindex $gate 0] 0.98 [lindex $gate 1] 1.51}
rect poly 2.565 1.51 [lindex [dict get $m1 gates] end 1] 1.81
poly_contact 3.36 1.66

set m2 [escal::mos nmos 3.80 6.12 0.50 0.30 4]
escal::gate_caps $m2 above
foreach gate [dict get $m2 gates] {rect poly [lindex $gate 0] 6.05 [lindex $gate 1] 6.12}
rect poly 3.35 5.75 [lindex [dict get $m2 gates] end 1] 6.05
poly_contact 3.50 5.90

# cross-coupled loads, their long gates across the VDD rail
set m3 [escal::mos_across pmos 5.80 2.06 0.15 2.00]
set m4 [escal::mos_across pmos 6.49 2.76 0.15 2.00]
rect poly 5.25 2.95 5.70 3.25
poly_contact 5.40 3.10
poly_contact 6.96 4.60

# output inverter
set m5 [escal::mos pmos 7.15 2.06 1.12 0.13 1]
set m6 [escal::mos nmos 7.15 0.48 0.74 0.13 1]
rect poly 7.49 0.30 7.62 3.36
rect poly 7.40 1.60 7.49 1.90
poly_contact 7.25 1.75

# VSS and VDD straps
rect metal1 3.205 0 3.365 0.72
foreach x {3.795 5.155 6.515} {rect metal1 [expr {$x - 0.08}] 0 [expr {$x + 0.08}] 0.96}
rect metal1 7.22 0 7.38 1.20
foreach x {3.95 5.31 6.67} {rect metal1 [expr {$x - 0.08}] 6.14 [expr {$x + 0.08}] 7.56}
rect metal1 5.87 3.78 6.03 4.78
rect metal1 6.56 2.78 6.72 3.78
rect metal1 7.22 2.08 7.38 3.78

# VDDL to the island tap and M7
via1 0.48 5.11
rect metal1 0.335 5.03 3.215 5.19
via1 3.07 5.11
via1 3.07 3.15
rect metal2 2.97 3.00 3.17 5.26

# INB: M7 and M8 drains to the M2 gate
rect metal1 2.265 0.46 2.425 2.00
rect metal1 2.265 1.84 2.64 2.00
rect metal1 2.48 1.84 2.64 3.34
via1 2.345 1.20
rect metal2 2.245 1.05 2.445 6.00
rect metal2 2.245 5.80 3.60 6.00
via1 3.50 5.90

# N1: M1 drain, M3 drain, the output inverter gate, and the M4 gate over the rail
foreach x {4.475 5.835} {rect metal1 [expr {$x - 0.08}] 0.50 [expr {$x + 0.08}] 1.83}
rect metal1 4.395 1.67 7.38 1.83
rect metal1 5.87 1.67 6.03 2.34
via1 6.96 1.75
via1 6.96 4.60
rect metal2 6.86 1.60 7.06 4.75

# N2: M2 drain, M4 drain, and the M3 gate under the rail
foreach x {4.63 5.99} {rect metal1 [expr {$x - 0.08}] 5.27 [expr {$x + 0.08}] 6.60}
rect metal1 4.55 5.27 6.72 5.43
via1 5.40 5.35
via1 5.40 3.10
rect metal2 5.30 2.95 5.50 5.50

# OUT
rect metal1 7.60 0.46 7.89 3.13

# names
escal::name INB metal1 2.40 1.92
escal::name N1 metal1 5.00 1.75
escal::name N2 metal1 6.30 5.35

# pins
rect metal1 3.21 1.51 3.51 1.81
escal::pin IN signal input metal1 3.21 1.51 3.51 1.81
escal::pin OUT signal output metal1 7.60 0.46 7.89 3.13

escal::finish
