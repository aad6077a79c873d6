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

## Tail slow to charge at the weakest code

With the 2 MOhm and 5 pF filter, only the reference current of IBIAS charged the filter cap and the
mirror gate during SETTLE, so at slow the tail was at 23% of its current 30 ns after EN, and at code 7,
VTUNE 0.1 V READY came 224.4 ns after EN (top bench at slow, EN 1 ns after a REFCLK edge). SETTLE now
has two phases inside the tail. For its first 12 to 16 ns a boost copies the reference current, multiplies
it by five into the mirror gate and sinks it in a cascoded diode five times the reference device, so the
gate charges five times faster and stops near its settled level at the same current density. The
ordinary bypass then trims the gate to the reference. A tail-only deck gave 1.50 mA 30 ns after WAKE at
slow, against 0.39 mA before.

## Filter resistor charged through its ends

The 2 MOhm filter resistor has about half a picofarad of body capacitance. Bypassed only at its ends, its
midpoint was at 0.44 V of 0.51 V when SETTLE fell at slow, and it then drew the mirror gate down, so the
tail dipped by about 1% within a microsecond of READY and took about 10 us to recover (tail-only deck at
slow). The resistor is now four pieces whose joints are tied to the gate while SETTLE is high. The bypass
NMOS and PMOS are equal in width, and half-size dummies on the gate side take back their channel charge
when SETTLE falls.

## Boost switches leaking into the filter

The first boost had plain NMOS and PMOS switches on the mirror gate. Off at fast, 85 C, they leaked about
10 nA, which pulled the gate 23 mV below the reference through the 2 MOhm filter over 30 us and cut the
tail by 18% (tail-only deck at fast). The switches that touch the gate are now held off with their gates
reverse biased by keepers, and the gate moves by about 2 mV over 30 us at fast, as it did before the
boost.

## Varactor gate bypass loads the tank

The bypass of the varactor gate resistors (2u/0.13u PMOS) has a few kOhm on a node that carries most of
the tank swing, so during SETTLE the swing was 12% below its settled value (tune deck at tt, SETTLE held
high), and READY came at 86 to 89% of the final amplitude (signoff sim top at slow on commit ba50dd8 gave
wake_amplitude 89.54%). The switches are now 1u/1u, which gives 0.9% in the same deck.

The switches do not hold the gates at VBIAS, though. A PMOS conducts more while its far end swings above
VBIAS than below it, so it rectifies the swing, and the gates' mean sat 7.6 mV below VBIAS during SETTLE
at tt with either size. After READY they relax through 1.2 MOhm, and the frequency fell from 2385.60 to
2384.50 MHz between 18 ns and 1 us after READY (dev deck of core, tail, inductor, buffers and detector at
tt, 5 ps step, READY at 142 ns).

## Detector still drawing current after EN falls

At ff, 1.32 V, 85 C with wcs passives the top bench's check on the supply current 60 to 80 ns after EN
falls (at most 10 uA) failed. Splitting the supply by block (dev deck of the top bench at that crossing)
showed the detector drawing 91, 32, 9.9 and 1.3 uA in the windows 20, 40, 60 and 100 ns after EN, out of
98, 36, 12.9 and 3.5 uA. The detector's followers keep their drains on VDD in sleep, while their gates lose
their bias only through the 50 kOhm and 65 kOhm divider, with a time constant of about 40 ns, and their
sources are clamped to VSS, so they conduct until the gates fall below threshold. The rest is the pair
charging the tail node through the inductor. The fix belongs in the detector (a clamp on the follower
gates, or a header in their drains) and is not made yet. The top bench now prints t_sleep_ns, the time
after EN falls at which the supply current stays below the sleep limit: 90 ns at tt and slow, 160 ns
at fast, and not within the 220 ns of the run at the crossing (signoff sim top, 2026-12-25).

## Trip level lost when hot

