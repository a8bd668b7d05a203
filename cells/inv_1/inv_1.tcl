source layout/template.tcl
namespace import escal::rect escal::poly_contact

escal::begin inv_1 1 3 {A Y VDD VSS}
escal::rails
escal::nwell_band
escal::psd_band 0

# sources on the left, drains on the right at the Y track
set m1 [escal::mos pmos 0.30 2.06 1.12 0.13 1]
set m2 [escal::mos nmos 0.30 0.48 0.74 0.13 1]
rect poly 0.64 0.30 0.77 3.36

# gate contact between the devices, at the A track
poly_contact 0.48 1.64
rect poly 0.60 1.49 0.64 1.79

# source straps
rect metal1 0.37 0 0.53 0.55
rect metal1 0.37 3.10 0.53 3.78

# Y
rect metal1 0.88 0.50 1.04 3.16

# pins
rect metal1 0.33 1.49 0.63 1.79
escal::pin A signal input metal1 0.33 1.49 0.63 1.79
escal::pin Y signal output metal1 0.88 0.50 1.04 3.16

escal::finish
