The bench
=========

Every low-voltage shifter is measured on one bench, from the netlist that
``signoff extract`` writes (RC parasitics). ``signoff run`` executes the decks
at each corner and VDDL step that a specification row names, and judges the
figures that they print. Two decks serve each cell: the stepped bench
(bench/step_CELL.sp) measures conversion, delay, energy and static power at one
VDDL, and the vmin bench (bench/vmin_CELL.sp) finds the least convertible VDDL.
Each deck instantiates its cell and includes the common body (bench/step.inc,
bench/vmin.inc), so every cell sees the same stimulus and load. signoff supplies
the models, the temperature and the parameters ``vdd`` and ``vddl``.

Stimulus and load
-----------------

==================  =========================================================
Item                Value
==================  =========================================================
IN                  0 to VDDL, 1 MHz, 50 % duty, 10 ns ramps (8 ns from 10 to
                    90 %), first rise at t = 0
VDDL                the corner parameter ``vddl``: 0.40 V at both Liberty
                    corners, 0.05 to 0.50 V in 50 mV steps on the stretch rows
VDD                 the corner's supply, from a source of its own
load                the kit's sg13g2_inv_1 on a second VDD source, whose
                    current is not counted
conditions          typ_1p20V_25C, slow_1p08V_125C, and the slow corner at
                    -40 C
run                 three periods (3 us) with a 0.5 ns step limit; the first
                    period settles and is not measured
integration         Gear, reltol 1e-4
==================  =========================================================

Gear integration is used because with trapezoidal steps the supply currents
ring from step to step, at tens of nA about a mean near 1 nA in a held state,
which makes any average of them depend on where its window starts. At the
default reltol the energy of ls_cc_1 at the slow corner came out 3 % above its
value at a 0.05 ns step limit; at 1e-4 it is within 0.2 % of it. Both are
scratch runs made while the bench was written (not committed), on the
extracted ls_cc_1 at 0.40 V.

Figures
-------

============  =================================================================
Figure        Definition
============  =================================================================
converts      1 where OUT lies within 10 % of VDD of its rail at 1.5, 2.0, 2.5
              and 3.0 us, the instants just before each input edge of the two
              measured periods (high, low, high, low); else 0
delay_rise_ns IN at VDDL/2 to OUT at VDD/2, rising, in the last period
delay_fall_ns the same for the falling edge
energy_fj     energy drawn from VDD and VDDL by the cell over the last period
              (2 to 3 us), less the static power times the period, divided by
              two
static_nw     mean of the power from VDD and VDDL in the two held states
vmin_mv       least convertible VDDL, by bisection between 20 and 500 mV
============  =================================================================

Where the cell does not convert, the stepped bench prints ``converts = 0`` and
no other figure, and the tables say "does not convert".

The held states are read in a second transient of the same run. IN rises at
10 ns and is held high for 50 us, then falls and is held low for 50 us, so each
state is set by an input edge. The rising edge starts from the DC solution with
IN low; the stepped run before it has already shown that the cell converts. OUT must lie in its 10 % band at the end of each
hold, and the power averaged over the last 1 us of each hold must agree with the
1 us before it within 1 %. The long hold is needed because diode-connected
devices below threshold settle their nodes over microseconds. Where either
condition fails, the deck prints the delays but neither static power nor
energy, and says which condition failed.