The second table of the design review of the plan reports that at slow, 1.08 V, 85 C, code 7 and
VTUNE 0.1 V, 8 of 30 mismatch samples of the startup testbench did not hold TRIP, and that at ff,
1.32 V, 85 C with wcs passives TRIP never rose, so READY never rose. With the
comparator clocked at its earliest phase and no mismatch, hold minus reference at the settled swing was
+12.3 mV at slow, -40 C, but -1.3 mV at slow, 85 C, -0.3 mV at fast and -5.1 mV at ff with wcs
passives, so TRIP was not held at 85 C even without mismatch (signoff sim startup, samples 0, slow at
-40 and 85 C, tt, fast, and a copy of the configuration with the ff, wcs corner added, 2026-12-25). The
50 kOhm bleeds ran the followers at about 4 uA, in moderate inversion, where they rectify a third less
than in weak inversion, and the rectification falls with temperature. The bleeds are now 200 kOhm
(about 1 uA) and the replica tap 1.5 kOhm, which puts the trip level between the 40% bound and the
smallest settled swing at every corner and temperature (the buffer and detector note). A tap current from
a VGS over rppd was not used, because that VGS moves by 40% from slow and cold to fast and hot while the
rectification of a weak-inversion follower does not follow the process.

## Startup testbench clocked the comparator later than the macro can

The testbench and the sequencer note took the first falling CLKD edge to come at least 37.5 ns after EN.
When EN rises while REFCLK is high, the gated clock's first edge comes with EN, and the first falling
CLKD edge can come 25 ns after EN, so the earliest decision was never tested. The testbench now clocks
the comparator at 25 ns, and no sample tripped early there (the buffer and detector note).

## Runt output pulses at READY and at sleep

READY comes from the REFCLK domain and its edge takes up to 254 ps, and it gated the buffers' NAND
directly, so the output could start or stop in the middle of a tank half-period. The second table of the
design review of the plan gives the first OUTN pulse at fast as 160.6 ps wide against 196.6 ps, and the
last OUTP pulse at tt peaking at 1.162 V. Each buffer now retimes READY to its own squared signal, and
stays powered for a few nanoseconds after WAKE falls so that the enable can leave on a falling edge (the buffer
and detector note). The top testbench now prints the narrowest pulse of both outputs over the whole run
(out_pulse_min_pct) and the lowest high level of any pulse (out_peak_min_v).

With the buffer as it was, the narrowest pulse at tt was 40.9% of the period and the lowest peak 1.186 V
(signoff sim top at tt on a copy of the configuration that points at the previous cells, 2026-12-25).
With the retimed enable, signoff sim top gave these figures (2026-12-25):

| Corner | out_pulse_min_pct | out_peak_min_v | duty_pct | p_mw |
|---|---|---|---|---|
| tt | 47.4 | 1.232 | 47.7 | 4.38 |
| slow | 45.1 | 1.087 | 51.0 | 3.29 |
| fast | 47.8 | 1.345 | 48.0 | 5.60 |

At slow the narrowest pulse is the first OUTN pulse after READY (190.8 ps). The pulses after it are
about 47% of the period for some nanoseconds before the duty cycle settles at 51%. The retiming adds
about 0.4 mW at tt (3.98 mW before, same copy of the configuration), and the sleep current at fast rose
from 1.12 to 1.32 uA (signoff sim sleep at fast, before and after).

A first version clocked the last stage with a flip-flop on the falling edge of square. en then came
220 ps after the falling edge at tt, later than the 204 ps low phase, so it rose inside a high phase and
the first pulse was 134 ps wide against about 200 ps (dev buffer deck at tt, 0.2 V at 2.45 GHz). The
last stage is now a latch open while square is low, fed by a latch open while square is high, and its
gate drives en directly. With an inverter after that gate the first OUTN pulse at slow was 45.8% of the
period, and without it 45.1%, while en now settles 108 to 130 ps ahead of the next rising edge at slow in
the dev deck. The narrow first pulses at slow therefore do not come from the enable's timing, and their
cause is still open.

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
Part of that shift was the per-finger fringe found under 'Phase noise at slow on the extracted core'; once
the fingers were merged the centring cap went to 2.35 pF.

## Boost source driven below ground

The first boost source had its switch (XHMS) between the drain of XHM and the mirror gate, with a
keeper holding that drain at VSS while the boost was off. When the boost began, the switch could not
pass the gate's 0 V, so the drain floated, and hp falling to turn XHM on pulled it about 0.4 V below
ground through XHM's gate-drain capacitance. That put 1.61 V across XHM at tt, over the model card's
1.6 V. The stress measurement found it once it covered every terminal pair of the tail's devices, where
the older one looked only at the tail node and the cascode gate (signoff sim top at tt, 2026-12-25).
The switch now sits at the supply end, so XHM's drain stays on the 5 pF gate net. In a tail-only deck
at tt the switch node stays between 1.04 and 1.40 V, and the gate settles to 0.451 V within 30 ns of
WAKE as before (dev tail deck at tt, not kept).

