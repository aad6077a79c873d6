# Design failures and their fixes

Each entry is a failure met while building the first cut, with its cause, the fix and the run that
showed it. Runs named "dev" were single ngspice decks outside the sign-off; their decks are not kept.

## Tail collapses at slow with VBIAS at 0.8 V

At slow (ss, 1.08 V, -40 C) the pair needs about 0.55 V of gate-source voltage, so with its gates at
0.8 V the tail node sat near 0.30 V. The cascoded mirror needs about that much, so both of its devices
were in triode and the tail gave 1.26 mA instead of 1.8 mA. Code 7 did not start within 110 ns (dev
tune deck at slow). VBIAS is now 1.0 V, which puts the tail node near 0.47 V at slow. The drain
still swings about VDD, so the pair stays saturated (gate at most 1.0 + n A, drain at least 0.88 V).
The varactor's C-V step also moves to the middle of the tune range. The cascodes were also widened to run
near threshold and set the cascode gate 0.3 V above the mirror gate.

## A single seed kick decays before the tail is up

One kT/C-sized kick 1 ns after WAKE decayed with the unpowered tank's 1.5 ns time constant, so the
oscillation then grew from about 1e-9 V. An AC analysis at slow, code 7 showed a net negative
conductance of -1.2 mS (growth time constant about 4.5 ns), while the transient did not start (dev
acy and env decks at slow). The benches now apply a train of kicks every 4 ns from 2 ns after wake,
which stands in for the tank's thermal noise while the tail comes up.

## Slow tail settling

The SETTLE bypass was a 2 um NMOS and a 4 um PMOS. At slow, cold both are barely on at 0.5 V, so the
tail gate was still 6% low 40 ns after WAKE and the current took over 200 ns to reach its final value
(dev env deck at slow). The bypass is now 8 um and 16 um, and the tail reaches 1.5 mA within 30 ns.

## Drain stress at fast, code 0

With the plan's 2 mA tail and n = 0.74, the amplitude at fast, code 0, tune 1.1 V (2.80 GHz) was
0.28 V a side, which puts the drain 1.60 V above bulk (tune deck at fast, code 0, 1.8 mA gave 1.598 V).
The mirror ratio is now 1:16 (1.6 mA), which gave 1.563 V in the same run.

## Detector trips at wake

The StrongARM evaluates while its clock is low, and CLKD rests low in sleep, so it made its first
decision the moment WAKE rose, on hold and replica nodes that were still charging. At slow TRIP went high
at 4 ns (dev startup deck at slow). An arming latch now lets the first decision happen only on a falling
CLKD edge that follows a high phase. The replica gates are also coupled to both tank sides through half
caps, so the tank's common-mode step at wake reaches them as it reaches the detector.

## Detector too slow to settle

With 100 kOhm bleeds, 0.3 pF hold caps and filter caps on the divider, the hold and replica nodes took
about 100 ns to settle and TRIP came at 101 ns at typical (dev startup deck at tt). Halving the
resistors and removing the divider caps brought the trip to about 51 ns at tt and slow.

## CMOS input stage of the buffer at slow

A self-biased CMOS inverter as the buffer's first stage sits in weak inversion at slow (1.8 uA/um at its
trip point) and has no gain left at 2.15 GHz. The buffer now starts with two resistor-loaded NMOS stages,
and at slow it gives full swing at 48.3% duty cycle from 0.12 V at 2.14 GHz (dev transient deck at slow;
the buffer and detector note).

## Tail gate-net noise sets the phase noise

With a 50 kOhm, 1.5 pF filter at the tail gate (corner near 2 MHz), the first ISF estimate at typical
gave -99.7 dBc/Hz at 1 MHz for code 0, against the specification's -108. The largest part, -100.2, was
the noise of the tail gate net: the mirror's and the filter resistor's noise pass the filter almost
unattenuated at 1 MHz, move the tail current, and the current moves the frequency by about -37 MHz/mA
(pushing). The next part, -110.5, was the bias noise on the varactor gates through their 400 kOhm rppd
and the tune pin's 1 kOhm source (signoff sim pnoise at tt, 2026-12-24). The filter is now
2 MOhm and 5 pF (corner near 16 kHz) and the varactor gate resistors 1.2 MOhm, which gave -110.3 dBc/Hz
at code 0 in the same bench. The attempts are in the note on the phase-noise attempts.

## Detector decides before it has settled

