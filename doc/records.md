# Records outside sign-off

These runs are too long for CI or look at cases beside the three sign-off corners. Each is a make
target (mk/records.mk) that runs `signoff sim` on records/records.toml, which includes the sign-off
configuration and adds the crossing corners and two record benches. The crossings and EN-phase tables
below come from the figures that each bench echoed into its run log, read by tools/record_table.py
--runs; the by-crossing tables were arranged from that reader's rows by a short script that is not
kept. The step-study table comes from the lines that the step deck printed.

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
corners are in records/records.toml. The tables below come from `make crossings RECORD_JOBS=3` on commit
8956199 (2026-12-25, started 16:51 UTC, beside the step study, the EN-phase sweep and one pnoise dev
run; core extracted, other blocks schematic), tabulated by tools/record_table.py from the benches' run
logs. Every bench finished.

Tune bench (codes 0 to 7, tune 0.1 to 1.1 V):

| Crossing | f_min (GHz) | f_max (GHz) | overlap (%) | step (%) | fine tune (%) | stress, tune (V) | smallest swing (mV) |
|---|---|---|---|---|---|---|---|
| ff, 1.08 V, 85 C, bcs | 2.3394 | 2.7572 | 6.99 | 1.21 | 7.93 | 1.298 | 568.2 |
| ss, 1.32 V, -40 C, wcs | 2.1916 | 2.5796 | 5.86 | 1.40 | 6.72 | 1.523 | 565.5 |
| ss, 1.08 V, 85 C, wcs | 2.1865 | 2.5680 | 5.66 | 1.40 | 6.65 | 1.265 | 462.6 |
| ss, 1.32 V, 85 C, wcs | 2.1925 | 2.5760 | 5.68 | 1.40 | 6.67 | 1.521 | 531.3 |
| ss, 1.08 V, -40 C, bcs | 2.3577 | 2.7723 | 6.72 | 1.27 | 7.41 | 1.308 | 642.0 |
| ff, 1.32 V, 85 C, wcs | 2.1768 | 2.5679 | 6.12 | 1.33 | 7.18 | 1.516 | 498.8 |
| sf, 1.2 V, 27 C | 2.2664 | 2.6666 | 6.28 | 1.34 | 7.17 | 1.414 | 583.9 |
| fs, 1.2 V, 27 C | 2.2574 | 2.6618 | 6.52 | 1.32 | 7.47 | 1.410 | 566.9 |
| ff, 1.32 V, -40 C, bcs | 2.3444 | 2.7704 | 7.24 | 1.26 | 8.08 | 1.555 | 664.6 |

Every tune row holds at every crossing: band at most 2.4 and at least 2.4835 GHz, no gap, step at most
2%, fine tune at least 2.5%, stress at most 1.6 V, swing at least 200 mV. The closest are the stress
at ff, 1.32 V, -40 C (1.555 V) and the band top at ff, 1.32 V, 85 C with wcs passives (2.5679 GHz).

Startup (code 7, tune 0.1 V), top (code 4, EN 1 ns after an edge), sleep and buffer loop:

