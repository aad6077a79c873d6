# Design failures and their fixes

Each entry is a failure met while building the first cut, with its cause, the fix and the run that
showed it. Runs named "dev" were single ngspice decks outside the sign-off; their decks are not kept.

## Tail collapses at slow with VBIAS at 0.8 V

At slow (ss, 1.08 V, -40 C) the pair needs about 0.55 V of gate-source voltage, so with its gates at
0.8 V the tail node sat near 0.30 V. The cascoded mirror needs about that much, so both of its devices
were in triode and the tail gave 1.26 mA instead of 1.8 mA. Code 7 did not start within 110 ns (dev
tune deck at slow). We raised VBIAS to 1.0 V, which puts the tail node near 0.47 V at slow. The drain
still swings about VDD, so the pair stays saturated (gate at most 1.0 + n A, drain at least 0.88 V).
The varactor's C-V step also moves to the middle of the tune range. We also widened the cascodes to run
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
trip point) and has no gain left at 2.15 GHz. The buffer now starts with two resistor-loaded NMOS stages.
Its slow corner still fails, which the pending list carries.
