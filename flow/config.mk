# ORFS configuration of a Plexbit register file; ARRAY names the block, whose netlist, constraints,
# floorplan and placement script plexbit.array wrote into build/array/ARRAY
PROJECT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
ARRAY ?= px_rf8x8
ARRAY_DIR ?= $(PROJECT)/build/array/$(ARRAY)

export PLATFORM = ihp-sg13g2
export DESIGN_NAME = $(ARRAY)
export DESIGN_NICKNAME = $(ARRAY)

# the netlist as generated, with no synthesis
export SYNTH_NETLIST_FILES = $(ARRAY_DIR)/$(ARRAY).v
export SDC_FILE = $(ARRAY_DIR)/$(ARRAY).sdc

# the cells and their site; the platform builds LIB_FILES from the typical Liberty only
export ADDITIONAL_LEFS = $(PROJECT)/lef/px_site.lef $(foreach cell,px_wld_2 px_rdrv_1 px_bit_1,$(PROJECT)/lef/$(cell).lef)
export ADDITIONAL_GDS = $(foreach cell,px_wld_2 px_rdrv_1 px_bit_1,$(PROJECT)/build/gds/$(cell).gds)
export ADDITIONAL_SITES = PxSite
export ADDITIONAL_TYP_LIBS = $(PROJECT)/lib/plexbit_tt_1p20V_25C.lib

# floorplan: height from the word stack, tracks on the site grid, the stack fixed before placement
include $(ARRAY_DIR)/floorplan.mk
export MAKE_TRACKS = $(PROJECT)/flow/tracks.tcl
export PDN_TCL = $(PROJECT)/flow/pdn.tcl
export PRE_FLOORPLAN_TCL = $(PROJECT)/flow/pre_floorplan.tcl
export POST_FLOORPLAN_TCL = $(ARRAY_DIR)/place.tcl
export PRE_CTS_TCL = $(PROJECT)/flow/pre_cts.tcl

# Detailed routing ends after iteration 6, the first of the stubborn-tile iterations, which alone
# took about 20 minutes on a globally placed kit array, and later ones longer. A run that still
# has markers then is not clean.
export DETAILED_ROUTE_END_ITERATION = 6

# one tie for the flip-flops' resets
export SKIP_REPAIR_TIE_FANOUT = 1

# filler only: the kit's decap cells break M1.b
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
