# ----------------------------------------------------------------------------
# flow.mk : the sequencer through the stock OpenROAD flow
# ----------------------------------------------------------------------------
# The run empties $(FLOW_WORK) first and prints slack_ns and violations.
# The flow's own lvs target fails as installed and is not run.

FLOW_WORK := $(BUILD)/flow

.PHONY: flow

flow:
	python3 -m riegel.flow run --work $(FLOW_WORK)
