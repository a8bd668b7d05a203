source layout/template.tcl
namespace import escal::rect escal::poly_contact

escal::begin iso_lo_1 1 8 {IN ISO OUT VDD VSS}
escal::rails
escal::nwell_band
escal::psd_band 0

# ISO inverter: supply on the left, ISOB on the right
set m1 [escal::mos pmos 0.15 2.06 0.64 0.13 1]
set m2 [escal::mos nmos 0.15 0.48 0.42 0.13 1]
rect poly 0.49 0.30 0.62 2.88

# NAND: M4 (ISOB) and M3 (IN) share N1 between them. The series stack of
# M6 (ISOB) at VSS and M5 (IN) at N1 has no contact on N2, and its N1 cut
# stops short of the IN contact.
set nand [escal::mos pmos 1.17 2.06 0.84 0.13 2 "" 2.15]
rect ndiff 1.17 0.48 2.49 1.12
rect nfet 1.51 0.48 1.64 1.12
rect nfet 2.02 0.48 2.15 1.12
escal::contact_column ndc 1.32 0.55 1.05
escal::contact_column ndc 2.34 0.55 0.95
rect poly 1.51 0.30 1.64 3.08
rect poly 2.02 0.30 2.15 3.08

# output inverter: supply on the left, OUT on the right at its track
set m7 [escal::mos pmos 2.70 2.06 1.12 0.13 1 "" 2.15]
set m8 [escal::mos nmos 2.70 0.48 0.74 0.13 1]
rect poly 3.04 0.30 3.17 3.36

# gate contacts: ISO, ISOB, IN, N1
poly_contact 0.34 1.50
poly_contact 1.36 1.50
poly_contact 2.085 1.35
poly_contact 2.89 1.83

# VSS straps
rect metal1 0.22 0 0.38 0.55
rect metal1 1.24 0 1.40 0.55
rect metal1 2.77 0 2.93 0.55

# VDD straps
rect metal1 0.22 2.60 0.38 3.78
rect metal1 1.24 2.80 1.40 3.78
rect metal1 2.26 2.80 2.42 3.78
rect metal1 2.77 3.10 2.93 3.78

# ISOB: the inverter's drains to M4's and M6's gates
rect metal1 0.73 0.85 0.89 2.10
rect metal1 0.73 1.42 1.49 1.58

# N1: M3/M4 drains and M5's drain to the output gates, M5's strap stepped
# right to clear the IN contact
rect metal1 1.75 1.75 1.91 2.15
rect metal1 2.26 0.84 2.57 1.00
rect metal1 2.41 0.84 2.57 1.91
rect metal1 1.75 1.75 3.02 1.91

# OUT
rect metal1 3.28 0.50 3.44 3.16

# names
escal::name ISOB metal1 1.10 1.50
escal::name N1 metal1 2.70 1.83

# pins
rect metal1 1.955 1.21 2.215 1.56
escal::pin IN signal input metal1 1.955 1.21 2.215 1.56
rect metal1 0.19 1.35 0.49 1.65
escal::pin ISO signal input metal1 0.19 1.35 0.49 1.65
escal::pin OUT signal output metal1 3.28 0.50 3.44 3.16

escal::finish
