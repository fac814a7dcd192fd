# Crossings of the specification's ranges and the trim's drift over temperature, outside CI
# Both rewrite their part of doc/crossings.md; CROSSINGS_JOBS is the number of simulations at once.

# Targets here must not become the default goal, whichever order mk/*.mk is read in.
crossings_goal := $(.DEFAULT_GOAL)

CROSSINGS_JOBS ?= 2
PYTHON ?= python3

.PHONY: crossings drift

crossings: cal layout
	$(PYTHON) tools/crossings.py crossings --jobs $(CROSSINGS_JOBS)

drift: cal layout
	$(PYTHON) tools/crossings.py drift --jobs $(CROSSINGS_JOBS)

.DEFAULT_GOAL := $(crossings_goal)
