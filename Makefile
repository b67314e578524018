# ------------------------------------------------------------------------
# Makefile                 build, tests and sign-off of Arbquad
# ------------------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all test unit-test signoff follower offset-mc clean

all: cosim

include mk/logic.mk

# ------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------

test: all unit-test logic-test signoff

unit-test:
	$(PYTHON) -m pytest -q tests

# Every configuration is run whole, and the pending list is printed first.
signoff: all
	@echo "signoff/pending:"; cat signoff/pending
	@for config in $(CONFIGS); do \
		$(SIGNOFF) run $$config || exit 1; \
	done

# ------------------------------------------------------------------------
# Design runs
# ------------------------------------------------------------------------

# Follower step at the typical corner
follower: all
	$(SIGNOFF) sim signoff/arbquad.toml step --corner tt

# Untrimmed offset on 200 mismatch samples, outside CI
offset-mc: all
	$(SIGNOFF) sim signoff/arbquad.toml trim_range --corner tt --samples 200 > build/offset-mc-tt.log 2>&1 || true
	$(PYTHON) scripts/offset_stats.py build/signoff/arbquad.sim.trim_range/spec/trim_range tt

clean: logic-clean
	rm -rf build/signoff
