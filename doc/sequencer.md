# Sequencer

The sequencer (lirano_seq) wakes the analog blocks when EN rises, clocks the detector's comparator and
raises READY once the detector has reported the amplitude for long enough. It is a few gates and six
flip-flops with an asynchronous reset, written in rtl/lirano_seq.sv and clocked by REFCLK at 40 MHz.

## Ports

| Port | Dir | Use |
|---|---|---|
| VDD, VSS | supply | SPICE views only |
| EN | in | high wakes the macro, low clears every register at once |
| REFCLK | in | 40 MHz reference, keeps running while EN is low |
| TRIP | in | comparator output, changes on falling CLKD edges |
| WAKE | out | EN through a buffer, enables the tail, detector and buffers |
| SETTLE | out | EN AND NOT READY, holds the tail filter bypass on |
| READY | out | amplitude settled, low in sleep |
| CLKD | out | REFCLK gated by EN and by the released reset, clocks the comparator |

## Sequence

The table follows one wake-up, with edges counted on the gated clock. The times are from the tt run
described below, with EN rising at 20 ns (1 ns after a REFCLK rising edge) and TRIP at 60 ns.

| Step | Event | Time (ns) |
|---|---|---|
| EN rises | WAKE and SETTLE follow through gates, CLKD stays low | 20.1 |
| Edges 1 and 2 | reset synchroniser fills, the other registers leave reset, CLKD starts after edge 2 | 20.2, 44.2 |
| TRIP rises | comparator output, sampled on the next rising edge | 60 |
| Edge 3 | TRIP registered | 69.2 |
| Edges 4 to 6 | count 1 to 3 | 94.2 to 144.2 |
| Edge 7 | READY rises, SETTLE falls | 169.2 |
| EN falls | WAKE, READY and CLKD fall within a gate delay, every register clears | 220.1 |

If a low TRIP is registered before READY the count starts again. READY therefore needs TRIP registered
on four rising edges in a row (edges 3 to 6 above), and it rises on the next edge even if TRIP has
dropped by then. Once high, READY holds until EN falls.

## Clock gate and reset

REFCLK is gated by a plain AND with EN at the input, not by a latch-based clock gate, because a latch would
keep toggling on REFCLK during sleep. With the AND, REFCLK reaches a single gate input while EN is low
and no flip-flop toggles. The cost is a runt pulse when EN rises with REFCLK high. That pulse can only
clock the first stage of the reset synchroniser, which may go metastable and is resolved by the second
stage.

The synchroniser's two flip-flops are cleared directly by EN and released by the gated clock. Its output
is the asynchronous reset of the TRIP register, the counter and the READY register, so they clear one
clock-to-output delay after EN falls. READY is also ANDed with EN, so it falls within a gate delay. The
two synchroniser cycles pass during start-up, well before the detector can trip (about 50 ns), so they add
nothing to the wake time.
With EN high from power-up no register is reset and READY can rise at once, so EN must be low at least
once after VDD is up.

CLKD is the gated clock ANDed with WAKE and with the synchroniser's output, so the comparator makes its
first decision on the falling edge after edge 2. Earlier decisions could not be registered, since the TRIP
register is still in reset, and the first of them came before the detector's hold and replica nodes had
settled: at slow the comparator tripped on noise 11.5 ns after EN (see Design failures and their fixes,
"Detector decides before it has settled").

When EN rises while REFCLK is high, the gated clock rises with EN, and that edge (the runt above) is
edge 1. Edge 2 is then the next REFCLK rising edge, and CLKD falls for the first time half a period
later. The first falling CLKD edge therefore comes between 25 and 50 ns after EN:

| EN rises | Edge 1 | First falling CLKD edge after EN |
|---|---|---|
| just after a REFCLK rising edge | with EN | 37.5 ns |
| 11 ns after a REFCLK rising edge | with EN | 26.5 ns |
| just before a REFCLK falling edge | with EN, a runt of the remaining high time | 25 ns |
| while REFCLK is low | next REFCLK rising edge | 37.5 to 50 ns |

A runt too short to clock the first flip-flop moves the case to the last row. The startup testbench
clocks the comparator at the earliest phase, with CLKD rising 12.5 ns and falling 25 ns after WAKE.

