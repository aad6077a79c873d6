# Wake, settle and sleep entry

The tail current and the bias nodes of the core must reach their running values between EN and READY,
so that a PLL that starts at READY sees a steady frequency. This holds for a wake from sleep. After a fast
supply ramp the varactor gates start above VBIAS, coupled up through their coupling caps, and the bypass
does not bring them back by READY. A first wake within several gate time constants (6.7 us, the 1.2 MOhm
gate resistor times the coupling cap and varactor) of the ramp therefore reaches READY with the frequency
off by far more than the drift described below, and it settles with that time constant. No testbench
ramps the supply. Each starts from an operating point, where the varactor gates already sit at VBIAS.

SETTLE (EN and not READY) drives the settling in two blocks: the tail (lirano_tail) and the varactor
gate bypass of the core (lirano_core).

## Tail during SETTLE

The tail's mirror gate sits behind a 2 MOhm, 5 pF low-pass that keeps the reference's noise away from
the tank. Charged by the 100 uA reference alone, the 5 pF took over 100 ns at slow. Inside the tail,
SETTLE is split by an RC delay (130 kOhm, 0.1 pF) into two phases:

| Phase | Length | What drives the mirror gate |
|---|---|---|
| boost | first 12 ns at tt, 16 ns at slow, 10 ns at fast | five times the reference current, sunk by a cascoded diode five times the reference device |
| bypass | rest of SETTLE | the reference diode itself through the filter bypass, with the filter resistor's joints tied to the gate |
| filtered | after READY | the reference through the 2 MOhm filter |

In the boost phase the gate stops within a few mV of its settled level, since source and sink run at the
reference's current density. The bypass phase trims the remaining offset with a time constant of about
5 ns at tt. The filter resistor is four 500 kOhm pieces whose joints are held at the gate during SETTLE,
because its own body capacitance, charged only from the ends, would otherwise pull the gate for
microseconds after READY. Equal NMOS and PMOS bypass switches with half-size dummies keep the step at
the fall of SETTLE small.

Figures from the tail alone, driven from the bench's IBIAS mirror with its output held at 0.45 V (dev
deck, WAKE and SETTLE through 100 Ohm, SETTLE falling 190 ns after WAKE):

| Corner | 30 ns after WAKE (mA) | At the fall of SETTLE (mA) | 3 us after the fall |
|---|---|---|---|
| slow | 1.499 | 1.517 | +0.36% |
| tt | 1.611 | 1.582 | +0.16% |
| fast | 1.643 | 1.613 | -0.57%, most of it a step at the fall |

With the filter and bypass as they were before, the same deck gave 0.396, 1.116 and 1.407 mA 30 ns
after WAKE, and a dip of 0.5 to 0.9% within a microsecond of the fall of SETTLE.

## Varactor gates and VBIAS

While SETTLE is high two PMOS switches (1u/1u) tie the varactor gates to VBIAS, past their 1.2 MOhm
resistors. The switches sit on nodes that carry most of the tank swing, so they are kept weak: they cost
0.9% of the swing during SETTLE at tt.
Note that a PMOS switch conducts more while the gate swings above VBIAS than below it, so it holds the
gates' mean about 7.6 mV below VBIAS at tt rather than at VBIAS, and the frequency still drifts by about
1.1 MHz in the first microsecond after READY.

Every figure in this note and in the top benches assumes that VBIAS is driven from 1.0 V through
10 kOhm, as in benches/bias.spice. The varactor gates and the pair gates take their charge at wake
through that source, so a source of higher impedance leaves VBIAS and both gate pairs further from their
running values at READY, and the frequency drifts for longer after it.

## Sleep entry

When EN falls, the tail gate, the reference and the buffers are cut within a few ns, but the detector's
followers keep drawing current until their gates have discharged through the bias divider (about 40 ns
time constant, longer with wcs resistors). The top bench prints t_sleep_ns, the end of the last REFCLK-period
window after EN falls in which the mean current into VDD, IBIAS and VBIAS is at or above the
specification's sleep limit of 2 uA, and sleep_reached, which is 0 if that window is the last of the run.
