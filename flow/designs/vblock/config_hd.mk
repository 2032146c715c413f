# vblock on the kit's sky130hd platform, restricted to the functions vetrama has (inv, buf,
# conb, einvp, einvn, ebufn, mux2, mux2i, tap, fill; vetrama's mux2t becomes hd mux2): every
# other hd cell is dont_use. VB_NETLIST is the same synthesis with hd cell names.
export DESIGN_NAME = vblock
export DESIGN_NICKNAME = vblock
export PLATFORM = sky130hd
export VERILOG_FILES = $(VETRAMA_ROOT)/flow/designs/vblock/vblock.v
export SYNTH_NETLIST_FILES = $(VB_NETLIST)
export SDC_FILE = $(VETRAMA_ROOT)/flow/designs/vblock/constraint.sdc
export PRE_FLOORPLAN_TCL = $(VETRAMA_ROOT)/flow/designs/vblock/keep.tcl
export POST_FLOORPLAN_TCL = $(VETRAMA_ROOT)/flow/designs/vblock/release.tcl
export POST_PDN_TCL = $(VETRAMA_ROOT)/flow/designs/vblock/keep.tcl
HD_KEEP := inv_1 inv_2 inv_4 buf_1 buf_2 buf_4 conb_1 einvp_1 einvp_2 einvp_4 einvn_1 \
  einvn_2 einvn_4 ebufn_1 ebufn_2 ebufn_4 mux2_1 mux2_2 mux2_4 mux2i_1 mux2i_2 mux2i_4 \
  tapvpwrvgnd_1 fill_1 fill_2 fill_4 fill_8
HD_ALL := $(shell sed -n 's/^ *cell *( *"\?\(sky130_fd_sc_hd__[a-z0-9_]*\)"\? *).*/\1/p' \
  $(FLOW_HOME)/platforms/sky130hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib)
export DONT_USE_CELLS := $(filter-out $(HD_KEEP:%=sky130_fd_sc_hd__%),$(HD_ALL))
include $(VETRAMA_ROOT)/flow/designs/vblock/common.mk