## Phase noise at slow on the extracted core

In the clean-clone CI run of 2026-12-25 the ISF estimate at slow, code 0 was -107.27 dBc/Hz against the
specification's -108. Its tail part was -108.61 dBc/Hz, while code 7 at the same corner gave -124.85 and
the schematic with the old tail gave about -116 at tt.

Cause: the extracted netlist, not the tail. Magic writes one device for each finger, and the kit's MOS
parameters scale the outer fringe capacitance by the number of fingers (cfrw = 2e-16/ng). A 10 um finger
simulated alone then carries 2 fF of fringe on its drain and on its source, where the same finger inside
an ng=32 device carries 0.06 fF: on the pair, about 62 fF more on each side of each device than the kit
gives the multi-finger device that the PCell draws (dev deck at tt, the PSP instances' cgdol and cgsol).
That bias-dependent capacitance between the tank and TAIL can turn the tail's noise into frequency
noise; how much of the change in the tail part below is that, and how much is the error of the
estimate's 2 uA step (see 'ISF estimate: the mean sensitivity of the tail taken from too small a
step'), was not separated. The fringe also lowered the band: the tank's small-signal resonance at code 4, tt, was 2.368 GHz with the
per-finger netlist and 2.438 GHz with the fingers merged, and the core_osc swing at tt was 649 against
721 mV (dev decks on the netlist of the CI run, 2026-12-25).

Fix: the sign-off simulates Magic's netlist with each device's fingers merged into the kit's
multi-finger form (tools/merge_fingers.py; signoff's cell key `extracted`; LVS and the capacitance check
still run on it). Every wiring capacitor that Magic wrote stays. The centring cap went back up from
2.10 to 2.35 pF. With it the estimate at slow is -112.69 dBc/Hz, code 0 tail part -121.79
(`signoff sim signoff/lirano.toml pnoise --corner slow`, commit 1e435bd, still with the 2 uA step), and
a core-alone run takes 126 instead of 215 s. With the tail leak mended and the +-20 uA estimate the
figures are -110.44 (tt), -112.98 (slow) and -112.45 dBc/Hz (fast), all met (`signoff sim
signoff/lirano.toml pnoise`, fast alone and tt with slow, on commit 0d0da66 and on d0468a6, which
changed only a note, 2026-12-25).

## Boost source leaking into the tail filter when hot

At fast (ff, 1.32 V, 85 C) the tail ran at 1.88 mA instead of 1.6 mA, and the tank's peak at code 0,
VTUNE 1.1 V reached 1.591 V against the model card's 1.6 V (stress_tune, `signoff sim signoff/lirano.toml
tune --corner fast`, commit 1e435bd). The mirror gate sat 18.5 mV above the reference gate: the boost
source, XHMS in series with XHM, both off, leaked 10.7 nA into the 2 MOhm filter. The node between them
settled only 9 mV below VDD, so XHMS, 40 um wide at minimum length, leaked as if alone, and XHM with
0.9 V across it passed it on. An operating-point deck at fast, code 0, VTUNE 1.1 V read the currents of
every device on the mirror gate (dev deck, 2026-12-25).

Fix: awake and out of the boost, two small NMOS hold that node at VSS, so XHM's gate is 0.9 V above both
its ends. The same deck then gave 0.34 mV between the gates and 1.627 mA in the tail.

## Tune bench read an unsettled tail when the operating point fell back to a transient

The tune bench starts awake with SETTLE low and relies on the operating point for the tail filter's
charge. At slow, code 3, VTUNE 0.1 V, gmin and source stepping failed, and ngspice's transient fallback
ran for its default 10 us, one time constant of the filter: the mirror gate stood at 0.29 V instead of
0.51 V and the tail at 7 uA, so the tank never started (dev deck on the tune bench, 2026-12-25). The
frequency of such a run would have been that of the kick ringing down.

Fix: the tune bench sets the fallback to run 200 us, which settles the gate within 1 uV, and prints the
smallest swing of its runs, held by the project's row tune_running.

## ISF estimate: the mean sensitivity of the tail taken from too small a step

The pnoise bench takes each kicked net's mean ISF (the part that slow noise such as the tail's sees)
from the frequency shift under a static current injected into that net. It injected 2 uA, one-sided,
and compared against the free-running run. In the macro's sign-off run on commit 9e9a552 this gave
-106.08 dBc/Hz at fast, code 0, of which -107.05 came from the tail cascode XMTC, because the tail
node and the node under the cascode read mean sensitivities 1.8 times apart. Rerunning those runs at
fast, code 0 (dev runs, 2026-12-25) at -20, -6, +2, +6 and +20 uA into the tail gave frequency shifts of
+634, +215, -25, -184 and -621 kHz: linear at about -31 kHz/uA except the 2 uA point, which was 38 kHz
off. Two runs that differ only by a small injection end their 80 ns of settling up to that far apart, so
a 2 uA step read mostly settling error. At +-20 uA the tail node and the node under the cascode agree
within 4%, as they must when the mirror below the cascode is a good current source.

Fix: the bench injects +20 and -20 uA into each net and takes the mean ISF from the difference of the
two frequencies, as it already did for the bias sensitivities. Every phase-noise figure before commit
of this fix, including the slow-corner figures in 'Phase noise at slow on the extracted core', rests
on the one-sided 2 uA step.

## Output runt when the retiming flip-flop met READY's edge (open)

The EN-phase sweep at slow (`make wake-phase` on commit 8956199) gave, at code 7 with EN 21 ns after a
REFCLK edge, a first OUTN pulse 99.6 ps wide (21.8% of the period) that peaked at 0.76 V; the six other
phases gave at least 46.1%. The bench's own checks still counted no error, so only the pulse figure
showed it. In a rerun of that case with the retiming nodes saved (dev deck, 2026-12-25): READY rises
in about 250 ps, and the buffer's one flip-flop took it on a falling edge of square while it stood
near 0.9 V. The master node then hung near 0.87 V for about 250 ps, longer than the half period before
the first latch closed, so that latch and the second one passed a level near 0.87 V to en. When square
rose, the NAND's switching pulled the weakly kept en down to 0.63 V, and the output rose only part way.

Cause: the comment beside the retiming stages claims a whole period for the flip-flop to settle, but
the first latch takes its output half a period after the flip-flop samples; READY's slow edge widens
the window in which the flip-flop samples a level between the rails; and the flip-flop's clock, two
small inverters behind square, lags square by about 125 ps at slow.

Tried and not adopted (dev runs, 2026-12-25): two inverters to sharpen READY and a second flip-flop on
the same clock gave a whole-height first pulse, but 42.5% wide, since en still rose late in the low
phase; two inverters buffering en made it 41.9%; with the clock inverters at 2/4 um the case gave 46.98%
and 1.104 V. That version then failed at two crossings where the buffer as built does not: at ss,
1.08 V, 85 C its first pulse was 40.1% (44.7% as built), and at ss, 1.08 V, -40 C with bcs passives
OUTN stayed high for 6 ns after EN fell. The buffer keeps the one flip-flop, and the case stands open
in signoff/pending (output_retiming) with the duty-cycle miss of the crossings run: the retiming
needs its timing worked out stage by stage, half a period each at the slowest crossing.

## Boost switch overstressed in sleep when cold

The crossings run (`make crossings` on commit 8956199) gave 1.669 V as the largest terminal voltage of
the top bench at ss, 1.32 V, -40 C, against the model card's 1.6 V. A rerun with the tail's nodes saved
(dev deck) put it across XHNE, the boost source's switch, from EN falling on: its drain hp is held at
VDD by XHOF while the boost is off, and when the mirror gates gm and gc fell they pulled hc, between
XHNE and its cascode XHNC, to -0.35 V. Cold, nothing brought it back, because XHN and XHNC were off;
it was still -0.30 V 10 ns later (1.62 V).

Fix: an NMOS clamp holds hc at VSS in sleep, as the mirror gates already are.

## Output duty at the slow, cold, fast-passive crossing (open)

The crossings run (`make crossings` on commit 8956199) gave the top bench at ss, 1.08 V, -40 C with bcs
passives an output duty of 71.8% (high pulses of 282 ps in a 390 ps period at 2.562 GHz, code 4): the
bench's 40 to 60% check counted one error. The other eight crossings gave 47.2 to 49.6%. The project
row out_pulse_min reads only high pulses, so it read 45.0% there and did not show it. Not analysed yet:
the likely place is the AC-coupled self-biased inverter and the squaring inverter, whose trip points
must agree at the highest frequency with the slowest devices; the top bench runs code 4 only, so the
sign-off corner slow at code 0 (2.57 GHz) has not been run either. It stands in signoff/pending as
output_duty_cold.

## Top testbench: buffer header probe one level too high

The first version of the top testbench's power split probed the buffers' supply headers as
xdut.xbufp.xmha, but lirano_buf wraps lirano_buf_open as X1, so the vector did not exist. ngspice then
gave each average as exactly 0, and signoff took the whole top run as unmeasured (`signoff sim
signoff/lirano.toml top --corner tt` on commit 979741e, 2026-12-25). The probes now name
xdut.xbufp.x1.xmha and its siblings. A dev deck of the buffer alone at tt read 0.45 and 0.42 mA
through the two headers with that path. The top testbench at fast then printed p_buffers_mw 2.95
(`signoff sim signoff/lirano.toml top --corner fast` on commit 7cb6cfd with the sleep windows below).

## Top testbench: sleep-entry windows shorter than a REFCLK period

The top testbench averaged the supply current after EN falls over 20 ns windows. REFCLK keeps running
in sleep at 25 ns, so a window held one or two edges of the sequencer's input gate, and at fast the
current into VDD read 1.60 to 2.00 uA from one window to the next (CI run on commit f572a76). The last window was
then above 2 uA, so t_sleep_ns read 210 with sleep_reached 0. Each window is now one REFCLK period
long. At fast the current then falls smoothly from 3.0 to 1.9 uA and stays below 2 uA from 175 ns
after EN falls (the same dev run).

## Model: small-signal tank capacitance reads the frequency 1.8% low

The first cut of the model took each code's capacitance from the tank's small-signal admittance and a
single tanh for the varactor. Its small-signal resonance at code 0 was 2.486 GHz against 2.531 GHz for
the oscillating transistors (model bench at tt, commit c153815), since the swing lowers both the pair's
capacitance and the varactor's mean capacitance. Driven runs of the tank without its inductor now give
the pair's capacitance and conductance against swing, and the varactor is three tanh steps. A cubic
conductance then set the model's swing 6 to 21% above the transistors', and the error was 0.33% at tt.
A current-limited (tanh) pair brought the swing within 1% and the error to 0.09% (commit 3b11bc4 at tt).
At slow the error still grew with code, to 0.31% at code 7, because the pair's capacitance change was
taken at code 0 only. It is now taken at codes 0 and 7 and blended by the number of units on.

## Model: varactor fit that cancelled large terms

At fast the two-step fit of the varactor's C-V settled on a step 1200 V wide with levels of about
1 mF that cancelled each other (model bench at fast on commit 3b11bc4). Every model run then stopped
on a time step too small at tankp. The fit now holds widths to 0.02 to 0.8 V, middles to the measured
span and levels to twice the largest measured capacitance, and a third step takes the bend above 1 V.

## CI over its time budget (open)

CI aims at 30 minutes and 200 CPU-minutes on 8 cores. On commit 8e02270 the clean-clone run took
3749 s and 459 CPU-minutes. The first attempt moved every bench to the trapezoidal rule, shortened the
tune and ISF runs and spread the ISF runs over three workers: 1895 s and 234 CPU-minutes on commit
b62ef0d. The second shortened the ISF settling from 40 to 28 ns, took each net's mean ISF from one
injected run against the reference run instead of a pair, read the tune frequency over 12 periods and
ran the tune and startup benches at reltol 1e-3, each checked against the figures before it (the note
on the phase-noise estimate, and the comments in the decks): 1483 s and 175 CPU-minutes on commit
f572a76. The model, logic and flow benches then added about 30 CPU-minutes, and the run on commit
ba91782 took 1912 s and 205. The model's planted fault reruns the model bench at slow after every row
has run, so its four minutes add to the wall time in full. The third attempt (commit 713dcdd) let the
sleep bench step up to 100 ps (a fifth of its time, the fast figure within 0.01%), judged the model
fault at fast, the bench's quickest corner, with the inductor entered 10% low, and started the two
sign-off configurations side by side. That run took 2160 s and 249 CPU-minutes: sixteen jobs on eight
cores made every job slower in CPU time as well (the ISF estimate's ngspice time rose by 27% at tt),
so the configurations run one after the other again. That order with the first two changes took
1679 s and 199 CPU-minutes (clean-clone run on commit 0af1fe5), inside the aim by one CPU-minute. The
item stays open because one run cannot show so small a margin to hold, and because a 2-core machine
needs about 100 of CI's 120 minutes for that CPU time, more on a slower machine. Not tried yet: a
shorter model bench, and fewer jobs at once inside signoff run.
