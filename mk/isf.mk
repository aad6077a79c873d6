# ISF phase-noise tool: its known-answer tests

.PHONY: test-isf
test-isf:
	python3 -m pytest -q tests/test_isf*.py
