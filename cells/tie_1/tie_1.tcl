source layout/template.tcl
namespace import escal::rect escal::poly_contact

escal::begin tie_1 1 3 {HI LO VDD VSS}
escal::rails
escal::nwell_band
escal::psd_band 0

# M1 (HI) has its source on the left and M2 (LO) on the right, so each drain
# lies beside the other device's gate contact. The cuts of both devices stop
# short of those contacts.
set m1 [escal::mos pmos 0.30 2.06 1.12 0.13 1 "" 2.17]
set m2 [escal::mos nmos 0.30 0.48 0.74 0.13 1 1.10]

# M2's gate on HI, contacted to the right below M1's gate
rect poly 0.64 0.30 0.77 1.61
poly_contact 0.92 1.46

# M1's gate on LO, contacted to the left, 0.18 above M2's gate
rect poly 0.64 1.79 0.77 3.36
rect poly 0.46 1.79 0.64 1.99
poly_contact 0.31 1.84

# source straps
rect metal1 0.37 3.10 0.53 3.78
rect metal1 0.88 0 1.04 0.55

# HI: M1's drain down to M2's gate
rect metal1 0.88 1.38 1.04 3.16

# LO: M2's drain up to M1's gate
rect metal1 0.37 0.50 0.53 1.92

# pins
escal::pin HI signal output metal1 0.88 1.38 1.04 3.16
escal::pin LO signal output metal1 0.37 0.50 0.53 1.92

escal::finish
