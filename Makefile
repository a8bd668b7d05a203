CELLS := tap_1 fill_1 fill_2 fill_4 inv_1 tie_1 iso_lo_1 ls_cc_1 ls_dl_1
# cells with devices; a cell with none drops out of the KLayout comparison
LVS_CELLS := inv_1 tie_1 iso_lo_1 ls_cc_1 ls_dl_1
# fillers, each checked between tap_1 and inv_1
FILLERS := fill_1 fill_2 fill_4
# kit cells that the capacitance bench runs beside inv_1
KIT_CELLS := sg13g2_inv_1
CORNERS := typ_1p20V_25C slow_1p08V_125C
# cells on the stepped and vmin benches
BENCHED := ls_cc_1 ls_dl_1
CELL ?= $(CELLS)

ifndef PDK_ROOT
$(error PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2)
endif
KIT := $(PDK_ROOT)/ihp-sg13g2
PYTHON := $(or $(PYTHON_EXE),python3)
MAGIC := magic -dnull -noconsole -rcfile $(KIT)/libs.tech/magic/ihp-sg13g2.magicrc
XSCHEM_HOME := build/xschem-home

export PDK_ROOT
export PDK := ihp-sg13g2

SHELL := bash
.SECONDEXPANSION:
.PHONY: all netlist layouts gds lef extract axes lib verilog compare held-trial views block block-without block-kit-lvs lvs-klayout test check stretch results clean

all: netlist layouts lef lib verilog block

# schematics

netlist: $(CELLS:%=build/netlist/%.spice)

# xschem exits 0 on a schematic it cannot parse, so an empty port list fails here
XSCHEM = HOME=$(abspath $(XSCHEM_HOME)) xschem -q -x -r -n -s \
	--rcfile $(KIT)/libs.tech/xschem/xschemrc -o build/netlist

build/netlist/%.spice: cells/$$*/$$*.sch cells/$$*/$$*.sym
	@mkdir -p build/netlist $(XSCHEM_HOME)/.xschem
	$(XSCHEM) --tcl 'set undo_type memory; set top_is_subckt 1' -N $*.spice $<
	@grep -Eq '^\.subckt $* [^ ]' $@ || { echo "$@: no ports, $< did not parse"; rm -f $@; exit 1; }

# layouts

DRAW = mkdir -p build/log; echo "magic $(1)"; \
	CELL=$(1) $(MAGIC) layout/draw.tcl </dev/null >build/log/$(1).magic.log 2>&1 \
	    || { tail -n 20 build/log/$(1).magic.log; exit 1; }; \
	$(PYTHON) layout/implant.py build/gds/$(1).gds build/gds/$(1).implant

layouts: $(CELLS:%=build/gds/%.gds)

build/gds/%.gds: cells/$$*/$$*.tcl layout/template.tcl layout/draw.tcl layout/implant.py
	@$(call DRAW,$*)

# redrawn on every call, so that a patched script always counts
gds:
	@for cell in $(CELL); do $(call DRAW,$$cell) || exit 1; done

lef: build/lef/escal.lef

build/lef/escal.lef: $(CELLS:%=build/gds/%.gds) layout/lef.tcl
	@mkdir -p build/lef build/log
	CELLS="$(CELLS)" $(MAGIC) layout/lef.tcl </dev/null >build/log/lef.log 2>&1 \
	    || { tail -n 20 build/log/lef.log; exit 1; }

# characterisation, on the netlists that signoff extracts

extract: $(LVS_CELLS:%=build/extracted/%.spice) $(KIT_CELLS:%=build/extracted/%.spice)

build/extracted/%.spice: build/gds/%.gds build/netlist/%.spice signoff/escal.toml
	signoff extract signoff/escal.toml $*

# the kit's cells that a bench compares with, extracted as ESCAL's are
$(KIT_CELLS:%=build/extracted/%.spice): signoff/escal.toml
	signoff extract signoff/escal.toml $(basename $(notdir $@))

