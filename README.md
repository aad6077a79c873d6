# Lirano

Lirano is a 2.4 GHz differential enhanced-swing Colpitts (ESCO) LC oscillator hard macro on IHP SG13G2,
the local oscillator of a low-power radio. It covers 2.400 to 2.4835 GHz with a 3-bit capacitor bank and
a fine-tune pin, and its main figure is phase noise at 1 MHz offset. While EN is low it sleeps with READY
and both outputs low and the tail and detector off. When EN rises it wakes, watches its own amplitude and
raises READY once the swing has settled.

The pair is two sg13_lv NMOS devices on a cascoded tail. Each gate is driven from the opposite drain
through a cap_cmim divider and biased from VBIAS through rppd resistors. The pair's inversion level was
picked from gm/ID tables of sg13_lv and checked with the ISF phase-noise estimate at three current
densities, where 2.5 uA/um gave the best estimate and the largest loop gain at the weakest corner (the
notes "Inversion level of the pair" and "Phase-noise estimate from the ISF" in doc/).

The core (pair, dividers, bank, varactors and their bias) is drawn by layout/lirano_core.py from the
kit's PCells and signed off alone in signoff/lirano_core.toml (DRC, LVS, extraction and an oscillation
check). Every bench of the macro simulates its extracted netlist. The tail, buffers, detector and
sequencer are not drawn yet and are simulated as schematics with estimated wire loads.

```
          VDD (centre tap)
      lirano_ind  2 x 1.0 nH, Q 12
   TANKP ------------------------- TANKN
     |  bank (B2:B0)   Cc-varactor-Cc (VTUNE)  |
     +--C1--> gate N           gate P <--C1----+        lirano_core
   M1 gate --C2-- VSS        M2 gate --C2-- VSS
   M1, M2 sources ---- TAIL ---- lirano_tail (IBIAS, WAKE, SETTLE)
   TANKP/N --> lirano_det (CLKD) --> TRIP --> lirano_seq (REFCLK, EN) --> WAKE, SETTLE, READY, CLKD
   TANKP/N --> lirano_buf x 2 --> OUTP, OUTN (held low until READY, enable retimed to each output)
```

## Ports

| Pin | Dir | Level | Use |
|---|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V | one supply for every block |
| EN | in | CMOS | high wakes the macro, low puts it to sleep at once. Must be low at least once after VDD is up, since EN low is the sequencer's only reset |
| REFCLK | in | CMOS, 40 MHz | clocks the comparator and the sequencer, gated by EN at the input |
| B2, B1, B0 | in | CMOS | bank code 4 B2 + 2 B1 + B0, code 0 is the highest frequency |
| VTUNE | in | 0.1 to 1.1 V | fine tune, a higher voltage gives a higher frequency |
| VBIAS | in | 1.0 V | pair and varactor gate bias, through rppd resistors |
| IBIAS | in | 100 uA sunk | tail reference, blocked in sleep |
| OUTP, OUTN | out | CMOS into 50 fF | buffered tank phases, low while READY is low |
| READY | out | CMOS | high once the amplitude is within 90% of its final value, low in sleep |

## Results

The last clean-clone run of `.ci/run` (commit 0af1fe5, 2026-12-26, started 13:57 UTC, empty HOME, the
machine otherwise idle) passed: SIGNOFF PASS lirano_core (drc, lvs, pex, core_oscillates and the layout
fault) and SIGNOFF PASS lirano, 39 of 39 spec items met (the stretch goal is reported, not judged) and
the three planted faults caught (tail sleep switch, inductor value, ready count). Only SIGNOFF PASS is
signed off. CI wall time 1679 s and 199 CPU-minutes on 8 cores (197.7 user, 1.1 system), inside the 30
minutes and 200 CPU-minutes that CI aims at by one CPU-minute. ci_time stays in signoff/pending, since
one run cannot show so small a margin to hold and a 2-core machine needs about 100 of CI's 120 minutes
for that CPU time. Every figure in the table below
equals that of the clean-clone run on commit 713dcdd, which the datasheet names as its run A.

