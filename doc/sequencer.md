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
