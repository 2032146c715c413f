# vetrama: `make` builds the library into build/ (and the committed generated files),
# `make test` runs every check and ends with "N passed, M failed".
SHELL := /bin/bash
.DELETE_ON_ERROR:
# Parallel by default (-j from nproc); an explicit -jN on the command line wins.
ifeq ($(filter -j%,$(MAKEFLAGS)),)
MAKEFLAGS += -j$(shell nproc)
endif
MAKEFLAGS += --no-print-directory
# Each issue's build rules and checks live in their own fragment in mk/ (they add to CHECKS and to
# LIBRARY, the products `make` builds beyond the cells). mk/kit.mk comes first: it refuses a kit
# other than sky130A, or a PDK_ROOT without it, before anything uses the kit.
CHECKS :=
LIBRARY :=
include mk/kit.mk
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc

INFRA := vetrama__tap_1 vetrama__fill_1 vetrama__fill_2 vetrama__fill_4 vetrama__fill_8
LOGIC := $(notdir $(basename $(wildcard cells/vetrama__*.sch)))
CELLS := $(INFRA) $(LOGIC)
TEMPLATE := tech/template.tcl
VIEWS_SRC := $(TEMPLATE) $(wildcard src/views/*.tcl)
# The engine and its self-check (drc(full) between taps and netgen LVS before any view is written).
ENGINE_SRC := $(VIEWS_SRC) $(wildcard bin/vetrama src/synth.tcl src/run_magic.tcl src/netlist/* src/fold/* src/order/* src/place/* src/route/*) \
	$(wildcard src/selfcheck/* src/verify/vmagic.tcl src/verify/netgen_lvs.sh src/verify/port_order.py src/verify/lvs_reason.py)
TRACKS := flow/make_tracks.tcl

-include $(filter-out mk/kit.mk,$(wildcard mk/*.mk))

.PHONY: all test clean
all: $(CELLS:%=build/gds/%.gds) lef/vetrama.lef docs/template.md $(TRACKS) library
# `library` collects what the fragments in mk/ add (Liberty, Verilog, reports, the block).
.PHONY: library
library: $(LIBRARY)

# Infrastructure cells: one Magic run draws all five (0.3 s).
INFRA_OUT := $(foreach c,$(INFRA),build/gds/$(c).gds build/lef/$(c).lef build/mag/$(c).mag)
$(INFRA_OUT) &: $(VIEWS_SRC)
	@mkdir -p build/log
	@VETRAMA_OUT=$(CURDIR)/build $(MAGIC) src/views/make_infra.tcl </dev/null >build/log/infra.log 2>&1 \
	  && ! grep -q '^vetrama:' build/log/infra.log \
	  || { grep '^vetrama:' build/log/infra.log || echo "vetrama: infrastructure cells failed, see build/log/infra.log"; exit 1; } >&2
	@for f in $(INFRA_OUT); do [ -s $$f ] || { echo "vetrama: $$f not written, see build/log/infra.log" >&2; exit 1; }; done

# Logic cells: one synthesiser run per cell (they run in parallel).
build/gds/%.gds build/lef/%.lef build/mag/%.mag &: cells/%.sch $(ENGINE_SRC)
	@mkdir -p build/log
	@[ -x bin/vetrama ] || { echo "vetrama: $*: bin/vetrama missing, cannot build cells/$*.sch" >&2; exit 1; }
	@bin/vetrama cells/$*.sch -o build >build/log/$*.log 2>&1 \
	  || { echo "vetrama: $*: synthesis failed, see build/log/$*.log" >&2; tail -3 build/log/$*.log >&2; exit 1; }

# Simulation netlists of a cell, with and without parasitics (build/extract/CELL.{pex,nopex}.spice).
build/extract/%.pex.spice build/extract/%.nopex.spice &: build/mag/%.mag src/characterise/extract.tcl
	@VV_CELL=$* VV_LAYOUT=$(CURDIR)/build/mag/$*.mag VV_OUT=$(CURDIR)/build/extract/$*.d \
	  src/verify/run_magic.sh build/log/extract-$*.log src/characterise/extract.tcl
	@mv build/extract/$*.d/$*.pex.spice build/extract/$*.d/$*.nopex.spice build/extract/

# Library LEF: the SITE from the template, then every cell's macro (rewritten only on change).
lef/vetrama.lef: src/library/lef_lib.tcl $(TEMPLATE) $(CELLS:%=build/lef/%.lef)
	@mkdir -p $(@D) && tclsh $< $(CELLS:%=build/lef/%.lef) >$@.tmp && { cmp -s $@.tmp $@ && rm $@.tmp || mv $@.tmp $@; }

docs/template.md: src/library/template_doc.tcl $(TEMPLATE)
	@mkdir -p $(@D) && tclsh $< >$@.tmp && { cmp -s $@.tmp $@ && rm $@.tmp || mv $@.tmp $@; }

$(TRACKS): src/library/tracks.tcl $(TEMPLATE)
	@mkdir -p $(@D) && tclsh $< >$@.tmp && { cmp -s $@.tmp $@ && rm $@.tmp || mv $@.tmp $@; }

# Checks: each writes build/test/results/<check>.txt; the summary counts them.
CHECKS += products $(CELLS:%=drc-taps-%) drc-array damage-spacing damage-contact \
	malformed-missing malformed-noboundary malformed-notgds \
	lvs-selftest-match lvs-selftest-property lvs-selftest-pin \
	$(foreach p,w l,$(foreach s,past inside,$(foreach d,up down,lvs-selftest-$(p)-$(s)-$(d)))) \
	lvs-selftest-ports lvs-selftest-bug-tolerance lvs-selftest-bug-ports lvs-case-c-lvs1 $(LOGIC:%=lvs-%)
RESULTS := $(CHECKS:%=build/test/results/%.txt)

test:
	@rm -rf build/test build/verify
	@s=$$(date +%s); $(MAKE) -s -k all || echo "vetrama: build incomplete (checks of what failed to build will fail)"; echo "build ($$(( $$(date +%s) - s ))s)"
	@s=$$(date +%s); $(MAKE) -s -k check-results; echo "checks ($$(( $$(date +%s) - s ))s)"
	@tests/summary $(CHECKS)

.PHONY: check-results
check-results: $(RESULTS)
build/test/results/%.txt:
	@tests/check $*

clean:
	rm -rf build
