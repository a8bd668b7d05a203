export DESIGN_NAME = ls_block
export DESIGN_NICKNAME = ls_block
export PLATFORM = ihp-sg13g2

ESCAL_HOME ?= $(abspath $(dir $(DESIGN_CONFIG))../..)
BLOCK_HOME := $(ESCAL_HOME)/flow/ls_block

export VERILOG_FILES = $(BLOCK_HOME)/ls_block.v
export SDC_FILE = $(BLOCK_HOME)/constraint.sdc

# ESCAL's views; the GDS is drawn by the library's own make
ESCAL_CELLS = tap_1 fill_1 fill_2 fill_4 inv_1 tie_1 iso_lo_1 ls_cc_1 ls_dl_1
export ADDITIONAL_LEFS = $(ESCAL_HOME)/lef/escal.lef
export ADDITIONAL_TYP_LIBS = $(ESCAL_HOME)/lib/escal_typ_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS = $(ESCAL_HOME)/lib/escal_slow_1p08V_125C.lib
export ADDITIONAL_GDS = $(foreach cell,$(ESCAL_CELLS),$(ESCAL_HOME)/build/gds/$(cell).gds)

# floorplan: 84 sites by 6 rows; the core origin lies on the site grid, whose
# rows initialize_floorplan snaps to 7.56 um
export DIE_AREA = 0 0 49.92 37.80
export CORE_AREA = 4.80 7.56 45.12 30.24

# shifter columns, in um from the core's left edge, two shifters deep
export ESCAL_COLUMNS = 0.96 9.12
export ESCAL_COLUMN_DEPTH = 2

export PRE_FLOORPLAN_TCL = $(BLOCK_HOME)/pre_floorplan.tcl
export POST_FLOORPLAN_TCL = $(BLOCK_HOME)/post_floorplan.tcl
export TAPCELL_TCL = $(BLOCK_HOME)/tapcell.tcl
export PDN_TCL = $(BLOCK_HOME)/pdn.tcl
export MAKE_TRACKS = $(BLOCK_HOME)/make_tracks.tcl

export TAP_CELL_NAME = tap_1
export FILL_CELLS = fill_1 fill_2 fill_4
export PLACE_DENSITY = 0.60
export OR_SEED = 7

# no signal pin within 2 um of the VDDL pin, its column extensions and strap
# (bars at 6.24 and 14.40 um for the columns above)
export PLACE_PINS_ARGS = -exclude bottom:4-17
export ESCAL_CELLS
