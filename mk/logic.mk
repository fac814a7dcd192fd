# Calibration logic in Icarus: the self-checking bench and the reset test, as signoff runs them
# (benches/logic.sh cal_bench, benches/logic.sh cal_reset), each in its own folder under build/logic.

# Targets here must not become the default goal, whichever order mk/*.mk is read in.
logic_goal := $(.DEFAULT_GOAL)

LOGIC_BUILD := build/logic

.PHONY: logic-bench logic-reset

logic-bench:
	rm -rf $(LOGIC_BUILD)/cal_bench
	SIGNOFF_DIR=$(abspath $(LOGIC_BUILD)/cal_bench) bash benches/logic.sh cal_bench

logic-reset:
	rm -rf $(LOGIC_BUILD)/cal_reset
	SIGNOFF_DIR=$(abspath $(LOGIC_BUILD)/cal_reset) bash benches/logic.sh cal_reset

.DEFAULT_GOAL := $(logic_goal)
