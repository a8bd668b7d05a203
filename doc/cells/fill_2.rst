fill_2
======

fill_2 is a filler of two sites (0.96 x 3.78 um). It carries the VDD and VSS
rails, the NWell band and the pSD implants of the template and nothing else,
so the rails, wells and implants of a row run on unbroken across a gap between
cells. Its LEF class is CORE SPACER, and its Liberty cell is physical only.

=====  =========  ======  ===========
Port   Direction  Level   Use
=====  =========  ======  ===========
VDD    supply     1.20 V  Metal1 rail
VSS    ground     0 V     Metal1 rail
=====  =========  ======  ===========

With no device, a filler alone drops out of the kit's KLayout LVS, so
``make lvs-klayout`` checks it placed between a tap_1 column and inv_1,
against a netlist of inv_1 and tap_1: a break in the filler's rails leaves
inv_1's PMOS body or source apart from the tap, and the netlists no longer
match. The planted fault ``fill_1_vdd_rail_cut`` cuts a slit through fill_1's
VDD rail and must fail that check. signoff's drc, abutment, lef and lvs
checks judge the filler as any other row cell.
