#!/usr/bin/env bash
# Sequencer through the kit's stock OpenROAD flow, then its violations and slack at slow and fast
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
stage=${1:-all}

mkdir -p "$work"
flow_make() {
    make -C "$FLOW_HOME" --no-print-directory \
        DESIGN_CONFIG="$root/flow/seq_config.mk" SEQ_ROOT="$root" \
        WORK_HOME="$work" NUM_CORES=2 "$@"
}

# Start clean, so that every figure comes from this run.
flow_make clean_all > "$work/clean.log" 2>&1
flow_make "$stage" > "$work/flow.log" 2>&1 || {
    tail -n 30 "$work/flow.log" >&2
    echo "seq_flow: the flow stopped, see build/flow/flow.log" >&2
    exit 1
}
[ "$stage" = all ] || exit 0

results=$work/results/ihp-sg13g2/lirano_seq/base
kit_lib=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# One session a corner
# A generated clock's latency mixes corners when two are loaded, so each is timed alone.
for corner in slow fast; do
    case $corner in
        slow) liberty=$kit_lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
        fast) liberty=$kit_lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
    esac
    SEQ_CORNER=$corner SEQ_LIBERTY=$liberty SEQ_ODB=$results/6_final.odb \
        SEQ_SDC=$root/flow/seq.sdc SEQ_RCX=$FLOW_HOME/platforms/ihp-sg13g2/setRC.tcl \
        openroad -no_init -no_splash -exit -threads 2 "$root/flow/seq_figures.tcl" \
        > "$work/figures_$corner.log" 2>&1 || {
        tail -n 20 "$work/figures_$corner.log" >&2
        echo "seq_flow: timing at $corner failed" >&2
        exit 1
    }
    grep -E '^[a-z_]+ = ' "$work/figures_$corner.log"
done