| Crossing | swing at 150 ns (mV) | TRIP late / early | EN to READY (ns) | errors | duty (%) | narrowest pulse (%) | lowest peak (V) | stress, top (V) | sleep (uA) | buffer PM (deg) |
|---|---|---|---|---|---|---|---|---|---|---|
| ff, 1.08 V, 85 C, bcs | 571.7 | 1 / 0 | 149.3 | 0 | 47.7 | 47.2 | 1.097 | 1.291 | 1.312 | 76.0 |
| ss, 1.32 V, -40 C, wcs | 562.2 | 1 / 0 | 149.3 | 0 | 48.0 | 47.6 | 1.359 | 1.669 | 0.002065 | 72.4 |
| ss, 1.08 V, 85 C, wcs | 455.9 | 1 / 0 | 174.3 | 0 | 49.6 | 44.7 | 1.072 | 1.306 | 0.04979 | 73.3 |
| ss, 1.32 V, 85 C, wcs | 524.3 | 1 / 0 | 149.3 | 0 | 48.5 | 48.2 | 1.340 | 1.568 | 0.05723 | 75.5 |
| ss, 1.08 V, -40 C, bcs | 636.7 | 1 / 0 | 149.3 | 1 | 71.8 | 45.0 | 0.983 | 1.402 | 0.001015 | 75.1 |
| ff, 1.32 V, 85 C, wcs | 498.1 | 1 / 0 | 149.2 | 0 | 47.7 | 47.7 | 1.339 | 1.547 | 1.475 | 82.4 |
| sf, 1.2 V, 27 C | 580.5 | 1 / 0 | 149.3 | 0 | 48.3 | 47.5 | 1.230 | 1.465 | 0.03159 | 74.1 |
| fs, 1.2 V, 27 C | 566.0 | 1 / 0 | 149.3 | 0 | 47.2 | 46.9 | 1.220 | 1.422 | 0.05158 | 73.6 |
| ff, 1.32 V, -40 C, bcs | 658.9 | 1 / 0 | 149.2 | 0 | 47.4 | 47.2 | 1.351 | 1.575 | 0.02699 | 75.2 |

Three misses, all in the top bench:

