# ------------------------------------------------------------------------
# model.mk                 trim yield around the real-number model
# ------------------------------------------------------------------------

MODEL_ROOT         := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
TRIM_YIELD_CORNERS := tt slow_cold slow_hot fast_hot fast_hot_low
TRIM_YIELD_DRAWS   := 10000
TRIM_YIELD_OUT     := $(MODEL_ROOT)/build/trim-yield

.PHONY: trim-yield

# Outside CI. The model bench runs at each corner for the parameters, one
# corner after another on one core, and build/trim-yield/summary.md holds
# the yield, the residual spread and every failure.
trim-yield: layout
	@for tool in signoff iverilog vvp ngspice; do \
		command -v $$tool > /dev/null || { echo "model.mk: $$tool not found" >&2; exit 1; }; \
	done
	cd $(MODEL_ROOT) && $(PYTHON) benches/trim_yield.py --draws $(TRIM_YIELD_DRAWS) \
		--out $(TRIM_YIELD_OUT) $(TRIM_YIELD_CORNERS)
