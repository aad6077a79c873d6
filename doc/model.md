# Behavioural model of the tank

The model is one Verilog-A module, `lirano` in models/lirano.va, compiled by OpenVAF into
build/model/lirano.osdi (`make model`, part of `make build`). It stands for the core, the inductor and
the tail as the tank sees them, with the buffers and the detector as loads. It is continuous-time
throughout, with no events, so a run of it costs about a tenth of a second where the transistors take
ten to thirty seconds. ngspice loads it with `pre_osdi build/model/lirano.osdi` in the deck's .control
block, and an instance is written with the N prefix:

```
.model tank lirano l_side=1e-9 c_code0=3.45e-12 ...
ntank tankp tankn vtune b2 b1 b0 tank
```

| Port | Direction | Description |
|---|---|---|
| TANKP, TANKN | inout | tank nodes, centred on 0 V in the model (VDD in the macro) |
| VTUNE | input | fine-tune pin, the varactors' channel |
| B2, B1, B0 | input | bank code, read as voltages against half of `v_logic` |

The bank code comes in on three pins rather than as a parameter, so that a deck can drive the model
from the same sources that drive the macro's pins and can change the code within one run. Each pin is weighted by a tanh 50 mV wide about `v_logic`/2, and the
per-code values are blended by those weights. At full logic levels the blend is exactly the value of
that code.

## Equations

Each side has the inductor to a centre tap at ground, a fixed capacitance to ground, and a varactor
behind its coupling capacitor. The pair and every loss outside the inductor sit between the two
tank nodes.

Inductor, per side, with I the current from the tank node to the tap:

    V = l_side dI/dt + r_side I

Fixed capacitance, per side: `c_fixed(code)`, one of `c_code0` to `c_code7`.

Varactor, per side. The coupling capacitor `c_couple` joins the tank node to an inner gate node,
which `r_gate` holds at `v_gate`. The varactor's charge is a function of its gate-to-channel voltage
V = V(gate) - V(VTUNE):

    Q(V) = c_min V + c_slope V^2 / 2 + sum over k of c_step_k / 2 (V + v_width_k ln cosh((V - v_mid_k) / v_width_k))

so that its capacitance is three tanh steps on a sloped floor:

    C(V) = c_min + c_slope V + sum over k of c_step_k (1 + tanh((V - v_mid_k) / v_width_k)) / 2

Pair and losses, with v = V(TANKP) - V(TANKN) and i the current from TANKP to TANKN:

    i = -i_limit tanh(g_pair v / i_limit) + (g_pair - g_code) v + d/dt(c_cubic v^3)

The small-signal conductance is -g_code, the net of the pair's gain and every loss but the inductor's.
At large swing the pair's current limits at `i_limit`, as a tail-fed pair does. Its conductance then
falls as 1/A, which sets the amplitude as the transistors do. `c_cubic`
is the pair's capacitance change with swing, blended between `c_cubic_low` (code 0) and
`c_cubic_high` (code 7) in proportion to the number of bank units on.

## Parameters

Every parameter comes from block runs at the corner that the model is for. The model bench
(`signoff sim signoff/lirano.toml model --corner X`) makes these runs through signoff's header and
netlist, so the core is its extracted netlist. Nothing is carried from one corner to another.

| Parameter | Meaning | Taken from |
|---|---|---|
| l_side, r_side | inductance and series loss per side | lirano_ind alone, AC at 2.44 GHz, differential |
| c_couple | coupling capacitor | the core's TANKP-to-varactor cap_cmim alone, AC at 2.44 GHz |
| r_gate, v_gate | varactor gate bias resistor and gate voltage | the core's gate rppd alone at 1 V; the tank's operating point |
| c_min to v_width3 | varactor C-V | the core's varactor alone, gate ramped from -0.3 to 1.9 V in 2.2 us, channel at 0.6 V |
| c_code0 to c_code7 | fixed capacitance per side | the tank's small-signal admittance at resonance, per code |
| g_code0 to g_code7 | net small-signal conductance | the same admittance |
| g_pair, i_limit | pair gain and current limit | the tank driven at code 0, 0.3 and 0.45 V differential peak |
| c_cubic_low, c_cubic_high | pair capacitance change with swing | the tank driven at code 0 (both levels) and code 7 (0.3 V peak) |
| v_logic | bank pin level | the corner's supply |

The varactor, capacitor and resistor are the device lines that the core netlist gives, instanced
alone. The "tank" is the core, the tail, both buffers and the detector, as in the tune bench. The
small-signal run puts it at its operating point with SETTLE low and VTUNE at 0.6 V and sweeps a
differential AC current from 1.8 to 3.2 GHz. Its admittance less the inductor's, at the frequency
where the whole admittance is real, gives

    c_code = 2 Im(Y) / w - c_couple C(V0) / (c_couple + C(V0)),    g_code = -Re(Y)

