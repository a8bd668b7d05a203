# ESCAL

ESCAL is a library of up-converting level shifters and row cells for IHP SG13G2. It carries signals from a near-threshold front-end supply (VDDL, 50 to 500 mV) up to 1.2 V or 3.3 V control logic. Rival shifter topologies are drawn, extracted and compared on one bench, and the winners are delivered as cells that a block flow places and routes.

Every cell starts as an xschem schematic (cells/CELL/CELL.sch). A Magic Tcl script (cells/CELL/CELL.tcl) draws its layout from the template in layout/template.tcl, and the kit's KLayout LVS deck checks each cell abutted to tap_1, and each filler between tap_1 and inv_1. The test block (flow/ls_block) places and routes every row cell with OpenROAD-flow-scripts, and doc/use.rst shows from it how a block takes the cells in. The characteriser (char/) runs ngspice on the netlist that `signoff extract` writes and produces Liberty at the typical and slow corners, and the Verilog model is generated from the typical Liberty file. The bench (bench/) measures each low-voltage shifter's conversion, delay, energy, static power and least convertible VDDL on the same netlists, the isolation clamp iso_lo_1 with its input swept and behind ls_cc_1 while VDDL is off, and inv_1's input capacitance against the kit's sg13g2_inv_1, and `signoff run` executes it against the specification's rows. Sign-off is the command `signoff`.

## Commands

On a fresh machine, from the repository root:

| command | what it does |
|---|---|
| `make` | builds the library from source (schematic netlists, layouts, GDS, LEF, extracted netlists, Liberty and Verilog under build/) and places and routes the test block |
| `make check` | runs the KLayout LVS, the project's tests and `signoff run signoff/escal.toml`, then prints the open items |

Other targets:

| target | what it does |
|---|---|
| `make gds CELL=NAME` | redraws one cell's GDS and nothing else |
| `make lib` | characterises the extracted netlists at typ_1p20V_25C and slow_1p08V_125C into build/lib, with a run at the log-midpoint of every grid cell, runs the kit's sg13g2_inv_1 through the same decks at every point of the kit's own table, and rewrites doc/liberty.rst, the page of the counting, of the tables' differences from ngspice and of the characterisation's time |
| `make compare REFERENCE=DIR REFERENCE_RUN=TEXT` | compares every entry of the built Liberty files with those in DIR within 0.1 % (or 0.1 ps, 0.01 fF, 0.01 fJ) and writes the reports to doc/results/characterisation |
| `make held-trial` | runs the first table point of ls_dl_1 at the typical corner as a one-run deck, from an ngspice snapshot and from held voltages, and inv_1's point of the largest difference from the one-run characteriser both ways at two solver tolerances, into doc/results/characterisation/held_trial.tsv |
| `make axes` | sweeps each cell's slews and loads on its extracted netlist at both corners, places its table axes and refines them at the midpoints, into char/axes.tcl and doc/axes.rst (both committed); `CELL=NAME` sweeps one cell and keeps the others' axes |
| `make block` | places and routes the test block flow/ls_block with OpenROAD-flow-scripts (`$FLOW_HOME`), checks its shifter columns, taps and netlist on the routed database, and copies 6_final.odb, 6_final.gds and a picture of the block to build/block; `BLOCK_CORES` sets the flow's cores |
| `make block-without HOOK=NAME` | the same flow with one or more of the block's hooks put back to the platform's defaults, into build/block_without/NAME, with the block's checks on what it wrote (doc/use.rst, "Hooks") |
| `make block-kit-lvs` | runs the kit's KLayout LVS deck on the routed block four ways into doc/results/block_kit_lvs.txt (doc/use.rst, "The kit's LVS deck on a block") |
| `make verilog` | generates build/verilog/escal.v from the typical Liberty file |
| `make views` | copies the built LEF, Liberty and Verilog into lef/, lib/ and verilog/, which are committed |
| `make lvs-klayout` | the kit's KLayout LVS on every cell with devices, abutted to tap_1, and on each filler between tap_1 and inv_1 |
| `make test` | the project's tests (tests/all.tcl), which end with a line "N passed, N failed" |
| `make results` | runs the specification's benches (`signoff run signoff/escal.toml --only spec`), writes doc/results from their values and draws delay and energy against VDDL into build/results |
| `make stretch` | regenerates the stretch rows (signoff/escal.stretch.toml) from bench/stretch.tcl |

CI (.ci/run) installs what the flow needs, runs the same steps on a clean clone and prints the wall time of each, the characterisation among them. The characteriser runs one ngspice a core, each on one thread; ESCAL_JOBS sets another number of workers. Each arc's hold is simulated once a corner, and every table point's edges start from the voltages it leaves (doc/liberty.rst, "Characterisation time").

## Tools

The flow needs the kit ihp-sg13g2 under `$PDK_ROOT`, OpenROAD-flow-scripts with its ihp-sg13g2 platform in `$FLOW_HOME`, Magic, Netgen, KLayout (with its Python module in `$PYTHON_EXE`), xschem, ngspice, OpenROAD (which reads the LEF sizes for Liberty), Python 3.11 or later (its TOML reader gives the characteriser the corners), Tcl 8.6 with tcllib, gnuplot (for the plots of `make results`), and `signoff`. The tests also read the built Liberty files with yosys-abc, OpenSTA (`sta`) and OpenROAD beside the platform's sg13g2_stdcell Liberty in `$FLOW_HOME`.

`signoff` is the project's sign-off tool. Its last line is its verdict, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending.

## Open items

signoff/pending lists every figure not yet met, with its reason, and every cell, bench, view and planted fault of the plan that is not built yet. No release is cut while it holds a row.

## Layout

| folder | contents |
|---|---|
| cells/CELL | schematic, symbol and Magic layout script of each cell |
| layout | the template and drawing procedures, the LEF writer, the KLayout LVS runner |
| char | the characteriser and its held-state runs, the placed table axes (char/axes.tcl) and their sweep, the run of the kit's sg13g2_inv_1 against its Liberty, the comparison of two Liberty files, the time table of a characterisation, the Verilog generator and the generator of doc/liberty.rst |
| bench | the stepped and vmin benches, the recomputation script, the clamp's sweep and its recomputation, the clamp behind ls_cc_1, the command benches of the tables between grid points and of inv_1's input capacitance, the trial of snapshots against held states, and the generators of the stretch rows and the results tables |
| lef, lib, verilog | the committed LEF, Liberty and Verilog views, copied from build/ by `make views` |
| signoff | escal.toml, escal.limits.toml (the specification's corners and limits), escal.stretch.toml (generated stretch rows) and pending |
| flow | the test block flow/ls_block (an OpenROAD-flow-scripts design with its hooks), the checks of a routed block's shifter columns, taps and netlist, and the run of the kit's LVS deck on it |
| tests | tcltest files, with inputs written by the project in tests/cases and planted faults in tests/faults |
| doc | the reference manual: the user guide (doc/use.rst), the template, the bench, a page a cell (doc/cells), the Liberty counting and tables between grid points (doc/liberty.rst, generated), the placement of the table axes (doc/axes.rst, generated), the results (doc/results, generated), the records of sizing attempts that a spec row names as out of reach (doc/attempts) and the design review |
