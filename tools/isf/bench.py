"""The pnoise command bench: ISF by charge kicks, device noise by .noise, and their sum."""

import json
import os
import resource

from . import noise, probes, runs
from .combine import Estimate
from .extract import LINEARITY_SCALE, Isf, Oscillation
from .setup import Setup

CODES = (0, 7)


def estimate(setup, code):
    oscillation = Oscillation(setup, code, runs.settled_runs(setup, code))
    scale = LINEARITY_SCALE if code == CODES[0] else None
    kicked, doubled = runs.kicked_runs(setup, code, oscillation.kick_times, oscillation.charge, scale)
    isf = Isf(setup, oscillation, kicked, doubled)
    return Estimate(setup, oscillation, isf, probes.read_all(setup, oscillation))


def figures(setup, estimates):
    values = {f"pn_code{e.code}_dbc": noise.dbc(e.total) for e in estimates}
    _, worst = noise.worst(values)
    lines = [f"pnoise: ISF estimate from the {setup.source} netlist of lirano_core ({setup.given_netlist}, "
             f"{setup.fingers} MOS merged into {setup.devices_merged} where fingers were parallel); charge kicks "
             "in transient and .noise at 16 bias points, since ngspice has no periodic noise analysis",
             f"pn_1mhz_dbc = {worst:.2f}"]
    lines += [f"{name} = {value:.2f}" for name, value in values.items()]
    for e in estimates:
        for name in ("pair", "tail", "tank", "bias"):
            lines.append(f"pn_code{e.code}_{name}_dbc = {noise.dbc(e.groups[name]):.2f}")
    for e in estimates:
        lines.append(f"f_code{e.code}_ghz = {e.oscillation.frequency / 1e9:.5f}")
    for e in estimates:
        lines.append(f"k_tune_code{e.code}_mhz_per_v = {e.oscillation.k_tune / 1e6:.1f}")
    for e in estimates:
        if e.isf.linearity is not None:
            lines.append(f"isf_linearity_pct = {e.isf.linearity * 100:.2f}")
    return lines


def main(environ):
    setup = Setup(environ)
    estimates = [estimate(setup, code) for code in CODES]
    lines = figures(setup, estimates)
    with open(os.path.join(setup.folder, "pnoise.json"), "w") as handle:
        json.dump({"corner": setup.corner, "netlist": setup.given_netlist, "source": setup.source,
                   "codes": [e.report() for e in estimates]}, handle, indent=1)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return lines, usage.ru_utime + usage.ru_stime, estimates
