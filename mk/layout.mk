# Core layout: the GDS from its script, and our own rule measurements on it

LAYOUT_PYTHON := $(or $(PYTHON_EXE),python3)
CORE_GDS := build/gds/lirano_core.gds

.PHONY: layout check-layout
layout: $(CORE_GDS)

$(CORE_GDS): layout/lirano_core.py
	$(LAYOUT_PYTHON) layout/lirano_core.py

check-layout: $(CORE_GDS)
	python3 -m pytest -q tests/test_layout_rules.py
	python3 tools/layout_rules.py $(CORE_GDS)

# The netlist that the sign-off simulates: Magic's extraction with each device's fingers merged
# (tools/merge_fingers.py). signoff extract writes Magic's own netlist to build/extracted/ once -D pex=
# takes the project's netlist out of the configuration.
CORE_PEX := build/pex/lirano_core.spice

.PHONY: pex
pex: $(CORE_PEX)

$(CORE_PEX): $(CORE_GDS) cells/lirano_core.spice tools/merge_fingers.py tools/isf/netlist.py
	signoff extract signoff/lirano_core.toml lirano_core -D pex=
	mkdir -p $(dir $@)
	python3 tools/merge_fingers.py build/extracted/lirano_core.spice lirano_core $@
