ls_cc_1
=======

ls_cc_1 is a cross-coupled level shifter. It takes a signal that swings from
VSS to VDDL and drives OUT from VSS to VDD with the same logic level. Its own
VDDL inverter makes INB from IN, so the user sees one single-ended input. The
cell is two rows tall (17 sites, 8.16 x 7.56 um, 61.69 um2), with VDDL on the
Metal2 bar and the VDDL inverter's PMOS in the island.

Ports and supplies
------------------

=====  =========  =============  ==============================================
Port   Direction  Level          Use
=====  =========  =============  ==============================================
IN     input      VSS to VDDL    data in, from the near-threshold domain
OUT    output     VSS to VDD     data out, OUT = IN
VDDL   supply     0.40 V         input-side supply, Metal2 bar
VDD    supply     1.20 V         output-side supply, Metal1 rail
VSS    ground     0 V            Metal1 rails
=====  =========  =============  ==============================================

The Liberty files hold the cell at VDDL = 0.40 V. Their
``input_voltage_range`` of 0.40 to 0.50 V is the range over which the
specification holds ls_cc_1 (least convertible VDDL at most 400 mV, bench up
to 500 mV). On the bench its least convertible VDDL is 273.1 mV at the
typical corner, 216.9 mV at the slow one and 383.8 mV on a slow die at
-40 C (results page of ls_cc_1).

Circuit
-------

IN drives M1 and the VDDL inverter M7/M8, whose output INB drives M2. M1 pulls
N1 low and M2 pulls N2 low, and the PMOS loads M3 and M4 are cross-coupled
between N1 and N2. The output inverter M5/M6 is driven from N1 alone. With IN
high, M1 pulls N1 low, M4 turns on, N2 rises, M3 turns off, and OUT goes high.
Because the output is taken from one side only, swapping IN and INB at the core
inverts the cell.

======  ================================  ============  ===========  =======
Device  Role                              Type          W / L (um)   Fingers
======  ================================  ============  ===========  =======
M7      VDDL inverter pull-up, makes INB  sg13_lv_pmos  7.36 / 0.33  2
M8      VDDL inverter pull-down           sg13_lv_nmos  0.30 / 0.80  1
M1      input NMOS on IN, pulls N1        sg13_lv_nmos  5.00 / 0.60  5
M2      input NMOS on INB, pulls N2       sg13_lv_nmos  2.00 / 0.50  1
M3      load on N1, gate on N2            sg13_lv_pmos  0.15 / 1.00  1
M4      load on N2, gate on N1            sg13_lv_pmos  0.15 / 3.50  1
M5      output pull-up                    sg13_lv_pmos  1.12 / 0.13  1
M6      output pull-down                  sg13_lv_nmos  0.74 / 0.13  1
======  ================================  ============  ===========  =======

The cell is sized for the hardest condition of the specification, VDDL =
0.40 V on a slow die (ss, 1.08 V) at -40 C, where the first ls_cc_1 did not
convert. The sizes rest on these device facts:

* **Length of the near-threshold NMOS.** M1 and M2 see only VDDL on their
  gates. The kit's low-voltage NMOS shows a strong reverse short-channel
  effect below threshold: on a slow die at -40 C and a 0.40 V gate it carries
  0.76 uA/um at L = 0.30 um and 1.44 uA/um at 0.50 um (the architecture's
  section "Near-threshold drive in SG13G2", single operating points of the
  kit's models). The first ls_cc_1 drew them at 0.30 um and did not convert
  there (least convertible VDDL 438.1 mV, run at revision c87e2ac below);
  M1 is now at 0.60 um and M2 at 0.50 um. M2 is the longest single finger
  that fits between the VDDL island and the VDD band (NW.d on both sides).
* **The VDDL inverter's ratio.** The falling edge of OUT waits for INB to
  rise, and M7 raises it from a 0.40 V gate drive, where the kit's PMOS is
  the weakest device of the path: 0.008 uA/um at L = 0.13 um and about
  0.03 uA/um at 0.30 to 0.50 um on a slow die at -40 C (same section). M7 is
  therefore drawn at L = 0.33 um, in two 3.68 um fingers that share their
  drain (INB), as wide as the island's window holds, while M8 stays narrow and
  long so that it does not hold INB down while IN falls. The same fact sets
  ls_dl_1's M11 (its page, attempts 1 and 3).
* **The loads' lengths.** Each edge is an input NMOS pulling a node against
  a load PMOS whose gate is still at VSS. On the falling edge M2 fights M4,
  and M2 is small because it loads INB, so M4 is long (3.50 um, the longest
  channel that crosses the VDD rail within the band and its extension). M3
  only has to hold N1 high against M1's leakage and to pull N1 up once N2
  falls, which is the last step of the falling edge, so it is short
  (1.00 um); M1, which does not load INB, is made wide enough to win against
  it on the rising edge.
* M5 and M6 keep the widths of the kit's sg13g2_inv_1, so OUT drives a block
  load as the kit's smallest inverter does.

The sizes were found in scratch sweeps of the schematic with the bench's
stimulus, which are not committed. With M1 at 5.0/0.60 um in four fingers,
M2 at 2.0/0.60 um, M3 at 0.15/1.0 um and M7 at 5.0/0.50 um in one finger, M4
at 3.0, 4.0 and 4.5 um gave 50.5, 44.7 and 43.6 ns of falling delay at the
cold condition; the same M7 in two fingers, whose shared drain puts about
half the junction of one finger on INB, gave 40.3 ns. The cost is the
input: the pin's capacitance rose from 11.1 to about 40 fF (Liberty files
below), so the slew axis now reaches 50 ns (test char-8.1).