The core is simulated as drawn: Magic's extraction with each device's fingers merged into the kit's
multi-finger form (`make pex`, doc/core_layout.md). Inductor, tail, buffers, detector and sequencer are
schematics with estimated wire loads, which is why signoff's status reads "on the schematic". Every
bench integrates by the trapezoidal rule (its step check is in doc/records.md). Figures of that run, at
tt, slow and fast:

| Row | Limit | tt | slow | fast |
|---|---|---|---|---|
| core_oscillates, swing at 150 ns (mV) | at least 400 | 671.5 | 634.5 | 704.4 |
| band_low, lowest frequency (GHz) | at most 2.4 | 2.2616 | 2.1864 | 2.3463 |
| band_high, highest frequency (GHz) | at least 2.4835 | 2.6639 | 2.5725 | 2.7671 |
| band_no_gap, smallest code overlap (%) | at least 0 | 6.40 | 5.85 | 7.02 |
| code_step (%) | at most 2 | 1.34 | 1.40 | 1.21 |
| fine_tune (%) | at least 2.5 | 7.32 | 6.70 | 7.96 |
| phase_noise, ISF estimate at 1 MHz (dBc/Hz) | at most -108 | -110.44 | -112.96 | -112.43 |
| phase_noise_stretch (dBc/Hz) | at most -115 (goal) | -110.44 (missed) | | |
| power (mW) | at most 9 | 4.41 | | |
| wake_time, EN to READY (ns) | at most 250 | 149.3 | 149.3 | 149.2 |
| wake_amplitude (%) | at least 90 | 99.0 | 98.7 | 99.7 |
| wake_time_weakest, code 7 (ns) | at most 250 | 151.3 | 176.3 | 151.2 |
| wake_amplitude_weakest (%) | at least 90 | 99.2 | 99.0 | 100.0 |
| startup_mismatch, smallest of 30 samples (mV) | at least 400 | | 491.7 | |
| sleep_current (uA) | at most 2.0 | 0.0329 | 0.0022 | 1.485 |
| buffer_stability, phase margin (deg) | at least 60 | 73.9 | 78.4 | 79.8 |
| stress_top (V) | at most 1.6 | 1.416 | 1.292 | 1.546 |
| stress_tune (V) | at most 1.6 | 1.412 | 1.273 | 1.551 |
| tune_running, smallest swing (mV) | at least 200 | 572.4 | 522.3 | 622.4 |
| out_pulse_min (%) | at least 45 | 47.2 | 47.8 | 47.6 |
| out_peak_min (V) | 90% of VDD | 1.226 | 1.097 | 1.338 |
| function, missed checks | 0 | 0 | 0 | 0 |
| model_agreement, model against transistors (%) | at most 0.5 | 0.180 | 0.219 | 0.099 |
| model_band_low, model's lowest frequency (GHz) | at most 2.4 | | | 2.3369 |
| model_band_high, model's highest frequency (GHz) | at least 2.4835 | | 2.5813 | |
| logic_bench, failed checks | 0 | 0 (no corner) | | |
| logic_reset, X or Z outputs | 0 | 0 (no corner) | | |
| flow_routed, violations | 0 | 0 (no corner) | | |
| flow_slack_slow, flow_slack_fast (ns) | at least 0 | 0.2948, 0.1245 (slow and fast Liberty) | | |

The trip rows held in every sample: trip_weakest and trip_not_early in 30 samples at slow, and in 5
samples each at slow and 85 C, at slow with 1.32 V and 85 C, and at fast. The model figures are the
Verilog-A model's (doc/model.md), the logic and flow figures the sequencer's RTL in Icarus and its
routed layout from the stock OpenROAD flow (doc/sequencer.md). The datasheet (doc/datasheet.md) takes
its figures from the run on commit 713dcdd. Beyond the three corners, the
crossings and EN-phase records (doc/records.md) found an output runt at one EN phase and an output
duty of 71.8% at one crossing; both stand open in signoff/pending.

