tie_1
=====

tie_1 holds one constant high output and one constant low output in one cell
of three sites (1.44 x 3.78 um), so a block ties its constant inputs through a
device rather than straight to a rail.

Ports
-----

=====  =========  ======  ===============================
Port   Direction  Level   Use
=====  =========  ======  ===============================
HI     output     VDD     constant 1, Metal1 at x = 0.96 um
LO     output     VSS     constant 0, Metal1 at x = 0.45 um
VDD    supply     1.20 V  Metal1 rail
VSS    ground     0 V     Metal1 rail
=====  =========  ======  ===============================

LO lies off the 0.48 um track, because the gate contact beside it leaves no
room there.

Circuit
-------

======  ===============================  ============  ===========
Device  Role                             Type          W / L (um)
======  ===============================  ============  ===========
MP      drives HI, gate on LO            sg13_lv_pmos  1.12 / 0.13
MN      drives LO, gate on HI            sg13_lv_nmos  0.74 / 0.13
======  ===============================  ============  ===========

The two devices hold each other on: LO low keeps MP on, so HI is at VDD, and
HI high keeps MN on, so LO is at VSS. Neither gate is tied to a rail, so a
gate-oxide fault or a discharge on an output meets a channel, not a rail.
The pair has no other settled state: with both devices off, MP's leakage pulls
HI up and MN's pulls LO down, which turns both on. The review's schematic
runs at ss and -40 C came up correct 2 ns after a 1 ns VDD ramp with LO loaded
by four ISO inputs, and after ramps of 1 us and 1 ms (doc/design_review.rst).
signoff's logic check confirms HI and LO on the extracted cell at both
Liberty corners.

Liberty
-------

HI carries ``function : "1"`` and LO ``function : "0"``, with no arcs, and
the cell carries its leakage (one state). It is extracted with capacitance
only, as inv_1 is.

=====================================  ===============  ===============
Liberty figure                         typ_1p20V_25C    slow_1p08V_125C
=====================================  ===============  ===============
Leakage (pW)                           42.0             9.3
=====================================  ===============  ===============

With both devices on and no voltage across either channel, the cell's
leakage is little more than the gate current, which falls with the slow
corner's lower VDD. The figures are read from lib/ of revision 3bc189f
(``make lib`` at revision 64e4156).
