Design review
=============

The plan was reviewed before any design work by reviewers who had no part in
it and were given only the requirements and the plan. Their failing cases, the
fixes made to the plan and the test or run that covers each are kept here.
Where the covering part is not built yet, the row says so, and the item stands
in ``signoff/pending``.

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - A one-row second-supply island faces whatever sits across the VSS rail:
       a kit substrate tie 0.15 um past the edge (NW.f 0.24 um), the same cell
       flipped (NW.b 0.62 um), another shifter's island of another net (NW.b1
       1.80 um). A legal island is then too short for a thick-oxide PMOS.
     - blocks the mission
     - Cells with a second supply are two rows tall, with the island in the
       middle, y = 0.90 to 6.66 um, 2.10 um from both side edges.
     - ``signoff run``, drc and abutment of ls_cc_1 (rows_7.56um: the cell
       against itself across both rails and beside the kit's cells).
       ``escal::island`` refuses an island outside the limits
       (tests/template.test).
   * - A shifter's own VDD NWell from y = 1.75 um lay 0.16 um above its
       island, against NW.b1 (1.80 um).
     - blocks the mission
     - The cell's VDD band is cut back 1.80 um from the island in x.
     - ``escal::island`` checks the clearance; drc of ls_cc_1.
   * - The slow corner (ss, 1.08 V, 125 C) is the easiest condition for a
       near-threshold input; ss at -40 C is far harder, so slow limits looser
       than typical bound nothing.
     - breaks a requirement
     - Every bench figure is also measured at ss, 1.08 V, -40 C. Slow limits
       are never looser than typical. The Liberty corners stay the kit's own.
     - The stepped and vmin benches run every figure at the slow corner at
       -40 C beside the Liberty corners (stretch rows in
       ``signoff/escal.stretch.toml``), and the tables of doc/results carry the
       cold column. In ``signoff run`` at revision c87e2ac ls_cc_1 does not
       convert 0.40 V there and ls_dl_1 falls in 372.5 ns, and both stand in
       ``signoff/pending``.
       The page of ls_cc_1 states that its slow Liberty file is optimistic for
       conversion and delay, and test char-5.4 shows the characteriser
       refusing ls_cc_1 at ss, 1.08 V, -40 C, where it does not convert.
   * - ls_dl_1 at a 150 mV least convertible VDDL needs most of the half
       period to pull one node, and the VDDL inverter is slower still.
     - blocks the first release
     - The binding limit is 200 mV; 150 mV is a stretch row. The VDDL inverter
       is sized for 0.2 V.
     - ls_dl_1's VDDL inverter PMOS is as wide as its island holds (5.8 um in
       two fingers). The vmin bench (row ``vmin_ls_dl_1``, both ends of the
       bisection simulated first) gives 175.6 mV at the typical corner and
       96.9 mV at the slow one in ``signoff run`` at revision c87e2ac; the 150 mV
       stretch row is
       missed. Tests bench-3.1 to bench-3.6 cover the bisection.
   * - ls_hv_1 with 10 ns input edges cannot meet fixed delay limits of 1 and
       2 ns; the kit's sg13g2_LevelUp takes 4.2 ns.
     - breaks a requirement
     - ls_hv_1's delay limit is sg13g2_LevelUp's delay in the same run.
     - Not built yet: ls_hv_1 and its bench (pending).
   * - A planted fault whose build runs ``signoff extract`` fails to build,
       and a failed build is no catch; a floating M7 gate may still convert.
     - breaks a requirement
     - Each fault's build is ``make gds CELL=NAME``; the M7 cut fails lvs;
       the IN/INB swap has an lvs and a logic entry.
     - ``signoff run``, faults: ``ls_cc_1_in_inb_swap_lvs`` and
       ``ls_cc_1_in_inb_swap_logic`` plant the IN/INB swap with ``make gds
       CELL=ls_cc_1`` and are caught by lvs and by logic.
       ``ls_dl_1_m7_diode_cut`` removes M7's gate-to-drain strap with ``make
       gds CELL=ls_dl_1`` and is caught by lvs.
   * - Held states taken from the DC solver are not the cell's, and a
       bisection whose range holds no answer reports an end of the range.
     - breaks a requirement
     - Held states are set by an input edge and confirmed; every bisection
       simulates both ends first.
     - The stepped bench reads static power only from states set by an input
       edge and held 50 us, with OUT in its band and the power settled within
       1 %; test bench-1.5 holds ls_dl_1's held states to the DC operating
       point of the same circuit. A step that does not convert prints
       ``converts = 0`` alone (tests bench-2.2, bench-2.4, bench-2.5). The
       vmin bench fails a cell that never converts and a range that holds no
       answer (tests bench-3.5, bench-3.6).
   * - Views built straight into their committed files make the rebuilt
       check judge nothing.
     - breaks a requirement
     - Every step writes under build/; ``make views`` copies into lef/; a
       ``[[rebuilt]]`` entry compares the two.
     - ``signoff run``, rebuilt: lef/escal.lef, lib/*.lib and
       verilog/escal.v against build/.
   * - The CI steps added up past the 45-minute target, and a coarse
       arithmetic bisection of critical charge left a 0.24 fC bracket.
     - costs budget
     - Critical charge in CI at 0.40 V, typical, with 8 halvings of
       log(charge); the full sweep is ``make study``.
     - CI wall time printed by ``.ci/run``. The critical-charge bench is not
       built yet.
   * - CoreSite is defined in the kit's sg13g2_stdcell.lef, not its
       technology LEF.
     - minor
     - The block flow reads sg13g2_stdcell.lef for the site.
     - The test block (``make block``): the platform's SC_LEF gives the
       site, and flow/ls_block adds only lef/escal.lef.

Second review of the plan
-------------------------

Two cases were raised against the plan after it was issued. Both held.

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The island's clearance removes the whole VDD NWell band over its x
       span, and shifter cells had no VDD tie. Two shifters abutted between
       tap_1 columns (both islands on the same side under SYMMETRY X) leave the
       band of the second one, with its PMOS, untied. Even one shifter with a
       tap_1 on its island side has an untied band.
     - breaks a requirement
     - Every two-row shifter carries a VDD ntap1 under its middle rail, over
       the part of its band that no device crosses (ls_cc_1: x = 7.75 to
       8.16 um since the re-size for the slow cold die, 7.10 to 8.16 um
       before).
     - The KLayout LVS of ls_cc_1 abutted to tap_1 fails without the tie, and
       the ``[[fault]]`` entry ``ls_cc_1_vdd_tap_cut`` plants exactly that in
       every ``signoff run``. signoff's drc and abutment checks pass without
       the tie (run on a clean clone with the tie removed), so they do not
       cover it. Not built yet: the test block with two shifters abutted side
       by side between tap columns (pending).
   * - No binding row tested a low-voltage shifter in a condition slower
       than typical: at 125 C the input NMOS is stronger and conversion is
       easier, so a shifter could meet every binding row and stop converting
       0.40 V on a slow, cold die.
     - breaks a requirement
     - Converts and both delays at VDDL = 0.40 V (at most 50 ns) are binding
       rows at ss, 1.08 V, -40 C for every low-voltage shifter
       (``converts_cold_*``, ``delay_*_cold_*``). A cell that misses stays
       listed.
     - The stepped bench in every ``signoff run`` (rows
       ``converts_cold_*``, ``delay_rise_cold_*``, ``delay_fall_cold_*``).
       At revision c87e2ac ls_cc_1 does not convert there (least convertible
       VDDL 438.1 mV), and ls_dl_1 converts with a 372.5 ns falling delay;
       both stand in
       ``signoff/pending`` with these figures.

Review of the changes made with the first cell
----------------------------------------------

The changes above, with two more made while drawing ls_cc_1 (its 0.15/2.0 um
loads drawn with the gate across the VDD rail, and the KLayout LVS leaving out
cells without devices), were given with the requirements and the plan to a
reviewer who had no part in them.

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - With the cold rows binding, ls_cc_1 cannot be listed off: a cross-coupled
       shifter with an ideal INB source did not convert 0.40 V at ss, -40 C with
       37 to 100 um of input NMOS a side (about 37 um fits in 17 sites), and at
       240 to 800 um its falling delay was 160 to 224 ns. Since no release is cut
       while a row is listed, the first release, which names ls_cc_1, cannot be
       cut.
     - blocks the mission
     - None in the design. The rows stay binding and ls_cc_1 stays listed with
       its figures; whether ls_cc_1 leaves the first release or gets a cold
       limit of its own is the specification's decision, and the pending row
       says so.
     - The cold spec rows of ls_cc_1 in ``signoff/pending``.
   * - A two-row shifter abutted to a single one-row tap_1 fails the kit's
       LVS, because the shifter has no substrate tie and its upper VSS rail
       becomes a net of its own.
     - breaks a requirement
     - Already handled: ``layout/abut_tap.py`` places one tap_1 a row, the
       upper one mirrored, as a block does.
     - ``make lvs-klayout`` on ls_cc_1 (two rows, two taps).
   * - The fill cells have no devices either, so the kit's deck cannot pass
       them alone, as for tap_1.
     - minor
     - tap_1 and the fill cells are not checked alone by the kit's deck; each
       is checked inside another cell's abutted run (tap_1 now, the fill
       cells when they are drawn, placed between a cell and tap_1).
     - tap_1: ``make lvs-klayout``. Fill cells: not built yet (pending).

The reviewer found the tie strip's geometry sound against the kit's cells, the
rail-crossing loads legal (with no slack in y), their delays at the Liberty
corners within 50 ns, and the 20 um tap pitch unchanged.

Review of the VDD well extension
--------------------------------

ls_dl_1 stacks each branch in one column of PMOS from the middle VDD rail, which
needs the VDD band grown above and below the rows (``escal::well_extension``).
The change, as drawn in ls_dl_1, was given with the requirements and the plan
to a reviewer who had no part in it. The reviewer checked skeleton layouts with
the kit's DRC deck, scanned the kit's cells at their edges and placed a stand-in
cell with OpenROAD's tapcell, but did not see the project's cells.

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - The band's piece left of the island, from x = -0.24 to 0.30 um, is
       0.54 um wide, under NW.a (0.62 um).
     - breaks a requirement
     - None needed: no such piece is drawn. A shifter's band starts 1.80 um
       right of its island (ls_cc_1: x = 6.24 um, ls_dl_1: x = 6.08 um since
       the re-size for the slow cold die; 5.33 and 5.84 um before), and
       nothing lies left of the island.
     - ``signoff run``, drc and abutment of ls_cc_1 and ls_dl_1.
   * - The band piece that holds the extension reaches no tie when tap_1 sits
       on the island's side, so the PMOS bodies float (LU.a, and the kit's LVS).
     - blocks the mission
     - Already handled: every two-row shifter carries its own VDD ntap1 under
       the middle rail (second review of the plan). ls_dl_1's runs from
       x = 7.20 um to the edge (7.75 um before the re-size) and ties the
       extension, which is the same well; ls_cc_1's, from x = 7.75 um, ties
       the extension over its M4 in the same way.
     - ``make lvs-klayout`` on ls_dl_1. The ``[[fault]]`` entry
       ``ls_dl_1_vdd_tap_cut`` removes the tie, and the kit's LVS of the cell
       abutted to tap_1 then fails, in every ``signoff run``.
   * - Two two-row cells abutted side by side leave the first one's band
       piece with no tie.
     - breaks a requirement
     - Already handled by the same ntap1.
     - As above. Not built yet: the test block with two shifters abutted side
       by side between tap columns (pending).
   * - OpenROAD's ``tapcell -distance 20`` places a row's taps 40 um apart and
       drops a tap that falls inside a cell, so a PMOS could lie 21.2 um from a
       tie it can reach (LU.a).
     - breaks a requirement
     - None in the cells: the in-cell ntap1 lies within 3 um of every VDD PMOS
       of ls_dl_1. The test block's tap columns must still be placed at most
       20 um apart in every row, for LU.b.
     - Not built yet: the test block and its scripts (pending).
   * - A side margin of 0.31 um (NW.d) lets the extension come within 0.42 um
       of a neighbour's thick-oxide N+ Activ (ls_hv_1 may draw it 0.11 um from
       its edge below the rows), under NW.d1 (0.62 um).
     - breaks a requirement
     - The extension keeps 0.62 um (NW.d1) from both side edges. ls_dl_1's
       extension is 1.20 um from its right edge and is unchanged.
     - ``escal::well_extension`` refuses a margin under 0.62 um
       (tests/template.test, extension-1.4, 1.7 and 1.8).

The reviewer found the extension safe across the VSS edges (against the same
cell flipped, other islands, the kit's substrate ties and NMOS, tap_1 and the
fillers), beside the kit's cells in the same rows, against facing extensions,
and against the nBuLay that the kit's deck generates in a placed array.

Review of the block flow, the 7 x 7 Liberty and the critical-charge range
--------------------------------------------------------------------------

The change that moved the test block onto OpenROAD-flow-scripts, set 7 x 7
Liberty tables with a limit between grid points and a footprint for each
topology, and widened the critical-charge search was given with the
requirements and the changed plan to one reviewer who had no part in it. Its
findings on the Liberty tables, the budget and the test block are kept here.
The findings on the critical-charge bench are added with that bench.

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - OpenSTA interpolates linearly in the index value, so in a grid cell
       whose indices are r times apart the log-midpoint sees
       4 sqrt(r) / (1 + sqrt(r))^2 of the peak chord error (73 % at r = 10).
       A table 3.5 % off could pass a 2 % limit checked there.
     - wrong figure
     - No two neighbouring indices more than 3 times apart (93 % seen), with
       7 points over the 200 and 300 times of the two axes.
     - ``escal::char::check_grid`` refuses a wider step (tests char-1.4 and
       char-1.5). The characteriser simulates every log-midpoint, and the rows
       ``midpoint_ls_cc_1`` and ``midpoint_ls_dl_1`` hold the largest
       difference at both corners in every ``signoff run``. With the placed
       axes they read 5.59 % and 3.19 % at the typical corner and 4.88 % and
       3.45 % at the slow one (``make lib`` at revision 49a1489, in
       ``doc/liberty.rst``), above the 2 % limit, and stand in
       ``signoff/pending``. The largest are output transitions, whose bends
       along both axes leave about 3 % each at the best 7-point placement of
       the scratch sweeps.
   * - The budget priced an ls_dl_1 characterisation run at 1.2 s, while it
       holds each state for microseconds; recounted, characterisation could
       reach 16 to 24 minutes on 2 cores.
     - costs budget
     - Each hold is found once for each cell, corner and state, not at every
       point, and every step is priced from timed runs on 2 cores.
     - ``.ci/run`` prints the characterisation's wall time on every landing.
       On a clean clone at revision 49a1489 the characterisation step
       (extraction, hold series, 85 runs a cell and corner, the page) took
       221 s on 8 cores and 505 s held to 2 cores (``taskset -c 0,1``),
       against the plan's 12 minutes. One ls_dl_1 run of that build (slew
       3.6 ns, load 0.037 pF), run again alone, takes 6.8 s of one core at the
       typical corner (8.3 us simulated, for its 1.6 and 6.4 us holds) and
       2.0 s at the slow one.
   * - A tap column on the island side of a shifter column leaves the
       shifter's VDD band, which opens to one side only, more than 20 um from
       any VDD tie (LU.a), and a VDD side that meets another island leaves the
       band untied.
     - blocks the release
     - Each two-row shifter holds an ntap1 under its middle VDD rail. The
       block's tap hook puts a tap_1 column on both sides of every group of
       shifter columns and more between them, no two more than 20 um apart.
     - The faults ``ls_cc_1_vdd_tap_cut`` and ``ls_dl_1_vdd_tap_cut`` in every
       ``signoff run``. ``make block`` runs ``flow/check_columns.tcl`` on the
       routed database, which finds a tap_1 within 20 um on both rows of every
       two-row instance (tests/columns.test), and signoff's routed check runs
       the kit's DRC on the block.
   * - A cell whose function is OUT = IN qualifies as a buffer, so a resizer
       may insert a shifter or iso_lo_1 as one.
     - wrong figure
     - ``dont_use : true`` on every shifter and on iso_lo_1; each topology has
       its own ``cell_footprint``.
     - tests/footprint.test (OpenROAD's equivalence and buffer reports on the
       built Liberty files).
   * - The platform matches cell footprints, so a kit inverter could replace
       inv_1; repair_timing could swap one shifter for another, and
       buffer_ports could put a VDD buffer between a VDDL-level port and IN.
     - breaks a requirement
     - The block's PRE_FLOORPLAN_TCL puts dont_touch on every ESCAL instance.
     - ``make block`` runs ``flow/check_netlist.tcl``, which fails when an
       instance of the synthesised netlist reaches the routed block under
       another master or the flow adds any cell other than tap_1 and the
       fillers (tests/block_netlist.test). The block's log shows buffer_ports
       declining each VDDL-level input (RSZ-0085).
   * - A power via stack that lands on a VDDL or VDDH bar shorts VDD to the
       second supply.
     - blocks the release
     - The block's PDN_TCL puts its TopMetal1 straps at least 2 um clear of
       every shifter column, so no Metal1-to-TopMetal1 stack reaches Metal2
       there.
     - signoff's routed LVS, where such a short merges two supply nets.

The reviewer also checked, and the test block's run bore out, that
PRE_FLOORPLAN_TCL runs before the floorplan's buffer removal and timing
repair, that the installed flow reads every hook name above, and that the
platform makes Metal2 tracks 0.42 um apart. One more case was found while the
block was built:

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - The plan had the kit's KLayout LVS deck compare the flat routed layout
       with the top ports matched loosely (``--ignore_top_ports_mismatch``).
       So matched, the deck paired in_b with in_c and also matched a
       schematic with in_b and in_c swapped.
     - wrong figure
     - The user guide runs the deck in flat mode with its strict port check
       on a copy of the GDS that keeps only the top cell's labels. The
       block's sign-off is signoff's routed check.
     - ``make block-kit-lvs`` (``doc/results/block_kit_lvs.txt``), which fails
       when that copy does not match the block's netlist or matches the
       swapped one; tests/kit_lvs.test.

Review of the 9 x 7 Liberty tables for the re-sized shifters
------------------------------------------------------------

The re-size of ls_cc_1 for the slow cold die raised its input capacitance
from 11 to 39.6 fF, so the kit's sg13g2_inv_1 on VDDL = 0.40 V drives it with
a 39.7 ns edge at the typical corner, past the plan's 20 ns axis. A trial
7-point axis to 50 ns (0.1, 0.28, 0.8, 2.2, 6, 18, 50 ns) left up to 36 % at
the midpoint between 18 and 50 ns. The change gives the slew axis nine points,
0.1, 0.28, 0.8, 2.2, 3.6, 10, 20, 30 and 50 ns, against the plan's 7 x 7 over
0.1 to 20 ns. It was given with the requirements and the plan to one reviewer
who had no part in it.

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - ls_cc_1 cell_rise at 1.73 fF: scaling the 36 % of the 18 to 50 ns cell
       by (s - a)(b - s), about 15 % would stay at the 38.7 ns midpoint, and
       about 3.7 % in the 10 to 20 and 20 to 30 ns cells.
     - blocks release
     - None in the axis: the run does not bear the estimate out. At the
       midpoints of the 20 to 30 and 30 to 50 ns cells the largest
       differences are 3.16 and 4.07 % for ls_cc_1 (typical) and 3.27 and
       4.66 % for ls_dl_1 (slow), all in rise_transition, read from the
       build of revision 678e7a4 with ``escal::char::midpoint_differences``;
       the largest of ls_cc_1, 10.36 %, lies at 1.33 ns. The rows stay
       open.
     - ``midpoint_ls_cc_1`` and ``midpoint_ls_dl_1`` in every ``signoff
       run``, standing in ``signoff/pending`` with their figures;
       ``doc/liberty.rst``.
   * - The 3.6 ns point sits where no miss was reported, while above 10 ns
       the delay is near linear in slew.
     - minor
     - Kept: the points up to 20 ns are the placement swept for the first
       cells, and no sweep has been run for the re-sized ones.
     - none yet
   * - A cell_fall near zero or negative at 50 ns (a VDDL inverter tripping
       early on a slow falling IN) would fail any relative limit.
     - wrong figure
     - None needed: every delay in both files is positive and grows with
       slew; at 50 ns ls_cc_1 gives 22.7 to 29.8 ns at the typical corner.
     - the built Liberty files; signoff's arcs check re-simulates delays.
   * - A weaker VDDL driver (two series PMOS) or block wiring takes IN past
       50 ns, and OpenSTA extrapolates unchecked.
     - wrong figure
     - Already answered: each input pin carries ``max_transition`` at the
       axis' last index (now 50 ns), so STA reports the overrun.
     - ``char/liberty.tcl``; the committed Liberty files.
   * - Below VDDL = 0.40 V the driver's edge grows about 4 times each 50 mV;
       no axis follows it.
     - minor
     - None in the axis: the Liberty files hold the cells at VDDL = 0.40 V,
       as each cell page says.
     - the cell pages.
   * - On a slow die at -40 C the kit inverter's edge into 39.6 fF is of the
       order of microseconds; a cold Liberty would need its own axis.
     - wrong figure (next corner)
     - Left to the cold slow Liberty corner, an open item.
     - ``plan:corner:slow_cold_liberty`` in ``signoff/pending``.
   * - Found afterwards: driven by sg13g2_inv_1 on VDDL, neither shifter
       converts on a slow die at -40 C, nor ls_dl_1 at 0.20 V.
     - wrong figure
     - The cell pages tie these rows to the bench's 10 ns edges.
     - the cell pages.
   * - ls_dl_1's input capacitance was not quoted; a larger input would
       leave the axis unnoticed.
     - wrong figure
     - ls_dl_1 gives 24.3 fF (24.9 ns from sg13g2_inv_1 at the typical
       corner). Test char-8.1 now drives each shifter's built input
       capacitance and fails when any edge passes the axis.
     - tests/char.test, char-8.1.
   * - Cells with 1.2 V inputs (ls_hv_1, iso_lo_1, inv_1) never use the top
       of a 50 ns axis, and edges below 0.1 ns are extrapolated.
     - cost
     - None now: only the two shifters are characterised. The axis of the
       row cells is set when they land.
     - none yet
   * - Runs rise from 85 to 111 a cell and corner (about 31 %), and the
       change quotes counts, not a time on 2 cores.
     - costs budget
     - Timed on a clean clone held to 2 cores: at revision 5a52d02 the
       characterise step took 689 s (505 s with 7 x 7 at 49a1489) and the
       whole ``.ci/run`` 1082 s, within the plan's 45-minute target.
     - ``.ci/run`` prints the characterisation's wall time on every
       landing.
   * - At 50 ns a hold counted from the previous ramp's start would be 83 ns
       short.
     - minor
     - None needed: each state is held for its hold plus four ramps from the
       start of the previous edge (``escal::char::edge_times``).
     - tests/char.test (edge times).
   * - ORFS merges Liberty for ABC from the first file's header, so ESCAL's
       templates could be dropped; the 7 x 7 trial does not cover 9 x 7.
     - minor (unproven)
     - Every table carries its own index_1 and index_2. OpenSTA and Yosys
       read the 9 x 7 files in signoff's liberty check; ORFS is taken up with
       the test block.
     - signoff's liberty check in every run.
   * - A kit driver on IN inside a block is timed with the kit's 1.20 V
       Liberty, so STA sees an edge under 1 ns and misses the VDDL driver's
       delay.
     - wrong figure
     - Left to the block's user guide and constraints, which land with the
       test block.
     - none yet
   * - The input is 3.6 times larger: charging 39.6 fF from VDDL costs about
       6.3 fJ a cycle, which ``energy_fj`` does not count, so the comparison
       rewards large inputs. A narrower M1 with longer loads was not tried.
     - wrong figure
     - Not fixed in this change: the cell pages quote the input capacitance,
       and the smaller input is left open.
     - none yet

Review of the row cells' Liberty
--------------------------------

The row cells (inv_1, tie_1, iso_lo_1 and the fillers) were given their own
Liberty form before they were characterised: inv_1 and iso_lo_1, whose inputs
swing to VDD, on a table of their own, each arc characterised with the other
inputs held where it goes through, leakage in every input state, tie_1 with
constant outputs and no arcs, and inv_1's input capacitance compared with the
kit's sg13g2_inv_1 from both Liberty files. The proposal put the row table at
the kit's own 7 x 7 range (slews 0.0186 to 2.5074 ns). It was given with the
requirements and the plan to one reviewer who had no part in it, who ran
schematic-level ngspice cases against it.

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - inv_1 in three sites is 1.44 x 3.78 um = 5.4432 um2, the kit's own
       footprint, which is over the specification's 5.44 um2. Two sites
       cannot hold the kit's widths: a one-finger device needs 0.81 um of
       Activ (0.07 + 0.16 + 0.11 + 0.13 + 0.11 + 0.16 + 0.07 um) where a
       0.96 um cell leaves 0.75 um inside the 0.105 um that each neighbour
       needs.
     - blocks release
     - None in the limit: 5.44 um2 is the specification's figure and is
       left as written. The reviewer proposed writing the kit's exact
       5.4432 um2, which would ease the row, so it is not taken. The cell
       keeps the kit's footprint and the row stays open.
     - ``area_inv_1`` in ``signoff/pending``.
   * - On the proposed 7 x 7 row table inv_1's cell_rise between grid points
       is 5.8 % below ngspice at slew 1.78 ns and load 63.8 fF, where the
       delay bends with load at slow inputs. The extracted cells gave the
       same: inv_1 5.82 % (typical) and 5.65 % (slow), iso_lo_1 2.51 % and
       2.47 % (``make all`` at revision 8bb3f41). The reviewer's 12 x 12
       trial, log-spaced, left 1.72 %.
     - blocks release
     - The row table has twelve slews from 0.0186 to 2.5074 ns, each 1.56
       times the last, five more on the same ratio to 20 ns (next case), and
       twelve loads from 0.001 to 0.3 pF, each 1.68 times the last. A trial
       build that went on from 2.5074 ns by doubling (5, 10, 20 ns), not
       committed, left its largest differences in the cells between 5 and
       20 ns: 3.03 % (inv_1, typical) and 2.09 % (iso_lo_1), the falling
       energy aside (the case after next).
     - ``midpoint_inv_1`` and ``midpoint_iso_lo_1`` in every ``signoff
       run``; ``doc/liberty.rst``.
   * - inv_1's internal energy on a falling output changes sign across the
       table, so no relative limit holds near the crossing: at 7 x 7,
       ngspice gave -0.033 fJ against the table's 0.053 fJ (261 %, typical)
       in the extracted cell. At 17 x 12 the crossing lies between slews of
       0.27 and 0.42 ns, and the midpoint beside it still gives -0.0035 fJ
       against 0.0075 fJ (314 %, ``make lib`` at revision 64e4156).
     - blocks release
     - None: the 2 % limit and its 2 ps floor for timing are the
       specification's, and no floor on energy is added. The reviewer
       proposed 0.1 fJ; that would ease the row, so it is not taken. The
       row stays open with its figure.
     - ``midpoint_inv_1`` in ``signoff/pending``.
   * - iso_lo_1 follows a shifter in the test block. ls_dl_1's OUT falls in
       8.9 ns into 16 fF at the slow corner, past the proposed axis' last
       slew and max_transition of 2.5074 ns, so STA extrapolates and flags
       the clamp's IN.
     - wrong figure
     - The row table goes on to 20 ns, and its inputs carry
       ``max_transition`` of 20 ns. The largest output transition of either
       shifter into 16 fF is 9.65 ns (ls_dl_1, slow).
     - tests/char.test, char-8.2, which reads both built Liberty files.
   * - The input-capacitance row compares two methods, not two devices: the
       characteriser counts the input's charge over the whole edge (3.75 fF
       at the typical corner on the kit's own sg13g2_inv_1 netlist), the
       kit's Liberty gives 2.87 fF for that netlist. A cell sized exactly as
       the kit's reads about 31 % high.
     - wrong figure
     - The row is kept as the specification states it, from both Liberty
       files, and stays open with its figure. The capacitance bench also
       runs inv_1 on signoff's netlist (which must agree with its Liberty
       within 0.5 %) and the kit's sg13g2_inv_1 on the kit's netlist through
       the same deck, and a second row holds that comparison within 10 %.
     - ``capacitance_inv_1`` (open) and ``capacitance_deck_inv_1``; tests/
       capacitance.test.
   * - The change states that the shifters keep a 9-point slew axis, while
       the plan gives 7 x 7 tables over 0.1 to 20 ns and prices the budget
       on them.
     - minor
     - Already answered by the review of the 9 x 7 tables above, which
       changed the axis and timed it on 2 cores.
     - ``.ci/run`` prints the characterisation's wall time.

Two points were found while the cells were drawn and are kept here with the
review. Magic's resistance extraction of a tapless cell leaves its PMOS
bodies on an NWell node apart from VDD, and signoff refuses the changed
circuit, so inv_1, tie_1 and iso_lo_1 are extracted with capacitance only
(``parasitics = "c"``); their Liberty and signoff's checks both use that
netlist, and no run with wire resistance exists to compare against. The
clamp's IN and ISO pins and tie_1's LO lie off the 0.48 um track, because
the gate contacts and the straps beside them leave no room on it.

The row table costs runs: 17 x 12 grid points and 16 x 11 midpoints are 380
runs an arc and corner, 2280 for the three arcs of inv_1 and iso_lo_1 at two
corners, against 111 for an arc of a shifter. On a clean clone held to 2
cores (``taskset -c 0,1``) at revision 9ef62fd the characterise step took
1546 s (689 s at revision 5a52d02, before the row cells) and the whole
``.ci/run`` 2020 s, within the plan's 45-minute target, while another clean
clone ran on the machine's other six cores.

Review of the Liberty counting and the characterisation budget
--------------------------------------------------------------

The change places each cell's axes from its own extracted netlist, counts
internal energy and input capacitance as the kit's Liberty does, and brings
characterisation back to its share of the CI budget. It came from the
re-sized shifters and the row cells: ls_cc_1's midpoint had risen to
10.36 %, inv_1's falling-output energy changed sign, inv_1's capacitance was
11.48 % above the kit's Liberty while the two cells agreed within 0.84 %
through one deck, and characterisation took 1546 of CI's 2020 s on 2 cores.
It was given with the requirements and the changed plan to one reviewer who
had no part in it, who ran small ngspice and yosys-abc trials with the kit's
models.

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - ls_cc_1's worst midpoint lies at 1.7 fF at the typical corner and at
       11 fF at the slow one, in a slew step of 2.75, so a sweep along one
       axis at one load cannot place the bend, and the errors of the two
       axes add at a grid cell's midpoint.
     - blocks the release
     - The sweep (``make axes``) takes the whole plane of slews by loads at
       both corners and places both axes against the midpoint check on it;
       a midpoint that still misses joins its axis, up to 15 points an
       axis, and a miss at that cap stays listed.
     - ``midpoint_ls_cc_1`` and the other midpoint rows at both corners;
       tests/sweep.test (sweep-3.1 and 3.2 a midpoint just past and just
       within 2 %, sweep-5.5 a table refined until it holds, sweep-5.3 an
       axis that reaches 15 points and stops); ``doc/axes.rst``.
   * - The CI table totals 53 minutes against its 45-minute target, and the
       1546 s of characterisation was timed beside another clone on the
       other cores.
     - costs budget
     - Characterisation is timed on 2 cores with nothing else running; the
       removal of repeated start-up and hold, and the move of runs that bind
       no row to ``make study``, are the characterisation budget's own
       change.
     - The characterise step of ``.ci/run`` held to 2 cores (``taskset -c
       0,1``) on a clean clone: 1145 s at revision bc7dc17 and
       1706 s at revision 7ef2501, with the placed tables, while the other
       cores ran only short tests; ``make lib verilog`` with nothing else
       running, 1625 s at revision b8aa77e and, with held states (see the
       review below), 547 s at revision 56da3bf; the characterise step of
       ``.ci/run`` held to 2 cores at revision 5c70519, 703 s of a whole
       CI of 1140 s; the time tables of ``doc/liberty.rst``,
       "Characterisation time".
   * - The counting booked the whole output charge on the rise (inv_1: 3.713
       and -0.568 fJ against the kit's 1.518 and 1.549 fJ), took the input
       capacitance at one point (3.069 fF) where the kit gives 2.576 to
       3.266 fF, and inv_1 alone cannot show a shifter's counting, whose
       VSS returns the charge of both supplies.
     - wrong figure
     - Each supply's internal energy is half of its rise-plus-fall energy,
       in an internal_power group of its own; the input capacitance is
       taken at every table point up to the output's threshold and written
       as means with their ranges. Through the same deck the kit's own
       sg13g2_inv_1 comes within 10 % of the kit's lightest-load energy
       entries at 23 of the 28 (both edges, both corners), with no
       sign changed, and within 6.6 % in every capacitance figure.
     - tests/kit.test (kit-4.1, on the kit's netlist as signoff extracts
       it); tests/char.test (char-6.3, ls_cc_1 on each supply pin against
       its supply currents integrated by the test itself; char-6.1 and 6.2, a node of
       known capacitance); ``capacitance_inv_1``; ``doc/liberty.rst``.
   * - ngspice's snapshots hold charges, so a load changed after loading
       one steps OUT and couples into ls_dl_1's slow nodes.
     - wrong figure
     - Snapshots are not used. Resumed in a fresh ngspice, a snapshot of
       ls_dl_1 at the typical corner gave its first point's delay 1.5 %
       off the uninterrupted run, at the same load. The held state is
       given as initial conditions on every net instead, so a load
       changed after it is a voltage source's load, not a step of charge.
     - ``make held-trial`` (the snapshot against the held state); the
       one-run checks of every arc and corner at its first and heaviest
       point, in every ``make lib`` (tests/char.test char-5.14 and 5.15).
   * - yosys-abc aborts in its Liberty reader when a table's own index_1
       has another count than its template's, and ORFS hands every Liberty
       file to ABC.
     - blocks the release
     - Each distinct pair of axes has its own template, named after the
       first cell that takes it, and no table carries an index of its own.
     - tests/liberty.test: yosys-abc, OpenSTA and OpenROAD read both built
       files after the platform's sg13g2_stdcell Liberty with no warning
       (liberty-1.x), and a planted table with its own index is seen to
       abort yosys-abc (liberty-3.1).

Not taken: a floor of 0.01 fJ on the 2 % midpoint limit for energy, which
would ease the specification's limit. The even split of each supply's energy
removes the sign change that made inv_1's falling energy ill-posed.

Review of the held-state characterisation
-----------------------------------------

The change simulates each arc's hold once a corner and starts every table
point's edges from the voltages it leaves, given as initial conditions, in
one ngspice a held state and slew that runs every load in a control loop.
It replaces the plan's ngspice snapshots. It was given with the requirements
and the plan to one reviewer who had no part in it, who ran small ngspice
trials on ls_dl_1 at the typical corner. The last row was found afterwards,
by the comparison of every entry with the one-run characteriser's.

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - A transient that stops partway in the control loop ("Timestep too
       small") still prints its point's measures, over a window cut short,
       and ngspice exits 0; an initial condition on a net that ngspice
       does not know is a warning.
     - wrong figure
     - Each point prints its transient's last time, which must be the end
       it was given; "Timestep too small" and "IC on non-existent node" in
       a log fail the run; a failed measure leaves its name unread, which
       fails the reader.
     - tests/held.test (held-4.2 a failed measure, held-4.3 a transient
       ended short, held-4.6 the warning); tests/char.test (char-5.11 a
       missing measure, char-5.12 a transient stopped in the loop, char-5.13
       a hold run missing a voltage).
   * - ls_dl_1 at the typical corner is still settling at the end of its
       200 ns energy window: the reviewer read 12.85 nA of VDD current there
       after IN falls against 1.26 nA settled, and 4.82 fC more after the
       window, so the standing current taken off over the window makes the
       VDD energy 38.4 fJ against 48.2 fJ settled (the reviewer's trial,
       not repeated here).
     - wrong figure
     - Not fixed in this change, which must keep every entry of the
       one-run characteriser within 0.1 %; both count alike. The Liberty's
       leakage is not taken from the window's end but from the leakage
       run, whose states are held 50 us and checked to 1 %. Stays open for
       the counting.
     - none yet
   * - A window's average current is read with its end snapped to ngspice's
       time points (206.049 ns where 205.667 ns was asked), so a leakage
       figure read from it would differ between the two characterisers.
     - minor
     - The Liberty's leakage comes from the leakage run, which both
       characterisers run alike; the window's average only takes the
       standing current off the energy, where it moved no entry past the
       floor.
     - ``make compare``: every leakage entry agrees to 0.0000 %.
   * - Three long decks an arc and corner (the hold run and two one-run
       checks, about 16 s for ls_dl_1 at the typical corner), and every
       edge run at 50 ns holding 250 ns before its edge to match the
       one-run deck's hold.
     - costs budget
     - The hold run reads each slew's state at its own moment, three of
       its ramps past the first slew's later, so no edge run holds more
       than the lead. The two one-run checks stay: they are the comparison
       with a full run.
     - tests/held.test (held-2.3 every edge follows the one-run deck's
       hold at every slew); the time tables of ``doc/liberty.rst``.
   * - The comparison and the built-in check are checks the project writes
       and need tests; two Liberty files on other axes cannot be paired.
     - minor
     - Both have tests, and a table on other axes is a disagreement.
     - tests/compare.test (a pair one step past each limit and floor,
       the largest difference first and last, a table missing from either
       file, other axes, a garbled entry, a missing file);
       tests/held.test (held-5.x).
   * - The one-run characteriser's own entries are not settled to 0.1 %
       where a figure is a small difference of large ones: inv_1's internal
       energy at 0.72 ns and 0.3 pF is about 2 fJ left from some 430 fJ of
       C V^2, and that entry moves 2.3 % when the deck's relative tolerance
       goes from 1e-4 to 1e-6.
     - wrong figure
     - The held tables are kept at the one-run deck's tolerance, and the
       210 entries that differ past 0.1 % stay listed
       (``plan:char:one_run_agreement``). At 1e-6 the two ways agree within
       0.15 % (0.003 fJ) there. The midpoint bench of inv_1 at the typical
       corner stops on such a figure, its largest at 92.7 fF, which a
       one-run deck on signoff's netlist gives 0.668 % apart against the
       bench's 0.5 %; the row stays listed with that reason. Measuring each
       supply's charge on an integrator node, as the input's already is,
       gave VDD's charge of that rise as -363.440 fC at both tolerances in
       a one-run deck, where the trapezoid rule over the time points gives
       -363.350 and -363.435 fC (a scratch trial, not committed); it
       changes the counting and is left to it.
     - ``make held-trial`` and ``make compare``; ``midpoint_inv_1`` in
       every ``signoff run``.

