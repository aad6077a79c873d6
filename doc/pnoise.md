# Phase-noise estimate from the ISF

ngspice has no periodic noise analysis, so Lirano's phase noise at 1 MHz offset is an estimate. The
bench takes the oscillator's impulse sensitivity function (ISF) from charge kicks in transient, takes the
noise of each device from `.noise` at bias points across the cycle, and adds the two up as in the
linear time-variant model of Hajimiri and Lee. The method follows the master's dissertation "Phase
noise analysis of MOS oscillators based on the inversion level of the transistors" (P. C. de Lacerda,
Federal University of Parana, 2016), sections 2.3.1 (ISF), 2.3.2 (noise modulating function) and
2.3.3 (phase-noise calculation). The bench is `tools/pnoise.py`. signoff runs it once per corner as
the command bench `pnoise`, and it prints `pn_1mhz_dbc`, the worse of bank codes 0 and 7 at VTUNE 0.6 V.

## Testbench

The testbench holds lirano_core, lirano_ind and lirano_tail from the netlist that signoff passes, with
both output buffers running (50 fF on each output) and the detector between decisions as the tank's
load. Every pin is driven the way the other benches drive it:

| Pin | Drive |
|---|---|
| VDD | {vdd} |
| WAKE | {vdd} through 1 kOhm |
| SETTLE | {vdd} through 1 kOhm, falling to 0 at 15 ns with a 100 ps edge |
| IBIAS | 100 uA from a kit PMOS mirror (sg13_lv_pmos, junction areas given) |
| VBIAS | 1.0 V through 10 kOhm |
| VTUNE | 0.6 V through 1 kOhm |
| B2, B1, B0 | {vdd} or 0 through 1 kOhm |

A symmetric circuit in ngspice starts only from round-off, so a 100 ps triangular current pulse of
0.3 pC goes into TANKP at 5 ns. It starts the tank at about 80% of its settled swing, and 10 ns later
the envelope and the frequency have settled (a 40 uV seed, which the bench used before, left the tank
growing until about 45 ns). In the reference decks of the CI run on commit 9f9d3cd, run again and read in 5 ns
windows, the envelope was within 0.2% of its final value and the frequency within 0.003% from 15 ns
on at tt, code 0 and at slow, code 7. What the runs share is the settled oscillation, not its start.

Every transient integrates by the trapezoidal rule with steps of at most T/80 and a relative
tolerance of 1e-3. Gear's rule at the same step, which the bench used before, gave the same total
within 0.01 dB but a linearity check of 5.5% and phase drifts of up to 6.4% (CI run on commit 8e02270),
and the trapezoidal rule at T/40 gave 32% and 14% (dev run at tt), so the step stays at T/80.

## Steps for each code

1. An unkicked transient of 28 ns plus the kick train. The envelope must have settled at 28 ns (the
   amplitude of 21.5 to 28 ns differs by less than 1% from that of 15 to 21.5 ns and from that of the
   last 6.5 ns of the run), otherwise the bench fails. The period T comes from the zero crossings of
   v(TANKP, TANKN) between 15 and 28 ns. Until commit a546150 the settling took 40 ns and the reading
   20 ns; the estimate at tt moved from -110.47 to -110.45 dBc/Hz, each group by at most 0.06 dB, and
   the ngspice CPU time fell from 2328 s (CI run on 9f9d3cd, eight cores busy) to 1383 s (dev run,
   five busy).
2. One transient for each kicked net with 16 charge kicks. Kick k lands at phase k/16 of the cycle,
   counted from a rising zero crossing of v(TANKP, TANKN), and 12 periods after the previous kick. The
   run ends 1.25 kick spacings after the last kick.
   Each kick is a 10 ps triangle of 0.4% of the tank's q_max. Its phase step is the change in the
   phase of v(TANKP, TANKN) against the unkicked run, read from interpolated rising and falling zero
   crossings over 2 ns that end half a period before the next kick. The kicked nets are TANKP, TANKN,
   TAIL and every net of lirano_tail that a MOS channel joins to TAIL (xtail.z, the source of the tail
   cascode). Internal nets are reached with a current source on the flattened node name (for example
   `ikick 0 xtail.z`), which is fine for a measurement. The pair gates (xcore.gp, xcore.gn) can be
   kicked as well (`KICK_PAIR_GATES` in `tools/isf/bench.py`). Only the gate rppd use their ISF, and a
   tt run with the gates kicked put those two resistors at -140.6 dBc/Hz each, 30 dB below the total,
   so the default leaves them out and saves two runs a code.