The energy is read from the running trapezoidal sum of the supply power
(ngspice's ``integ``). ngspice's ``meas ... integ`` came out 1.3 % below that sum
over the same samples in a scratch run of ls_cc_1 at the typical corner and
0.40 V (not committed), so it is not used.

The vmin bench first simulates VDDL = 500 mV, which must convert, and 20 mV,
which must not; otherwise the run ends with an error that names both results,
and the row has no value. Eight halvings follow, each a full three-period run
judged as above, and the least VDDL that converted is printed. The bracket is
1.875 mV. The bisection assumes that a cell which converts at some VDDL also
converts at every higher one.

The bench does not see everything. OUT is judged only at the four instants
before the input edges, so a glitch between them passes. The delays and the
energy come from the last period alone. A held state whose power drifts by less
than 1 % a microsecond, but still drifts, passes the settling test.

Recomputation
-------------

bench/recompute.tcl runs after every stepped run. It reads the waveforms that
the deck wrote (step.dat and hold.dat, with IN, OUT, both supplies and both
supply currents) and computes each figure again by its own linear
interpolation and trapezoidal integration. It prints three figures, each held
by a specification row:

======================  ====================================================  =====
Figure                  Meaning                                               Limit
======================  ====================================================  =====
recompute_error_pct     largest difference between a recomputed figure and    1 %
                        the deck's own, relative to the recomputed one; 100
                        where the two disagree on converts
stimulus_error_mv       largest difference of the applied VDDL, IN's high     1 mV
                        level and IN's low level from the intended levels
edge_error_ns           largest difference of IN's period, high time and      0.1 ns
                        10 to 90 % edges from 1000, 500 and 8 ns
======================  ====================================================  =====

A missing, empty or garbled waveform or log, a run that stops early, or a deck
that prints a figure that the waveforms do not give (or the reverse) stops the
script with its reason, and signoff then has no value for the rows.

ngspice keeps a measured time to six significant digits, so the deck's delays
come in steps of 10 ps at t = 2 us.

Specification rows
------------------

The binding rows (converts and both delays at 0.40 V at all three conditions,
vmin at both Liberty corners, static power and energy at the typical corner,
and the recomputation bounds) are written in signoff/escal.limits.toml. The
stretch rows, every figure at every VDDL step and condition and vmin at -40 C,
are generated into signoff/escal.stretch.toml by ``make stretch``
(bench/stretch.tcl), one row a figure, step and condition. A row whose run
gives no value has no value at all in signoff's values, so a row a point keeps
each step's figures apart.

``make results`` runs ``signoff run signoff/escal.toml --only spec`` and writes
the tables in doc/results from the values and verdicts of that run
(bench/results.tcl), naming the revision that was run, and draws delay and
energy against VDDL for each cell and condition into build/results (gnuplot).

Row cell benches
----------------

Three more benches judge the row cells. Each runs at both Liberty corners on
the netlists that ``signoff extract`` writes.

==================  ======================================================================
Bench               What it runs
==================  ======================================================================
iso_lo_1            iso_lo_1 with ISO at VDD and IN swept from VSS to VDD in 5 mV steps
                    (a DC sweep). It prints the largest OUT in percent of VDD, the VDD
                    current with IN at VSS, the largest VDD current over the sweep and
                    their ratio, and writes the sweep for bench/iso_recompute.tcl.
clamp_ls_cc_1       ls_cc_1 drives iso_lo_1's IN with ISO at VDD while VDDL drops from
                    0.40 V to 0 and returns, IN toggling at the VDDL swing. It prints the
                    largest OUT of iso_lo_1 and where ls_cc_1's OUT rests while VDDL is
                    off. The run fails unless ls_cc_1 switches both ways before VDDL drops
                    and after it returns.
capacitance_inv_1   A command bench (bench/capacitance.tcl). It reads inv_1's input
                    capacitance from ESCAL's Liberty and sg13g2_inv_1's from the kit's
                    Liberty of the same corner, and runs both cells through the
                    characteriser's deck at the first point of inv_1's table: inv_1 on
                    signoff's netlist, which must agree with the characteriser's
                    figure at that point within 0.5 %, and sg13g2_inv_1 on the kit's
                    netlist.
==================  ======================================================================

=========================  ==============================================================  ======================
Row                        Figure                                                          Limit
=========================  ==============================================================  ======================
iso_out_iso_lo_1           largest OUT over the sweep, percent of VDD                      at most 10
iso_current_iso_lo_1       largest VDD current over the current with IN at VSS             at most 2
recomputed_iso_lo_1        the deck's figures against those recomputed from its sweep     within 1 %
clamp_ls_cc_1              largest OUT of iso_lo_1 while VDDL is off, percent of VDD       at most 10
capacitance_inv_1          inv_1 against sg13g2_inv_1, each from its own Liberty file,     within 10 %
                           the largest of capacitance, rise and fall
capacitance_deck_inv_1     inv_1 against sg13g2_inv_1 through one deck, rise and fall      within 10 %
area_inv_1                 inv_1's area                                                    at most 5.44 um2
midpoint_inv_1,            tables between grid points against ngspice                      within 2 % or 2 ps
midpoint_iso_lo_1
=========================  ==============================================================  ======================

The two capacitance rows differ by method. The characteriser counts the
input's whole charge over the edge, the Miller charge of the switching output
included, while the kit's Liberty gives a smaller figure for the same
transistors, so the row from both Liberty files compares methods as well as
devices (doc/design_review.rst, review of the row cells' Liberty).

Run time
--------

A stepped run takes about 3.5 s of one core (3 us at a 0.5 ns step limit, then
the two 50 us holds at a 50 ns limit), and a vmin run, ten three-period
transients, about 25 s. Each cell has 30 stepped points and 3 vmin runs, and
the recomputation rows add one stepped run a Liberty corner. In ``.ci/run`` on
a clean clone at revision 63e9f52, signoff's spec check took 88 s of a 230 s CI
on 8 cores, and 267 s of a 504 s CI with the run held to 2 cores (``taskset -c
0,1``).

Checks of the bench
-------------------

The bench scripts are tested on cells of known behaviour (tests/bench.test,
tests/recompute.test, tests/results.test, tests/iso.test, tests/clamp.test,
tests/capacitance.test):

* Energy, against hand calculation: a cell that switches 1 pF from VDD and
  1 pF from VDDL must give (C VDD^2 + C VDDL^2) / 2 = 800 fJ within 2 %, so a
  factor of 2 or swapped supplies (480 fJ) show. Resistors of 1.2 and
  0.4 Mohm on the supplies must give 1600 nW within 0.1 %.
* Delays, against ln 2 R C of each edge, with the faster edge rising and then
  falling.
* Static power of ls_dl_1's held states at the typical corner, against the DC
  operating point of the same circuit with IN at VSS and at VDDL, within 1 %.
* The 10 % band: OUT resting at 9.9 % and 10.1 % of VDD, and at 90.1 % and
  89.9 %.
* The bisection: pull-up and pull-down thresholds in both orders, a cell that
  never converts, and a cell that converts at 20 mV, both of which must fail.
* The recomputation on hand-made waveforms: each bound just inside and just
  past, the greatest of two unequal errors in both orders, swapped delays, and
  every kind of missing or garbled input.
* The clamp's sweep, on stand-in cells of known conductance (100 and 250 pA,
  a ratio of 2.5, OUT at 5 %), and the post script on hand-made sweeps with
  the largest current first and last, and on missing, garbled and truncated
  files.
* The clamp in use, on stand-in shifters that rest at 40 % and 70 % of VDD,
  and one that never switches, which must fail.
* The capacitance bench against hand calculation (3.0 fF against the kit's
  2.86745 fF is +4.6226 %), the largest of unequal differences in both signs
  and orders, a Liberty figure 0.502 % off the run on signoff's netlist
  (refused) and 0.449 % off (taken), and missing or garbled files, cells and
  pins.