CHARACTERISER := $(filter-out char/midpoint.tcl char/report.tcl char/sweep.tcl char/kit.tcl char/times.tcl,$(wildcard char/*.tcl))
# cells with arcs, whose table axes the sweep places
ARC_CELLS := inv_1 iso_lo_1 ls_cc_1 ls_dl_1

# the revision that a generated page names; the generated pages themselves,
# which a build rewrites, do not count as changes to it
REVISION = $$(git rev-parse --short=12 HEAD)$$(git diff --quiet HEAD -- . ':!doc/liberty.rst' ':!doc/results' ':!doc/axes.rst' || echo " with uncommitted changes")

lib: $(CORNERS:%=build/lib/escal_%.lib) doc/liberty.rst $(KIT_CELLS:%=build/extracted/%.spice)

# where the characterisation's time went, from its runs' logs
build/char/times.tsv: $(CORNERS:%=build/lib/escal_%.lib) $(CORNERS:%=build/char/%/kit.tsv) char/times.tcl
	tclsh char/times.tcl $@ "\`\`make lib\`\` at revision $(REVISION)" \
	    $(CORNERS:%=build/char/%) $(CORNERS:%=build/char/kit_%)

build/lib/escal_%.lib: $(LVS_CELLS:%=build/extracted/%.spice) build/lef/escal.lef \
		$(CHARACTERISER) signoff/escal.limits.toml
	tclsh char/characterise.tcl $* $(CELLS)

# the kit's sg13g2_inv_1 through the same deck at every point of the kit's
# own table, against the kit's entries
build/char/%/kit.tsv: build/extracted/sg13g2_inv_1.spice $(CHARACTERISER) char/kit.tcl signoff/escal.limits.toml
	tclsh char/kit.tcl $*

# Places each cell's table axes from sweeps of its extracted netlist at both
# corners, refined at the midpoints, into char/axes.tcl and doc/axes.rst;
# both are committed. CELL names some cells; the others keep their axes.
axes: $(LVS_CELLS:%=build/extracted/%.spice)
	tclsh char/sweep.tcl "\`\`make axes\`\` at revision $(REVISION)" $(filter $(ARC_CELLS),$(CELL))

verilog: build/verilog/escal.v

# Every entry of the built Liberty files against those of another build,
# within 0.1 % or the floors of char/compare.tcl: REFERENCE names its folder
# of escal_CORNER.lib and REFERENCE_RUN the run that made them. The reports
# go to doc/results/characterisation, where the page of the Liberty counting
# quotes them.
compare: $(CORNERS:%=build/lib/escal_%.lib)
	@test -n "$(REFERENCE)" -a -n "$(REFERENCE_RUN)" || { echo "REFERENCE and REFERENCE_RUN must name a folder of Liberty files and its run"; exit 1; }
	@mkdir -p doc/results/characterisation
	@status=0; for corner in $(CORNERS); do \
	    out=doc/results/characterisation/compare_$$corner.txt; \
	    echo "# Generated by char/compare.tcl (\`\`make compare\`\` at revision $(REVISION)) against $(REFERENCE_RUN)." > $$out; \
	    tclsh char/compare.tcl $(REFERENCE)/escal_$$corner.lib build/lib/escal_$$corner.lib >> $$out 2>&1 || status=1; \
	    cat $$out; done; exit $$status

# the trial of snapshots against held states that the characteriser's
# choice rests on (doc/liberty.rst, "Characterisation time")
held-trial: build/lib/escal_typ_1p20V_25C.lib
	tclsh bench/held_trial.tcl doc/results/characterisation/held_trial.tsv "\`\`make held-trial\`\` at revision $(REVISION)"

# rewritten with the Liberty files, from the midpoints and holds of their runs
# and the kit's entries reproduced
doc/liberty.rst: $(CORNERS:%=build/lib/escal_%.lib) $(CORNERS:%=build/char/%/kit.tsv) build/char/times.tsv \
		$(wildcard doc/results/characterisation/*) char/report.tcl char/midpoint.tcl bench/results.tcl
	tclsh char/report.tcl "\`\`make lib\`\` at revision $(REVISION)" $@ $(CORNERS)

build/verilog/escal.v: build/lib/escal_typ_1p20V_25C.lib $(CHARACTERISER)
	tclsh char/verilog.tcl $< $@

views: lef lib verilog
	@mkdir -p lef lib verilog
	cp build/lef/escal.lef lef/escal.lef
	cp $(CORNERS:%=build/lib/escal_%.lib) lib/
	cp build/verilog/escal.v verilog/escal.v

# test block

# ORFS's own Makefile on flow/ls_block, with the committed LEF and Liberty and
# the GDS just drawn. The shifters' columns and taps and the netlist's masters
# are checked on the routed database before it is copied to build/block with
# the GDS and the flow's picture of the block.
BLOCK_WORK := build/block/work
BLOCK_RESULTS := $(BLOCK_WORK)/results/ihp-sg13g2/ls_block/base
BLOCK_CORES ?= $(shell nproc)
# ORFS on the block into the WORK_HOME given after it
ORFS_BLOCK = env -u MAKEFLAGS -u MAKELEVEL $(MAKE) -f $(FLOW_HOME)/Makefile \
	DESIGN_CONFIG=$(abspath flow/ls_block/config.mk) NUM_CORES=$(BLOCK_CORES)
# the column and netlist checks on a database $(1) of the flow's results $(2)
CHECK_BLOCK = CHECK_ODB=$(1) openroad -exit -no_init -no_splash -threads 1 flow/check_columns.tcl; \
	check=$$?; NETLIST_ODB=$(2)/1_synth.odb CHECK_ODB=$(1) PHYSICAL_CELLS="tap_1 $(FILLERS)" \
	    openroad -exit -no_init -no_splash -threads 1 flow/check_netlist.tcl && exit $$check

block: build/block/6_final.odb

build/block/6_final.odb: $(CELLS:%=build/gds/%.gds) lef/escal.lef $(CORNERS:%=lib/escal_%.lib) \
		$(wildcard flow/ls_block/*) flow/check_columns.tcl flow/check_netlist.tcl
	@test -n "$(FLOW_HOME)" -a -f "$(FLOW_HOME)/Makefile" || { echo "FLOW_HOME must name OpenROAD-flow-scripts' flow folder"; exit 1; }
	@rm -rf $(BLOCK_WORK) build/block/6_final.odb build/block/6_final.gds
	@mkdir -p build/block build/log
	@echo "ORFS on flow/ls_block, $(BLOCK_CORES) cores"
	@start=$$(date +%s); \
	$(ORFS_BLOCK) WORK_HOME=$(abspath $(BLOCK_WORK)) >build/log/block.log 2>&1 \
	    || { tail -n 30 build/log/block.log; exit 1; }; \
	echo "ORFS wall time $$(( $$(date +%s) - start )) s"
	cp $(BLOCK_RESULTS)/6_final.gds build/block/6_final.gds
	cp $(BLOCK_WORK)/reports/ihp-sg13g2/ls_block/base/final_all.webp.png build/block/ls_block.png
	@($(call CHECK_BLOCK,$(BLOCK_RESULTS)/6_final.odb,$(BLOCK_RESULTS)))
	cp $(BLOCK_RESULTS)/6_final.odb build/block/6_final.odb

# The same flow with one or more hooks put back to the platform's defaults
# (HOOK="NAME ..."), into build/block_without/NAME+..., with the column and
# netlist checks on the last database it wrote and signoff's routed check on
# its GDS, for the user guide's account of what each hook prevents
# (doc/use.rst). A flow or check that fails is a result here, so the target
# does not fail on it.
HOOK_DEFAULTS := PRE_FLOORPLAN_TCL= POST_FLOORPLAN_TCL= \
	TAPCELL_TCL=$(FLOW_HOME)/platforms/ihp-sg13g2/tapcell.tcl \
	PDN_TCL=$(FLOW_HOME)/platforms/ihp-sg13g2/pdn.tcl \
	MAKE_TRACKS= PLACE_PINS_ARGS=
WITHOUT = build/block_without/$(subst $(eval) ,+,$(strip $(HOOK)))

block-without: $(CELLS:%=build/gds/%.gds)
	@test -n "$(strip $(HOOK))" -a "$(words $(HOOK))" = "$(words $(filter $(addsuffix =%,$(HOOK)),$(HOOK_DEFAULTS)))" \
	    || { echo "HOOK must name one or more of: $(foreach d,$(HOOK_DEFAULTS),$(firstword $(subst =, ,$(d))))"; exit 1; }
	@rm -rf $(WITHOUT) && mkdir -p $(WITHOUT)
	-$(ORFS_BLOCK) WORK_HOME=$(abspath $(WITHOUT)) $(filter $(addsuffix =%,$(HOOK)),$(HOOK_DEFAULTS)) \
	    >$(WITHOUT)/flow.log 2>&1; echo "ORFS exit $$?" >>$(WITHOUT)/flow.log
	@tail -n 3 $(WITHOUT)/flow.log
	@results=$(WITHOUT)/results/ihp-sg13g2/ls_block/base; \
	last=$$(ls -t $$results/*.odb 2>/dev/null | head -n 1); \
	if [ -n "$$last" ]; then \
	    echo "checks on $$last"; \
	    ($(call CHECK_BLOCK,$$last,$$results)); \
	fi; \
	if [ -f $$results/6_final.gds ]; then \
	    config=$(WITHOUT)/without_$(subst +,_,$(notdir $(WITHOUT))).toml; \
	    sed -e 's|build/block/6_final|$(WITHOUT)/results/ihp-sg13g2/ls_block/base/6_final|' signoff/escal.toml > $$config; \
	    signoff run $$config --only routed -v | grep -v '^        pass'; \
	fi; true

# bench

# the stretch rows, one a figure, VDDL step and condition
stretch:
	tclsh bench/stretch.tcl $(BENCHED) > signoff/escal.stretch.toml

# Runs the specification's benches and writes doc/results from their values,
# naming the revision that was run; the plots go to build/results.
results: all
	@mkdir -p build/results
	@echo "$(REVISION)" > build/results/revision
	signoff run signoff/escal.toml --only spec
	tclsh bench/results.tcl signoff/escal.toml build/signoff/escal doc/results build/results \
	    "\`\`signoff run signoff/escal.toml --only spec\`\` at revision $$(cat build/results/revision)" $(BENCHED)

# checks

# needs only the netlists and GDS, so it runs before characterisation
lvs-klayout: netlist layouts
	@for cell in $(LVS_CELLS); do tclsh layout/klayout_lvs.tcl $$cell || exit 1; done
	@for filler in $(FILLERS); do tclsh layout/klayout_lvs.tcl inv_1 --filler $$filler || exit 1; done

test: all
	tclsh tests/all.tcl

check: lvs-klayout test
	signoff run signoff/escal.toml
	@echo "open items (signoff/pending):"
	@grep -vE '^[[:space:]]*(#|$$)' signoff/pending || true

# The kit's LVS deck on the routed block in flat mode, once on a copy with
# only the top cell's labels and once as ORFS wrote it, each against the
# block's schematic and against one with in_b and in_c swapped, into
# doc/results/block_kit_lvs.txt. The copy must match its schematic and must
# not match the swapped one. The runs on the GDS as written are only reported.
block-kit-lvs: build/block/6_final.odb $(CELLS:%=build/netlist/%.spice)
	tclsh flow/kit_lvs.tcl doc/results/block_kit_lvs.txt "\`\`make block-kit-lvs\`\` at revision $(REVISION)" $(CELLS)

clean:
	rm -rf build