3. One short transient for each kicked net, with a static +20 uA injected into it. Its frequency
   against the unkicked run of step 1, read over the same window, gives the mean of that net's ISF
   (see below). A 2 uA step, which the bench used before, moved the frequency by less than two runs
   can differ in their settling. Until commit 6a76ff4 a second run at -20 uA made it a central
   difference; the one-sided slope read 0.7% above it on TAIL and xtail.z and 11 and 14% off on TANKP
   and TANKN, whose means are about 1/1700 of the tail's (dev run at tt, code 0, 2026-12-25). With
   it the estimate at fast read -112.43 dBc/Hz against -112.44 in the CI run on commit 9f9d3cd, each
   group within 0.1 dB, and the ngspice CPU time was 1234 s (`signoff sim` at fast, five cores busy).
4. Four short transients with VTUNE and VBIAS stepped by +-20 mV give the frequency sensitivities.
5. One `.noise` deck holds each noise source alone, biased by DC sources at its terminal voltages at
   each of the 16 phases (read from the unkicked run), together with the testbench at its operating
   point for the bias-network noise.

Both codes run the same steps. Never more than three ngspice processes run at once, each on one thread.

## ISF

For a kick of charge dq at phase x that moves the phase by dphi, the tool keeps h(x) = dphi/dq in rad/C,
because that is what the noise sum needs. The normalised ISF is Gamma(x) = q_max h(x). Every net's
Gamma is normalised to the same q_max, that of one tank side, q_max = C A, with C = 1/(w0^2 L) for the
1.0 nH half of lirano_ind and A half the differential peak amplitude. A positive h means that added
charge advances the phase. For an ideal LC tank with v = A sin(w0 t), Gamma(x) = cos(x) when x is
counted from the rising zero crossing, and a kick on one side of a differential tank gives half of
that.

A kick's slow tail (the amplitude recovering and the gate bias settling through its rppd) outlasts
the kick spacing. The tail only moves the mean of h, and at 1 MHz offset a noise current looks
static, so the tool replaces the mean of the kicked h by 2 pi df/dI from the static injection of step 3. On
a test circuit, kicks 40 periods apart gave the same totals as kicks 20 periods apart within 0.05 dB,
and on the macro at tt kicks 12 and 16 periods apart gave totals within 0.01 dB (dev runs, 2026-12-25).
The bench prints, on stderr, how far the phase still drifts within each reading window. The
linearity is checked once per corner on TANKP of code 0 with kicks twice as large, and the bench
prints the largest change of h as `isf_linearity_pct`.

## Noise sources

| Group | Sources | Noise |
|---|---|---|
| pair | MOS of lirano_core between a tank node and TAIL | drain current noise from `.noise` at 16 bias points |
| tail | MOS of lirano_tail with a channel on a kicked net | as the pair, plus the noise of its gate net |
| tank | series resistance of lirano_ind | short-circuit current noise at TANKP and TANKN at f0 |
| bias | rppd on a kicked net, and VBIAS and VTUNE noise through the frequency sensitivity | see below |

Each MOS is placed alone with its w, l, ng and junction areas from the netlist. A 0 V source in its
drain feeds a current-controlled voltage source of 1 Ohm, whose `.noise` output is the drain current
noise. The tool reads it at 1, 10, 100 MHz and 1 GHz and fits S(f) = S_white + K_f/f with relative weights,
so S_flicker(f_m) = K_f/f_m. A device between nets a and b sees h_ab = h_a - h_b, with h = 0 on VDD and
ground. The kit's rppd makes thermal noise in `.noise` (a 10 kOhm rppd read 4kT/R within 1% at tt), so the tool
uses its own figure. Every run checks one rppd of lirano_core against 4kT/R and fails outside a factor
of 2, because the bias-network probe below depends on it. A kicked resistor that reads below half of
4kT/R is given 4kT/R, and the bench says so. The noise current of lirano_ind is measured at f0 with both tank nodes held, so the series
1.28 Ohm appears as its Norton current 4kT R/(w0 L)^2 (368 Ohm differential at Q 12).

## Phase-noise sum

For each source,

    L_i = [ mean_x( h_ab(x)^2 S_white(x) ) + ( mean_x( h_ab(x) sqrt(S_flicker(x, f_m)) ) )^2 ] / (2 w_m^2)

