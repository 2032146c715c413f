# Issue 6: library views. Liberty at five corners (lib/), Verilog models (verilog/), and the checks
# of those and of lef/vetrama.lef (tests/checks/{liberty,func,lef,sta}.sh); issue 28: the models'
# specify paths against the Liberty under OpenSTA's SDF and iverilog (tests/checks/sdf.sh).
LIB_CORNERS := tt_025C_1v80 ss_100C_1v60 ff_n40C_1v95 sf_025C_1v80 fs_025C_1v80
LIB_B := build/library
LIB_VENV := build/venv
LIB_PY := $(LIB_VENV)/bin/python
# Logic cells, longest characterisation first (make starts them in this order).
LIB_LOGIC := $(filter vetrama__mux%,$(LOGIC)) $(filter-out vetrama__mux%,$(LOGIC))
LIB_BENCH_SRC := src/characterise/liberty_bench.py src/characterise/liberty_models.py src/library/catalogue.py
LIB_WRITE_SRC := src/library/liberty_write.py $(LIB_BENCH_SRC)
LIBERTY := $(LIB_CORNERS:%=lib/vetrama__%.lib)
VERILOG := verilog/vetrama.v
# Extracted netlists of the fill and tie cells (their DC tests in tests/checks/func.sh).
LIB_PEX := $(patsubst %,build/extract/%.pex.spice,$(filter vetrama__fill_% vetrama__conb_%,$(CELLS)))
LIBRARY += $(LIB_VENV)/ok $(LIBERTY) $(VERILOG) $(LIB_PEX)

# Python packages the checks import: a Liberty parser (pure Python, with numpy) and KLayout's
# database module. The packages with C inside (numpy, klayout) come as wheels only: nothing is
# compiled here.
$(LIB_VENV)/ok: mk/library.mk
	@rm -rf $(LIB_VENV) && python3 -m venv $(LIB_VENV) \
	  && $(LIB_PY) -m pip install -q --disable-pip-version-check --only-binary numpy,klayout \
	    liberty-parser==0.0.29 klayout==0.30.12 \
	  && touch $@

# Reduced model decks (nfet/pfet_01v8 of the kit's section, read from $PDK_ROOT), and the
# measured device skew of each corner.
$(LIB_B)/models/%.spice: src/characterise/liberty_models.py
	@mkdir -p $(@D) && python3 $< deck $* $@
$(LIB_B)/models/skew.json: src/characterise/liberty_models.py $(LIB_CORNERS:%=$(LIB_B)/models/%.spice)
	@python3 $< skew $(LIB_B)/models $@

# One ngspice process per cell and corner: build/library/json/CORNER/CELL.json.
define LIB_CORNER_RULES
$(LIB_B)/json/$(1)/%.json: build/extract/%.pex.spice $(LIB_B)/models/$(1).spice $(LIB_BENCH_SRC)
	@mkdir -p $$(@D) && python3 src/characterise/liberty_bench.py $$* $(1) $$< $(LIB_B)/models/$(1).spice $$@

$(LIB_B)/$(1).lib: $(LIB_LOGIC:%=$(LIB_B)/json/$(1)/%.json) $(LIB_B)/models/skew.json $(LIB_WRITE_SRC) \
		$(CELLS:%=build/lef/%.lef)
	@python3 src/library/liberty_write.py $(1) $(LIB_B)/models/skew.json $$@ $(LIB_LOGIC:%=$(LIB_B)/json/$(1)/%.json)
endef
$(foreach c,$(LIB_CORNERS),$(eval $(call LIB_CORNER_RULES,$(c))))

# The committed copies, rewritten only when the text changes.
lib/vetrama__%.lib: $(LIB_B)/%.lib
	@mkdir -p $(@D) && { cmp -s $< $@ || cp $< $@; }

# The models follow the list of cells (catalogue.py reads cells/), so any schematic is a
# prerequisite; their specify paths and default delays come from the committed tt Liberty.
VERILOG_LIB := lib/vetrama__tt_025C_1v80.lib
$(VERILOG): src/library/verilog_lib.py src/library/catalogue.py src/library/liberty_read.py $(VERILOG_LIB) \
		$(LOGIC:%=cells/%.sch)
	@mkdir -p $(@D) && python3 $< $(VERILOG_LIB) $@.tmp && { cmp -s $@.tmp $@ && rm $@.tmp || mv $@.tmp $@; }

# Checks (tests/checks/<family>.sh NAME); every damage is a copy under build/test/.
# Deliberate bugs of the re-simulation gate, each a patch applied to a copy of the code (tests/cases/resim_bugs, tests/patched.sh).
LIB_RESIM_BUGS := $(basename $(notdir $(wildcard tests/cases/resim_bugs/*.patch)))
LIB_CHECKS := $(LIB_CORNERS:%=liberty-models-%) $(LIB_CORNERS:%=liberty-equal-%) liberty-complete \
	liberty-functions $(patsubst %,liberty-resim-%,$(filter-out vetrama__conb_%,$(LOGIC))) liberty-damage-delay liberty-damage-models liberty-limits-leak liberty-limits-settle liberty-limits-tail \
	liberty-limits-resim liberty-case-resim1 $(LIB_RESIM_BUGS:%=liberty-damage-resim-%) \
	$(LOGIC:%=func-%) $(INFRA:%=func-%) func-verilog-pp func-damage-verilog func-damage-netlist \
	func-limits-swing func-limits-tie func-limits-fill \
	lef-equal $(CELLS:%=lef-%) lef-damage-pin $(LIB_CORNERS:%=sta-%) sta-damage \
	sdf-paths sdf-defaults sdf-annotate sdf-case sdf-limits \
	$(addprefix sdf-damage-,path sense cond default tristate typ point iopath)
CHECKS += $(LIB_CHECKS)

# The cells' layouts and extracted netlists are kept when only the library asks for them.
.PRECIOUS: build/mag/%.mag build/extract/%.pex.spice build/extract/%.nopex.spice
