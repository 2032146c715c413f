# Issue 3: the output drive of every logic cell beside the kit's hd cell of the same function and
# drive (src/characterise/drive.py; checks in tests/checks/drive.sh). One ngspice run on the
# extracted netlists without parasitics; reports/drive.md is rewritten only when its text changes.
.DEFAULT_GOAL := all
DRIVE_PY := src/characterise/drive.py
DRIVE_SRC := $(DRIVE_PY) src/characterise/lab/cells.py src/characterise/lab/netlist.py src/characterise/liberty_models.py
build/drive/drive.json: $(DRIVE_SRC) $(LOGIC:%=build/extract/%.nopex.spice)
	@mkdir -p $(@D) && python3 $(DRIVE_PY) measure $@
build/drive/drive.md: build/drive/drive.json $(DRIVE_PY)
	@python3 $(DRIVE_PY) report $< $@
reports/drive.md: build/drive/drive.md
	@cmp -s $< $@ || cp $< $@
LIBRARY += reports/drive.md
CHECKS += drive-report drive-hd drive-ladder drive-limits-ladder drive-limits-hd drive-damage-weak drive-damage-report
