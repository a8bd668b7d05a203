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
to 500 mV). On the bench its least convertible VDDL is 175.6 mV at the
typical corner and 96.88 mV at the slow one (results page of ls_dl_1).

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
M11     VDDL inverter pull-up, makes INB    sg13_lv_pmos  5.80 / 0.13  2
M12     VDDL inverter pull-down             sg13_lv_nmos  0.50 / 1.00  1
M1      input NMOS on IN, pulls N1          sg13_lv_nmos  3.00 / 0.50  4
M2      input NMOS on INB, pulls N2         sg13_lv_nmos  3.00 / 0.50  4
M7, M8  top diodes, from VDD                sg13_lv_pmos  0.50 / 0.30  1
M3      load on the N1 side, gate on N2     sg13_lv_pmos  0.15 / 0.50  1
M4      load on the N2 side, gate on N1     sg13_lv_pmos  0.15 / 0.50  1
M5, M6  current-limiter diodes              sg13_lv_pmos  0.50 / 0.30  1
M9      output pull-down, gate on N1        sg13_lv_nmos  0.75 / 0.50  1
M10     output pull-up, gate on N3          sg13_lv_pmos  0.30 / 0.30  1
======  ==================================  ============  ===========  =======

The sizes have these reasons:

* M1 and M2 see only VDDL on their gates, so they are drawn at L = 0.5 um,
  where the kit's low-voltage NMOS carries the most current below threshold
  (the architecture's section "Near-threshold drive in SG13G2").
* The least convertible VDDL at the typical corner is set by the VDDL
  inverter, whose PMOS must raise INB, with M2's gates on it, from a 0.2 V
  gate drive. M11 is as wide as the island holds, in two fingers that share
  their drain, and at L = 0.13 um, where the typical PMOS is strongest. M12 is
  narrow and long, so that INB still rises at the lowest VDDL.
* M9 is at L = 0.5 um for the same reason as M1, because with IN low its gate
  rests at N1, two diode drops below VDD. M10 is small and at L = 0.3 um,
  because with IN low it leaks with the top diode's drop across its gate, and
  a wider M10 also burned more energy in the slow transitions at 0.2 V.
* M3 and M4 at 0.15 / 0.50 um and the diodes at 0.50 / 0.30 um keep each
  stack in one column 0.5 um wide. Among the sizes tried, longer loads (1.0 to
  3.0 um) slowed the falling edge at 0.2 V, and with 2.0 / 0.3 um top diodes
  and 1.0 / 0.3 um limiters the energy per transition at 0.2 V rose to 50 to
  66 fJ, because more current flows through a stack during the slow
  transitions.

The sizes came from schematic-level ngspice runs made while the cell was drawn,
which are not committed: the kit's sg13g2_inv_1 as the load on its own supply,
1 MHz input with 10 ns edges, three periods, at tt and 25 C, ss and 125 C, and
ss and -40 C. On the extracted netlist of the committed layout the same runs
gave the figures below. They are scratch runs of this kind, made before the
project's bench existed; the bench's figures follow them.

===============================================  =============  =============
Figure (extracted netlist, scratch runs)         tt, 25 C       ss, 125 C
===============================================  =============  =============
Delay at VDDL = 0.40 V, OUT rising / falling     5.0 / 14.4 ns  5.1 / 17.3 ns
Lowest VDDL that converted, of the steps tried   0.18 V (0.17   0.12 V
                                                 V did not)
Energy per transition at VDDL = 0.20 V           38 fJ
===============================================  =============  =============

At 0.18 V the typical falling edge took about 420 ns of the 490 ns half
period, so the margin to the 200 mV limit is small. At ss, 1.08 V, -40 C the
extracted netlist did not convert 0.40 V. After IN falls, INB takes about
130 ns to rise, N1 then settles only about 0.3 V above VSS, and M9 does not
pull OUT below 10 % of VDD within the half period.

On the bench, in ``signoff run signoff/escal.toml --only spec`` at revision
c87e2ac (``make results``), whose integration is tighter than the scratch
runs' (Gear, reltol 1e-4), the extracted cell gives:

====================================  ===============  ===============  ================
Figure                                typ_1p20V_25C    slow_1p08V_125C  slow, -40 C
====================================  ===============  ===============  ================
Least convertible VDDL (mV)           175.6            96.88            400.6
Delay at 0.40 V, rising (ns)          4.807            4.926            12.83
Delay at 0.40 V, falling (ns)         14.23            17.03            372.5
Energy at 0.40 V (fJ)                 22.49            17.1             not measured
Static power at 0.40 V (nW)           1.312            13.98            not measured
Energy at 0.20 V (fJ)                 40.91            18.78            does not convert
====================================  ===============  ===============  ================

At -40 C the cell converts 0.40 V only just: the falling edge takes 372.5 ns of
the 490 ns half period, and the least convertible VDDL there is 400.6 mV. Its
held states there were still drifting by more than 1 % per microsecond after
50 us, so the bench gives no static power or energy. The falling-delay row at
-40 C stands in ``signoff/pending`` until the cell is re-sized.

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
``signoff extract`` writes, on the same grid and at the same two corners (see
the page of ls_cc_1 for the method). Its diode nodes settle over
microseconds, so its states are held longer before the measured edges: at the
typical corner 1.6 us high before the fall and 6.4 us low before the rise, at
the slow corner 0.2 us and 0.8 us. At the table's first point and the typical
corner, the rising delay after a 6.4 us low hold is 1.5512 ns, and 1.5515 ns
after 12.8 us; after the former 200 ns it was 1.4528 ns, 6.4 % short
(``doc/liberty.rst`` and the scratch runs that priced the holds). The slow Liberty corner is optimistic for
ls_dl_1 as for ls_cc_1, and more so, because ls_dl_1 does not convert at ss,
1.08 V, -40 C.

Figures from the committed Liberty files, made by ``make lib`` and held equal
to CI's rebuild by signoff's rebuilt check (delays between grid points as
OpenSTA interpolates them):

==========================================  ==============  ================
Figure                                      typ_1p20V_25C   slow_1p08V_125C
==========================================  ==============  ================
Delay, OUT rising, 6 ns slew, 5 fF (ns)     5.28            5.69
Delay, OUT falling, 6 ns slew, 5 fF (ns)    14.61           17.47
Delay, OUT rising, 6 ns slew, 0.3 pF (ns)   32.92           48.85
OUT rise time, 6 ns slew, 0.3 pF (ns)       30.37           46.11
IN capacitance (fF)                         21.74           21.15
Leakage, IN low (pW)                        1444            14916
Leakage, IN high (pW)                       1156            13046
==========================================  ==============  ================

OUT is driven by a small split-gate inverter, so its edges slow down quickly
with load. Into 0.3 pF its rise time at the typical corner (30 ns) is about
twenty times that of the kit's sg13g2_inv_1 (1.2 to 1.7 ns in the kit's typical
Liberty file), so a net with a heavy load should be buffered after the
shifter. IN loads its VDDL driver with 21 fF, about seven sg13g2_inv_1 inputs
(2.87 fF each), most of it the gates of M11, M1 and M12.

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
