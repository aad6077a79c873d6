# Lirano

Lirano is a 2.4 GHz differential enhanced-swing Colpitts (ESCO) LC oscillator hard macro on IHP SG13G2,
the local oscillator of a low-power radio. It covers 2.400 to 2.4835 GHz with a 3-bit capacitor bank and
a fine-tune pin, and its main figure is phase noise at 1 MHz offset. While EN is low it sleeps with READY
and both outputs low and the tail and detector off. When EN rises it wakes, watches its own amplitude and
raises READY once the swing has settled.

The pair is two sg13_lv NMOS devices on a cascoded tail. Each gate is driven from the opposite drain
through a cap_cmim divider and biased from VBIAS through rppd resistors. The pair's inversion level was
picked from gm/ID tables of sg13_lv and checked with an ISF phase-noise estimate (doc/inversion_level.md,
doc/pnoise.md).

```
          VDD (centre tap)
      lirano_ind  2 x 1.0 nH, Q 12
   TANKP ------------------------- TANKN
     |  bank (B2:B0)   Cc-varactor-Cc (VTUNE)  |
     +--C1--> gate N           gate P <--C1----+        lirano_core
   M1 gate --C2-- VSS        M2 gate --C2-- VSS
   M1, M2 sources ---- TAIL ---- lirano_tail (IBIAS, WAKE, SETTLE)
   TANKP/N --> lirano_det (CLKD) --> TRIP --> lirano_seq (REFCLK, EN) --> WAKE, SETTLE, READY, CLKD
   TANKP/N --> lirano_buf x 2 --> OUTP, OUTN (held low until READY)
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

RESULTS_TABLE

## Use

| Command | What it does |
|---|---|
| `make` | builds the sequencer views from source and runs `signoff run signoff/lirano.toml` |
| `make test` | what CI runs: the builds, the ISF tool's tests and `signoff run` on every configuration in signoff/, then prints signoff/pending |

The project needs the sign-off command `signoff`, installed on this machine. It judges every figure
against the specification's locked limits, and its last line is the verdict. Only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, the list of rows
not met and parts not built yet, which CI prints.

Other tools: ngspice 45 with the kit's OSDI models, Icarus Verilog (d_cosim of the sequencer), Yosys (the
sequencer on the kit's standard cells) and Python 3 with NumPy and pytest, which CI installs from PyPI.
The kit is read from `$PDK_ROOT/ihp-sg13g2`.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | the blocks, one hand-written SPICE subcircuit a file, and the top level lirano.spice |
| rtl/ | the sequencer in SystemVerilog |
| benches/ | ngspice testbenches and their shared bias and seed |
| tools/ | the ISF phase-noise bench (pnoise.py, isf/), the gm/ID table generator and the standard-cell netlist writer |
| flow/ | the Yosys script for the sequencer |
| signoff/ | the sign-off configuration, the unchanged copies of the locked limits and the pending list |
| tests/ | the ISF tool's tests, their cases and the planted faults |
| doc/ | design notes, the design review, design failures and the phase-noise attempts |
