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
| EN | in | CMOS | high wakes the macro, low puts it to sleep at once |
| REFCLK | in | CMOS, 40 MHz | clocks the comparator and the sequencer, gated by EN at the input |
| B2, B1, B0 | in | CMOS | bank code 4 B2 + 2 B1 + B0, code 0 is the highest frequency |
| VTUNE | in | 0.1 to 1.1 V | fine tune, a higher voltage gives a higher frequency |
| VBIAS | in | 1.0 V | pair and varactor gate bias, through rppd resistors |
| IBIAS | in | 100 uA sunk | tail reference, blocked in sleep |
| OUTP, OUTN | out | CMOS into 50 fF | buffered tank phases, low while READY is low |
| READY | out | CMOS | high once the amplitude is within 90% of its final value, low in sleep |

## Results

The last clean-clone run of `.ci/run` (commit 9ad1384, 2026-12-25, started 07:04 UTC)
ran while other jobs loaded the machine. The drawn core's configuration passed whole (SIGNOFF PASS
lirano_core: drc, lvs, pex, core_oscillates and the layout fault). In the macro's configuration tune
and top at tt passed their 30-minute time-outs on the extracted core, so that run failed, and the
session ended before the rest of it finished; the time-outs are now 60 and 45 minutes and no run of the
final commit has finished. The figures below are those that run had printed when the session ended,
with the extracted core; every other block is a schematic with estimated wire loads.

| Row | Limit | Figure (corner) | Status in that run |
|---|---|---|---|
| core_oscillates, swing at 150 ns (mV) | at least 400 | 648.8 (tt), 626.7 (slow), 665.0 (fast) | met, extracted |
| phase_noise, ISF estimate at 1 MHz (dBc/Hz) | at most -108 | -109.78 (tt), -107.27 (slow, code 0), -111.08 (fast) | missed at slow, extracted (in signoff/pending) |
| sleep_current (uA) | at most 2.0 | 0.0306 (tt), 0.0003 (slow), 1.473 (fast) | met |
| buffer_stability, phase margin (deg) | at least 60 | 73.9 (tt), 78.4 (slow), 79.8 (fast) | met |
| wake_time, EN to READY (ns) | at most 250 | 174.3 (slow) | met |
| wake_amplitude, at READY (%) | at least 90 | 98.47 (slow) | met |
| stress_top (V) | at most 1.6 | 1.409 (slow) | met |
| out_pulse_min (%) | at least 45 | 48.75 (slow) | met |
| out_peak_min_slow (V) | at least 0.972 | 1.102 (slow) | met |
| function, missed checks | 0 | 0 (slow) | met |
| trip_weakest, trip_not_early | TRIP held, none early | held, none early in the 14 slow samples finished | met so far |
| band, fine tune, stress_tune | as locked | tune timed out at tt, slow and fast | not measured in that run |

The tune figures on the extracted core come from single runs of `signoff sim signoff/lirano.toml tune`
at each corner on 2026-12-25, before the tail's last change: band 2.2555 to 2.6439 GHz at tt, 2.1851 to
2.5609 at slow and 2.3348 to 2.7375 at fast, smallest fine tune 6.63% (slow), largest code step 1.35%
(slow), stress 1.539 V (fast). The model, logic bench, reset test and flow rows have no bench yet and
stand in signoff/pending.

## Use

| Command | What it does |
|---|---|
| `make` | builds the sequencer views from source and runs `signoff run signoff/lirano.toml` |
| `make test` | what CI runs: the builds, the tests of our own tools, our layout-rule measurement, and `signoff run` on both configurations in signoff/, then prints signoff/pending |
| `make layout` | draws the core into build/gds/lirano_core.gds |
| `make pex` | extracts it (signoff extract, Magic) and merges each device's fingers into build/pex/lirano_core.spice, the netlist that the benches simulate |
| `make step-study`, `make crossings`, `make wake-phase`, `make inversion` | the records outside CI, kept in doc/records.md and doc/inversion_level.md |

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

Other tools: ngspice 45 with the kit's OSDI models, Icarus Verilog (d_cosim of the sequencer), Yosys (the
sequencer on the kit's standard cells), KLayout's Python module in `$PYTHON_EXE` (the kit's PCells),
Magic and netgen (through signoff), and Python 3 with NumPy, pytest and gdstk, which CI installs from
PyPI. The kit is read from `$PDK_ROOT/ihp-sg13g2`.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | the blocks, one hand-written SPICE subcircuit a file, and the top level lirano.spice |
| layout/ | the script that draws the core from the kit's PCells, and the one that plots it |
| records/ | the configuration and benches of the records outside sign-off |
| rtl/ | the sequencer in SystemVerilog |
| benches/ | ngspice testbenches, the shared top body, bias and seed, and the generated device-stress lines |
| tools/ | the ISF phase-noise bench (pnoise.py, isf/), our layout-rule measurement, the device-stress line generator, the records' drivers, the gm/ID table generator and the standard-cell netlist writer |
| flow/ | the Yosys script for the sequencer |
| signoff/ | the two sign-off configurations (the macro, and the drawn core), the unchanged copies of the locked limits and the pending list |
| tests/ | the tests of our own tools, their cases and the planted faults |
| doc/ | design notes, the design review, design failures and the phase-noise attempts |