In the top bench at slow, with the 5 pF tail filter, TRIP went high at 64 ns, after the first falling
CLKD edge 11.5 ns after EN. The hold and replica nodes were still near 0 V then (they settle at about
0.2 V by 90 ns) and hold minus reference was -0.6 mV, so the comparator decided on noise; the next
decisions were right (signoff sim top at slow, 2026-12-24). The sequencer now passes CLKD only after its
reset synchroniser has released, so the first decision comes at least 37.5 ns after EN; no decision
before that could have been registered. The startup bench clocks the comparator at that earliest phase
and now counts a TRIP as early if it comes before the swing has first reached 40% of its settled peak.
With the change the top bench at slow gave no error and READY at 199.4 ns, as before (signoff sim top at
slow, 2026-12-24), and the startup bench at slow without mismatch reached 40% of the peak at 85.5 ns with
no TRIP before it (signoff sim startup at slow, samples 0, 2026-12-24).

## Comparator offset larger than the trip margin

With mismatch at slow, code 7 and VTUNE 0.1 V, 4 of 30 samples set TRIP before the swing had reached
40% of its settled peak, one of them on the very first decision with no swing at all (signoff run in
CI on a clean clone, 2026-12-24, row trip_not_early). With no swing, hold sat 7.5 mV below the
reference, while the StrongARM alone had 5.0 mV sigma of input offset, most of it from its
minimum-size latch (dev comparator deck at slow, 30 seeds). The comparator now has a resistor-loaded
PMOS preamplifier with a gain near 2.9 and a larger StrongARM (1.7 mV sigma in the same deck), and the
replica tap is 2 kOhm instead of 1 kOhm, which moves the trip level from about 46% to 64% of the
smallest settled swing. The startup bench at slow then gave no early TRIP and a held TRIP in all 30
samples (signoff sim startup at slow, 30 samples, 2026-12-24).

## Tune bench read the frequency before the tail had settled

With the tail filter at 2 MOhm and 5 pF (about 10 us), the tune bench's 40 ns SETTLE pulse no longer
charged the filter to its settled value, so the bench read each code's frequency at a tail current that
the macro only has during wake. The bench now runs awake from the start, with SETTLE low and READY high
as long after READY: the operating point holds the settled filter charge, a 0.2 pC kick starts the tank
near its final swing, and the frequency is read from 20 to 45 ns. No figure of the old bench with the new
filter was kept.

## Core layout: guard ring corners gave contact bars

The first guard ring was four overlapping tie rectangles, each with its own contact array. At the corners
the arrays overlapped and merged into bars, which DRC read as ContBar (CntB.a, CntB.b) and as Metal1 endcap
errors (M1.c1). The ring now has one Activ, pSD and Metal1 frame with contacts kept off the corners
(signoff run signoff/lirano_core.toml --only drc, 2026-12-25).

## Core layout: pair dummies not dropped by LVS

The end dummies first had their gate on VSS and both diffusions on TAIL. LVS counted them as a third
device (3 in the layout, 2 in the schematic). With the gate on the same net as source and drain the
dummies were dropped. Each dummy's gate now goes to its outer strip, so gate, source and drain are all on TAIL
(signoff run on a test cell with the pair alone, 2026-12-25).

## Core layout: top plate enclosure of the TopVia2 arrays

The TopVia2 arrays on the wing caps assumed the top plate was inset 0.09 um from the MIM, as it is on the
9 um unit cap. The PCell insets it by 0.37 to 0.55 um on the larger caps, so TV2.c failed on them. The
script now reads the plate from the PCell it placed (signoff run --only drc, 2026-12-25).

## Core layout: bypass gate pad on the VBIAS strip

The gate pad of each bypass PMOS was first placed on the VBIAS side of its gate, where its Metal1 merged
with the source strip. DRC passed, and LVS found settleb shorted to VBIAS. The pad is now on the other
side, over the end of the vgp strip (signoff run --only lvs, 2026-12-25).

## Core layout: bank units named by coordinates

The seven bank units are identical, so LVS matched them in any order and the extraction named their inner
nets by coordinates. Only xu0_na and xu0_nb, unique by their bit, kept their names, and the tune and top
testbenches probe xu2a_na. A label with the schematic's name on each unit's na and nb band lets the
match tell them apart (signoff extract signoff/lirano_core.toml, 2026-12-25).

## Band lower after extraction

With the extracted core, the tune testbench at tt gave 2.193 to 2.546 GHz against 2.238 to 2.655 GHz on
the schematic with its wire estimates, 2.0% lower at the low end and 4.1% at the high end
(`signoff sim signoff/lirano.toml tune --corner tt`, 2026-12-25). Scaled to slow, the high end would have
been near 2.458 GHz, under the 2.4835 GHz that the specification requires. Extraction puts about 94 fF of
wiring on each tank node (45 fF of it to TAIL in the pair's Metal2 bands), 80 fF on each varactor gate, 38 fF
on each divider node and 12 fF on each bank switch node, and the nodes behind the tank count most at the
high end, where the varactor and the bank are smallest. The centring cap went from 2.38 pF to 2.10 pF
(39.8 um to 37.4 um), which put the high end at slow back to 2.561 GHz and the low end at 2.185 GHz
(`signoff sim signoff/lirano.toml tune --corner slow`, 2026-12-25).
