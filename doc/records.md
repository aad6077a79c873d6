# Records outside sign-off

These runs are too long for CI or look at cases beside the three sign-off corners. Each is a make
target (mk/records.mk) that runs `signoff sim` on records/records.toml, which includes the sign-off
configuration and adds the crossing corners and two record benches. The tables below were made with
tools/record_table.py from what the runs printed.

## Time step of the frequency benches

Every bench integrates by the trapezoidal rule. Gear's second order, which the benches used before,
shifts an oscillator's frequency down by roughly (omega h)^2/3 and damps its amplitude; the
trapezoidal rule shifts it by about (omega h)^2/12 and keeps the amplitude, so it reads the same
frequency at twice the step. We reran the tune bench's circuit at code 4 and VTUNE 0.6 V (tt) at four
steps, reading the frequency over 24 periods from about 10 ns, as the tune bench does, and over 50
periods from about 20 ns.

| Step | Frequency, 10 to 20 ns (MHz) | Frequency, 20 to 41 ns (MHz) | Below the 1 ps figure |
|---|---|---|---|
| 8 ps | 2403.77 | 2403.82 | 0.11% |
| 4 ps | 2405.72 | 2405.76 | 0.029% |
| 2 ps | 2406.26 | 2406.30 | 0.006% |
| 1 ps | 2406.41 | 2406.44 | |

Run: `make step-study` on commit 8956199, 2026-12-25 (records/step.sp, core extracted, tt).

The tune bench therefore runs at 4 ps, where halving the step moves the frequency by 0.022%, within the
0.05% that we allow; it did the same at 2 ps with Gear (0.023%, `make step-study` on commit 30495fa,
schematic). The top bench's only frequency figure is the output check against the tank (1%), read in
the same run, and its step is mostly set by the outputs' edges, so it runs with a 10 ps limit at a
relative tolerance of 1e-3. The startup bench and core_osc read a swing, not a frequency, and run
with a 20 ps limit (the check is beside the startup bench's tran line).

## Crossings

`make crossings` runs the tune, startup, top, sleep and buffer_loop benches once, without mismatch, at
nine crossings of the specification's ranges: ff at 1.08 V and 85 C (bcs passives); ss at 1.32 V and
-40 C, at 1.08 V and 85 C, and at 1.32 V and 85 C (wcs); ss at 1.08 V and -40 C with bcs passives; ff at
1.32 V and 85 C with wcs passives; sf and fs at 1.2 V and 27 C; and ff at 1.32 V and -40 C (bcs). The
corners are in records/records.toml.

Its run on the drawn core (`make crossings RECORD_JOBS=4` on commit 9e9a552, started 2026-12-25
11:36 UTC at lower priority beside the sign-off runs) finished the tune bench at three crossings. At
the fourth, ss at 1.32 V and -40 C, the bench reached its 60-minute time-out after 27 of its 28 points
(it started at 11:36 and ended near 12:38), and the tune runs of the next four crossings were stopped
at 18 to 20 points after 48 minutes, when they would have met the same time-out, to leave the machine
to the clean-clone CI run. The other benches had not started. What it printed (tune bench, extracted
core):

| Crossing | f_min (GHz) | f_max (GHz) | overlap (%) | step (%) | fine tune (%) | stress (V) | smallest swing (mV) |
|---|---|---|---|---|---|---|---|
| ff, 1.08 V, 85 C, bcs | 2.3394 | 2.7572 | 6.99 | 1.21 | 7.93 | 1.298 | 568.1 |
| ss, 1.08 V, 85 C, wcs | 2.1865 | 2.5680 | 5.66 | 1.40 | 6.65 | 1.265 | 462.5 |
| ss, 1.32 V, 85 C, wcs | 2.1925 | 2.5760 | 5.68 | 1.40 | 6.67 | 1.521 | 531.2 |
| ss, 1.32 V, -40 C, wcs (see below) | 2.1916 | 2.5796 | 5.86 | 1.40 | 6.72 | not printed | not printed |

Every tune row holds at the first three (band at most 2.4 and at least 2.4835 GHz, no gap, step at most
2%, fine tune at least 2.5%, stress at most 1.6 V, swing at least 200 mV), and every frequency row at
the fourth. The ss, 1.32 V, -40 C row is computed from the 27 frequencies that its run printed before
the time-out and the 28th (code 7, VTUNE 1.1 V, 2.34576 GHz) from a rerun of that point alone in a copy
of its deck (2026-12-25), with the tune bench's own formulas; its stress and swing were not printed. The
closest crossings of the last full run, on the schematic of commit ed01a9b, were band_high 2.558 GHz at
ff with wcs passives and stress 1.542 V at ff, 1.32 V, -40 C; that review found the two misses since
mended: TRIP never rising at ff, 1.32 V, 85 C with wcs passives (case 18 of the design review) and 12.8
uA drawn 60 to 80 ns after EN fell there (case 16).

## EN phase at slow

`make wake-phase` runs the top bench (code 4, VTUNE 0.6 V) and top_weak (code 7, VTUNE 0.1 V) at slow
with EN 0.2, 1, 6, 11, 16, 21 and 24 ns after a REFCLK rising edge. Its run on commit 9e9a552 was
started on 2026-12-25 at lower priority and stopped after about 40 minutes, with none of its 14 runs
finished, to leave the machine to the sign-off runs. The slowest phase at code 7 (24 ns) is the CI row
wake_time_weakest at every corner (176.3 ns at slow in the sign-off run on commit 4a4125a).