Sizing attempts
---------------

The specification allows three attempts at the cold rows, each a committed
bench run. ls_cc_1 met every bench row in the first.

=======  ==========  =============================================  ================
Attempt  Revision    Sizes                                          Netlist
=======  ==========  =============================================  ================
first    c87e2ac     M7 2.40/0.13, M8 0.15/0.50, M1 and M2          extracted
drawn                2.00/0.30 in 4 fingers, M3 and M4 0.15/2.00
1        cff8887     the table above                                extracted
=======  ==========  =============================================  ================

Figures of the project's bench (``signoff run signoff/escal.toml --only
spec``; results page of ls_cc_1):

==================================  ============  ============  ============  ============  ============  ============
Figure                              typ, first    typ, 1        slow, first   slow, 1       cold, first   cold, 1
==================================  ============  ============  ============  ============  ============  ============
Least convertible VDDL (mV)         310.6         273.1         256.2         216.9         438.1         383.8
Delay at 0.40 V, rising (ns)        4.585         3.606         3.862         2.704         no convert    6.867
Delay at 0.40 V, falling (ns)       11.07         8.058         11.48         8.480         no convert    36.50
Energy at 0.40 V (fJ)               39.33         44.71         26.04         32.13         no convert    44.85
Static power at 0.40 V (nW)         0.3921        1.137         3.788         13.78         no convert    0.009084
==================================  ============  ============  ============  ============  ============  ============

"typ" is typ_1p20V_25C, "slow" slow_1p08V_125C and "cold" ss, 1.08 V,
-40 C. Every binding row of ls_cc_1 holds in attempt 1, the cold ones with
27 % margin on the falling delay. The wider devices leak more: static power
at the typical corner rose from 0.39 to 1.14 nW (limit 10 nW), and at the
slow corner, which no row binds, from 3.8 to 13.8 nW. The least convertible
VDDL on the cold die, 383.8 mV, leaves 16 mV below the 0.40 V at which the
cold rows are held.

Liberty and Verilog views
-------------------------

``make lib`` characterises the netlist that ``signoff extract`` writes (RC
parasitics) at the two Liberty corners, with the kit's models, and ``make
verilog`` generates the Verilog model from the typical file. ``make views``
copies both into ``lib/`` and ``verilog/``. Both views are generated, so an
edit to them is lost at the next build and fails signoff's rebuilt check.

==================  ======  ======  ======  ======  ===============================
Corner              Models  VDD     VDDL    Temp    File
==================  ======  ======  ======  ======  ===============================
typ_1p20V_25C       mos_tt  1.20 V  0.40 V  25 C    lib/escal_typ_1p20V_25C.lib
slow_1p08V_125C     mos_ss  1.08 V  0.40 V  125 C   lib/escal_slow_1p08V_125C.lib
==================  ======  ======  ======  ======  ===============================