## Views

`make seq` builds both SPICE views into build/seq/ from the RTL.

| View | Source | Used by |
|---|---|---|
| benches/seq_cosim.spice | RTL in Icarus through d_cosim, kit buffers at the inputs, kit inverters (inv_1 then inv_4) at the outputs | top bench |
| build/seq/lirano_seq_cells.spice | flow/synth_seq.tcl maps the RTL onto the kit's standard cells (typical Liberty), tools/seq_spice.py writes the subcircuit | sleep bench |

The cosim view reads its Icarus image as `$ROOT/build/seq/lirano_seq.vvp`. Its bridges switch at VDD/2 with
10 ps input delay, the d_cosim output delay is 50 ps and the output bridges have 30 ps edges. The cell
view has 17 cells: six dfrbpq_1, nine gates, a buffer that separates WAKE from EN (a subcircuit
cannot short two ports) and a tie-high cell for the synchroniser's input.

A bench includes one view or the other:

```
.include $ROOT/benches/seq_cosim.spice
.include $ROOT/build/seq/lirano_seq_cells.spice
```

## Testbench and reset test

benches/seq_check.sv runs the RTL in Icarus around a behavioural model of the tank and detector
(benches/seq_macro_model.sv). In the model the hold node crosses the trip level a fixed time after
WAKE rises. The comparator is armed by a high CLKD phase and decides on every falling CLKD edge, and
TRIP follows 2.6 ns later. A low WAKE clears TRIP at once. The crossing times are those of the EN-phase
sweep at slow (Records outside sign-off, "EN phase at slow"): 32.6 ns at code 4 and 41.0 ns at code 7.
The records give no crossing at tt, so the bench uses the slow ones. The comparator delay is TRIP's rise
less the falling CLKD edge in the same records, 2.5 to 2.8 ns.

The testbench keeps its own count of gated edges in each wake (the runt with EN counts as edge 1) and
of the edges in a row that registered TRIP, and predicts the outputs from them. After every event it
compares:

| Output | Expected |
|---|---|
| WAKE | EN |
| SETTLE | EN and not READY |
| READY | high from the fourth edge after the one that registered TRIP, if TRIP was registered on every edge in between, until EN falls |
| CLKD | REFCLK while EN is high, from edge 2 on, else low; first falling edge 25 to 50 ns after EN |

It also holds READY to the 14 recorded wake times (seven EN phases at each code), within 1 ns because
the cosim view of the records adds about 0.3 ns of buffers. The sequences are:

| Sequence | Cases |
|---|---|
| EN phase | 100 phases 0.25 ns apart, at both crossing times; READY within 250 ns of EN |
| EN falling during SETTLE | 17 times from 3 to 179 ns after EN, each followed by a full wake |
| EN pulse shorter than a period | 0.5 to 22.9 ns long, at the seven recorded phases |
| TRIP dropping before READY | envelope pulled under the trip level for 30 ns after 0 to 4 registered edges |
| REFCLK stopping | stopped low and then high for 300 ns mid-count, again after READY, then EN falling while it is stopped |
| Second wake | EN low for 2 to 26 ns after READY |

The latest READY in the phase sweep came 169.95 ns after EN at code 4 and 178.45 ns at code 7.

benches/seq_reset.sv is the reset test. EN and REFCLK start unknown and every register at X. EN falls
at 1 ns, and the four outputs are sampled every 0.5 ns through 200 ns of sleep, a wake to READY, a 13 ns
EN pulse and a second wake (2740 samples). unknown_outputs counts the outputs that were X or Z in any
sample. Note that Icarus clears the registers only on an edge of EN. With EN held at 0 from time zero,
a copy of the test saw SETTLE, READY and CLKD go to X at the first wake, so the test starts EN at X.

benches/seq_logic.sh builds and runs both, and is the command bench logic. A planted slip,
tests/faults/ready_count_no_restart.patch, drops the clear of the count when a low TRIP is registered.
The bench then counts 6 failures (patch applied to a copy, seq_logic.sh run there).

| Figure | Limit | Result |
|---|---|---|
| logic.failures | 0 | 0 |
| logic.unknown_outputs | 0 | 0 |

