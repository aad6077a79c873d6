# Lirano datasheet

Lirano is a differential enhanced-swing Colpitts (ESCO) LC oscillator for 2.400 to 2.4835 GHz on IHP
SG13G2, the local oscillator of a low-power radio. Two sg13_lv NMOS devices share a cascoded 1:16 tail
mirror. Each gate is driven from the opposite drain through a cap_cmim divider and biased from VBIAS
through rppd resistors. The tank is a centre-tapped lumped inductor (2 x 1.0 nH, Q of 12), a 3-bit
binary cap_cmim bank and an inversion-mode MOS varactor pair on VTUNE. Two CMOS buffers drive the
outputs, and a peak detector with a latched comparator tells the sequencer when the amplitude has
settled. The macro has no trim.

While EN is low the macro sleeps with READY and both outputs low and the tail, detector and buffers off.
When EN rises the tail comes up at once and the tank starts. READY rises on the fourth REFCLK rising
edge after the one that registers the detector's trip. The outputs start with a whole pulse after READY
and stop with a whole pulse after EN falls, with one open exception (see the known limitations).

```mermaid
flowchart LR
  IBIAS --> tail[lirano_tail<br/>1:16 cascoded mirror]
  tail --- core
  VBIAS --> core
  VTUNE --> core
  B[B2 B1 B0] --> core
  ind[lirano_ind<br/>2 x 1.0 nH] --- core[lirano_core<br/>pair, dividers, bank, varactors]
  core -- TANKP, TANKN --> det[lirano_det<br/>peak detector, comparator]
  core -- TANKP --> bufp[lirano_buf] --> OUTP
  core -- TANKN --> bufn[lirano_buf] --> OUTN
  det -- TRIP --> seq[lirano_seq]
  EN --> seq
  REFCLK --> seq
  seq -- WAKE, SETTLE --> tail
  seq -- CLKD --> det
  seq --> READY
  READY --> bufp
  READY --> bufn
```

The core (pair, dividers, bank, varactors and their bias) is drawn and extracted. The inductor, tail,
buffers, detector and sequencer are simulated as schematics with estimated wire loads. The notes beside
this one describe each block.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDD | supply | 1.08 to 1.32 V | one supply for every block, the inductor's centre tap included |
| VSS | supply | 0 V | ground and substrate |
| EN | input | CMOS | high wakes the macro, low puts it to sleep at once. Must be low at least once after VDD is up, since EN low is the sequencer's only reset |
| REFCLK | input | CMOS, 40 MHz | clocks the comparator and the sequencer, and may keep running in sleep |
| B2, B1, B0 | input | CMOS | bank code 4 B2 + 2 B1 + B0, where code 0 is the highest frequency |
| VTUNE | input | 0.1 to 1.1 V | fine tune, a higher voltage gives a higher frequency |
| VBIAS | input | 1.0 V | bias of the pair gates, varactor gates and off bank nodes, through rppd |
| IBIAS | input | 100 uA into the pin | tail reference, blocked in sleep |
| OUTP, OUTN | output | CMOS into 50 fF | buffered tank phases, low while READY is low |
| READY | output | CMOS | high once the amplitude has settled, low in sleep |

## Operating conditions

Every figure below assumes the pins driven as the testbenches drive them. A source of higher impedance
on VBIAS or VTUNE changes the wake behaviour and the phase noise (see the sections on pushing and on
phase noise).

| Condition | Min | Typ | Max | Unit | Note |
|---|---|---|---|---|---|
| VDD | 1.08 | 1.2 | 1.32 | V | |
| Temperature | -40 | 27 | 85 | C | |
| IBIAS current | | 100 | | uA | from a kit PMOS mirror (sg13_lv_pmos, 80 um / 2 um) on the bench supply |
| IBIAS pin voltage at 100 uA | 0.723 (fast) | 0.802 | 0.872 (slow) | V | the source must hold 100 uA up to this voltage |
| VBIAS | | 1.0 | | V | through 10 kOhm |
| VTUNE source | | | | | 0.1 to 1.1 V through 1 kOhm |
| B2, B1, B0 source | | | | | 0 or VDD through 1 kOhm |
| EN, REFCLK source | | | | | 100 Ohm, 100 ps edges |
| Load on OUTP, OUTN | | 50 | | fF | each |
| Load on READY | | 50 | | fF | |