The slow Liberty corner is not the worst case for ls_cc_1. Below threshold
the input NMOS conduct more at 125 C than at 25 C, so the cell switches
sooner at the slow corner than at a slow, cold one: on the bench its falling
delay is 8.48 ns at the slow corner and 36.50 ns on a slow die at -40 C. The
slow file is therefore optimistic for delay, and a block that must work on a
slow die in the cold cannot be timed with it; a cold slow Liberty corner is an
open item (``plan:corner:slow_cold_liberty``).

Each table is indexed by input slew and output load, 15 by 12 (the kit's
Liberty files are 7 by 7), on axes that ``make axes`` placed from this cell's
own extracted netlist at both corners (``doc/axes.rst``, run at revision
c464bc1):

=================  ===============================================================
Axis               Points
=================  ===============================================================
Input slew (ns)    0.1, 0.141, 0.398, 1.12, 1.33, 1.58, 2.24, 3.16, 4.46, 6.30, 8.90,
                   12.6, 25.1, 35.4, 50, from 20 to 80 % of the VDDL swing
Output load (pF)   0.001, 0.00274, 0.00535, 0.0105, 0.0205, 0.0287, 0.0401, 0.0560,
                   0.0784, 0.110, 0.153, 0.3
=================  ===============================================================

Delays run from IN at 50 % of VDDL to OUT at 50 % of VDD, and slews from 20 to
80 % of each pin's own swing, as in the kit's stdcell Liberty. The input is a
straight ramp. The load axis reaches the kit's 0.3 pF. The slew axis reaches
the slowest edge of a VDDL driver: the kit's sg13g2_inv_1 on VDDL = 0.40 V
into IN's capacitance gives 36.7 ns at the typical corner and 26.9 ns at the
slow one (test char-8.1, in ``make test`` on the Liberty files of revision
622e581). The cold rows hold with the bench's 10 ns input edges, which this
inverter does not give on a slow die at -40 C. Driven by it at -40 C and
VDDL = 0.40 V, ls_cc_1 does not convert on an ss or an sf die (scratch runs
of the extracted cell, with iso_lo_1 and inv_1 on OUT as in the test block).

OpenSTA interpolates a table linearly in the index values between grid points,
so the points crowd where the figures bend, and no two neighbours are more
than 3 times apart (the characteriser refuses a wider step). The sweep ran
the cell at 37 slews by 35 loads at each corner, placed both axes against the
midpoint check on that plane, and then added the midpoints of 1.33, 3.16 and
8.90 ns, which still missed. The bend of the rising output's transition
between 1 and 2 ns of input slew at light loads, where the 9 by 7 table of
the re-sized cell left 10.36 %, now holds three slew points. The
characteriser simulates the log-midpoint of every grid cell, and the
generated page ``doc/liberty.rst`` gives, for each cell, corner and table, the
largest difference from the interpolated table there: 1.87 % at the typical
corner and 1.88 % at the slow one, both in rise_transition at 17.7 ns
(``make lib`` at revision 622e581). The specification's limit is 2 % (or
2 ps), held by the row ``midpoint_ls_cc_1``.

Every table point is one transient. A first rising edge of IN sets the state,
the state is held, IN falls (the measured falling edge), the new state is held,
and IN rises (the measured rising edge). Each state is held before its edge
for a hold found once for each cell, corner and state: a series of runs at the
first grid point (the shortest delays, so the largest share moved) doubles the
hold from 200 ns, four holds at a time, and takes the least hold after which
no longer hold in the series moves that edge's delay by more than 0.2 %. The
series stops at 12.8 us, and a delay still moving there stops the
characteriser. ls_cc_1 holds no node that settles slowly, and takes the least
hold, 200 ns, at both corners. The energy of each edge is taken over 200 ns
plus four ramp times from its start, whatever the hold. Before any figure is
read, OUT must lie within 10 % of its rail at the end of each state, or the
characteriser stops and writes no Liberty file. The leakage run of each cell
stops it in the same way, and also when a held state's power has not settled.

========================  ==================================================================
Liberty figure            How it is measured
========================  ==================================================================
cell_rise, cell_fall      IN at 50 % to OUT at 50 % in the measured edges
rise_transition,          OUT from 20 to 80 %
fall_transition
rise_power, fall_power    one internal_power group for VDD and one for VDDL: half of what
                          the supply gives over both edges, less its standing current and,
                          for VDD, the load's C VDD^2, so the two tables of a supply are
                          equal
