# Output buffer and amplitude detector

## Output buffer (lirano_buf)

Each tank side drives one buffer. The tank node is AC-coupled (96 fF cap_cmim) into a preamplifier of
two resistor-loaded NMOS stages. The first stage is self-biased by a 47 kOhm rppd from its drain to its
gate. The second stage has the same current density, so it sits at the same DC level. The preamplifier
drives an AC-coupled self-biased CMOS inverter (3u/6u, 47 kOhm feedback), a squaring inverter of the same
ratio, a NAND2 that forces its output high while the output enable (en) is low, and a 4u/10u output
inverter. en is READY retimed to the squared signal, so OUT starts with a whole pulse after READY rises
and ends with a whole pulse after READY falls. Two PMOS headers cut the supply about 5 ns after WAKE
falls. The WAKE inverter, the retiming stages and the delayed stop stay on the real rail, and a small
pull-down driven from the inverse of en holds OUT low in sleep, when the NAND has lost its rail.

A self-biased CMOS inverter is not used as the first stage, because its trip point at 1.08 V, ss,
-40 C is in weak inversion (1.8 uA/um). There its gain into the next stage falls below 1 at 2.15 GHz.
The preamplifier and the self-biased inverter share one header, and the logic stages use the other. With
every CMOS stage on one rail, the crowbar current of the driver closed a positive loop through the header
back into the self-biased inverter (return ratio of -5 at DC).

The self-biased inverter is kept small because its gate loads the second stage through the coupling cap,
and it now drives only the squaring inverter. In the earlier cut it drove a 24u inverter ahead of a NOR,
and at slow its output did not reach the rails. The squaring inverter restores full swing before the
enable gate, so the gate's trip point no longer sets the duty cycle. The second feedback resistor was 94
kOhm. Shortening it to 47 kOhm raised the slow phase margin, because the rppd's own capacitance at the
inverter output adds lag.

| Port | Dir | Use |
|---|---|---|
| VDD, VSS | supply | |
| IN | in | tank node, AC-coupled |
| WAKE | in | low cuts both headers about 5 ns later |
| READY | in | enables OUT, retimed so that OUT starts and stops on whole pulses |
| OUT | out | CMOS into 50 fF |

The cell file also holds lirano_buf_open, which is the same buffer with both self-bias loops open at the
input end of their feedback resistors. The buffer_loop testbench breaks each loop there and measures it by
voltage and current injection, with the other loop closed. It prints the lower phase margin as pm_deg.

### Output enable

READY comes from the sequencer's REFCLK domain and its edge can take 254 ps, so a plain gate cut the
first and last pulses short (at fast the first OUTN pulse was 160.6 ps against 196.6 ps, and at tt the
last OUTP pulse peaked at 1.162 V, in the second table of the design review of the plan). Each buffer
now retimes READY to its own squared signal (square) in three stages:

| Stage | Clock | Purpose |
|---|---|---|
| flip-flop, clear on WAKE low | falling edge of square (through two inverters) | samples READY, resolves a late edge for a whole period |
| latch, clear on the delayed stop | open while square is high | holds the value steady through the next low phase |
| latch | open while square is low | drives en, which changes only early in a low phase |

en therefore settles while square is low, one to two periods after READY changes, and the NAND passes
only whole pulses. The last latch's gate drives en directly, so that path must finish within half a
period (233 ps at slow). In the dev buffer deck (0.12 V at 2.14 GHz at slow, 0.25 V at 2.8 GHz at
fast) en changed 92 to 114 ps after a falling edge at slow, 108 to 130 ps before the next rising edge,
and 34 to 44 ps after a falling edge at fast.

READY and WAKE fall together when EN falls. WAKE low clears the flip-flop at once, and en follows on a
falling edge of square within one and a half periods, while the tank still swings. A 50 kOhm and 96 fF
delay on the inverse of WAKE then raises stop about 5 ns later (tt, dev buffer deck), which cuts both
headers, holds square low and clears the first latch. In sleep the retiming stages hold en low on the
real rail, so the first wake after power-up starts clean too.

### Measured figures (schematic)

The transient runs are dev decks outside the repository, run with ngspice at the named corner. The tank
side is driven by a sine about VDD through 180 Ohm, WAKE and READY are driven through 200 Ohm with 100 ps
edges, and OUT is loaded with 50 fF. Figures are taken from 50 to 60 ns. Duty cycle and supply current are
for one side, and rise and fall are 10 to 90%. OUT stayed below 13 mV before READY rose in every run.
These runs were made before the enable was retimed.

