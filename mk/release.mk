# The release gate (src/library/release.sh; checks in tests/checks/release.sh):
# `make release VERSION=x.y` writes build/release/vetrama-x.y/ with every view and SHA256SUMS, and
# refuses, naming the rows, while spec/targets.tsv holds a figure not met. It asks the gate before
# it builds (a refusal costs nothing) and again on the built reports.
.DEFAULT_GOAL := all
.PHONY: release
release:
	@src/library/release.sh --gate "$(VERSION)" spec/targets.tsv build/release
	@$(MAKE) -s all
	@src/library/release.sh "$(VERSION)" spec/targets.tsv build/release
CHECKS += release-written release-refused release-real release-version release-ports release-damage-ports
