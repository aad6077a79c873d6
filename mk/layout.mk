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