capacitance (IN)          charge from the input source from the start of its edge to the
                          later of the ramp's end and OUT's 50 %, less the standing
                          current, over the VDDL swing, at every table point;
                          rise_capacitance and fall_capacitance are the means, named by
                          IN's edge, with their ranges, and the capacitance is the mean
                          of the two
leakage_power             power from VDD and VDDL in a run of its own, at the first grid
                          point's slew and load: each state is reached by an input edge and
                          held for 50 us, and its power is averaged over the last 1 us,
                          which must agree with the 1 us before it within 1 %;
                          ``cell_leakage_power`` is the mean of the two states
========================  ==================================================================

The counting is that of the kit's own Liberty, which ``doc/liberty.rst``
shows by running the kit's sg13g2_inv_1 through the same deck. It is the same
for every ESCAL cell.

Each shifter carries ``cell_footprint`` of its topology (``ls_cc`` here) and
``dont_use : true``. OpenROAD's resizer swaps a cell only for an equivalent
that is not ``dont_use`` and, where footprints are matched (as the kit's
platform in OpenROAD-flow-scripts sets), has the same footprint. With the
Liberty files of revision d5d0f81, which had neither attribute,
``report_equiv_cells`` gave ls_dl_1 as an equivalent of ls_cc_1, with and
without ``-match_cell_footprint``. Now each attribute alone keeps the two
apart, and each shifter is equivalent to itself only (tests/footprint.test,
on the built Liberty files at both corners). OpenROAD leaves level shifters
out of its buffer list whatever the other attributes say. An instance in a
netlist stays.

The Verilog model is ``assign OUT = IN`` with a specify delay for each edge,
read from the typical file's tables at an input slew of 6 ns (the bench's
10 ns edge) and a load of 0.005 pF (about two sg13g2_inv_1 inputs), rounded to
1 ps. Neither lies on the grid, so the delay is the table interpolated as
OpenSTA reads it.

Figures from the committed Liberty files, made by ``make lib`` at revision
622e581 and held equal to CI's rebuild by signoff's rebuilt check (delays and
energy between grid points as OpenSTA interpolates them):

==========================================  ==============  ================
Figure                                      typ_1p20V_25C   slow_1p08V_125C
==========================================  ==============  ================
Delay, OUT rising, 6 ns slew, 5 fF (ns)     3.67            2.79
Delay, OUT falling, 6 ns slew, 5 fF (ns)    8.12            8.61
IN capacitance, rise / fall (fF)            35.41 / 37.69   36.36 / 38.28
IN capacitance range (fF)                   30.27 to 39.63  31.11 to 39.96
Internal energy an edge, 6 ns, 5 fF, VDD    39.8            28.6
(fJ)
The same, VDDL (fJ)                         1.20            1.19
Leakage, IN low (pW)                        1528            18678
Leakage, IN high (pW)                       721             8876
==========================================  ==============  ================

Each table point costs one transient of up to 9.2 us at a 0.5 ns step limit
(ls_dl_1 at the typical corner and 50 ns of slew: its 1.6 and 6.4 us holds,
the 200 ns window and twelve ramps of 83 ns), and ls_cc_1 takes 180 grid
points and 154 midpoints at each corner, with a leakage run and its hold
series. On a clean clone held to 2 cores (``taskset -c 0,1``) the characterise
step of ``.ci/run`` (``make lib verilog``, extraction included) took 1145 s at
revision bc7dc17, before the tables were placed, and 1706 s at revision
7ef2501.

signoff's logic, liberty and arcs checks simulate the extracted netlist again
at both corners and compare it with these files; its arcs check holds each
pin's rise plus fall energy, summed over the supplies, within a factor of
1.35. The split between the edges and between the supplies, which signoff does
not judge, is held by test char-6.3, which integrates ls_cc_1's VDD and VDDL
currents itself by the trapezoid rule at one point, and by char-6.1 against
C VDD^2 of a node of known capacitance.

Planted faults
--------------

================================  ==================================================  ================
Fault                             Patch                                               Must fail
================================  ==================================================  ================
VDD tie cut                       removes the VDD ntap under the middle rail          the kit's LVS
IN and INB swapped at the core    moves M1's gates onto INB and M2's onto IN          lvs, and logic
================================  ==================================================  ================

Each patch lives in ``tests/faults`` and is planted by signoff's faults check
in a copy of the project, whose build is ``make gds CELL=ls_cc_1``.
