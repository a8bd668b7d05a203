ls_dl_1
=======

ls_dl_1 is the library's diode-limited level shifter, meant for the lowest
VDDL. It takes a signal that swings from VSS to VDDL and drives OUT from
VSS to VDD with the same logic level. Its own VDDL inverter makes INB from IN,
so the user sees one single-ended input. The cell is two rows tall (17 sites,
8.16 x 7.56 um, 61.69 um2), with VDDL on the Metal2 bar and the VDDL
inverter's PMOS in the island.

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
``input_voltage_range`` of 0.20 to 0.50 V is the range over which the
specification holds ls_dl_1 (least convertible VDDL at most 200 mV, bench up
to 500 mV), and its 0.20 V end holds at the two Liberty corners. At
VDDL = 0.20 V the cell does not convert on a slow die at 25 C, nor on a
typical, slow or fast die at -40 C (scratch runs of the extracted cell with
the bench's stimulus). The bench's least convertible VDDL is 183.1 mV at the
typical corner, 87.5 mV at the slow one and 350 mV on a slow die at -40 C
(results page of ls_dl_1), and no bench runs a slow die at 25 C.

Circuit
-------

The devices are numbered as in Fig. 1(b) and Table I of the sub-50 mV diode
level shifter paper. Each branch of the core is a stack from VDD to VSS: a top
diode (M7, M8), a load whose gate is cross-coupled to the other branch (M3,
M4), a current-limiter diode (M5, M6) and an input NMOS (M1 on IN, M2 on INB).
The output inverter has split gates: its NMOS M9 is driven from N1, below the
limiter diode, and its PMOS M10 from N3, above it.

==========  ============================================
Node        Lies between
==========  ============================================
N5, N6      top diode M7 (M8) and load M3 (M4)
N3, N4      load M3 (M4) and limiter diode M5 (M6)
N1, N2      limiter diode M5 (M6) and input NMOS M1 (M2)
INB         the VDDL inverter's output, M2's gate
==========  ============================================

With IN high, M1 pulls N1 to VSS, M9 turns off, and N3 falls to one diode drop
above N1, which turns M10 on, so OUT rises. M4, whose gate is on N1, pulls N4
and N2 up, and M3, whose gate is on N2, turns off. With IN low the roles swap:
N1 rises to two diode drops below VDD, M9 turns on, and M10 sees only the top
diode's drop across its gate, so OUT falls. The limiter diodes cut the current
that a load can put against an input NMOS at the start of a transition, and
the top diodes lower the voltage across each stack, and with it the leakage,
when the stack is idle. Because the output is taken from one side only,
swapping IN and INB at the core inverts the cell.

======  ==================================  ============  ===========  =======
Device  Role                                Type          W / L (um)   Fingers
======  ==================================  ============  ===========  =======
M11     VDDL inverter pull-up, makes INB    sg13_lv_pmos  5.80 / 0.25  2
M12     VDDL inverter pull-down             sg13_lv_nmos  0.50 / 1.00  1
M1      input NMOS on IN, pulls N1          sg13_lv_nmos  3.00 / 0.50  4
M2      input NMOS on INB, pulls N2         sg13_lv_nmos  3.00 / 0.50  4
M7, M8  top diodes, from VDD                sg13_lv_pmos  0.50 / 0.30  1
M3      load on the N1 side, gate on N2     sg13_lv_pmos  0.15 / 0.50  1
M4      load on the N2 side, gate on N1     sg13_lv_pmos  0.15 / 0.50  1
M5, M6  current-limiter diodes              sg13_lv_pmos  0.50 / 0.30  1
M9      output pull-down, gate on N1        sg13_lv_nmos  0.75 / 1.00  1
M10     output pull-up, gate on N3          sg13_lv_pmos  0.30 / 0.30  1
======  ==================================  ============  ===========  =======

The sizes rest on these device facts:

* **Length of the near-threshold NMOS.** M1 and M2 see only VDDL on their
  gates, so they are drawn at L = 0.5 um, where the kit's low-voltage NMOS
  carries the most current at a 0.40 V gate on a slow die at -40 C (1.44 uA/um
  against 0.025 uA/um at 0.13 um; the architecture's section "Near-threshold
  drive in SG13G2"). M9's gate rests at N1 with IN low, two diode drops below
  VDD, which on a cold slow die is about 0.3 V (a scratch run of the
  schematic), so M9 too works below
  threshold and is drawn at L = 1.0 um (1.58 uA/um in the same table).
* **The VDDL inverter's ratio.** The falling edge of OUT waits for INB to
  rise, and M11 raises it from a 0.40 V gate drive, where the kit's PMOS is
  weakest: 0.008 uA/um at L = 0.13 um and about 0.03 uA/um at 0.30 to
  0.50 um on a slow die at -40 C, against 0.53 and 0.43 uA/um at the typical
  corner (same section). The first ls_dl_1 drew M11 at 0.13 um, where the
  typical PMOS is strongest; at 0.40 um alone (attempt 1) the cold falling
  delay on the schematic fell from 288.7 to 208.1 ns, while the least
  convertible VDDL at the typical corner rose from 168.1 to 183.1 mV. M11 is
  drawn at 0.25 um, as wide as the island holds, in two fingers that share
  their drain. M12 stays narrow and long, so that INB still rises at the
  lowest VDDL.
* **The loads' and diodes' sizes.** With IN low, N1 is charged through the
  top diode M7, the load M3 and the limiter M5, and rests two diode drops
  below VDD. Wider diodes lower those drops and speed the cold falling edge
  (attempt 2: 2.0 um diodes gave 96.65 ns on the schematic), but more current
  then flows through a stack during the slow transitions at VDDL = 0.20 V,
  and the energy there rose to 60.93 fJ against the specification's 50 fJ.
  The loads and diodes therefore keep their first sizes, 0.15 / 0.50 um and
  0.50 / 0.30 um, which also keep each stack in one column 0.5 um wide.
* M10 stays at 0.30 / 0.30 um. At 0.15 / 0.50 um, which weakens its fight
  with M9 at -40 C, OUT rose only to 0.956 V within the characteriser's window
  into 0.3 pF at slow_1p08V_125C (the drawing at revision e893557), so the
  characteriser refused it.

Sizing attempts
---------------

The specification binds both delays at VDDL = 0.40 V on a slow die (ss,
1.08 V) at -40 C to 50 ns. The falling delay is out of reach: three attempts
with W and L alone left it at 96.65 ns or more, and the one that came
nearest broke the energy row at VDDL = 0.20 V. The row stands in
``signoff/pending`` with its figure, and its spec row carries the three
records as ``out_of_reach`` (``doc/attempts/ls_dl_1_1.rst`` to
``ls_dl_1_3.rst``). No limit was changed.

=======  ==========  ===================================================  ==============
Attempt  Revision    Sizes (W / L in um; the rest as first drawn)         Drawn
=======  ==========  ===================================================  ==============
first    c87e2ac     M11 5.80/0.13, M9 0.75/0.50, M10 0.30/0.30           yes
1        a7558a9     M11 5.80/0.40                                        no
2        660e8e6     M11 5.80/0.40, top and limiter diodes 2.00/0.30,     no
                     M9 1.50/1.00, M10 0.15/0.50
3        cff8887     M11 5.80/0.25, M9 0.75/1.00                          yes, the cell
=======  ==========  ===================================================  ==============

Attempts 1 and 2 were run on the schematic with the project's benches
(``signoff sim signoff/escal.toml step_ls_dl_1 --schematic`` and
``vmin_ls_dl_1``, at each condition below); attempt 2 breaks the energy row
and neither meets the cold row on the schematic, whose figures lack the
wiring's capacitance, so neither was drawn. For a like comparison the first
cell and attempt 3 were run the same way on their schematics (revisions
4466bad and 5315977, which hold the same schematics as c87e2ac and
cff8887), and attempt 3 also on its extracted netlist (``signoff run
signoff/escal.toml --only spec`` at revision cff8887, results page of
ls_dl_1).

=============================  =========  =========  =========  =========  ==========
Figure, schematic              first      1          2          3          3, extracted
=============================  =========  =========  =========  =========  ==========
typ, least conv. VDDL (mV)     168.1      183.1      188.8      177.5      183.1
typ, rise / fall (ns)          4.45/11.9  4.45/12.2  6.70/10.7  4.83/12.9  5.01/14.9
typ, energy at 0.40 V (fJ)     18.64      18.75      25.49      20.93      24.31
typ, static at 0.40 V (nW)     1.314      1.300      1.241      1.346      1.345
typ, energy at 0.20 V (fJ)     32.76      35.21      60.93      36.71      43.24
slow, least conv. VDDL (mV)    83.75      80.00      104.4      78.13      87.50
slow, rise / fall (ns)         4.43/13.7  4.43/13.6  8.41/11.4  4.93/14.9  5.21/17.7
slow, energy at 0.40 V (fJ)    13.84      13.89      20.69      15.72      18.54
slow, static at 0.40 V (nW)    13.98      13.95      13.61      14.16      14.16
cold, least conv. VDDL (mV)    378.1      340.6      329.4      340.6      350.0
cold, rise (ns)                12.00      12.05      16.59      12.21      12.70
cold, fall (ns)                288.7      208.1      96.65      187.8      232.7
=============================  =========  =========  =========  =========  ==========

"typ" is typ_1p20V_25C, "slow" slow_1p08V_125C and "cold" ss, 1.08 V,
-40 C, all at VDDL = 0.40 V unless the row says otherwise. The first cell's
extracted figures at revision c87e2ac were 372.5 ns of cold falling delay,
400.6 mV of least convertible VDDL on the cold die and 40.91 fJ at 0.20 V.
On the cold die the bench gives no static power or energy for any attempt:
the held states still drift by more than 1 % between the last two
microseconds of a 50 us hold. Attempt 3 holds every typical and slow row,
with 13.5 % margin on the energy at 0.20 V (43.24 of 50 fJ) and 8.4 % on the
least convertible VDDL at the typical corner (183.1 of 200 mV).

Differences from the paper
--------------------------

The paper's cell is built in 28 nm FDSOI and leans on three devices that SG13G2
does not offer:

* LVT input devices with forward back-gate bias. M1 and M2 here are ordinary
  sg13_lv_nmos at L = 0.5 um, and the VDDL inverter is re-sized with W and L
  alone.
* Poly biasing, which the paper uses to lengthen M1 to M10 by 4 to 16 nm. Here
  the drawn L does that work.
* A single NWell for every device, tied to the high supply. In bulk SG13G2 a
  VDDL inverter whose PMOS body sits at VDD does not pull INB up at a
  near-threshold VDDL, so M11 has a VDDL well (the island) of its own, and the
  cell is two rows tall.

Each branch stack is drawn as one column of PMOS: the N1 branch runs down from
the VDD rail (M7, M3, M5), the N2 branch runs up from it (M8, M4, M6), and each
top diode's source contact lies under the rail. For that the cell's VDD NWell
is grown above and below the rows over the column (``escal::well_extension``,
see the template page).

Liberty and Verilog views
-------------------------

ls_dl_1 is characterised with ls_cc_1, by the same runs on the netlist that
``signoff extract`` writes and at the same two corners (see the page of
ls_cc_1 for the method and the counting). Its tables are 11 slews by 12 loads,
on axes that ``make axes`` placed from this cell's own sweep at revision
c464bc1 (``doc/axes.rst``): slews of 0.1, 0.282, 0.794, 2.24, 4.46, 8.90,
12.6, 17.7, 25.1, 35.4 and 50 ns, and loads of 0.001, 0.00274, 0.00535,
0.00749, 0.0105, 0.0146, 0.0205, 0.0287, 0.0401, 0.0784, 0.153 and 0.3 pF. At
the log-midpoints they hold within 1.22 % at the typical corner and 1.53 % at
the slow one (``midpoint_ls_dl_1``, ``make lib`` at revision 622e581). Its
diode nodes settle over
microseconds, so its states are held longer before the measured edges: at the
typical corner 1.6 us high before the fall and 6.4 us low before the rise, at
the slow corner 0.2 us and 0.8 us. At the table's first point and the typical
corner, the rising delay after a 6.4 us low hold is 1.6854 ns, and 1.6873 ns
after 12.8 us (``doc/liberty.rst``). For the first ls_dl_1 the rising delay
after the former 200 ns was 6.4 % short of its settled value (the scratch
runs that priced the holds). The slow Liberty corner is optimistic for
ls_dl_1 as for ls_cc_1, and more so: on the bench its falling delay is
17.70 ns at the slow corner and 232.7 ns on a slow die at -40 C.

Figures from the committed Liberty files, made by ``make lib`` at revision
622e581 and held equal to CI's rebuild by signoff's rebuilt check (delays and
energy between grid points as OpenSTA interpolates them):

==========================================  ==============  ================
Figure                                      typ_1p20V_25C   slow_1p08V_125C
==========================================  ==============  ================
Delay, OUT rising, 6 ns slew, 5 fF (ns)     5.66            6.13
Delay, OUT falling, 6 ns slew, 5 fF (ns)    15.46           18.57
Delay, OUT rising, 6 ns slew, 0.3 pF (ns)   33.11           48.97
OUT rise time, 6 ns slew, 0.3 pF (ns)       30.14           45.76
IN capacitance, rise / fall (fF)            23.88 / 22.53   23.74 / 22.90
Internal energy an edge, 6 ns, 5 fF, VDD    17.9            14.2
(fJ)
The same, VDDL (fJ)                         1.44            1.40
Leakage, IN low (pW)                        1502            14923
Leakage, IN high (pW)                       1163            13398
==========================================  ==============  ================

OUT is driven by a small split-gate inverter, so its edges slow down quickly
with load. Into 0.3 pF its rise time at the typical corner (30 ns) is about
twenty times that of the kit's sg13g2_inv_1 (1.2 to 1.7 ns in the kit's typical
Liberty file), so a net with a heavy load should be buffered after the
shifter. IN loads its VDDL driver with 23 fF, about eight sg13g2_inv_1 inputs
(2.87 fF each), most of it the gates of M11, M1 and M12. The cold rows and
the 0.20 V end are measured with the bench's 10 ns input edges, which the
kit's sg13g2_inv_1 on VDDL does not give into IN on a slow die at -40 C or at
VDDL = 0.20 V. Driven by that inverter, the cell does not convert on a slow
die at -40 C and VDDL = 0.40 V, nor at VDDL = 0.20 V at either Liberty
corner (scratch runs of the extracted cell, with iso_lo_1 and inv_1 on OUT as
in the test block).

The leakage is read after each state has been held for 50 us, because the
diode-connected devices let N1 to N6 settle over microseconds. With IN low the
cell drew 6.0 nW 0.3 us after the edge, 1.8 nW at 2 us and 1.445 nW at 9 us,
against 1.444 nW from 29 us on (typical corner, extracted netlist, one scratch
run). signoff's arcs check compares the committed figures with the DC
solution of the extracted netlist: 1158 pW with IN high and 1444 pW with IN
low at the typical corner.

The Verilog model is ``assign OUT = IN`` with a specify delay for each edge,
taken from the typical file at 6 ns and 0.005 pF as OpenSTA interpolates it,
rounded to 1 ps. The Liberty files carry ``cell_footprint : ls_dl`` and
``dont_use : true``, so no resizer takes ls_dl_1 for a size of ls_cc_1.

Planted faults
--------------

================================  ==================================================  ================
Fault                             Patch                                               Must fail
================================  ==================================================  ================
M7 diode connection cut           removes the Metal1 strap from M7's gate contact     lvs
                                  to N5
VDD tie cut                       removes the VDD ntap under the middle rail, which   the kit's LVS
                                  ties the well of the PMOS stacks and M10
================================  ==================================================  ================

Each patch lives in ``tests/faults`` and is planted by signoff's faults check in
a copy of the project, whose build is ``make gds CELL=ls_dl_1``.
