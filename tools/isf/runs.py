"""Transient runs of the oscillator: reference, bias steps, static injection and charge kicks."""

import concurrent.futures
import os
from dataclasses import dataclass

from . import harness, spice

VTUNE = 0.6
VBIAS = 1.0
STEP_V = 0.02
# End of the settling, and the window before it over which every frequency is read. With the 0.3 pC
# start kick at 5 ns the envelope was within 0.2% of its final value from 15 ns on, and the frequency
# within 0.003%, at tt code 0 and at slow code 7 (reference decks of the CI run on 9f9d3cd, run again
# 2026-12-25); the 40 ns used before cost 12 ns more in every run (doc/pnoise.md).
SETTLE_S = 28e-9
READ_S = 13e-9
# Periods between kicks. At 12 the phase still drifts by at most 4.3% of the largest kick step within a
# reading window, against 2.1% at 16 (dev runs at tt, 2026-12-25), and the total moved by 0.01 dB.
KICK_PERIODS = 12
PHASES = 16
# Static injection into each kicked net, whose frequency against the unkicked reference run (the same
# deck until the source is added, read over the same window) gives the net's mean ISF. A 2 uA step at
# fast moved the frequency by about 60 kHz while two runs that differ only in it can end their settling
# 40 kHz apart. At +-6 and +-20 uA (1.2% of the tail) the slopes agreed within 6%, and +20 and -20 uA
# within 2% (dev runs at fast, code 0, 2026-12-25). Against the +-20 uA pair the one-sided +20 uA slope
# read 0.7% high on both tail nets; on the tank nets, whose means are 1/1700 of the tail's and move the
# frequency by under 1 kHz, it read 11 and 14% off (dev run at tt, code 0, 2026-12-25). It saves four runs a code.
DC_CURRENT = 20e-6
MAX_STEP_PERIODS = 1 / 80   # transient step limit, in periods; at 1/40 the trapezoidal rule left the phase
                            # drifting by up to 14.5% and the linearity check at 32.4% (dev run at tt, 2026-12-25)
PLAN_FREQUENCY_HZ = 2.44e9
LOWEST_FREQUENCY_HZ = 2.1e9  # sizes the kick runs
WORKERS = 3                 # ngspice runs at once, one thread each: the bench was the longest of CI at two

BIAS_STEPS = (("vtune_up", VTUNE + STEP_V, VBIAS), ("vtune_down", VTUNE - STEP_V, VBIAS),
              ("vbias_up", VTUNE, VBIAS + STEP_V), ("vbias_down", VTUNE, VBIAS - STEP_V))


def run_length():
    return SETTLE_S + (PHASES + 1.5) * KICK_PERIODS / LOWEST_FREQUENCY_HZ


def parallel(jobs):
    """Run (function, arguments) jobs, at most WORKERS ngspice at a time."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = [pool.submit(function, *arguments) for function, arguments in jobs]
        return [future.result() for future in futures]


def transient(setup, code, name, tstop, kicks=None, vtune=VTUNE, vbias=VBIAS, saves=None):
    saves = saves or ["tankp", "tankn"]
    output = f"{name}.txt"
    tmax = MAX_STEP_PERIODS / PLAN_FREQUENCY_HZ
    deck = harness.transient_deck(
        f"lirano pnoise {name}", setup.header, setup.netlist, code, vtune, vbias,
        tstop, tmax, kicks or {}, saves, output)
    spice.run(deck, name, setup.folder)
    path = os.path.join(setup.folder, output)
    table = spice.read_table(path, [f"v({net})" for net in saves])
    os.remove(path)
    return table


def differential(table):
    return table["time"], table["v(tankp)"] - table["v(tankn)"]


@dataclass
class Settled:
    reference: dict     # the free-running run, every saved net
    stepped: list       # tank only, one run for each of BIAS_STEPS
    injected: list      # tank only, a run with +DC_CURRENT for each kicked net
    tstop: float


def settled_runs(setup, code):
    tag = f"code{code}"
    tstop = run_length()
    jobs = [(transient, (setup, code, f"{tag}_ref", tstop, None, VTUNE, VBIAS, setup.saved))]
    jobs += [(transient, (setup, code, f"{tag}_{name}", SETTLE_S, None, vtune, vbias))
             for name, vtune, vbias in BIAS_STEPS]
    jobs += [(transient, (setup, code, f"{tag}_dc_{net}", SETTLE_S, {net: DC_CURRENT}))
             for net in setup.kicked]
    reference, *others = parallel(jobs)
    count = len(BIAS_STEPS)
    return Settled(reference, others[:count], others[count:], tstop)


def kicked_runs(setup, code, kick_times, charge, linearity_scale=None):
    """One run for each kicked net with a kick at every phase, and one at a larger charge on tankp."""
    tag = f"code{code}"
    # The last reading ends one kick spacing after the last kick; the reference run covers it.
    tstop = kick_times[-1] + 1.25 * float(min(b - a for a, b in zip(kick_times[:-1], kick_times[1:])))

    def kicks(net, scale=1.0):
        sources = {other: [] for other in setup.kicked}
        sources[net] = [(time, scale * charge) for time in kick_times]
        return sources

    jobs = [(transient, (setup, code, f"{tag}_kick_{net}", tstop, kicks(net))) for net in setup.kicked]
    if linearity_scale:
        jobs.append((transient, (setup, code, f"{tag}_kick_tankp_x{linearity_scale:g}", tstop,
                                 kicks("tankp", linearity_scale))))
    results = parallel(jobs)
    count = len(setup.kicked)
    return results[:count], (results[count] if linearity_scale else None)
