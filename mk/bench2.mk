# Issue 16: bench2, a second bench written apart from src/characterise (src/verify/bench2), for
# every Liberty entry of every cell at tt and ss and every simulated figure of reports/; its
# checks are tests/checks/bench2.sh. Its simulations are make jobs under build/test/bench2, one
# ngspice process at a time each, prerequisites of the checks that read them: under `make test`
# they share make's -j with the other checks (as the lab's reduced run does, mk/char.mk).
B2 := build/test/bench2
B2_PY := src/verify/bench2/bench2.py
B2_SRC := $(wildcard src/verify/bench2/*.py)
B2_CORNERS := tt_025C_1v80 ss_100C_1v60
# The kit hd cells the reports stand our cells beside (named in their tables as "hd CELL").
B2_HD := $(sort $(shell sed -n 's/.*| hd \([a-z0-9_]*\) |.*/sky130_fd_sc_hd__\1/p' reports/vetrama__*.md))
B2_REPORTS := $(wildcard reports/vetrama__*.md)

# The Liberty figures of one cell at one corner (pins and table indices read from the Liberty).
define B2_LIB_RULE
$(B2)/lib/$(1)/%.json: build/extract/%.pex.spice lib/vetrama__$(1).lib $(B2_SRC)
	@python3 $(B2_PY) lib $$* $(1) lib/vetrama__$(1).lib $$@ \
	  || { echo "vetrama: bench2 $$* at $(1) failed (see $(B2)/lib/$(1)/$$*.d)" >&2; exit 1; }
endef
$(foreach c,$(B2_CORNERS),$(eval $(call B2_LIB_RULE,$(c))))

# The report figures of one simulated cell (ours, or a kit hd cell the reports name).
$(B2)/lab/vetrama__%.json: build/extract/vetrama__%.pex.spice build/extract/vetrama__%.nopex.spice \
		$(B2_REPORTS) $(B2_SRC)
	@python3 $(B2_PY) lab vetrama__$* $@ || { echo "vetrama: bench2 report figures of vetrama__$* failed" >&2; exit 1; }
$(B2)/lab/sky130_fd_sc_hd__%.json: build/char/hd/sky130_fd_sc_hd__%.pex.spice \
		build/char/hd/sky130_fd_sc_hd__%.nopex.spice $(B2_REPORTS) $(B2_SRC)
	@python3 $(B2_PY) lab sky130_fd_sc_hd__$* $@ \
	  || { echo "vetrama: bench2 report figures of sky130_fd_sc_hd__$* failed" >&2; exit 1; }
$(B2)/drive.json: $(LOGIC:%=build/extract/%.nopex.spice) reports/drive.md $(B2_REPORTS) $(B2_SRC)
	@python3 $(B2_PY) drive $@ || { echo "vetrama: bench2 drive currents failed" >&2; exit 1; }

B2_LAB := $(patsubst %,$(B2)/lab/%.json,$(LOGIC) $(B2_HD))
B2_SECTIONS := tt ss ff sf fs tt_mm
B2_DAMAGES := table-x2 table-x0.5 swap sense capmin leak-holder nonunate vm-swap
B2_LIB_LIMITS := delay delay_offgrid transition transition_offgrid energy energy_offgrid capacitance leakage \
	delay-floor transition-floor energy-floor leakage-floor
B2_REPORT_LIMITS := vm measured tp energy enable ring mc-mean mc-sigma mc-worst est tp-floor energy-floor
B2_CHECKS := $(B2_SECTIONS:%=bench2-models-%) $(LOGIC:%=bench2-lib-%) $(LOGIC:%=bench2-report-%) \
	bench2-summary bench2-drive bench2-sta-tt bench2-sta-ss $(B2_DAMAGES:%=bench2-damage-%) \
	$(B2_LIB_LIMITS:%=bench2-limits-lib-%) $(B2_REPORT_LIMITS:%=bench2-limits-report-%) \
	bench2-limits-drive bench2-limits-sta bench2-limits-range bench2-limits-models-mm
CHECKS += $(B2_CHECKS)

# Each check waits for the simulations it reads.
$(foreach c,$(LOGIC),$(eval build/test/results/bench2-lib-$(c).txt: $(B2_CORNERS:%=$(B2)/lib/%/$(c).json)))
$(LOGIC:%=build/test/results/bench2-report-%.txt) build/test/results/bench2-summary.txt \
	$(B2_REPORT_LIMITS:%=build/test/results/bench2-limits-report-%.txt) \
	build/test/results/bench2-damage-vm-swap.txt: $(B2_LAB)
build/test/results/bench2-drive.txt build/test/results/bench2-limits-drive.txt: $(B2)/drive.json
$(filter-out bench2-damage-vm-swap,$(B2_DAMAGES:%=build/test/results/bench2-damage-%.txt)) \
	$(B2_LIB_LIMITS:%=build/test/results/bench2-limits-lib-%.txt): \
	$(B2)/lib/tt_025C_1v80/vetrama__inv_1.json $(B2)/lib/tt_025C_1v80/vetrama__mux2_1.json
.PRECIOUS: $(B2)/lib/%.json $(B2)/lab/%.json
