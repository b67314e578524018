# ------------------------------------------------------------------------
# layout.mk                layout of the amplifier core
# ------------------------------------------------------------------------

LAYOUT_ROOT   := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
LAYOUT_SCRIPT := $(LAYOUT_ROOT)/layout/arbquad_core.tcl
LAYOUT_GDS    := $(LAYOUT_ROOT)/build/layout/arbquad_core.gds
LAYOUT_PNG    := $(LAYOUT_ROOT)/doc/layout.png
MAGIC_RC      := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE    ?= python3

.PHONY: layout layout-render layout-clean

layout: $(LAYOUT_GDS)

# Magic reads the netlist and writes the GDS relative to the repository
# root, and exits with status 0 after a script error, so the GDS is
# removed first and checked afterwards.
$(LAYOUT_GDS): $(LAYOUT_SCRIPT) $(LAYOUT_ROOT)/cells/arbquad_core.spice
	@test -f $(MAGIC_RC) || { echo "layout.mk: $(MAGIC_RC) not found" >&2; exit 1; }
	@mkdir -p $(dir $@)
	rm -f $@
	cd $(LAYOUT_ROOT) && magic -dnull -noconsole -rcfile $(MAGIC_RC) $(LAYOUT_SCRIPT) \
		< /dev/null > build/layout/magic.log 2>&1 || { cat build/layout/magic.log; exit 1; }
	@grep "^core" $(LAYOUT_ROOT)/build/layout/magic.log
	@test -f $@ || { cat $(LAYOUT_ROOT)/build/layout/magic.log; \
		echo "layout.mk: Magic did not write $@" >&2; exit 1; }

layout-render: $(LAYOUT_GDS)
	cd $(LAYOUT_ROOT) && $(PYTHON_EXE) layout/render.py $(LAYOUT_GDS) $(LAYOUT_PNG)

layout-clean:
	rm -rf $(LAYOUT_ROOT)/build/layout
