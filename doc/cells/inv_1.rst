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
inv_1, Liberty, rise / fall                 2.936 / 2.921    2.793 / 2.779
sg13g2_inv_1, the kit's Liberty, rise/fall  2.919 / 2.816    2.759 / 2.646
inv_1 through the deck, first point         2.634 / 2.624    2.532 / 2.521
sg13g2_inv_1 through the same deck          2.654 / 2.644    2.551 / 2.540
==========================================  ===============  ===============

Both Liberty files now count the input's charge alike, up to the later of
the input ramp's end and the output's threshold at each table point, and
give the mean over the table with its range. inv_1's file is within 3.7 % of
the kit's at the typical corner and 5.0 % at the slow one, in the falling
edge (``capacitance_inv_1``, within 10 %). The last two rows come from one
deck, the characteriser's own at the first point of inv_1's table (0.0186 ns,
1 fF), each cell as ``signoff extract`` writes it: inv_1 is 0.74 % below the
kit's cell at the typical corner and 0.77 % at the slow one
(``capacitance_deck_inv_1``). The Liberty means lie above the first point's
figures because the table reaches 20 ns of slew, where the output switches
within the input's edge and the gate-drain charge counts in full. The figures
are from ``signoff run signoff/escal.toml --only spec`` at revision 7ef2501.

Liberty
-------

inv_1 is characterised by ``make lib`` on the netlist that ``signoff extract``
writes, at both Liberty corners, with one arc (A to Y, negative unate). It is
extracted with capacitance only: Magic's resistance extraction of a tapless
cell leaves the PMOS body on an NWell node apart from VDD, which signoff
refuses, so the netlist carries no wire resistance. Its tables span the row
cells' range, input slews from 0.0186 to 20 ns (the kit's own first index is
the first) by loads from 0.001 to 0.3 pF, and A carries ``max_transition`` of
20 ns. The slews reach past the kit's because a row cell can follow a
shifter, whose output edges are slow (up to 9.32 ns into 16 fF at the slow
corner, test char-8.2). ``make axes`` placed 15 slews (0.0186, 0.0504,
0.0980, 0.191, 0.370, 0.720, 1.40, 1.95, 2.72, 3.80, 5.29, 7.38, 10.3, 14.3 and
20 ns) by 13 loads (0.001, 0.00274, 0.00535, 0.0105, 0.0205, 0.0287, 0.0401,
0.0560, 0.0784, 0.110, 0.153, 0.214 and 0.3 pF) from the cell's own sweep at
revision c464bc1 (``doc/axes.rst``). The counting is that of ls_cc_1's page
and ``doc/liberty.rst``.

=====================================  ===============  ===============
Liberty figure                         typ_1p20V_25C    slow_1p08V_125C
=====================================  ===============  ===============
Leakage, A high / A low (pW)           54.0 / 37.5      470.7 / 131.9
cell_rise / cell_fall at 0.0966 ns,    0.115 / 0.103    0.159 / 0.144
23.4 fF (ns)
the same in the kit's Liberty (ns)     0.127 / 0.118    0.172 / 0.162
Internal energy an edge at 0.1 ns,     1.56             1.24
1 fF (fJ)
the kit's, rise / fall, at 0.0966 ns,  1.52 / 1.43      1.18 / 1.17
1 fF (fJ)
=====================================  ===============  ===============

The figures are read from lib/ of revision 59fb248 (``make lib`` at revision
622e581); the delays at the kit's own grid point, as OpenSTA interpolates
ESCAL's table. ESCAL's tables read 7 to 13 % faster than the kit's, while
both cells through the characteriser's deck, each as ``signoff extract``
writes it, differ by at most 1.1 % in delay and 1.3 % in rising energy (a
scratch run at two table points, not part of CI), so the gap lies between the two
Liberty files' extractions and methods. Through the same deck the kit's own
sg13g2_inv_1 comes within 10 % of the kit's energy entries at 23 of the 28
points of its lightest load (both edges, both corners) and with the same
sign at all, and within 6.6 % in every capacitance figure (``doc/liberty.rst``,
test kit-4.1).

Internal energy and the midpoints
---------------------------------

While Y falls after a fast input edge, VDD delivers almost nothing: the
rising input couples through the gate-drain capacitance and returns charge
to VDD. Counted by edge, the falling energy was negative (-0.66 fJ at most,
typical corner) and changed sign between slews of 0.27 and 0.42 ns, where no
relative limit can hold it. VDD's energy is now split evenly between the two
edges, as the kit's Liberty does, so both tables are equal and positive.

``midpoint_inv_1`` (within 2 %) stays open: at the placed 15 by 13 table the
largest difference is 2.99 % at the typical corner (the internal energy at
1.00 ns and 92.7 fF) and 3.04 % at the slow one (cell_rise at 1.00 ns and
14.6 fF), with 94 midpoints over the limit (``make lib`` at revision
622e581). The sweep filled the slew axis to its cap of 15 points over a span
of 1075 times, and on its swept plane no placement of 15 slews held the
midpoints better than 2.99 % (``doc/axes.rst``). The earlier table of 17
slews by 12 loads, past that cap, held every timing figure within 1.81 %.
