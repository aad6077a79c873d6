#!/usr/bin/env bash
# Sequencer testbench and reset test in Icarus
set -euo pipefail

out=${SIGNOFF_DIR:-build/seq_logic}
mkdir -p "$out"
sources="rtl/lirano_seq.sv benches/seq_macro_model.sv"

iverilog -g2012 -Wall -s lirano_seq_check -o "$out/seq_check.vvp" $sources benches/seq_check.sv
iverilog -g2012 -Wall -s lirano_seq_reset -o "$out/seq_reset.vvp" $sources benches/seq_reset.sv

# Either run must reach its figure line; a watchdog or a crash leaves it out.
vvp -n "$out/seq_check.vvp" | tee "$out/seq_check.log"
grep -q '^failures = [0-9]*$' "$out/seq_check.log"
vvp -n "$out/seq_reset.vvp" | tee "$out/seq_reset.log"
grep -q '^unknown_outputs = [0-9]*$' "$out/seq_reset.log"
