# Lirano: `make` builds the views and runs the sign-off; `make test` is what CI runs.

SHELL := /bin/bash
export TMPDIR := /tmp

.PHONY: all test signoff build clean
all: build signoff

include mk/*.mk

build: seq layout pex model

signoff: build
	signoff run signoff/lirano_core.toml
	signoff run signoff/lirano.toml

# The two configurations run side by side, each into its own log, printed once both are done.
test: build test-isf check-layout
	signoff run signoff/lirano_core.toml > build/signoff_core.log 2>&1 & core=$$!; \
	signoff run signoff/lirano.toml > build/signoff_macro.log 2>&1; macro=$$?; \
	wait $$core; core=$$?; \
	cat build/signoff_core.log build/signoff_macro.log; \
	test $$core -eq 0 && test $$macro -eq 0
	@echo "Open items in signoff/pending:"; cat signoff/pending

clean:
	rm -rf build
