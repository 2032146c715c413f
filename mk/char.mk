# Issue 5: the inverter-lab characterisation (src/characterise/lab; checks in tests/checks/char.sh).
# `make` regenerates reports/<cell>.md and reports/summary.md when stale: char.py compares the
# inputs hash each report records (bench sources, the cell's and its hd cells' pex/nopex
# netlists) with the current one, so only stale cells are simulated.
.DEFAULT_GOAL := all
CHAR := src/characterise/lab/char.py
# The kit hd cells the reports stand beside, extracted by Magic from the kit's GDS at run time.
CHAR_HD := $(shell python3 src/characterise/lab/cells.py)
CHAR_HD_GDS := $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds
CHAR_NETLISTS := $(foreach c,$(LOGIC),build/extract/$(c).pex.spice build/extract/$(c).nopex.spice) \
	$(foreach c,$(CHAR_HD),build/char/hd/$(c).pex.spice build/char/hd/$(c).nopex.spice)
LIBRARY += char-reports

build/char/hd/%.pex.spice build/char/hd/%.nopex.spice &: $(CHAR_HD_GDS) src/characterise/extract.tcl
	@VV_CELL=$* VV_LAYOUT=$(CHAR_HD_GDS) VV_OUT=$(CURDIR)/build/char/hd/$*.d \
	  src/verify/run_magic.sh build/log/extract-$*.log src/characterise/extract.tcl
	@mv build/char/hd/$*.d/$*.pex.spice build/char/hd/$*.d/$*.nopex.spice build/char/hd/

# Cheap when nothing is stale (hashes only). Under `make test` (VETRAMA_CHAR_CHECK_ONLY) it only
# names the stale reports: the checks say which cell is stale, nothing is rewritten.
.PHONY: char-reports
char-reports: $(CHAR_NETLISTS)
	@python3 $(CHAR) reports
test: export VETRAMA_CHAR_CHECK_ONLY := 1

# make test: the reduced run (tt and ss, 30 Monte Carlo samples), one make job per logic and hd
# cell, so it shares make's -j with the other checks; each ends with build/test/char/CELL/done.
CHAR_RED := build/test/char
CHAR_RUNS := $(patsubst %,$(CHAR_RED)/%/done,$(LOGIC) $(CHAR_HD))
$(CHAR_RED)/models/ok: $(CHAR)
	@python3 $(CHAR) write-models reduced && touch $@
$(CHAR_RED)/%/done: | $(CHAR_RED)/models/ok
	@python3 $(CHAR) run-reduced $*

CHAR_SECTIONS := tt tt_mm ss ff sf fs
CHAR_DAMAGES := edited summary stale noswitch missing models raw energy leak
CHAR_LIMITS := digits mc-sigma mc-mean ramp-agree ramp-window energy-tail swing
CHAR_CHECKS := char-extract-repeat char-reduced $(LOGIC:%=char-%) char-summary $(CHAR_SECTIONS:%=char-models-%) \
	$(CHAR_DAMAGES:%=char-damage-%) $(CHAR_LIMITS:%=char-limits-%)
CHECKS += $(CHAR_CHECKS)
# A cell's verdict needs its own run and the hd runs (its counterpart, the reference ring).
build/test/results/char-reduced.txt $(LOGIC:%=build/test/results/char-%.txt): $(CHAR_RUNS)
$(CHAR_SECTIONS:%=build/test/results/char-models-%.txt) build/test/results/char-damage-models.txt \
	build/test/results/char-damage-noswitch.txt build/test/results/char-damage-leak.txt: | $(CHAR_RED)/models/ok
# The forged energy figures, and the limit cases, are compared with the reduced run of inv_1 and of hd inv_1.
build/test/results/char-damage-energy.txt $(CHAR_LIMITS:%=build/test/results/char-limits-%.txt): \
	$(CHAR_RED)/vetrama__inv_1/done $(CHAR_RED)/sky130_fd_sc_hd__inv_1/done
