inv_1
=====

inv_1 is the row inverter, Y = !A, on VDD and VSS. It is sized as the kit's
sg13g2_inv_1, so it presents the same load to its driver, and it takes the
kit inverter's footprint of three sites (1.44 x 3.78 um, 5.4432 um2). The
layout is ESCAL's own: signoff's original check finds it equal to none of the
kit's cells.

Ports
-----

=====  =========  ==========  ===============================
Port   Direction  Level       Use
=====  =========  ==========  ===============================
A      input      VSS to VDD  data in, Metal1 at x = 0.48 um
Y      output     VSS to VDD  Y = !A, Metal1 at x = 0.96 um
VDD    supply     1.20 V      Metal1 rail
VSS    ground     0 V         Metal1 rail
=====  =========  ==========  ===============================

Devices
-------

======  ========  ============  ===========
Device  Role      Type          W / L (um)
======  ========  ============  ===========
MP      pull-up   sg13_lv_pmos  1.12 / 0.13
MN      pull-down sg13_lv_nmos  0.74 / 0.13
======  ========  ============  ===========

Both devices have one finger with their sources on the left and their drains
on the right, joined by Y's strap on the 0.96 um track; the gate contact for A
sits between them on the 0.48 um track. The cell is tapless, so it must stand
within 10 um of a tap_1 column, as every row cell must.

Two sites cannot hold these widths. A one-finger device needs 0.81 um of
Activ along the row (contact enclosure, contact and gate spacing on each side
of a 0.13 um gate), and a 0.96 um cell leaves 0.75 um inside the 0.105 um that
each neighbour needs at the side edges. The cell therefore equals the kit's
footprint, which is 0.0032 um2 over the specification's 5.44 um2; that row
stays open (``area_inv_1``).

Input capacitance
-----------------

==========================================  ===============  ===============
Figure (fF)                                 typ_1p20V_25C    slow_1p08V_125C
==========================================  ===============  ===============
inv_1, Liberty, rise / fall                 3.069 / 3.069    2.951 / 2.950
sg13g2_inv_1, the kit's Liberty, rise/fall  2.919 / 2.816    2.759 / 2.646
sg13g2_inv_1 through the same deck          3.094 / 3.094    2.976 / 2.975
==========================================  ===============  ===============

The first and last rows come from one deck, the characteriser's own at the
first point of the row table, each cell as ``signoff extract`` writes it:
inv_1 is 0.8 % below the kit's cell at both corners
(``capacitance_deck_inv_1``). Against the kit's Liberty file the difference
is 9.0 % at the typical corner and 11.5 % at the slow one, in the falling
edge, because the two files count the input's charge differently: the
characteriser takes the whole charge of the edge, the Miller charge of the
switching output included. The row that compares the two Liberty files
(``capacitance_inv_1``, within 10 %) is therefore open at the slow corner.
The figures are from ``signoff run signoff/escal.toml --only spec`` at
revision 7de6ddf.

Liberty
-------

inv_1 is characterised by ``make lib`` on the netlist that ``signoff extract``
writes, at both Liberty corners, with one arc (A to Y, negative unate). It is
extracted with capacitance only: Magic's resistance extraction of a tapless
cell leaves the PMOS body on an NWell node apart from VDD, which signoff
refuses, so the netlist carries no wire resistance. Its tables use the row
table of doc/liberty.rst: 17 input slews from 0.0186 to 20 ns (the kit's own
first and last index are among them) by 12 loads from 0.001 to 0.3 pF, and A
carries ``max_transition`` of 20 ns. The slews reach past the kit's because a
row cell can follow a shifter, whose output edges are slow (ls_dl_1 falls in
up to 9.65 ns into 16 fF at the slow corner).

=====================================  ===============  ===============
Liberty figure                         typ_1p20V_25C    slow_1p08V_125C
=====================================  ===============  ===============
Leakage, A high / A low (pW)           54.0 / 37.5      470.7 / 131.9
cell_rise / cell_fall at 0.0966 ns,    0.115 / 0.103    0.159 / 0.144
23.4 fF (ns)
the same in the kit's Liberty (ns)     0.127 / 0.118    0.172 / 0.162
=====================================  ===============  ===============

The figures are read from lib/ of revision 3bc189f (``make lib`` at revision
64e4156); the delays at the kit's own grid point, as OpenSTA interpolates
ESCAL's table. ESCAL's tables read 8 to 12 % faster than the kit's, while
both cells through the characteriser's deck, each as ``signoff extract``
writes it, differ by at most 1.1 % in delay and 1.3 % in rising energy (a
scratch run at two table points, not part of CI), so the gap lies between the two
Liberty files' methods and extractions, as for the capacitance.

Falling-output energy
---------------------

While Y falls after a fast input edge, VDD delivers almost nothing: the
rising input couples through the gate-drain capacitance and returns charge
to VDD, so the internal energy of the falling edge is negative (-0.66 fJ at
most, typical corner). After a slow edge the crossing current dominates (88 fJ
at 20 ns), so the figure changes sign between slews of 0.27 and 0.42 ns. No
relative limit can hold a figure near that crossing: at the midpoint beside
it ngspice gives -0.0035 fJ and the table 0.0075 fJ, so ``midpoint_inv_1``
(within 2 %) stays open. The rising energy misses it too, by 2.33 % (typical)
and 2.47 % (slow), and every timing figure is within 1.81 % (doc/liberty.rst).
