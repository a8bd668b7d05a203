CELLS := tap_1 ls_cc_1
# cells with devices; a cell with none drops out of the KLayout comparison
LVS_CELLS := ls_cc_1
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
.PHONY: all netlist gds lef views lvs-klayout test check clean

all: netlist gds lef

# schematics

netlist: $(CELLS:%=build/netlist/%.spice)

# xschem exits 0 on a schematic it cannot parse, so an empty port list fails here
XSCHEM = HOME=$(abspath $(XSCHEM_HOME)) xschem -q -x -r -n -s \
	--rcfile $(KIT)/libs.tech/xschem/xschemrc -o build/netlist

build/netlist/%.spice: cells/$$*/$$*.sch cells/$$*/$$*.sym
	@mkdir -p build/netlist $(XSCHEM_HOME)/.xschem
	$(XSCHEM) --tcl 'set undo_type memory; set top_is_subckt 1' -N $*.spice $<
	@grep -Eq '^\.subckt $* [^ ]' $@ || { echo "$@: no ports, $< did not parse"; rm -f $@; exit 1; }

# layouts, redrawn on every call so that a patched script always counts

gds:
	@mkdir -p build/log
	@for cell in $(CELL); do \
	    echo "magic $$cell"; \
	    CELL=$$cell $(MAGIC) layout/draw.tcl </dev/null >build/log/$$cell.magic.log 2>&1 \
	        || { tail -n 20 build/log/$$cell.magic.log; exit 1; }; \
	    $(PYTHON) layout/implant.py build/gds/$$cell.gds build/gds/$$cell.implant || exit 1; \
	done

lef: gds
	@mkdir -p build/lef build/log
	CELLS="$(CELLS)" $(MAGIC) layout/lef.tcl </dev/null >build/log/lef.log 2>&1 \
	    || { tail -n 20 build/log/lef.log; exit 1; }

views: lef
	@mkdir -p lef
	cp build/lef/escal.lef lef/escal.lef

# checks

lvs-klayout: all
	@for cell in $(LVS_CELLS); do tclsh layout/klayout_lvs.tcl $$cell || exit 1; done

test: all
	tclsh tests/all.tcl

check: lvs-klayout test
	signoff run signoff/escal.toml
	@echo "open items (signoff/pending):"
	@grep -vE '^[[:space:]]*(#|$$)' signoff/pending || true

clean:
	rm -rf build
