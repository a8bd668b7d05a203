iso_lo_1
========

iso_lo_1 is the isolation clamp, OUT = IN & !ISO, on VDD and VSS. It sits
after a low-voltage shifter, whose OUT may rest anywhere between the rails
while VDDL is off or below the shifter's least convertible level. With ISO
high it holds OUT low and draws no crowbar current, whatever voltage IN rests
at. The cell is one row of eight sites (3.84 x 3.78 um).

Ports
-----

=====  =========  ==========  ========================================
Port   Direction  Level       Use
=====  =========  ==========  ========================================
IN     input      VSS to VDD  data in, from a shifter's OUT
ISO    input      VSS to VDD  isolation enable, high clamps OUT low
OUT    output     VSS to VDD  OUT = IN & !ISO, Metal1 at x = 3.36 um
VDD    supply     1.20 V      Metal1 rail
VSS    ground     0 V         Metal1 rail
=====  =========  ==========  ========================================

IN (x = 2.085 um) and ISO (x = 0.34 um) lie off the 0.48 um track, because
the gate contacts and the straps beside them leave no room on it.

Circuit
-------

ISO's inverter makes ISOB, a NAND of IN and ISOB makes N1, and the output
inverter drives OUT from N1. ISO therefore gates the input stage: with ISO
high, ISOB is low, M6 is off and M4 holds N1 at VDD. IN drives only M3, whose
drain is already at VDD, and M5, which stands in series with the off M6, so
no path from VDD to VSS runs through a device that IN drives.

======  ============================================  ============  ===========
Device  Role                                          Type          W / L (um)
======  ============================================  ============  ===========
M1      ISO inverter pull-up, makes ISOB              sg13_lv_pmos  0.64 / 0.13
M2      ISO inverter pull-down                        sg13_lv_nmos  0.42 / 0.13
M3      NAND pull-up on IN                            sg13_lv_pmos  0.84 / 0.13
M4      NAND pull-up on ISOB                          sg13_lv_pmos  0.84 / 0.13
M5      NAND pull-down on IN, at N1                   sg13_lv_nmos  0.64 / 0.13
M6      NAND pull-down on ISOB, at VSS                sg13_lv_nmos  0.64 / 0.13
M7      output pull-up                                sg13_lv_pmos  1.12 / 0.13
M8      output pull-down                              sg13_lv_nmos  0.74 / 0.13
======  ============================================  ============  ===========

The NAND and the output inverter take the widths of the kit's sg13g2_and2_1,
so the clamp loads a shifter and drives its load as a kit gate of one drive
does. The ISO inverter is small, because ISO is a slow control signal. The
NAND's NMOS stack and the output inverter stand on separate diffusions: in
seven sites a shared diffusion steps between device widths within 0.07 um of
a gate (Gat.d), so the cell takes eight. ISOB and N1 are named in the layout,
so a bench can probe them.

Clamp figures
-------------

With ISO high, the bench sweeps IN from VSS to VDD (bench/iso_lo_1.sp), and
a second bench has ls_cc_1 drive IN while VDDL drops from 0.40 V to 0 and
returns (bench/clamp_ls_cc_1.sp). Figures from ``signoff run
signoff/escal.toml --only spec`` at revision 7de6ddf:

=============================================  ===============  ===============  =========
Figure                                         typ_1p20V_25C    slow_1p08V_125C  Limit
=============================================  ===============  ===============  =========
Largest OUT over the sweep (% of VDD)          4.5e-06          6.1e-05          10
VDD current, IN at VSS (pA)                    119.4            718.5
Largest VDD current over the sweep (pA)        119.4            777.5
Ratio of the two                               1.000            1.082            2
Largest OUT behind ls_cc_1, VDDL off (% VDD)   0.0016           0.0019           10
=============================================  ===============  ===============  =========

The largest current is the one with IN at VSS at the typical corner and the
one with IN at VDD at the slow corner, where M6 alone holds off the stack
instead of M5 and M6 in series; it never peaks part-way, so a floating IN
costs no more than a driven one. While VDDL is off, ls_cc_1 holds its last
state, OUT at VDD, and the clamp keeps its own OUT at VSS.

Liberty
-------

The Liberty cell carries ``is_isolation_cell``, ``isolation_cell_enable_pin``
on ISO, ``isolation_cell_data_pin`` on IN and ``dont_use``, so no synthesis or
resizer step inserts it as an AND gate. It has two arcs, each characterised
with the other input held where the arc goes through: IN to OUT (positive
unate) with ISO low, and ISO to OUT (negative unate) with IN high. Leakage is
given in each of the four input states. The tables span the row cells' range,
0.0186 to 20 ns of slew by 0.001 to 0.3 pF, so a shifter's slow output edge on
IN lies on the table, and both inputs carry ``max_transition`` of 20 ns.
``make axes`` placed 12 slews (0.0186, 0.0504, 0.137, 0.266, 0.517, 1.00,
1.95, 3.80, 7.38, 10.3, 14.3 and 20 ns) by 12 loads (0.001, 0.00274, 0.00535,
0.00749, 0.0105, 0.0146, 0.0205, 0.0287, 0.0401, 0.0560, 0.110 and 0.3 pF)
from the cell's own sweep at revision c464bc1 (``doc/axes.rst``); both arcs
share them. The counting is that of ls_cc_1's page and ``doc/liberty.rst``.
The cell is extracted with capacitance only, as inv_1 is.

=====================================  ===============  ===============
Liberty figure                         typ_1p20V_25C    slow_1p08V_125C
=====================================  ===============  ===============
IN / ISO capacitance (fF)              2.68 / 1.93      2.58 / 1.87
Leakage, mean of the four states (pW)  148.1            791.6
IN to OUT, cell_rise / cell_fall at    0.155 / 0.135    0.230 / 0.200
0.0966 ns, 23.4 fF (ns)
sg13g2_and2_1, A to X, the same (ns)   0.168 / 0.147    0.247 / 0.215
=====================================  ===============  ===============

The figures are read from lib/ of revision 59fb248 (``make lib`` at revision
622e581). At this point the clamp's data path reads 8 % faster than the
kit's sg13g2_and2_1 of the same widths, about the gap between the two
Liberty files that inv_1 shows against the kit's inverter, in 14.52 um2
against that cell's 9.07 um2. Every table is within 1.72 % of ngspice at the
midpoints at both corners (``midpoint_iso_lo_1``, doc/liberty.rst).
