* A subcircuit for the tests of char/held.tcl, written for them: resistors,
* capacitors and devices as signoff's extraction writes them, one device
* continued on a second line.
.subckt held_cell A Y VDD VSS
Rw0 VSS VSS__t1 8.9
Rw1 Y n1 17.0
C0 n1 VSS 1.2e-16
X0 n1 A__t0 VSS__t1 VSS sg13_lv_nmos w=0.75u l=0.5u
X1 Y n2
+ VDD VDD sg13_lv_pmos w=1u l=0.5u
C1 n2 0 2e-17
.ends
