# ------------------------------------------------------------------------
# logic.mk                 trim logic tests and d_cosim build
# ------------------------------------------------------------------------

# Paths are taken from this file, so the rules work both when included by
# the top Makefile and with make -f mk/logic.mk from the repository root.

LOGIC_PREVIOUS_GOAL := $(.DEFAULT_GOAL)
LOGIC_INCLUDED      := $(filter-out $(lastword $(MAKEFILE_LIST)),$(MAKEFILE_LIST))

LOGIC_ROOT  := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
LOGIC_RTL   := $(LOGIC_ROOT)/rtl/arbquad_trim.sv $(LOGIC_ROOT)/rtl/arbquad_chopclk.sv
LOGIC_WRAP  := $(LOGIC_ROOT)/rtl/arbquad_trim_cosim.sv
LOGIC_TESTS := $(LOGIC_ROOT)/tests/logic
LOGIC_DECK  := $(LOGIC_ROOT)/tests/cases/trim_cosim.sp
LOGIC_BUILD := $(LOGIC_ROOT)/build/logic
COSIM_BUILD := $(LOGIC_ROOT)/build/cosim
COSIM_LIB   := $(COSIM_BUILD)/arbquad_trim_cosim.so
COSIM_RUN   := $(COSIM_BUILD)/run
COSIM_JOBS  ?= 4

# target offset in LSB and the code the search must return
COSIM_CASES := 20.4:20 6.6:7

# a missing tool stops the rule instead of skipping the test
logic_need = @for tool in $(1); do \
	command -v $$tool > /dev/null || { echo "logic.mk: $$tool not found" >&2; exit 1; }; \
	done

.PHONY: logic-test logic-bench logic-reset cosim cosim-test logic-clean

logic-test: logic-bench logic-reset cosim-test

# ------------------------------------------------------------------------
# Icarus testbench and reset test
# ------------------------------------------------------------------------

logic-bench:
	$(call logic_need,iverilog vvp)
	@mkdir -p $(LOGIC_BUILD)
	iverilog -g2012 -Wall -Wno-timescale -o $(LOGIC_BUILD)/tb_arbquad_trim.vvp \
		$(LOGIC_TESTS)/tb_arbquad_trim.sv $(LOGIC_RTL)
	@status=0; \
	vvp -n $(LOGIC_BUILD)/tb_arbquad_trim.vvp > $(LOGIC_BUILD)/tb_arbquad_trim.log || status=$$?; \
	cat $(LOGIC_BUILD)/tb_arbquad_trim.log; \
	grep -Eq '^[0-9]+ passed, 0 failed$$' $(LOGIC_BUILD)/tb_arbquad_trim.log || status=1; \
	exit $$status

logic-reset:
	$(LOGIC_TESTS)/reset_test $(LOGIC_RTL)

# ------------------------------------------------------------------------
# Verilator build for d_cosim
# ------------------------------------------------------------------------

cosim: $(COSIM_LIB)

# vlnggen names its output after the first source ending in .v, and the
# wrapper is linked under that name to get arbquad_trim_cosim.so. The
# library is checked afterwards because ngspice exits with status 0 when
# the build fails.
$(COSIM_LIB): $(LOGIC_RTL) $(LOGIC_WRAP)
	$(call logic_need,ngspice verilator g++ make)
	rm -rf $(COSIM_BUILD)/arbquad_trim_cosim_obj_dir $(COSIM_LIB)
	@mkdir -p $(COSIM_BUILD)/src
	ln -sf $(LOGIC_WRAP) $(COSIM_BUILD)/src/arbquad_trim_cosim.v
	cd $(COSIM_BUILD) && ngspice vlnggen -- -j $(COSIM_JOBS) \
		src/arbquad_trim_cosim.v $(LOGIC_RTL) < /dev/null > vlnggen.log 2>&1 \
		|| { cat vlnggen.log; exit 1; }
	@test -f $(COSIM_LIB) || { cat $(COSIM_BUILD)/vlnggen.log; \
		echo "logic.mk: vlnggen did not build $(COSIM_LIB)" >&2; exit 1; }

# ------------------------------------------------------------------------
# ngspice runs
# ------------------------------------------------------------------------

# Each case includes the deck and then overrides its target, since the last
# .param of a name wins. ngspice runs from the root, where the deck looks
# for the library.
cosim-test: $(COSIM_LIB)
	$(call logic_need,ngspice)
	@mkdir -p $(COSIM_RUN)
	@cd $(LOGIC_ROOT) || exit 1; status=0; \
	for case in $(COSIM_CASES); do \
		target=$${case%%:*}; code=$${case##*:}; \
		deck=$(COSIM_RUN)/trim_cosim_$$target.sp; \
		log=$(COSIM_RUN)/trim_cosim_$$target.log; \
		printf '* trim_cosim at target %s\n.include %s\n.param target = %s\n.end\n' \
			$$target $(LOGIC_DECK) $$target > $$deck; \
		ngspice -b $$deck < /dev/null > $$log 2>&1 || status=1; \
		result=$$(grep -E '^(code|trim_done|trim_en|park) = ' $$log | tr '\n' ' '); \
		if grep -qx "code = $$code" $$log && grep -qx 'trim_done = 1' $$log \
			&& grep -qx 'trim_en = 0' $$log && grep -qx 'park = 0' $$log; then \
			echo "cosim target $$target: $$result(pass)"; \
		else \
			echo "cosim target $$target: $$result(expected code $$code, see $$log)"; \
			status=1; \
		fi; \
	done; \
	exit $$status

logic-clean:
	rm -rf $(LOGIC_BUILD) $(COSIM_BUILD)

# Run alone, the file defaults to the full test; included, it leaves the
# default goal of the top Makefile alone.
ifneq ($(LOGIC_INCLUDED),)
.DEFAULT_GOAL := $(LOGIC_PREVIOUS_GOAL)
else
.DEFAULT_GOAL := logic-test
endif
