Cell template
=============

ESCAL cells use the kit's own site and rail geometry, so they share rows with
the kit's standard cells. A cell with one supply is one row tall. A cell with a
second supply (VDDL, or VDDH in ls_hv_1) is two rows tall, with VSS, VDD and VSS
rails, because an NWell of a second net cannot meet the well rules inside one
row. Every number below is defined once, in ``layout/template.tcl``, and the cell
scripts and the LEF writer take it from there.

Rows and rails
--------------

=====================  =====================================  =================================================
Item                   Value                                  Source
=====================  =====================================  =================================================
Site                   CoreSite, 0.48 x 3.78 um               the kit's sg13g2_stdcell.lef
Cell width             a multiple of 0.48 um
Height                 3.78 um (one row), 7.56 um (two rows)
Rails                  Metal1, 0.44 um wide, centred on the   as the kit's cells
                       cell edge, over the full width
Rail order             VSS at y = 0, VDD at 3.78 (one row);
                       VSS, VDD, VSS at 0, 3.78, 7.56
Symmetry               X for two-row cells, X Y for the rest  a flip keeps the rails and the bar's x
Pins                   Metal1, covering an x = 0.48 k track
                       where possible; the bar on Metal2
=====================  =====================================  =================================================

Wells and implants
------------------

=====================  =====================================  =================================================
Item                   Value                                  Rule and neighbour
=====================  =====================================  =================================================
VDD NWell              y = 1.75 to 4.17 um (one row),         as the kit's cells, so the band joins theirs
                       1.75 to 5.81 um (two rows), 0.24 um
                       past both side edges
pSD along VSS          y = -0.18 to 0.18 um about each VSS    pSD.k: a kit filler's strip between two cells
                       rail, 0.07 um past both side edges     without pSD at their edges is under 0.25 um2
pSD over the PMOS      y = 1.76 to 3.60 um from a VSS edge    pSD.b against the kit's band, which ends 0.07 um
                       (mirrored in the upper row), over the  inside its neighbour
                       VDD band, 0.07 um past the side edge
NMOS gates             0.48 um or more from a VSS edge        pSD.j: 0.30 um from the VSS pSD strip to an
                                                              NMOS gate
Rail tap cuts          centred at x = 0.24 + 0.48 k           Cnt.b against the cuts of the kit's cells across
                                                              the same rail, which sit on this grid
Rail tap diffusion     y = 3.63 to 3.93 um, running to the    Act.b against the kit's rail diffusion, which
                       side edge                              ends on the edge
=====================  =====================================  =================================================

The pSD strips and bands are not Magic layers. The cell script lists them
(``escal::psd_strip``, ``escal::psd_band``) and ``layout/implant.py`` adds
them to the GDS that Magic writes, merged with Magic's own pSD.

Second supply
-------------

The second supply runs on a Metal2 bar 0.20 um wide, centred 0.48 um from the
cell's left edge, over the full height. With the block's Metal2 tracks on a
0.48 um pitch from the core origin the bar lies on a track, and two-row cells
stacked in one column continue one line.

The second supply's own NWell (the island) holds the PMOS that run from it and
an ntap1 tied to it.

==========================  ==========  ======================================================================
Island limit                Value       Rule and neighbour
==========================  ==========  ======================================================================
Bottom and top              y >= 0.90,  NW.b1 (1.80 um between wells of different nets), halved: another
                            y <= 6.66   two-row cell's island of another net can sit across a VSS edge. This
                                        also clears the kit's substrate ties, 0.15 um past the VSS edge (NW.f)
Side edges                  >= 2.10 um  NW.b1 against a neighbour's VDD NWell, which reaches up to 0.30 um
                                        inside the cell (sg13g2_slgcp_1, sg13g2_dlhq_1)
The cell's own VDD band     >= 1.80 um  NW.b1; the band is cut back in x, so the VDD PMOS sit to one side
Thin PMOS in the island     0.31 um     NW.c
Thick PMOS in the island    0.62 um     NW.c1
NMOS beside any NWell       0.31 um     NW.d
==========================  ==========  ======================================================================

``escal::island`` refuses an island outside these limits, so a cell script
that breaks them stops the build.

A cell may grow its VDD band above and below the rows (``escal::well_extension``)
where a stack of PMOS must run from the middle VDD rail further than the band
allows, as ls_dl_1's branch stacks do. The extension is VDD NWell, so it keeps
the island's limits towards islands and the VSS edges, and no NMOS of the cell
lies within NW.d of it. It is tied by the shifter's own ntap1 under the middle
rail, as the rest of its band piece is.

==========================  ==========  ======================================================================
Extension limit             Value       Rule and neighbour
==========================  ==========  ======================================================================
Bottom and top              y >= 0.90,  as the island: another two-row cell's island can sit across a VSS edge
                            y <= 6.66
Side edges                  >= 0.62 um  NW.d1 against a neighbour's thick-oxide N+ Activ beside the edge,
                                        below the rows, where the kit's wells never reach
Every island of the cell    >= 1.80 um  NW.b1
The cell's own VDD band     overlaps    the extension is part of the band's well
==========================  ==========  ======================================================================

Well ties
---------

tap_1 is the row's well tie: an ntap1 under VDD and a ptap1 under VSS, both
over the full width. Columns of tap_1 are placed at most 20 um apart, so no
device is more than 10 um from a tie (half of LU.a and LU.b).

Every two-row shifter also carries its own VDD ntap1 under the middle rail,
over the part of its VDD band that no device crosses, running to the band's
side edge. The island's clearance cuts the VDD band in two, so without it the
band of a shifter placed beside another shifter (both islands on the same side,
because SYMMETRY X forbids a left and right flip) reaches no tap_1 column. No
other logic or shifter cell has well ties.

Drawing procedures
------------------

====================  =======================================================================
Procedure             Draws
====================  =======================================================================
escal::begin          a new cell with its boundary, LEF class, site and symmetry
escal::rails          the rails and their ports, and the pSD strips along VSS
escal::nwell_band     the VDD NWell band
escal::island         the second supply's NWell, after checking its limits
escal::well_extension the VDD band grown past the rows, after checking its limits
escal::bar            the second supply's Metal2 bar and its port
escal::rail_tap       a well tie under a rail, with its cuts on the 0.48 um grid
escal::tap            a well tie anywhere else
escal::mos            a MOS with vertical gate fingers (dog-bone pads under 0.30 um)
escal::mos_across     a one-finger MOS with its gate across, for long channels
escal::via1           a via with square pads
escal::pin            a labelled port, numbered in the schematic's port order
escal::name           a label on an inner net, for probes
escal::finish         the .mag, the GDS and the list of implants
====================  =======================================================================
