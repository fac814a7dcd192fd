# Datasheet: doc/datasheet.md and its plots, from a sign-off run folder
# RUN is the run that it reads; with no spec/values.csv there, the default RUN is made first.

# Targets here must not become the default goal, whichever order mk/*.mk is read in.
datasheet_goal := $(.DEFAULT_GOAL)

PYTHON ?= python3
SIGNOFF ?= signoff
DATASHEET_RUN := build/signoff/zamreg
RUN ?= $(DATASHEET_RUN)
CURVES ?=
CURVES_OUT := build/datasheet_curves
CURVES_JOBS ?= 2

.PHONY: datasheet datasheet-run datasheet-curves

# With no spec/values.csv in RUN, the sign-off run comes first. An OPEN or FAIL verdict still leaves the
# tables and curves, and the datasheet prints it; a run that left no spec/values.csv stops the generator.
# No recipe here calls $(MAKE), so make -n only prints.
datasheet: $(if $(wildcard $(RUN)/spec/values.csv),,datasheet-run)
	$(PYTHON) tools/datasheet.py --run $(RUN) $(addprefix --curves ,$(CURVES))

datasheet-run: cal layout
	@if [ "$(RUN)" != "$(DATASHEET_RUN)" ]; then echo "$(RUN)/spec/values.csv is missing"; exit 1; fi
	$(SIGNOFF) run $(CONFIG) -j $(shell nproc) || echo "signoff run failed; the datasheet reads what it left"

# The supply-rejection and start-up curves alone, for a RUN made before their decks wrote them:
# make datasheet-curves, then make datasheet RUN=... CURVES=build/datasheet_curves
datasheet-curves: cal layout
	commit=$$(git rev-parse --short HEAD); \
	changed=$$(git status --porcelain --untracked-files=no -- cells benches rtl layout signoff | tr '\n' ' '); \
	$(SIGNOFF) sim $(CONFIG) psr startup --corner tt,ss_cold,ff_hot -j $(CURVES_JOBS) --out $(CURVES_OUT) && \
	printf 'command: signoff sim %s psr startup --corner tt,ss_cold,ff_hot\ncommit: %s\nchanged: %s\ndate: %s\n' \
		"$(CONFIG)" "$$commit" "$$changed" "$$(date -u '+%Y-%m-%d %H:%M UTC')" > $(CURVES_OUT)/run.txt

.DEFAULT_GOAL := $(datasheet_goal)
