# vblock on the vetrama platform (flow/platform). Called by mk/flow.mk with VETRAMA_ROOT and
# VB_NETLIST (the netlist of flow/designs/vblock/synth.tcl); WORK_HOME is under build/.
export DESIGN_NAME = vblock
export DESIGN_NICKNAME = vblock
export PLATFORM = vetrama
export PLATFORM_DIR = $(VETRAMA_ROOT)/flow/platform
export VERILOG_FILES = $(VETRAMA_ROOT)/flow/designs/vblock/vblock.v
export SYNTH_NETLIST_FILES = $(VB_NETLIST)
export SDC_FILE = $(VETRAMA_ROOT)/flow/designs/vblock/constraint.sdc
export PRE_FLOORPLAN_TCL = $(VETRAMA_ROOT)/flow/designs/vblock/keep.tcl
export POST_FLOORPLAN_TCL = $(VETRAMA_ROOT)/flow/designs/vblock/release.tcl
export POST_PDN_TCL = $(VETRAMA_ROOT)/flow/designs/vblock/keep.tcl
include $(VETRAMA_ROOT)/flow/designs/vblock/common.mk