Run: `signoff sim signoff/lirano.toml logic --corner tt -j 2 --out build/sim_logic` on commit b18045c,
2026-12-25.

## Stock OpenROAD flow

flow/seq_flow.sh takes the RTL through the kit's OpenROAD-flow-scripts (ihp-sg13g2 platform) into
build/flow, with the settings in flow/seq_config.mk, and then times the routed database in one OpenROAD
session a corner (flow/seq_figures.tcl). Each corner has its own session with one Liberty loaded,
because two corners in one session mix the generated clock's latencies.

| Setting | Value | Reason |
|---|---|---|
| DIE_AREA, CORE_AREA | 0 0 87.06 92.1, 16.8 18.9 70.56 75.6 | the power rings need 16.5 um of margin, and a utilisation figure left the TopMetal1 straps no room (PDN-0185) |
| MAKE_TRACKS | 0.48 um across, 0.42 um up on Metal1 to Metal5 | the platform's tracks left Metal3 spacing violations in detailed routing |
| CORNERS | slow and fast, the kit's Liberty | the platform's Liberty copies are an older revision |
| CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE | 8, 100 um | Liberty's fanout limit of 8 |
| NUM_CORES | 2 | the flow takes every core otherwise |

The constraints (flow/seq.sdc) put a 25 ns clock on REFCLK and a combinational generated clock on the
output of the AND that gates it (net clock). Without the generated clock OpenSTA infers a gating check
from EN. EN has a false path, since the synchroniser takes its rise and its fall clears every register,
and the synchroniser's output is then timed as recovery and removal. TRIP arrives 0.5 to 5 ns after the
falling REFCLK edge, and SETTLE and READY have 2.5 ns of output delay. Every output drives 10 fF. WAKE
(EN through a buffer) and CLKD (the comparator's clock) have no output constraint. Delays are derated by
5% both ways.

violations adds the detailed router's DRC markers (the DRC marker category of the database), the count
from check_antennas and the signal nets with no wire. Each slack is the worse of setup and hold from
worst_slack, with the parasitics that the flow extracted (6_final.spef). The script fails when the
timer sees fewer than two clocks or no constrained path.

| Figure | Limit | Result |
|---|---|---|
| flow.violations | 0 | 0 (DRC markers 0, antenna 0, unrouted 0) |
| flow.slack_slow_ns | at least 0 | 0.2948 (setup 7.6922, hold 0.2948) |
| flow.slack_fast_ns | at least 0 | 0.1245 (setup 7.5883, hold 0.1245) |

Run: `signoff sim signoff/lirano.toml flow --corner tt -j 2 --out build/sim_flow` on commit b18045c,
2026-12-25, 52 s wall and 55 CPU-seconds. The slow corner is the kit's slow Liberty (1.08 V, 125 C) and
the fast one its fast Liberty (1.32 V, -40 C). The worst setup path is TRIP's input budget. The GDS is
not checked with the kit's KLayout decks here, and the stock flow's `make lvs` is not run (it fails as
installed).

## Results

These runs used development decks outside the repository, with pins driven through 100 Ohm with 100 ps
edges and each output loaded by a kit inv_2. They were made before CLKD was gated by the released reset;
that change touches CLKD alone, and after it the sequencer was run in the top bench only (see the README's
table of results).

| Run | Corner | Result |
|---|---|---|
| cosim view, one wake-up | tt | EN to WAKE and SETTLE 196 ps, EN to WAKE, READY and CLKD low 213 ps, READY on the 4th edge after TRIP is registered (169.2 ns) |
| cell view, one wake-up | tt | EN to WAKE 75 ps, EN to SETTLE 114 ps, READY at 169.5 ns, EN to WAKE, READY and CLKD low 78, 84 and 121 ps |
| both views, second wake-up with EN rising while REFCLK is low and a TRIP pulse that drops before READY | tt (cosim), slow (cells) | count restarts, READY on the 4th edge after TRIP is registered again (519.2 ns in both) |
| cell view, EN low and REFCLK at 40 MHz, mean VDD current from 300 ns to 1.3 us after EN falls | fast | 0.171 uA against a budget of 0.4 uA |

The sleep current is leakage. The operating point with EN low gives 0.167 uA, and the toggling REFCLK
adds about 4 nA.
