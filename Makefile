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

# One configuration after the other: side by side they gave 2160 s and 249 CPU-minutes against 1912
# and 205 (clean-clone CI runs on commits 713dcdd and ba91782), since sixteen jobs share eight cores.
test: build test-isf check-layout
	signoff run signoff/lirano_core.toml
	signoff run signoff/lirano.toml
	@echo "Open items in signoff/pending:"; cat signoff/pending

clean:
	rm -rf build
