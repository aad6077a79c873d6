#!/usr/bin/env python3
"""Lirano model bench: parameters from block runs, then the model against the transistors."""

import json
import os
import resource
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from isf import IsfError, netlist  # noqa: E402
from tank_model import ModelError, decks, extract, fit  # noqa: E402

EDGE_TUNES = (0.1, 1.1)

UNITS = {"l_side": ("nh", 1e9), "r_side": ("ohm", 1), "c_couple": ("ff", 1e15), "r_gate": ("mohm", 1e-6),
         "v_gate": ("v", 1), "c_min": ("ff", 1e15), "c_slope": ("ff_per_v", 1e15), "c_step1": ("ff", 1e15),
         "c_step2": ("ff", 1e15), "c_step3": ("ff", 1e15), "v_mid1": ("v", 1), "v_width1": ("v", 1),
         "v_mid2": ("v", 1), "v_width2": ("v", 1), "v_mid3": ("v", 1), "v_width3": ("v", 1), "v_logic": ("v", 1), "g_pair": ("ms", 1e3), "i_limit": ("ma", 1e3),
         "c_cubic_low": ("ff_per_v2", 1e15), "c_cubic_high": ("ff_per_v2", 1e15)}
UNITS.update({f"c_code{code}": ("ff", 1e15) for code in decks.CODES})
UNITS.update({f"g_code{code}": ("ms", 1e3) for code in decks.CODES})


def main():
    try:
        corner = extract.Corner(os.environ)
        values, reference, details = extract.parameters(corner)
        points = [(code, decks.TUNE_MID) for code in decks.CODES]
        points += [(code, tune) for code in decks.CODES for tune in EDGE_TUNES]
        frequency, swing = extract.run_model(corner.osdi, values, corner.vdd, corner.temp, corner.folder, points)
        model_mid = {code: frequency[(code, decks.TUNE_MID)] for code in decks.CODES}
        error, worst = fit.worst_error(model_mid, reference)
        source = netlist.source_of(corner.netlist, "lirano_core")
    except (ModelError, IsfError) as error:
        print(f"model: error: {error}", file=sys.stderr)
        return 1

    lines = [f"f_err_pct = {error:.4f}",
             f"f_err_code = {worst}",
             f"f_min_ghz = {min(frequency.values()) / 1e9:.5f}",
             f"f_max_ghz = {max(frequency.values()) / 1e9:.5f}"]
    for code in decks.CODES:
        lines.append(f"f_code{code}_model_ghz = {model_mid[code] / 1e9:.5f}")
        lines.append(f"f_code{code}_transistor_ghz = {reference[code] / 1e9:.5f}")
    for name, value in values.items():
        unit, scale = UNITS[name]
        lines.append(f"{name}_{unit} = {value * scale:.6g}")
    print(f"model: Verilog-A model against the transistors, both with parameters and frequencies from runs at "
          f"{corner.name}; core from its {source} netlist")
    print("\n".join(lines))

    record = {"corner": corner.name, "vdd": corner.vdd, "temp": corner.temp, "parameters": values,
              "transistor_f_hz": reference, "model_f_hz": {f"{c} {t}": f for (c, t), f in frequency.items()},
              "model_vpp_v": {f"{c} {t}": v for (c, t), v in swing.items()},
              "small_signal": details["tank"], "driven": details["driven"],
              "transistor_vpp_v": details["transistor_vpp"]}
    with open(os.path.join(corner.folder, "model_parameters.json"), "w") as handle:
        json.dump(record, handle, indent=1)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"model: ngspice CPU time {usage.ru_utime + usage.ru_stime:.0f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
