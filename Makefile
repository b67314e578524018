# ------------------------------------------------------------------------
# Makefile                 build, tests and sign-off of Arbquad
# ------------------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all test unit-test signoff follower offset-mc crossings n1-uncoupled plots clean

all: cosim

include mk/logic.mk
include mk/layout.mk
include mk/flow.mk
include mk/model.mk

# ------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------

test: all layout unit-test logic-test signoff

unit-test:
	$(PYTHON) -m pytest -q tests

# Every configuration is run whole, and the pending list is printed first.
signoff: all layout
	@echo "signoff/pending:"; cat signoff/pending
	@for config in $(CONFIGS); do \
		$(SIGNOFF) run $$config || exit 1; \
	done

# ------------------------------------------------------------------------
# Design runs
# ------------------------------------------------------------------------

# Follower step at the typical corner
follower: all layout
	$(SIGNOFF) sim signoff/arbquad.toml step --corner tt

# Untrimmed offset on 200 mismatch samples, outside CI. The mid_mv line of
# each log gives the spread of the offset at the reset code.
offset-mc: all layout
	@mkdir -p build
	for corner in tt slow_cold; do \
		$(SIGNOFF) sim signoff/arbquad.toml trim_range --corner $$corner --samples 200 --out build/offset-mc-$$corner \
			> build/offset-mc-$$corner.log 2>&1 || exit 1; \
		grep "mismatch" build/offset-mc-$$corner.log; \
	done

# Crossing corners of the block benches, outside CI. Each log ends with the
# rows judged at its corner; doc/crossings.md records the figures.
CROSSINGS        := ss_cold_low ff_hot_low sf_cold_low fs_cold_low ss_cold_passives_low ff_hot_passives_high
CROSSING_BENCHES := bias_dc bias_startup trimdac_dc trim_step_temp loop step powerup trim_range trim

crossings: $(addprefix crossings-,$(CROSSINGS))

# One corner per job, so make -j6 crossings runs the corners side by side,
# each in its own run folders; the benches of a corner run one after another.
crossings-%: all layout
	@mkdir -p build/crossings
	@status=0; for bench in $(CROSSING_BENCHES); do \
		log=build/crossings/$*-$$bench.log; \
		$(SIGNOFF) sim runs/crossings.toml $$bench --corner $* --samples 0 -j 1 \
			--out build/crossings/$*-$$bench > $$log 2>&1 \
			|| { status=1; echo "$* $$bench: signoff sim ended with an error, see $$log"; }; \
		grep -E "^($$bench|row) " $$log | sed "s/^/$* /"; \
	done; exit $$status

# Return ratio at n1 on the extracted core with its n1 to n2 wire couplings
# moved to ground, outside CI, at the five corners and three bus loads.
# doc/notes/n1-margin.md records the figures.
UNCOUPLED_CORNERS := tt slow_cold slow_hot fast_hot fast_hot_low

n1-uncoupled: all layout
	@mkdir -p build/n1-uncoupled
	$(SIGNOFF) extract signoff/arbquad_core.toml arbquad_core
	$(PYTHON) runs/uncouple.py build/extracted/arbquad_core.spice build/n1-uncoupled/arbquad_core.spice
	@for corner in $(UNCOUPLED_CORNERS); do \
		$(SIGNOFF) sim runs/n1_uncoupled.toml loop --corner $$corner --samples 0 -j 2 \
			--out build/n1-uncoupled/$$corner > build/n1-uncoupled/$$corner.log 2>&1 || exit 1; \
		grep -E "^(loop|row) " build/n1-uncoupled/$$corner.log; \
	done

clean: logic-clean layout-clean flow-clean
	rm -rf build/signoff

# Datasheet curves from the last sign-off run, outside CI (needs matplotlib)
PLOT_RUN ?= build/signoff/arbquad

plots:
	$(PYTHON) doc/plots/plots.py $(PLOT_RUN) doc/plots
