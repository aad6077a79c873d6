# Tests of our own tools: ISF estimate, stress lines, records tables, layout rules

.PHONY: test-isf
test-isf:
	python3 -m pytest -q tests