- Stress 1.669 V at ss, 1.32 V, -40 C, across the tail's boost switch XHNE in sleep (a cold node left
  at -0.35 V when EN fell). Mended on commit a0793e7 with a sleep clamp (note 'Boost switch
  overstressed in sleep when cold' in doc/design_failures.md); the rerun of the top and sleep benches
  at the crossings on that commit is below.
- Duty 71.8% at ss, 1.08 V, -40 C with bcs passives, where the tank runs at 2.562 GHz: the bench's
  40 to 60% check counts the error. Not analysed yet; in signoff/pending as output_duty_cold.
- First output pulse 44.7% of the period at ss, 1.08 V, 85 C, against the 45% of the project row
  out_pulse_min (held at the sign-off corners). In signoff/pending as output_retiming, with the EN-phase
  case below.

The tune, startup and buffer-loop runs are on commit 8956199; the only circuit change since is the
sleep clamp of the tail, which is off while the macro is awake.

Rerun of the top and sleep benches at the nine crossings on commit a0793e7, with the tail's sleep
clamp (`make crossings CROSSING_BENCHES="top sleep" RECORD_JOBS=7`, 2026-12-25, started 18:39 UTC, after
the clean-clone CI run on the same commit):

| Crossing | EN to READY (ns) | errors | duty (%) | narrowest pulse (%) | lowest peak (V) | stress, top (V) | sleep (uA) |
|---|---|---|---|---|---|---|---|
| ff, 1.08 V, 85 C, bcs | 149.3 | 0 | 47.7 | 47.2 | 1.097 | 1.292 | 1.32 |
| ss, 1.32 V, -40 C, wcs | 149.3 | 0 | 47.9 | 47.5 | 1.359 | 1.555 | 0.002074 |
| ss, 1.08 V, 85 C, wcs | 174.3 | 0 | 49.6 | 44.7 | 1.072 | 1.296 | 0.04995 |
| ss, 1.32 V, 85 C, wcs | 149.3 | 0 | 48.5 | 48.2 | 1.340 | 1.547 | 0.05745 |
| ss, 1.08 V, -40 C, bcs | 149.3 | 1 | 71.8 | 44.9 | 0.982 | 1.293 | 0.001018 |
| ff, 1.32 V, 85 C, wcs | 149.2 | 0 | 47.8 | 47.7 | 1.339 | 1.548 | 1.485 |
| sf, 1.2 V, 27 C | 149.3 | 0 | 48.3 | 47.5 | 1.230 | 1.419 | 0.03164 |
| fs, 1.2 V, 27 C | 149.3 | 0 | 47.2 | 46.9 | 1.220 | 1.413 | 0.05202 |
| ff, 1.32 V, -40 C, bcs | 149.2 | 0 | 47.4 | 47.2 | 1.351 | 1.536 | 0.02716 |

The stress at ss, 1.32 V, -40 C is 1.555 V (1.669 V before the clamp). It fell at the other cold
crossings too (1.402 to 1.293 V at ss, 1.08 V, -40 C with bcs passives, 1.575 to 1.536 V at ff, 1.32 V,
-40 C) and moved by at most 0.05 V elsewhere. The duty at ss, 1.08 V, -40 C with bcs passives is still
71.8% (errors 1), and the narrowest pulse is 44.9% there and 44.7% at ss, 1.08 V, 85 C, both under the
45% of out_pulse_min (signoff/pending output_retiming and output_duty_cold). Sleep
current is at most 1.485 uA (ff, 1.32 V, 85 C, wcs passives).

## EN phase at slow

`make wake-phase` runs the top bench (code 4, VTUNE 0.6 V) and top_weak (code 7, VTUNE 0.1 V) at slow
with EN 0.2, 1, 6, 11, 16, 21 and 24 ns after a REFCLK rising edge. Run: `make wake-phase
RECORD_JOBS=2` on commit 8956199 (2026-12-25, started 16:51 UTC beside the crossings run; core
extracted, other blocks schematic).

| Bench | Where | t_ready_ns | amp_ready_pct | t_cross_ns | t_trip_ns | errors | out_pulse_min_pct | out_peak_min_v |
|---|---|---|---|---|---|---|---|---|
| top | EN 0.2 ns | 150.141 | 98.5999 | 32.644 | 40.0974 | 0 | 48.7886 | 1.10053 |
| top | EN 1 ns | 149.34 | 98.6632 | 32.644 | 39.3414 | 0 | 47.7919 | 1.09712 |
| top | EN 6 ns | 169.34 | 98.6657 | 32.8187 | 59.0446 | 0 | 48.7672 | 1.09934 |
| top | EN 11 ns | 164.34 | 98.6927 | 32.6362 | 54.0507 | 0 | 46.1093 | 1.08996 |
| top | EN 16 ns | 159.341 | 98.6889 | 32.6442 | 49.1375 | 0 | 48.7897 | 1.09972 |
| top | EN 21 ns | 154.342 | 98.6886 | 32.6442 | 44.1824 | 0 | 49.6429 | 1.10113 |
| top | EN 24 ns | 151.341 | 98.681 | 32.6441 | 41.2495 | 0 | 48.7411 | 1.10089 |
| top_weak | EN 0.2 ns | 175.139 | 98.9512 | 41.0511 | 64.9256 | 0 | 46.5375 | 1.10463 |
| top_weak | EN 1 ns | 174.341 | 98.9093 | 41.0448 | 64.1265 | 0 | 46.9743 | 1.10363 |
| top_weak | EN 6 ns | 169.342 | 98.9419 | 40.8482 | 59.1361 | 0 | 46.9951 | 1.10381 |
| top_weak | EN 11 ns | 164.341 | 98.9395 | 40.8265 | 54.1661 | 0 | 46.9316 | 1.1044 |
| top_weak | EN 16 ns | 159.339 | 98.937 | 41.0397 | 49.3448 | 0 | 46.4502 | 1.10492 |
| top_weak | EN 21 ns | 154.34 | 98.924 | 41.0398 | 45.0107 | 0 | 21.751 | 0.758553 |
| top_weak | EN 24 ns | 176.34 | 98.9612 | 40.8344 | 66.1255 | 0 | 46.9743 | 1.10385 |

READY rises 149.3 to 176.3 ns after EN, within the 250 ns of the rows wake_time and wake_time_weakest
at every phase, with the amplitude at 98.6 to 99.0% of its settled value and no error counted by the
bench. The slowest phase at code 7 (24 ns) is the CI row wake_time_weakest. One case misses the project
row out_pulse_min: at code 7 with EN 21 ns after the edge, the first OUTN pulse is 21.8% of the period
and peaks at 0.76 V, because the retiming flip-flop met READY's slow edge (note 'Output runt when the
retiming flip-flop met READY's edge' in doc/design_failures.md, signoff/pending output_retiming). The
circuit change since this run, the tail's sleep clamp, does not act while the macro is awake.