| Run (deck, corner) | Input | Supply current | Duty cycle | Rise / fall |
|---|---|---|---|---|
| dev transient, tt | 0.20 V, 2.45 GHz | 0.85 mA | 47.7% | 70 / 54 ps |
| dev transient, slow | 0.12 V, 2.14 GHz | 0.59 mA | 48.3% | 95 / 79 ps |
| dev transient, slow | 0.20 V, 2.5 GHz | 0.66 mA | 49.4% | 94 / 79 ps |
| dev transient, fast | 0.25 V, 2.8 GHz | 1.13 mA | 47.2% | 54 / 44 ps |

| Run (deck, corner) | pm_deg | ugf_mhz |
|---|---|---|
| buffer_loop, tt (signoff sim, schematic, 2026-12-25) | 74.3 | 218 |
| buffer_loop, slow (signoff sim, schematic, 2026-12-25) | 78.6 | 93 |
| buffer_loop, fast (signoff sim, schematic, 2026-12-25) | 79.9 | 298 |

The input loop has about 108 degrees at every corner, so pm_deg is always the inverter loop. The
retiming stages, which load square, raised it at slow from 71.8 degrees (same command on the buffer
without them) to 78.6 degrees.

In the dev sleep deck at fast, WAKE and READY fall at 20 and 30 ns with the tank still swinging 0.25 V,
and the current is averaged from 0.9 to 1 us. One side draws 0.087 uA with OUT at 3 uV. The vddd rail
floats near VDD in sleep, because only leakage discharges it, while vdda falls to 14 mV through the
preamplifier.

The small-signal input capacitance at IN is 11 to 12 fF at 2.45 GHz (dev AC deck, tt, slow and fast). It
does not include the bottom-plate capacitance of the coupling cap, which the schematic model of cap_cmim
leaves out.

The supply current at typical is 0.85 mA a side, against a plan of 0.5 mA. In the dev transient at tt
with zero-volt probes in each branch, the preamplifier takes 0.38 mA, the self-biased inverter 0.08 mA
and the logic stages with the 50 fF load 0.39 mA. Halving the preamplifier current or shrinking the
self-biased inverter further failed at slow with 0.2 V at 2.5 GHz.

## Amplitude detector (lirano_det)

Each tank side is AC-coupled (96 fF cap_cmim) into the gate of an NMOS source follower (4u/1u). The two
followers share one hold node with a 0.1 pF cap_cmim and a 200 kOhm bleed, so the hold node follows the
upper peaks of both sides. A replica of the same two followers and bleed, with no swing at its gates,
sets the reference. A divider of 50 kOhm, 1.5 kOhm and 65 kOhm from a header that WAKE switches biases
the detector gates at the lower tap and the replica gates at the upper tap, so the replica starts about
14 mV higher at 1.08 V and 17 mV higher at 1.32 V. TRIP therefore needs a swing large enough to lift
the hold node over that offset.

In sleep the header is off and an NMOS clamps the divider's lower tap to VSS. Without the clamp the
follower gates kept their bias for about 40 ns through the divider after WAKE fell, and the followers
went on conducting from VDD into the clamped hold and reference nodes (91 uA 20 ns after EN fell at ff,
1.32 V, 85 C with wcs passives, in a dev copy of the top deck with VDD split by block).

The bleed sets the followers' current to about 1 uA, which keeps them in weak inversion. There a
follower's mean output rises by n Vt ln I0(A / n Vt) for a gate amplitude A, which is as much as a
source follower can rectify. At 4 uA (50 kOhm) they were in moderate inversion and rectified about a
third less, so at slow, 85 C the hold node rose only about 17 mV at the settled swing, against a 18.5 mV
offset, and TRIP was lost. The rectification still falls with temperature, from about 40 mV at -40 C to
24 mV at 85 C at the settled swing (slow, 1.08 V), because Vt rises and the swing falls. At 40% of the
settled swing, where the detector must not yet trip, the hold node lags the growing swing and sits only
5 to 7 mV up at every corner and temperature. A trip level that stays near 15 mV therefore has room on
both sides everywhere, and the divider's offset, a ratio of rppd resistors times the supply, does that.
An offset from a VGS over rppd, as a temperature-tracking reference would give, was tried on paper and
rejected: the followers' VGS at their bias falls from 0.374 V (ss, -40 C) to 0.219 V (ff, 85 C, dev
operating-point deck at 4 uA), so an offset scaled to it would drop below the 40% bound at fast, while
the rectification of a weak-inversion follower does not depend on the process.