## Use

| Command | What it does |
|---|---|
| `make` | builds the sequencer views from source and runs `signoff run signoff/lirano.toml` |
| `make test` | what CI runs: the builds, the tests of our own tools, our layout-rule measurement, and `signoff run` on both configurations in signoff/, then prints signoff/pending |
| `make layout` | draws the core into build/gds/lirano_core.gds |
| `make pex` | extracts it (signoff extract, Magic) and merges each device's fingers into build/pex/lirano_core.spice, the netlist that the benches simulate |
| `bash benches/seq_logic.sh` | the sequencer's testbench and reset test in Icarus, as the bench logic runs them |
| `bash flow/seq_flow.sh` | the sequencer through the stock OpenROAD flow into build/flow, then its violations and slack, as the bench flow runs it |
| `make model` | compiles the Verilog-A model models/lirano.va with OpenVAF into build/model/lirano.osdi (doc/model.md) |
| `make curves` | runs the model bench at tt, slow and fast and writes the model's tuning curves to build/curves/ and doc/img/tuning_curves.png |
| `make step-study`, `make crossings`, `make wake-phase`, `make inversion` | the records outside CI, kept in doc/records.md and doc/inversion_level.md |
| `make plots RUN=... TOP_RUN=...` | draws the datasheet's plots into doc/img/ from the pnoise and top run folders (tools/plots.py, matplotlib, which the target installs from PyPI if it is missing) |

One bench at one corner, while designing (the core is simulated extracted once `make build` has run;
`--schematic` takes its schematic instead):

```
make build
signoff sim signoff/lirano.toml tune --corner slow -j 2
signoff sim signoff/lirano.toml startup --corner slow --samples 30 -j 2
signoff sim records/records.toml top --corner ff_1v32_85c_wcs -j 2
```

The project needs the sign-off command `signoff`, installed on this machine. It judges every figure
against the specification's locked limits, and its last line is the verdict. Only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, the list of rows
not met and parts not built yet, which CI prints.

Other tools: ngspice 45 with the kit's OSDI models, Icarus Verilog (d_cosim of the sequencer, its
testbench and reset test), Yosys (the sequencer on the kit's standard cells), OpenROAD-flow-scripts at
`$FLOW_HOME` (the sequencer's layout), KLayout's Python module in `$PYTHON_EXE` (the kit's PCells),
Magic and netgen (through signoff), OpenVAF (the model), and Python 3 with NumPy, pytest and gdstk,
which CI installs from PyPI. `make curves` and `make plots` also need matplotlib (`python3 -m pip
install matplotlib`), which CI does not install. The kit is read from `$PDK_ROOT/ihp-sg13g2`.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | the blocks, one hand-written SPICE subcircuit a file, and the top level lirano.spice |
| layout/ | the script that draws the core from the kit's PCells, and the one that plots it |
| records/ | the configuration and benches of the records outside sign-off |
| rtl/ | the sequencer in SystemVerilog |
| benches/ | ngspice testbenches, the shared top body, bias and seed, the generated device-stress lines, and the sequencer's Icarus testbench, reset test and model of the tank and detector |
| tools/ | the ISF phase-noise bench (pnoise.py, isf/), the finger merge of the extracted core, our layout-rule measurement, the device-stress line generator, the records' drivers, the gm/ID table generator, the standard-cell netlist writer and the datasheet plots |
| flow/ | the Yosys script for the sequencer's transistor view, and its stock OpenROAD flow (seq_flow.sh) with settings, constraints and the script that reads violations and slack |
| signoff/ | the two sign-off configurations (the macro, and the drawn core), the unchanged copies of the locked limits and the pending list |
| tests/ | the tests of our own tools, their cases and the planted faults |
| doc/ | the datasheet, design notes, the design review, design failures, the phase-noise attempts and the plots (img/) |
