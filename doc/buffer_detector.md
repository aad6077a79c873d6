# Output buffer and amplitude detector

## Output buffer (lirano_buf)

Each tank side drives one buffer. The tank node is AC-coupled (96 fF cap_cmim) into a preamplifier of
two resistor-loaded NMOS stages. The first stage is self-biased by a 47 kOhm rppd from its drain to its
gate. The second stage has the same current density, so it sits at the same DC level. The preamplifier
drives an AC-coupled self-biased CMOS inverter (3u/6u, 47 kOhm feedback), a squaring inverter of the same
ratio, a NAND2 that forces its output high while READY is low, and a 4u/10u output inverter. OUT is
therefore low while READY is low and follows the tank in phase once READY is high. Two PMOS headers cut
the supply while WAKE is low. The WAKE and READY inverters stay on the real rail, and a small pull-down
driven from READY's inverter holds OUT low in sleep, when the NAND has lost its rail.

A self-biased CMOS inverter is not used as the first stage, because its trip point at 1.08 V, ss,
-40 C is in weak inversion (1.8 uA/um). There its gain into the next stage falls below 1 at 2.15 GHz.
The preamplifier and the self-biased inverter share one header, and the logic stages use the other. With
every CMOS stage on one rail, the crowbar current of the driver closed a positive loop through the header
back into the self-biased inverter (return ratio of -5 at DC).

The self-biased inverter is kept small because its gate loads the second stage through the coupling cap,
and it now drives only the squaring inverter. In the earlier cut it drove a 24u inverter ahead of a NOR, and
at slow its output did not reach the rails. The squaring inverter restores full swing before the READY
gate, so the gate's trip point no longer sets the duty cycle. The second feedback resistor was 94 kOhm.
Shortening it to 47 kOhm raised the slow phase margin, because the rppd's own capacitance at the inverter
output adds lag.

| Port | Dir | Use |
|---|---|---|
| VDD, VSS | supply | |
| IN | in | tank node, AC-coupled |
| WAKE | in | low cuts both headers |
| READY | in | low forces OUT low |
| OUT | out | CMOS into 50 fF |

The cell file also holds lirano_buf_open, which is the same buffer with both self-bias loops open at the
input end of their feedback resistors. The buffer_loop testbench breaks each loop there and measures it by
voltage and current injection, with the other loop closed. It prints the lower phase margin as pm_deg.

### Measured figures (schematic)

The transient runs are dev decks outside the repository, run with ngspice at the named corner. The tank
side is driven by a sine about VDD through 180 Ohm, WAKE and READY are driven through 200 Ohm with 100 ps
edges, and OUT is loaded with 50 fF. Figures are taken from 50 to 60 ns. Duty cycle and supply current are
for one side, and rise and fall are 10 to 90%. OUT stayed below 13 mV before READY rose in every run.

| Run (deck, corner) | Input | Supply current | Duty cycle | Rise / fall |
|---|---|---|---|---|
| dev transient, tt | 0.20 V, 2.45 GHz | 0.85 mA | 47.7% | 70 / 54 ps |
| dev transient, slow | 0.12 V, 2.14 GHz | 0.59 mA | 48.3% | 95 / 79 ps |
| dev transient, slow | 0.20 V, 2.5 GHz | 0.66 mA | 49.4% | 94 / 79 ps |
| dev transient, fast | 0.25 V, 2.8 GHz | 1.13 mA | 47.2% | 54 / 44 ps |

| Run (deck, corner) | pm_deg | ugf_mhz |
|---|---|---|
| buffer_loop, tt (signoff sim, schematic) | 71.0 | 220 |
| buffer_loop, slow (signoff sim, schematic) | 71.8 | 88 |
| buffer_loop, fast (signoff sim, schematic) | 78.2 | 299 |

The input loop has about 108 degrees at every corner, so pm_deg is always the inverter loop.

In the dev sleep deck at fast, WAKE and READY fall at 20 and 30 ns with the tank still swinging 0.25 V, and
the current is averaged from 0.9 to 1 us. One side draws 0.087 uA with OUT at 3 uV. The vddd rail floats
near VDD in sleep, because only leakage discharges it, while vdda falls to 14 mV through the preamplifier.

The small-signal input capacitance at IN is 11 to 12 fF at 2.45 GHz (dev AC deck, tt, slow and fast).
It does not include the bottom-plate capacitance of the coupling cap, which the schematic model of cap_cmim
leaves out.

The supply current at typical is 0.85 mA a side, against a plan of 0.5 mA. In the dev transient at tt
with zero-volt probes in each branch, the preamplifier takes 0.38 mA, the self-biased inverter 0.08 mA
and the logic stages with the 50 fF load 0.39 mA. Halving the preamplifier current or shrinking the
self-biased inverter further failed at slow with 0.2 V at 2.5 GHz.

## Amplitude detector (lirano_det)

Each tank side is AC-coupled (96 fF cap_cmim) into the gate of an NMOS source follower (4u/1u). The two
followers share one hold node with a 0.1 pF cap_cmim and a 50 kOhm bleed, so the hold node follows the
upper peaks of both sides. A replica of the same two followers and bleed, with no swing at its gates,
sets the reference. A divider of 50 kOhm, 2 kOhm and 65 kOhm from a header that WAKE switches biases
the detector gates at the lower tap and the replica gates at the upper tap, so the replica starts about
20 mV higher. TRIP therefore needs a swing large enough to lift the hold node over that offset and over
the follower's own compression.

With a sine on both tank sides at 2.12 GHz through 100 Ohm (dev detector deck at slow, hold minus
reference averaged from 120 to 150 ns), hold minus reference is -14.1 mV with no swing, -6.6 mV at
55 mV a side, +1.3 mV at 80 mV and +17.7 mV at 120 mV. The smallest settled swing, at slow, code 7 and
VTUNE 0.1 V, is 118 mV a side (110 mV in the worst mismatch sample), so the trip level, near 76 mV,
is 64% of it; at 40% of it (47 mV) hold is still 8.5 mV below the reference. The detector's response
is nearly square-law at small swings, which keeps it quiet until the swing is well up.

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
trip_weakest and trip_not_early run the detector, replica and comparator with mismatch (30 fixed seeds)
at slow, code 7 and VTUNE 0.1 V, which is where the settled amplitude is smallest. With the
preamplifier and the 2 kOhm tap, no sample tripped before the swing first reached 40% of its settled
peak, and every sample held TRIP 140 to 150 ns after WAKE (signoff sim startup at slow, 30 samples,
2026-12-24).