The figures below are from the startup testbench (code 7, VTUNE 0.1 V, comparator clocked at its
earliest phase). trip_margin_mv is hold minus reference averaged 140 to 150 ns after WAKE, and
early_margin_mv is reference minus hold averaged over the 2 ns before the swing first reaches 40% of its
settled peak. Both leave out the comparator's offset.

| Corner | Supply, temperature | Swing (mVpp, differential) | trip_margin_mv | early_margin_mv |
|---|---|---|---|---|
| slow | 1.08 V, -40 C | 429 | 25.4 | 8.9 |
| slow | 1.32 V, -40 C | 497 | 31.5 | 13.2 |
| slow | 1.08 V, 85 C | 362 | 8.6 | 9.9 |
| slow | 1.32 V, 85 C | 447 | 13.8 | 13.1 |
| tt | 1.2 V, 27 C | 477 | 22.1 | 11.3 |
| fast | 1.32 V, 85 C | 500 | 15.5 | 12.6 |
| ff, wcs passives | 1.32 V, 85 C | 389 | 7.1 | 13.1 |

The smallest settled swing is at slow, 1.08 V, 85 C. These runs have no mismatch (`signoff sim
signoff/lirano.toml startup --samples 0`, with `--corner slow --at temp=-40,85 --at vdd=1.08,1.32` and
with `--corner tt,fast`, 2026-12-25). The last row comes from a copy of the configuration with that
corner added, which is kept for the crossings run and not in the repository.

The replica gates are coupled to both tank sides through half-size caps. They see the common-mode step
of the tank at wake exactly as the detector gates do, and none of the differential swing.

A PMOS-pair preamplifier with 30 kOhm loads (gain near 2.9 at tt, slow and fast: dev operating point
with 1 mV between hold and reference) drives a PMOS-input StrongARM,
which compares while its clock input is low, so it decides on the falling edge of CLKD, and an SR latch
of NOR gates holds the result. The preamplifier is there for offset: the StrongARM alone, with a
minimum-size latch, had 5.0 mV sigma of input offset at slow, against a margin of 7.5 mV between
hold and reference with no swing, and 4 of 30 mismatch samples tripped before the swing was there
(signoff run in CI on a clean clone, 2026-12-24). With
the preamplifier and a larger StrongARM the comparator's sigma is 1.7 mV (dev comparator deck at slow,
30 seeds, hold ramped against reference by 0.67 mV a decision), and the followers and divider add
1.6 mV (operating point, 30 seeds). The preamplifier also keeps the StrongARM's kickback off the hold
and reference nodes. An arming latch lets the first
decision happen only on a falling CLKD edge that follows a high phase. Without it the comparator
decided the moment WAKE rose, on hold and replica nodes that were still charging (see the design
failures note). WAKE low clears the SR latch, cuts the divider and shorts the hold and reference caps.

| Port | Dir | Use |
|---|---|---|
| VDD, VSS | supply | |
| INP, INN | in | tank nodes, AC-coupled |
| CLKD | in | comparator clock, decides on its falling edge |
| WAKE | in | low clears TRIP and discharges the detector |
| TRIP | out | high once hold has been above the reference at a decision |

The follower gate area (4 um2) keeps the offset of each follower near 2 mV sigma. The project rows
trip_weakest and trip_not_early run the detector, replica and comparator with mismatch at code 7 and
VTUNE 0.1 V, where the settled amplitude is smallest: 30 fixed seeds at slow, and further rows with 10
seeds at slow, 85 C, 5 seeds at slow, 1.32 V at -40 and 85 C, and 5 seeds at fast. The sample counts
keep these added runs near 24 core-minutes of CI (about 45 s a run at slow, 105 s at fast).

| Run (signoff sim startup, 2026-12-25) | Samples | trip_margin_mv | early_margin_mv | Rows |
|---|---|---|---|---|
| slow, 1.08 V, -40 C | 30 | 22.1 to 29.9 | 5.2 to 12.6 | met |
| slow, 1.08 V, 85 C | 10 | 5.5 to 12.8 | 6.2 to 13.0 | met |
| slow, 1.32 V, -40 C | 5 | 28.2 to 31.4 | 13.7 to 16.4 | met |
| slow, 1.32 V, 85 C | 5 | 10.7 to 12.7 | 13.4 to 16.4 | met |
| fast, 1.32 V, 85 C | 5 | 13.9 to 18.7 | 11.3 to 12.2 | met |

The slow runs came from `signoff sim signoff/lirano.toml startup --corner slow -j 2` (every row's own
samples and `at` points), and the fast figures from the five samples at fast of the same command with
`--corner fast --samples 5`, read from their logs.
