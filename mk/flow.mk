# Issue 7: the vetrama ORFS platform (flow/platform) and vblock, a routed block that uses
# every cell, beside the same block on sky130hd; checks in tests/checks/block.sh.
# This fragment is read before the top Makefile's `all`: keep `all` the default goal.
.DEFAULT_GOAL := all
# ORFS's flow folder, exported: run_orfs.sh and flow/platform (setRC.tcl, config.mk) read it.
export FLOW_HOME ?= /opt/orfs/flow
VB := build/block
VB_PLAT := build/platform
KIT_TLEF := $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
HD_LIB := $(FLOW_HOME)/platforms/sky130hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
# The Liberty of issue 6 once it exists, else a placeholder generated into build/.
VB_REAL_LIB := lib/vetrama__tt_025C_1v80.lib
VB_LIB := $(if $(wildcard $(VB_REAL_LIB)),$(VB_REAL_LIB),$(VB_PLAT)/vetrama__placeholder_tt.lib)
# Cells the block is built from: all, less those whose last build failed (a log naming the
# cell in an error line, or a log and no GDS); those are replaced by another drive
# ($(VB)/substitutes.txt) and block-cells names them.
VB_ERRLOGS := $(notdir $(basename $(shell grep -l '^vetrama: vetrama__[a-z0-9_]*: ' build/log/vetrama__*.log 2>/dev/null)))
VB_FAILED := $(sort $(filter $(CELLS),$(VB_ERRLOGS)) \
  $(foreach c,$(CELLS),$(if $(wildcard build/gds/$(c).gds),,$(if $(wildcard build/log/$(c).log),$(c)))))
