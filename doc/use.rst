Using ESCAL in a block
======================

ESCAL cells are placed and routed with OpenROAD-flow-scripts (ORFS) on its
ihp-sg13g2 platform, beside the kit's own cells. The one-row cells (inv_1,
tie_1, iso_lo_1, tap_1 and the fillers) sit in ordinary rows. The two-row
shifters carry a second supply on a Metal2 bar and need a fixed place in the
rows, taps beside them and their own supply wiring, which six hook scripts of
the flow provide. The test block flow/ls_block is the worked example: a block
takes ESCAL in by copying its ``config.mk`` and hooks and setting
``ESCAL_HOME`` to the library's folder.

The test block holds four channels. Each low-voltage shifter (two ls_cc_1 and
two ls_dl_1) feeds an iso_lo_1 and then an inv_1 to an output port. ISO is a
block input, and tie_1 holds the clamp of channel D open. The four shifters
stand in two columns side by side, two deep, between two tap_1 columns.

Files
-----

==========================  ==========================================  ==========================================
Variable                    Test block                                  Note
==========================  ==========================================  ==========================================
``ADDITIONAL_LEFS``         ``lef/escal.lef``                           CoreSite comes from the platform's
                                                                        ``SC_LEF`` (the kit's sg13g2_stdcell.lef)
``ADDITIONAL_TYP_LIBS``     ``lib/escal_typ_1p20V_25C.lib``             the platform ignores ``ADDITIONAL_LIBS``
``ADDITIONAL_SLOW_LIBS``    ``lib/escal_slow_1p08V_125C.lib``           there is no fast Liberty file yet
``ADDITIONAL_GDS``          ``build/gds/CELL.gds`` of every cell        drawn by the library's ``make layouts``
``ESCAL_CELLS``             every ESCAL cell name                       the hooks act on instances of these
``ESCAL_COLUMNS``           ``0.96 9.12``                               x of each shifter column, um from the
                                                                        core's left edge
``ESCAL_COLUMN_DEPTH``      ``2``                                       shifters stacked in one column
``TAP_CELL_NAME``           ``tap_1``
``FILL_CELLS``              ``fill_1 fill_2 fill_4``
``OR_SEED``                 ``7``                                       the detailed router's seed
==========================  ==========================================  ==========================================

The netlist instantiates ESCAL cells by name. Every shifter and iso_lo_1 is
``dont_use`` in the Liberty files, so synthesis and the resizer never insert
one, and an instance in the netlist stays. A constant input is driven by
tie_1; a Verilog constant would be mapped to the kit's tie cells. The supplies
are not in the Verilog: the power hook connects VDD, VSS and VDDL by pin name.
A VDDL-level input port drives a shifter's IN directly.

Hooks
-----

The hooks are Tcl scripts in flow/ls_block that the flow sources. The shared
procedures are in ``escal.tcl``. The third column gives what happened in the
test block when that hook alone was put back to the platform's default
(``make block-without HOOK=NAME`` at revision 4aeb671).

======================  ============================================  ============================================
Hook                    What it does                                  Without it
======================  ============================================  ============================================
``PRE_FLOORPLAN_TCL``   sets dont_touch on every ESCAL instance       buffer_ports put five sg13g2_buf_1 on VDD
                                                                      between the input ports and the cells,
                                                                      four of them on the VDDL-level inputs of
                                                                      the shifters, and four on the outputs.
                                                                      The block still passed signoff's routed
                                                                      DRC and LVS; ``flow/check_netlist.tcl``
                                                                      failed it
``POST_FLOORPLAN_TCL``  places every two-row instance FIRM, R0, in    the shifters reached the tap hook unplaced
                        the columns of ``ESCAL_COLUMNS``, on row      and the flow stopped there: the tap and
                        pairs whose lower row is R0                   power hooks set their columns beside the
                                                                      shifters
``TAPCELL_TCL``         places tap_1 columns beside every group of    the platform's script places no tap. The
                        shifter columns and between them              flow finished; signoff's routed check
                                                                      failed on LU.b (31 markers) and on LVS
                                                                      (37 NMOS bodies on an untied substrate),
                                                                      and ``flow/check_columns.tcl`` on every row
``PDN_TCL``             connects the supplies, lays Metal1            the platform's ring did not fit the die
                        followpins and TopMetal1 straps clear of      (PDN-0351) and the flow stopped; VDDL was
                        the shifter columns, and brings each VDDL     not connected to anything
                        column out to the block pin
``MAKE_TRACKS``         the platform's tracks, with Metal2 at the     Metal2 tracks were 0.42 um apart and the
                        technology LEF's 0.48 um pitch                bars off track. The block still routed
                                                                      with no violation and passed
``PLACE_PINS_ARGS``     keeps signal pins off the bottom edge         in_c moved to x = 15.84 um, into the
                        under the VDDL extensions and strap           excluded span but clear of the VDDL wiring
                                                                      by more than 2 um. The block passed
======================  ============================================  ============================================

In this small block the last two hooks changed nothing that a check caught.
They stay, because the bars are drawn for 0.48 um Metal2 tracks and a pin
placer that does not see the supply wiring can put a signal pin beside it in
a larger block.

The dont_touch set before the floorplan is lifted around ``global_connect``
in the power hook and then restored, because ``global_connect`` skips
dont_touch instances (ODB-0383). With dont_touch in place, buffer_ports
declines each port (RSZ-0084, RSZ-0085), and that is expected.

Columns and taps
----------------

A two-row cell has rails VSS, VDD and VSS. ``initialize_floorplan`` makes rows
that alternate R0 and MX from the bottom, so a shifter fits only on a pair whose
lower row is R0, with a VSS followpin at its bottom edge. On an MX pair its VSS
rails lie on VDD followpins, and ``check_placement`` does not report it. The
column hook therefore places the shifters, sorted by instance name, bottom up in
the first column and then the next, each on the next R0 pair.

The rules for ``ESCAL_COLUMNS``:

* Each x is a multiple of 0.48 um from the core's left edge, and the core's
  left edge lies on the 0.48 um grid from the die origin. The bar, 0.48 um
  from the cell's left edge, is then on a Metal2 track.
* Columns are at least a shifter's width apart. Two columns that far apart
  abut, and their bars are 8.16 um apart.
* The core's lower edge is snapped up to a multiple of the row height
  (IFP-0028); the test block asks for 5.04 um and gets 7.56 um.
* Every column has a tap column on each side, so no column starts at the
  core's edge.

The tap hook puts a tap_1 column on both sides of every group of shifter
columns, and adds columns so that no two tap centres are more than 20 um apart
and no row end is more than 10 um from a tap centre, which keeps every device
within 10 um of a tie (LU.a and LU.b allow 20 um). Shifter columns less than
two tap widths apart share the taps outside them. A group of shifter columns
more than 20 um wide between its taps is refused, because the substrate in its
middle would be untied. Each shifter ties its own VDD band through the ntap1
under its middle rail.

VDDL and VDDH
-------------

The bars of the shifters in one column abut and form one vertical line. The
power hook continues each column on Metal2 from its lowest shifter down to a
strap 2.5 um below the core, joins the columns of one supply with that strap,
and runs the leftmost column on to a block pin at the die's lower edge (Metal2,
1 um tall, FIRM). The extensions stay below the core, so no supply wire
crosses a cell; inside the core the abutting bars carry the supply. The same
code connects and extends VDDH, which no cell of the test block carries yet.