with w_m = 2 pi f_m, f_m = 1 MHz and S in A^2/Hz, single-sided. The white part is mean(Gamma_eff^2),
where the noise modulating function of section 2.3.2 is folded into S_white(x). The flicker part is
one slow process whose strength follows the waveform, so its weight is the square of the mean of the
effective ISF. With a constant S this is Hajimiri and Lee's L = Gamma_rms^2 S / (2 q_max^2 w_m^2) for
the 1/f^2 part and c0^2 S / (8 q_max^2 w_m^2) (with c0 = 2 mean(Gamma)) for the flicker part. The
dissertation's equations (2.38) and (2.40) divide by 4 w_m^2 instead of 2 w_m^2, and its equation
(2.41) writes the flicker part with the mean of Gamma over 8 w_m^2, which is 6 dB below its own
equation (2.39). The tool keeps Hajimiri and Lee's factors, because a direct derivation gives them. Phase
noise from a white current i into a node with h(x) has d(phi)/dt = h i, whose low-frequency density is
mean(h^2) S, so S_phi = mean(h^2) S / w_m^2 and L = S_phi / 2. The tests check the sum against
Hajimiri and Lee's formula and an ideal tank against kT / (R C^2 A^2 w_m^2).

## Bias noise through the frequency sensitivity

Slow noise at the varactor gates, at VTUNE and at the pair gates moves the frequency directly, which
the kicks of step 2 do not see. From the steps of step 4,

- K_tune = df/dVTUNE,
- K_vg = -K_tune for the varactor gates (xcore.vgp, xcore.vgn), since the varactor follows gate minus VTUNE,
- K_pg = df/dVBIAS - K_vg for the pair gates (xcore.gp, xcore.gn), which also carries whatever else
  VBIAS biases (the off bank nodes).

A noise voltage on one gate moves the frequency half as much as a common one, so the testbench's
`.noise` reads one probe, a B source with v = K_tune v(vtune) + K_vg (v(vgp) + v(vgn))/2 + K_pg (v(gp) +
v(gn))/2. The probe only reads, so it adds no noise, and it keeps the correlation of sources that reach
several gates (the 10 kOhm VBIAS resistor, for one). With S_f its density in Hz^2/Hz at 1 MHz,
L = S_f / (2 f_m^2). The rppd terms of the ISF sum use h with its mean removed, because their slow part
is already in this probe.

Tail devices take their gate-net noise in the same way. The gate voltage noise S_vg at 1 MHz from the
testbench's `.noise` enters as a drain current gm(x) v_g, slow against the carrier, so it adds
(mean_x(h_ab(x) gm(x)))^2 S_vg / (2 w_m^2). gm(x) is the gain of the device's own `.noise` deck.

## Output

| Figure | Meaning |
|---|---|
| pn_1mhz_dbc | worse of pn_code0_dbc and pn_code7_dbc (dBc/Hz at 1 MHz) |
| pn_code0_dbc, pn_code7_dbc | total for each code |
| pn_codeN_pair_dbc, _tail_dbc, _tank_dbc, _bias_dbc | groups of the table above |
| f_code0_ghz, f_code7_ghz | oscillation frequency of the unkicked run |
| isf_linearity_pct | change of h on TANKP, code 0, with kicks twice as large |

The JSON also splits the bias group into the VTUNE pin, the varactor gates and the pair gates. These
parts are correlated, so they do not add up to the group.

In the clean-clone CI run on commit a0793e7 one corner took 2208 to 2458 s of ngspice CPU time (fast and
slow) and 27 to 30 minutes on two workers, the longest bench of that run; on commit b62ef0d, with three
workers, 2246 to 2480 s and 25 to 26 minutes; on commit f572a76, with 28 ns of settling and one
injected run a net, 1576 to 1760 s and 18 to 19 minutes.
The bench also writes `pnoise.json` in its work folder with every h, Gamma, sensitivity and source.
It exits non-zero, and prints no figure, when a run fails, a file or node is missing, a number does
not parse, the oscillation has not settled or a figure cannot be formed.

## Limits of the estimate

- The bank switches and varactor channels are not kicked, so their channel noise is left out. Their
  loss is in the tank, but their noise has not been estimated.
- Noise at the tail gate net is taken at 1 MHz only. Its part near 2 f0 is filtered by the gate
  low-pass and left out.
- Bias points come from the schematic or extracted netlist that signoff passes. Whichever it is,
  the figure is an estimate, not a periodic noise analysis.