where V0 = v_gate - 0.6 V. The model thus has the same small-signal resonance as the transistors.

The small-signal resonance alone lies 1.8% below the oscillation frequency at tt, since the pair's
capacitance and the varactor's mean capacitance both change with the swing. The driven runs supply
that change. The tank without its inductor is driven on each side through 1 ohm by a sine about VDD
at that code's small-signal resonance, and the fundamentals of voltage and current are read over 20
periods from 8.2 ns, about the window in which the frequency is read. The change of conductance from the small-signal value
gives `g_pair` and `i_limit` by the tanh's describing function. The change of capacitance, less the
varactor branch's own change computed from the fitted charge at that swing, gives `c_cubic`.

The C-V fit is weighted four times over 0.1 to 0.7 V, the span that the gate swings over at mid
tune. With two steps the fit at fast cancelled two terms of nearly 1 mF and the model's runs stopped
on a time step too small, so the widths are held to 0.02 to 0.8 V and the levels to twice the largest
measured capacitance.

## Agreement with the transistors

The bench runs the transistors as the tune bench does (kick at 1 ns, 12 periods read from 9 ns, 4 ps
step, reltol 1e-3) at codes 0 to 7 with VTUNE at 0.6 V, and the model in the same way. It prints
`f_err_pct`, the largest |f(model) - f(transistors)| / f(transistors) in %, the frequency of each,
and every parameter. It exits non-zero when a run fails or a figure is missing.

Figures of the model bench at each corner as `make curves` ran it (`signoff sim signoff/lirano.toml
model --corner X -j 1`) on commit 0c57e1b, 2026-12-25, core extracted:

| Corner | f_err_pct | Worst code | Model band (GHz) | Transistor band, tune bench (GHz) | ngspice CPU (s) |
|---|---|---|---|---|---|
| tt | 0.180 | 7 | 2.2591 to 2.6798 | 2.2616 to 2.6639 | 166 |
| slow | 0.219 | 7 | 2.1829 to 2.5813 | 2.1864 to 2.5725 | 247 |
| fast | 0.099 | 7 | 2.3369 to 2.7875 | 2.3463 to 2.7671 | 169 |

The model runs high at every code, by 0.08 to 0.18% at tt. Its swing at mid tune is within 2.2% of
the transistors' at every code and corner.

The transistor band is that of the README's clean-clone run. The model's band is within 0.8% of it.
The varactor's charge is taken at VTUNE 0.6 V, and at the ends of the tune range the model applies the
same Q(V), although the varactor's threshold moves with its channel-to-bulk voltage. The agreement is
only checked at mid tune, as the specification asks.

The project rows model_band_low and model_band_high hold the model's own band, over codes 0 to 7 and
VTUNE 0.1 to 1.1 V, to the specification's 2.400 to 2.4835 GHz. Records too long for the transistors,
such as the tuning curves below, run on the model in place of the macro, so the model must cover the
band on its own. The bottom of the band is judged at fast and the top at slow, where each has least
margin in the tune bench and in the model, so the planted fault below reruns one corner.

## Tuning curves

`make curves` runs the model bench at tt, slow and fast, one at a time, and then the model alone at
every code from VTUNE 0.1 to 1.1 V in 50 mV steps with each corner's parameters
(tools/model_curves.py). The curves go to build/curves/tuning_tt.csv, tuning_slow.csv and
tuning_fast.csv, and tools/plot_curves.py draws them (matplotlib, installed with pip, since python3
here does not carry it).

![Tuning curves of the model](img/tuning_curves.png)

The figure above is from `make curves` on commit 0c57e1b, 2026-12-25, with the parameters of the
three runs in the table above.

## Planted fault

tests/faults/tank_inductance_value.patch enters the tank inductor as 0.9 nH a side instead of 1 nH.
The model takes the inductance from its run of lirano_ind, so its whole band moves up by about 5% and
model_band_low fails at fast, the quickest corner of the bench. The [[fault]] entry names that row. In
the model bench at fast on a patched copy of commit 5e5dad1 the model's bottom was 2.4576 GHz against
2.400 (`signoff sim signoff/lirano.toml model --corner fast -j 2`, 2026-12-25). A 1.1 nH version
failed model_band_high at slow (2.4728 GHz against 2.4835, patched copy of commit 25be956), but the
bench takes half as long again at slow.

The first version of the fault entered 1.2 nH. At tt the model's top was then 2.4650 GHz (patched copy
of commit 6fe55ad), but at slow the transistor run's operating point failed in every method ngspice
has (gmin and source stepping, then the transient fallback stopped on a time step too small at the
READY node), so the bench gave no figure there and the fault could not count as caught. With the
inductor as drawn, one of the four operating points of the deck for codes 0 to 3 at slow also needs
the transient fallback (make curves on commit 0c57e1b), as the tune bench's do. That weakness stands
in signoff/pending.