The VDD and VSS straps on TopMetal1 stand at least 2 um clear of every shifter
column, so no Metal1-to-TopMetal1 via stack reaches Metal2 at a bar, where it
would short VDD to VDDL. The straps are placed every 30 um, each moved to the
nearest place clear of the columns.

The pin placer does not see the supply wiring, so ``PLACE_PINS_ARGS`` keeps
signal pins off the span of the lower edge that holds the extensions and the
strap, 2 um beyond it on each side. For columns at x\ :sub:`1` to x\ :sub:`n`
from the core's edge and a core origin at x\ :sub:`c`, the span runs from
x\ :sub:`c` + x\ :sub:`1` + 0.48 − 2.1 to x\ :sub:`c` + x\ :sub:`n` + 0.48 + 2.1
um; the test block excludes ``bottom:4-17``.

Checking a block
----------------

``make block`` runs two checks on the routed database and fails when either
fails. A user runs them on their own block in the same way:

.. code-block:: sh

   CHECK_ODB=6_final.odb openroad -exit -no_init -no_splash -threads 1 flow/check_columns.tcl
   NETLIST_ODB=1_synth.odb CHECK_ODB=6_final.odb PHYSICAL_CELLS="tap_1 fill_1 fill_2 fill_4" \
       openroad -exit -no_init -no_splash -threads 1 flow/check_netlist.tcl