VB_CELLS := $(filter-out $(VB_FAILED),$(CELLS))
# Every logic cell of the library.
VB_WANTED := $(LOGIC)
VB_DESIGN := $(wildcard flow/designs/vblock/*)
VB_PLATFORM := $(wildcard flow/platform/*) $(TRACKS)
VB_PRODUCTS := $(VB)/vetrama/done $(VB)/hd/done reports/block.md
LIBRARY += $(VB_PRODUCTS)

# Technology LEF: the kit's hd technology LEF with our SITE.
$(VB_PLAT)/vetrama.tlef: flow/scripts/tech_lef.tcl $(TEMPLATE) $(KIT_TLEF)
	@mkdir -p $(@D) && tclsh $< $(KIT_TLEF) >$@

# Cell LEF of the cells that built (lef_lib.tcl, the generator of lef/vetrama.lef). It and the
# substitutes depend on which cells built, not only on files: always remade, rewritten on change.
.PHONY: vb-always
$(VB_PLAT)/vetrama_cells.lef: src/library/lef_lib.tcl $(VB_CELLS:%=build/lef/%.lef) vb-always
	@mkdir -p $(@D) && tclsh $< $(VB_CELLS:%=build/lef/%.lef) >$@.tmp \
	  && { cmp -s $@.tmp $@ && rm $@.tmp || mv $@.tmp $@; }

$(VB_PLAT)/vetrama__placeholder_tt.lib: flow/scripts/placeholder_lib.py $(VB_PLAT)/vetrama_cells.lef
	@python3 $^ $@

$(VB)/substitutes.txt: flow/scripts/substitutes.py vb-always
	@mkdir -p $(@D) && python3 $< $(VB_WANTED) -- $(VB_CELLS) >$@.tmp \
	  && { cmp -s $@.tmp $@ && rm $@.tmp || mv $@.tmp $@; }

# Synthesis (yosys onto our cells); the hd netlist is the same with hd cell names.
VB_SYNTH_SRC := flow/designs/vblock/synth.tcl flow/designs/vblock/vblock.v flow/designs/vblock/map_gates.v
$(VB)/vetrama/vblock_synth.v: $(VB_SYNTH_SRC) $(VB_LIB) $(VB)/substitutes.txt
	@mkdir -p $(@D) && TMPDIR=/tmp VB_LIB=$(VB_LIB) VB_VERILOG=flow/designs/vblock/vblock.v \
	  VB_MAP=flow/designs/vblock/map_gates.v VB_RENAME=$(VB)/substitutes.txt VB_OUT=$@.tmp \
	  yosys -q -l $(@D)/yosys.log -c flow/designs/vblock/synth.tcl >/dev/null && mv $@.tmp $@
$(VB)/hd/rename.txt: vb-always
	@mkdir -p $(@D) && for c in $(VB_WANTED); do b=$${c#vetrama__}; echo "$$c sky130_fd_sc_hd__$${b/mux2t_/mux2_}"; done >$@.tmp \
	  && { cmp -s $@.tmp $@ && rm $@.tmp || mv $@.tmp $@; }
$(VB)/hd/vblock_synth.v: $(VB_SYNTH_SRC) $(HD_LIB) $(VB)/hd/rename.txt
	@mkdir -p $(@D) && TMPDIR=/tmp VB_LIB=$(HD_LIB) VB_VERILOG=flow/designs/vblock/vblock.v \
	  VB_MAP=flow/designs/vblock/map_gates.v VB_RENAME=$(VB)/hd/rename.txt VB_OUT=$@.tmp \
	  yosys -q -l $(@D)/yosys.log -c flow/designs/vblock/synth.tcl >/dev/null && mv $@.tmp $@

# ORFS place and route to the merged GDS, metrics and the powered netlist; run_orfs.sh writes
# status ("ok" or the failing stage, kept for the checks), done marks success. The block is
# small: two threads each (more only spin when the machine is busy).
VB_CORES ?= 2
$(VB)/vetrama/done: $(VB)/vetrama/vblock_synth.v $(VB_DESIGN) $(VB_PLATFORM) $(VB_LIB) \
		$(VB_PLAT)/vetrama.tlef $(VB_PLAT)/vetrama_cells.lef $(VB_CELLS:%=build/gds/%.gds)
	@NUM_CORES=$(VB_CORES) flow/scripts/run_orfs.sh vetrama $(CURDIR)/flow/designs/vblock/config.mk $< $(@D)
	@touch $@
$(VB)/hd/done: $(VB)/hd/vblock_synth.v $(VB_DESIGN)
	@NUM_CORES=$(VB_CORES) flow/scripts/run_orfs.sh sky130hd $(CURDIR)/flow/designs/vblock/config_hd.mk $< $(@D)
	@touch $@

# LVS reference: the powered netlist over the cells' xschem netlists (tap and fill: no devices).
$(VB)/vetrama/vblock_ref.spice: flow/scripts/verilog2spice.py $(VB)/vetrama/done
	@python3 $< vblock $(VB)/vetrama/vblock_pwr.v build/netlist $@ $(INFRA) >$(@D)/ref.log

reports/block.md: flow/scripts/block_report.py $(VB)/vetrama/done $(VB)/hd/done $(VB)/substitutes.txt
	@python3 $< $(VB)/vetrama $(VB)/hd $(VB)/substitutes.txt $(VB_LIB) $@.tmp \
	  && { cmp -s $@.tmp $@ && rm $@.tmp || mv $@.tmp $@; }
LIBRARY += $(VB)/vetrama/vblock_ref.spice

# Checks (tests/checks/block.sh). They wait for the block, built here if `make all` could not
# (a cell that failed is then left out and replaced, see VB_FAILED).
VB_CHECKS := block-pins block-route block-damage-route block-cells block-drc-magic block-drc-klayout block-lvs \
	block-damage-shift block-damage-net block-sim block-damage-sim
CHECKS += $(VB_CHECKS)
$(VB_CHECKS:%=build/test/results/%.txt): | block-soft
# The block's timing setup against spec/block.tsv (issue 25): reads the run's files, needs no flow run.
CHECKS += block-setup block-setup-limits block-setup-damage block-setup-c-sdc1
# The engine's pin-access rule against OpenROAD's pin access on test macros (needs the technology LEF only).
CHECKS += block-pins-rule
build/test/results/block-pins-rule.txt: $(VB_PLAT)/vetrama.tlef
.PHONY: block-soft
block-soft:
	-@rm -f $(VB)/stale; $(MAKE) -s $(VB_PRODUCTS) $(VB)/vetrama/vblock_ref.spice \
	  || { mkdir -p $(VB); echo "out of date: its rebuild failed (see the make output)" >$(VB)/stale; }
