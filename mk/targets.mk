# The list of figures not yet met (spec/targets.tsv, src/library/targets.py): `make test` prints it
# before its closing line (tests/summary); the checks of the list are in tests/checks/targets.sh.
TARGETS_CHECKS := targets-read targets-floor targets-limits targets-print targets-damage-loosened \
	targets-damage-dropped targets-damage-malformed targets-damage-report
CHECKS += $(TARGETS_CHECKS)
