# vetrama: an OpenROAD-flow-scripts platform for the vetrama library (issue 7).
# Use: PLATFORM=vetrama PLATFORM_DIR=<repo>/flow/platform in a design's config.mk, after
# `make` in the repository has built the library into build/ (the generated files below).
# The kit is read from $PDK_ROOT and nothing of it or of ORFS is copied into the repository.
export PROCESS = 130
VETRAMA_ROOT  ?= $(abspath $(PLATFORM_DIR)/../..)
VETRAMA_BUILD ?= $(VETRAMA_ROOT)/build
# Where the views are: in the repository after `make` (below); a release (`make release`) sets
# these to its own folders before this file.
VETRAMA_TECH_LEF ?= $(VETRAMA_BUILD)/platform/vetrama.tlef
VETRAMA_CELL_LEF ?= $(VETRAMA_BUILD)/platform/vetrama_cells.lef
VETRAMA_GDS_DIR  ?= $(VETRAMA_BUILD)/gds
VETRAMA_TRACKS   ?= $(VETRAMA_ROOT)/flow/make_tracks.tcl
export PDK_ROOT ?= /opt/pdk

#-----------------------------------------------------
# Tech/Libs (generated into build/platform by mk/flow.mk)
#-----------------------------------------------------
# The kit's sky130_fd_sc_hd technology LEF plus SITE vetrama_site (flow/scripts/tech_lef.tcl).
export TECH_LEF = $(VETRAMA_TECH_LEF)
# The library LEF of the cells that built (same generator as lef/vetrama.lef).
export SC_LEF   = $(VETRAMA_CELL_LEF)
# The Liberty of issue 6 once it exists, else the placeholder (see mk/flow.mk).
export LIB_FILES ?= $(firstword $(wildcard $(VETRAMA_ROOT)/lib/vetrama__tt_025C_1v80.lib) \
                     $(VETRAMA_BUILD)/platform/vetrama__placeholder_tt.lib) $(ADDITIONAL_LIBS)
export GDS_FILES = $(wildcard $(VETRAMA_GDS_DIR)/vetrama__*.gds) $(ADDITIONAL_GDS)

export DONT_USE_CELLS ?=
export FILL_CELLS ?= vetrama__fill_8 vetrama__fill_4 vetrama__fill_2 vetrama__fill_1

#-----------------------------------------------------
# Yosys (the block is synthesised by its own script; these serve ORFS's own steps)
#-----------------------------------------------------
export TIEHI_CELL_AND_PORT = vetrama__conb_1 HI
export TIELO_CELL_AND_PORT = vetrama__conb_1 LO
export MIN_BUF_CELL_AND_PORTS = vetrama__buf_4 A X
export ABC_DRIVER_CELL = vetrama__buf_1
export ABC_LOAD_IN_FF = 5

#-----------------------------------------------------
# Floorplan
#-----------------------------------------------------
export PLACE_SITE = vetrama_site
export IO_PLACER_H ?= met3
export IO_PLACER_V ?= met2
# Tracks generated from tech/template.tcl (src/library/tracks.tcl).
export MAKE_TRACKS ?= $(VETRAMA_TRACKS)
export PDN_TCL ?= $(PLATFORM_DIR)/pdn.tcl
export TAP_CELL_NAME = vetrama__tap_1
export TAPCELL_TCL ?= $(PLATFORM_DIR)/tapcell.tcl
export MACRO_PLACE_HALO ?= 40 40

#-----------------------------------------------------
# Place and route
#-----------------------------------------------------
export PLACE_DENSITY ?= 0.60
export MIN_ROUTING_LAYER ?= met1
export MIN_CLK_ROUTING_LAYER ?= met3
export MAX_ROUTING_LAYER ?= met5
export FASTROUTE_TCL ?= $(PLATFORM_DIR)/fastroute.tcl
# OpenRCX rules of the same metal stack, read from ORFS at run time.
export RCX_RULES ?= $(FLOW_HOME)/platforms/sky130hd/rcx_patterns.rules

#-----------------------------------------------------
# GDS merge
#-----------------------------------------------------
export KLAYOUT_TECH_FILE = $(PLATFORM_DIR)/vetrama.lyt

export PWR_NETS_VOLTAGES ?= VPWR 1.8
export GND_NETS_VOLTAGES ?= VGND 0.0
export IR_DROP_LAYER ?= met1
