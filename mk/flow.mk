# Calibration logic through the stock OpenROAD flow, in build/flow (NUM_CORES threads, 3 by default)

# Targets here must not become the default goal, whichever order mk/*.mk is read in.
flow_goal := $(.DEFAULT_GOAL)

PYTHON ?= python3
FLOW_WORK ?= build/flow

.PHONY: flow

flow:
	mkdir -p $(FLOW_WORK)
	bash flow/run.sh $(FLOW_WORK) > $(FLOW_WORK)/flow.log 2>&1 || { tail -n 40 $(FLOW_WORK)/flow.log; exit 1; }
	$(PYTHON) tools/flow_report.py $(FLOW_WORK)/orfs

.DEFAULT_GOAL := $(flow_goal)
