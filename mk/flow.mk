# ------------------------------------------------------------------------
# flow.mk                  trim logic through the OpenROAD flow
# ------------------------------------------------------------------------

PYTHON    ?= python3
FLOW_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
FLOW_WORK ?= $(FLOW_ROOT)/build/flow

.PHONY: flow flow-clean

# The figures are those of the flow bench in signoff/arbquad.toml.
flow:
	$(FLOW_ROOT)/flow/run.sh $(FLOW_WORK)
	@$(PYTHON) $(FLOW_ROOT)/flow/figures.py $(FLOW_WORK)

flow-clean:
	rm -rf $(FLOW_WORK)