``check_columns.tcl`` reads every two-row instance from the database, finds
the Metal1 followpins at its lower, middle and upper edges (VSS, VDD and VSS)
and the nearest tap_1 on each of its two rows, which must be within 20 um. It
prints a line a row and a verdict. ``check_netlist.tcl`` holds every instance
of the synthesised netlist to its master in the routed block and allows the
flow to add only the cells named as physical, so a swapped cell or an inserted
buffer fails. Both read the databases with OpenROAD's own odb.

Sign-off of the block is signoff's routed check: it holds the block to use
every row cell as now drawn, runs the kit's KLayout DRC on its GDS and an LVS
of the GDS against the database's netlist. It is configured by ``[routed]``
in ``signoff/escal.toml``.

The kit's LVS deck on a block
-----------------------------

The kit's own KLayout LVS deck (``run_lvs.py``) can also compare a routed GDS
with the block's netlist, which OpenROAD writes with ``write_cdl`` from the
cells' netlists. ``make block-kit-lvs`` runs it on the test block in four ways
and writes ``doc/results/block_kit_lvs.txt``.

Deep mode does not serve a flat routed block of tapless cells, because the
cells' bodies and wells are tied only in the parent. Flat mode merges each
cell's own pin labels into the block's nets (``IN,in_a``), so the deck's port
check fails. With ``--ignore_top_ports_mismatch`` the deck reports a match,
but it pairs the ports crosswise (in_b with in_c) and also matches a schematic
with in_b and in_c swapped, so that match proves nothing about which input
feeds which output. On a copy of the GDS that keeps only the top cell's labels
(``flow/top_labels.py``), flat mode with the strict port check matches the
block's netlist and refuses the swapped one. A user who runs the kit's deck on
a block should run it that way:

.. code-block:: sh

   $PYTHON_EXE flow/top_labels.py 6_final.gds top_labels.gds ls_block
   $PYTHON_EXE $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py --layout=top_labels.gds \
       --netlist=ls_block.spice --topcell=ls_block --run_mode=flat --run_dir=lvs
   $PYTHON_EXE flow/lvs_verdict.py lvs/top_labels.lvsdb ls_block

The deck exits 0 on a mismatch as well, so the verdict is read from its
database by ``flow/lvs_verdict.py`` with KLayout's own reader.

The test block
--------------

The figures are from ``make block`` at revision 4aeb671 unless a row says
otherwise.

============================  =====================================================
Item                          Value
============================  =====================================================
Die                           49.92 x 37.80 um
Core                          40.32 x 22.68 um, 6 rows of 84 sites, from (4.80, 7.56)
Netlist instances             13: ls_cc_1 2, ls_dl_1 2, iso_lo_1 4, inv_1 4, tie_1 1
Physical cells                tap_1 18 (3 columns), fill_1 5, fill_2 6, fill_4 67
Cell area                     397 um2 of 914 um2 of core (43 %)
Shifters                      u_shift_a and u_shift_b at x = 5.76 um, u_shift_c and
                              u_shift_d at 13.92 um, rows 0 to 3, all R0 and FIRM
Tap columns                   0.00, 17.28 and 33.60 um from the core's edge
Power straps                  TopMetal1, at 19.50 um from the core's edge
VDDL pin                      Metal2 at x = 6.24 um, lower edge
Signal wiring                 166 um, 43 vias (detailed route)
signoff routed                11 of 11 items passed: 82 devices match, no DRC
                              violation
ORFS wall time                51 s on 8 cores, 45 s held to 2 cores (``taskset -c
                              0,1``), ``make block`` at revision 4587aac; the flow's
                              steps are short and run one after another, so more
                              cores do not shorten it
============================  =====================================================