The IBIAS pin voltage is the operating point of the tune testbench at code 0 and VTUNE 0.1 V in run A
(the runs are listed at the end). Corners are tt (1.2 V, 27 C), slow (ss, 1.08 V, -40 C, wcs passives)
and fast (ff, 1.32 V, 85 C, bcs passives).

## Electrical characteristics

Min and max are taken over the three corners, and the corner that gave each is in parentheses. Typ is
the tt figure. Unless a row says otherwise, the bank is at code 4, VTUNE is 0.6 V and both outputs carry
50 fF. "Extracted" means the core as drawn and extracted (Magic, with each device's fingers merged)
together with the other blocks as schematics. "Schematic" means a block alone as its schematic.

| Parameter | Conditions | Min | Typ | Max | Limit | Unit | Source | Run |
|---|---|---|---|---|---|---|---|---|
| Lowest frequency | code 7, VTUNE 0.1 V | 2.1864 (slow) | 2.2616 | 2.3463 (fast) | at most 2.400 | GHz | extracted | A |
| Highest frequency | code 0, VTUNE 1.1 V | 2.5725 (slow) | 2.6639 | 2.7671 (fast) | at least 2.4835 | GHz | extracted | A |
| Smallest overlap of adjacent codes | VTUNE 0.1 to 1.1 V | 5.85 (slow) | 6.40 | 7.02 (fast) | at least 0 | % | extracted | A |
| Largest step of adjacent codes | VTUNE 0.6 V | 1.21 (fast) | 1.34 | 1.40 (slow) | at most 2 | % | extracted | A |
| Smallest fine-tune span of a code | VTUNE 0.1 to 1.1 V | 6.70 (slow) | 7.32 | 7.96 (fast) | at least 2.5 | % | extracted | A |
| Phase noise at 1 MHz, ISF estimate | worse of codes 0 and 7 | -112.96 (slow) | -110.44 | -110.44 (tt) | at most -108 | dBc/Hz | extracted | A |
| Phase noise stretch goal | tt, as above | | -110.44 | | at most -115 (missed) | dBc/Hz | extracted | A |
| Supply power | running after READY | 3.34 (slow) | 4.41 | 5.62 (fast) | at most 9 at tt | mW | extracted | A |
| Output frequency | | 2.373 (slow) | 2.406 | 2.460 (fast) | | GHz | extracted | A |
| Output duty cycle | | 47.7 (tt) | 47.7 | 50.8 (slow) | 40 to 60 (testbench check) | % | extracted | A |
| Narrowest output pulse | first edge to last, both outputs | 47.2 (tt) | 47.2 | 47.8 (slow) | at least 45 (project) | % of period | extracted | A |
| Lowest output high level | | 1.097 (slow) | 1.226 | 1.338 (fast) | at least 0.9 VDD (project) | V | extracted | A |
| Smallest tank swing while tuned | every code and VTUNE, differential peak to peak | 522 (slow) | 572 | 622 (fast) | at least 200 (project) | mV | extracted | A |
| EN to READY | EN 1 ns after a REFCLK edge | 149.2 (fast) | 149.3 | 149.3 (slow) | at most 250 | ns | extracted | A |
| EN to READY, weakest case | code 7, VTUNE 0.1 V, EN 24 ns after a REFCLK edge | 151.2 (fast) | 151.3 | 176.3 (slow) | at most 250 | ns | extracted | A |
| Amplitude at READY | % of settled | 98.7 (slow) | 99.0 | 99.7 (fast) | at least 90 | % | extracted | A |
| Amplitude at READY, weakest case | as above, code 7 | 99.0 (slow) | 99.2 | 100.0 (fast) | at least 90 | % | extracted | A |
| Tail current 30 ns after EN | | 1.33 (slow) | 1.57 | 1.64 (fast) | | mA | extracted | A |
| Start-up swing over mismatch | slow only, code 7, VTUNE 0.1 V, 150 ns after WAKE, 30 samples | 491.7 | 514.7 (mean) | 556.6 | at least 400 | mV | extracted | A |
| Sleep current | EN low, REFCLK running, into VDD, IBIAS and VBIAS | 0.0022 (slow) | 0.033 | 1.485 (fast) | at most 2 | uA | extracted | A |
| Largest device voltage, wake to sleep | any terminal pair of a core or tail device | 1.292 (slow) | 1.416 | 1.546 (fast) | at most 1.6 (project) | V | extracted | A |
| Largest device voltage, over tune | every code and VTUNE | 1.273 (slow) | 1.412 | 1.551 (fast) | at most 1.6 (project) | V | extracted | A |
| Buffer self-bias loop phase margin | | 73.9 (tt) | 73.9 | 79.8 (fast) | at least 60 | deg | schematic | A |
| Model agreement | largest frequency error of the model over codes 0 to 7, VTUNE 0.6 V | 0.099 (fast) | 0.180 | 0.219 (slow) | at most 0.5 | % | model against extracted | A |
| Model band | codes 0 to 7, VTUNE 0.1 to 1.1 V | 2.3369 to 2.7875 (fast) | 2.2591 to 2.6798 | 2.1829 to 2.5813 (slow) | 2.400 to 2.4835 inside (project) | GHz | model | A |

The model (the note on the Verilog-A model) takes its parameters from block runs at the same corner,
and its frequency is compared with the transistors' at every code at VTUNE 0.6 V in the same bench.

Limits marked "project" are the project's own, which the specification does not set, and the rest are
the specification's. Supply power
is held to the specification at tt only, and the slow and fast figures are what the same testbench
printed there. The phase-noise figure is an estimate from the impulse sensitivity function and `.noise`
at bias points across the cycle, because ngspice has no periodic noise analysis (the note on the
phase-noise estimate).

## Tuning

The bank moves the frequency in seven steps of 1.1 to 1.3% at tt (VTUNE 0.6 V), largest between
codes 0 and 1, and every code's tune range overlaps the next one's by at least 5.8% at every corner.
The fine-tune slope is far from constant. The varactor's C-V step sits near the middle of the tune
range, so the slope at 0.6 V is three to four times the mean slope over the whole range at tt and slow,
and about twice at fast, where the step moves up the range.

![Tuning curves per code](img/tuning_curves.png)

The curves above are the model's, at 50 mV steps of VTUNE, from `make curves` on commit 0c57e1b
(the same model and bench as run A). The model is checked against the transistors at mid tune only.

Frequencies from the tune testbench at tt, and the mean slope (f(1.1 V) - f(0.1 V)) / 1 V at each
corner (run A):

| Code | f at 0.1 V (GHz) | f at 0.6 V (GHz) | f at 1.1 V (GHz) | Mean slope tt (MHz/V) | Mean slope slow (MHz/V) | Mean slope fast (MHz/V) |
|---|---|---|---|---|---|---|
| 0 | 2.4463 | 2.5315 | 2.6639 | 218 | 198 | 240 |
| 1 | 2.4170 | 2.4981 | 2.6265 | 210 | 191 | 231 |
| 2 | 2.3888 | 2.4661 | 2.5907 | 202 | 183 | 223 |
| 3 | 2.3615 | 2.4352 | 2.5562 | 195 | 177 | 216 |
| 4 | 2.3353 | 2.4057 | 2.5233 | 188 | 170 | 209 |
| 5 | 2.3099 | 2.3773 | 2.4916 | 182 | 164 | 202 |
| 6 | 2.2854 | 2.3499 | 2.4611 | 176 | 159 | 196 |
| 7 | 2.2616 | 2.3234 | 2.4317 | 170 | 153 | 190 |

Slope at mid tune (MHz/V, run A). The tune testbench reads it from 0.55 to 0.65 V, and the
phase-noise testbench from 0.58 to 0.62 V with its own start-up and settling:

| Corner | Code 0, tune bench | Code 7, tune bench | Code 0, pnoise bench | Code 7, pnoise bench |
|---|---|---|---|---|
| tt | 700 | 570 | 727 | 598 |
| slow | 681 | 609 | 694 | 627 |
| fast | 454 | 322 | 443 | 307 |

A PLL built around the macro therefore sees a loop gain at mid tune of up to four times its mean
over the range, and the mid-tune slope differs by up to a factor of 1.9 between corners (code 7, slow
against fast). At fast the slope is steepest above 0.6 V (377 MHz/V from 0.6 to 1.1 V at code 0
against 103 MHz/V below it), and at slow below 0.6 V (259 against 137 MHz/V).

### Response to a VTUNE step

VTUNE drives the varactors' source and drain directly, while their gates hang on the 5 pF coupling caps
and return to VBIAS through 1.2 MOhm. A step on VTUNE therefore acts in two parts. Most of it appears
across the varactor at once, and the part that the varactor couples onto its own gate follows with the
time constant of the gate resistor and the coupling cap. By the schematic values (varactor 0.17 to
1.0 pF against 5 pF) the immediate part is 83 to 97% of the final frequency change. This split is
arithmetic on the schematic and was not taken from a run.

The slow part is the one that the design review (row 17, a development deck at tt) saw after READY,
when the varactor gates relaxed through their 1.2 MOhm resistors and the frequency fell by 3.5 MHz
with 7.9 us. The resistor times the coupling cap and varactor (about 5.6 pF) gives 6.7 us. A PLL
therefore sees a pole and a zero near 20 to 24 kHz, close together. The step response of VTUNE itself
is not characterised yet, because no testbench steps VTUNE while the macro runs.

## Frequency pushing

**Tail current.** The phase-noise testbench injects 20 uA into TAIL, which takes the same current off
the pair, and reads the frequency against the run without it (run A, VTUNE 0.6 V). The frequency
falls when the pair's current falls:

| Corner | Code 0 (MHz per mA of tail current) | Code 7 (MHz per mA of tail current) |
|---|---|---|
| tt | 38.4 | 31.3 |
| slow | 11.0 | 11.2 |
| fast | 32.1 | 21.5 |

The tail runs at about 1.6 mA, so a 1% change of IBIAS moves the carrier by about 0.6 MHz at tt,
code 0. This is why the tail mirror's gate is filtered to about 16 kHz.

**VBIAS.** VBIAS biases the varactor gates as well as the pair gates, so a change of VBIAS acts like an
opposite change of VTUNE. From the same testbench's 20 mV steps, df/dVBIAS at 0.6 V is -686 (tt), -647
(slow) and -431 MHz/V (fast) at code 0, and -568, -587 and -306 MHz/V at code 7. The pair gates alone
contribute +41, +46 and +12 MHz/V at code 0. VBIAS must therefore be as quiet as VTUNE and may not
drift during a packet.

**Supply.** The crossings record (run C) ran the tune testbench at ss, 85 C with wcs passives at 1.08
and 1.32 V. The lowest frequency (code 7, VTUNE 0.1 V) moved from 2.1865 to 2.1925 GHz and the highest
(code 0, VTUNE 1.1 V) from 2.5680 to 2.5760 GHz, which is about +25 and +33 MHz/V. These are DC figures,
with the varactor gates held at VBIAS through 1.2 MOhm. Above about 24 kHz the gates follow VDD, through
the inductor's centre tap and their coupling caps, so supply noise at 1 MHz offset moves the frequency
nearly as strongly as an opposite change of VTUNE. VDD must therefore be as quiet as VTUNE. Supply
pushing at tt, at mid tune and above 24 kHz is not characterised yet.

## Phase noise

The estimate at 1 MHz offset is the sum of four groups of sources, each weighted by the impulse
sensitivity function (ISF) of the net where it acts. At tt the bias group dominates. Most of it is the
thermal noise of the 1 kOhm source that the testbench puts on VTUNE, which the steep mid-tune slope
turns into frequency noise (-113.6 dBc/Hz by itself at code 0). A driver on VTUNE that is noisier
than a 1 kOhm resistor (4 nV per root Hz) raises the figure outside the PLL's loop bandwidth by the
same ratio. Supply noise is not in the estimate (see the supply paragraph under frequency pushing).

![Phase-noise parts at tt](img/pnoise_parts.png)

| Corner | Code | Total | Pair | Tail | Tank | Bias | Frequency (GHz) | Differential peak (V) |
|---|---|---|---|---|---|---|---|---|
| tt | 0 | -110.44 | -121.62 | -115.79 | -121.65 | -112.98 | 2.5308 | 0.385 |
| tt | 7 | -111.66 | -120.75 | -117.47 | -120.83 | -114.72 | 2.3228 | 0.309 |
| slow | 0 | -112.96 | -123.03 | -124.78 | -123.82 | -114.18 | 2.5032 | 0.368 |
| slow | 7 | -113.29 | -121.71 | -124.73 | -122.43 | -115.08 | 2.2872 | 0.291 |
| fast | 0 | -112.43 | -121.37 | -116.81 | -121.57 | -116.58 | 2.5774 | 0.397 |
| fast | 7 | -114.33 | -120.70 | -119.97 | -121.00 | -119.82 | 2.3835 | 0.326 |

The parts are in dBc/Hz at 1 MHz, at VTUNE 0.6 V, extracted core, run A (pnoise.json of each corner).

![ISF of the kicked nets at tt](img/isf.png)

The ISF is taken from charge kicks at 16 phases of the cycle, counted from the rising zero crossing of
v(TANKP, TANKN). The tank nodes show close to the cosine of an ideal LC tank, about half of it on each side.
The tail node and the source of the tail cascode see the cycle twice, as expected for a common node of
a differential pair, and their mean is not zero, which is how the tail's low-frequency noise reaches
the phase. The ISF's linearity check (kicks twice as large on TANKP, code 0) moved it by 1.6% at tt.

## Power by block

The top testbench splits the supply power after READY into the tail current, which flows from VDD
through the inductor and the pair, the two buffers (the current through each buffer's two supply
headers) and the rest. Code 4, VTUNE 0.6 V, run A:

| Block | tt (mW) | slow (mW) | fast (mW) |
|---|---|---|---|
| pair and tail | 1.91 | 1.64 | 2.15 |
| two buffers | 2.11 | 1.41 | 2.95 |
| detector, sequencer, tail switches and retiming | 0.39 | 0.29 | 0.52 |
| whole macro from VDD | 4.41 | 3.34 | 5.62 |

The buffers take about half of the power, more than the oscillator itself at tt and fast. The IBIAS
reference (100 uA) comes from the bench's own supply and is not in these figures.

## Wake and sleep

![Wake and sleep at tt](img/wake.png)

The plot shows one wake, run and sleep of the whole macro at tt, code 4 (run A, the file
wake_waveform.txt that the top testbench writes, one point every 2 ns). The tank envelope is the peak
of the differential tank voltage in each 2 ns window.

| Event | Time after EN rises (ns) | Note |
|---|---|---|
| EN rises | 0 | at 51.5 ns, 1 ns after a REFCLK rising edge |
| tail at 1.57 mA | 30 | the boost and bypass phases of SETTLE charge the mirror gate |
| detector hold crosses the reference | 30.1 | |
| TRIP rises | 38.5 | on a falling CLKD edge |
| READY rises, SETTLE falls | 149.3 | four rising REFCLK edges after the edge that registered TRIP |
| amplitude at READY | | 99.0% of its settled value (0.335 V against 0.339 V peak, differential) |
| EN falls | 328.5 | READY, WAKE and CLKD fall within a gate delay |
| supply current below 2 uA | 373.5 | 45 ns after EN falls, in windows of one REFCLK period |

READY follows TRIP by a whole number of REFCLK cycles, so EN to READY moves in steps of the REFCLK
period with the phase of EN against REFCLK and with the time the detector takes to trip. The EN-phase
sweep at slow gave 149.3 to 176.3 ns over seven phases at codes 4 and 7 (the records note, on commit
8956199). READY needs TRIP registered on four rising edges in a row and rises on the next one, so a
TRIP that drops before READY restarts the count.

Sleep entry is slower at fast. After EN falls the supply current there relaxes from 3.0 uA to 1.9 uA
over about 200 ns, and it stays below 2 uA from 175 ns after EN falls (run A, in windows of one REFCLK
period), against 45 ns at tt and slow. The steady sleep current there is 1.485 uA (sleep testbench,
run A).

## Start-up over mismatch

The startup testbench runs the core, tail, inductor, buffers and detector with mismatch at slow
(ss, 1.08 V, -40 C, wcs passives) at code 7 and VTUNE 0.1 V, where the settled amplitude is smallest,
with 30 fixed seeds (run A). WAKE rises at 2 ns, and the comparator is clocked at its earliest phase.
Every sample started:

| Figure, 30 samples | Smallest | Mean | Largest |
|---|---|---|---|
| differential swing 140 to 150 ns after WAKE, peak to peak (mV) | 491.7 | 514.7 | 556.6 |
| detector margin at the settled swing, hold minus reference (mV) | 33.0 | | 42.9 |
| margin before 40% of the settled swing, reference minus hold (mV) | 7.2 | | 13.3 |

The standard deviation of the swing was 14.3 mV. TRIP was held 140 to 150 ns after WAKE in every sample
and never rose before the swing reached 40% of its settled peak. The same held in five samples each at
slow and 85 C, at slow with 1.32 V and 85 C, and at fast. The margins leave out the comparator's own
offset (about 1.7 mV sigma, the buffer and detector note).

## Known limitations

The first four cases stand open in signoff/pending.

- At slow, code 7, with EN 21 ns after a REFCLK edge, the first OUTN pulse was 21.8% of the period and
  peaked at 0.76 V, because the buffer's retiming flip-flop met READY's slow edge (EN-phase sweep,
  records note, commit 8956199). A divider clocked from OUTP or OUTN should ignore the first pulse
  after READY.
- At ss, 1.08 V, -40 C with bcs passives the outputs ran at 71.8% duty (run C, and its rerun of the
  top testbench on commit a0793e7). The other eight crossings gave 47.2 to 49.6%.
- The frequency still falls by about 1.1 MHz in the first microsecond after READY at tt, because the
  varactor gate bypass holds the gates about 7.6 mV below VBIAS during SETTLE (the note on wake,
  settle and sleep entry, a development deck).
- The stretch goal of -115 dBc/Hz at tt is missed by 4.6 dB.
- A first wake within several varactor gate time constants (6.7 us) of a fast supply ramp reaches READY
  with the frequency off by far more than the drift above, because the ramp couples the varactor gates
  above VBIAS and the bypass does not bring them back by READY (the note on wake, settle and sleep
  entry). Hold EN low for several of those time constants after the supply is up to avoid it.

## Not characterised

| Figure | Reason |
|---|---|
| VTUNE step response | no testbench steps VTUNE while the macro runs, so only the gate time constant is known |
| supply pushing at tt, at mid tune and above 24 kHz | no run varies the supply at tt or while the macro runs, and the crossings give two DC points at ss, 85 C |
| drift after READY in a sign-off run | the testbench that prints it is not built |
| phase noise at offsets other than 1 MHz | the estimate is taken at 1 MHz only |
| output impedance needed from the IBIAS source | the benches use one kit PMOS mirror and do not vary it |

## Runs

| Run | Command | Commit, date | Netlist |
|---|---|---|---|
| A | the clean-clone run of `.ci/run` (`signoff run` on both configurations, tt, slow and fast), started 2026-12-26 00:14 UTC | 713dcdd, 2026-12-26 | core extracted, other blocks schematic |
| C | `make crossings RECORD_JOBS=3` (the records note) | 8956199, 2026-12-25 | core extracted, other blocks schematic |

The plots are drawn by tools/plots.py (`make plots`) from the run folders, never by hand:

```
make plots RUN=<spec folder of run A> NOTE="clean-clone CI run on commit 713dcdd"
```

The ISF and phase-noise plots read pnoise/tt/pnoise.json of run A, and the wake plot reads
top/tt/wake_waveform.txt of run A.
