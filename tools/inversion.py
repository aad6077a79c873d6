#!/usr/bin/env python3
"""Run the pair at other inversion levels, same tail current, and tabulate the trade for doc/inversion_level.md.

Each density gets its own copy of the project under build/inversion/, with only the pair's width, fingers
and junctions scaled, and the copy runs the pnoise and tune benches at tt and the loop-gain record at slow.
"""

import argparse
import os
import re
import shutil
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import record_table  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORE = "cells/lirano_core.spice"
PAIR = re.compile(r"^(XM[12] \S+ \S+ \S+ \S+ sg13_lv_nmos) w=(\S+)u l=0.13u ng=(\d+) "
                  r"as=(\S+)p ad=(\S+)p ps=(\S+)u pd=(\S+)u(.*)$", re.MULTILINE)
DEVICE_CURRENT_UA = 800.0
FINGER_UM = 10.0
FIGURES = ["pn_1mhz_dbc", "pn_code0_pair_dbc", "pn_code0_tail_dbc", "pn_code0_tank_dbc",
           "pn_code0_bias_dbc", "f_min_ghz", "f_max_ghz", "range_min_pct", "v_stress_max_v", "loop_gain"]


def scaled_pair(text, density):
    width = DEVICE_CURRENT_UA / density
    fingers = max(1, round(width / FINGER_UM))

    def scale(match):
        ratio = width / float(match.group(2))
        values = [float(match.group(index)) * ratio for index in range(4, 8)]
        return (f"{match.group(1)} w={width:.4g}u l=0.13u ng={fingers} as={values[0]:.4g}p ad={values[1]:.4g}p "
                f"ps={values[2]:.4g}u pd={values[3]:.4g}u   ; {density} uA/um for the inversion record")

    result, count = PAIR.subn(scale, text)
    if count != 2:
        raise ValueError(f"expected the two pair devices in {CORE}, found {count}")
    return result


def copy_project(folder, density):
    if os.path.isdir(folder):
        shutil.rmtree(folder)
    files = subprocess.run(["git", "ls-files"], cwd=ROOT, capture_output=True, text=True, check=True).stdout
    for name in files.split():
        target = os.path.join(folder, name)
        os.makedirs(os.path.dirname(target), exist_ok=True)
        shutil.copy2(os.path.join(ROOT, name), target)
    path = os.path.join(folder, CORE)
    with open(path) as handle:
        text = handle.read()
    with open(path, "w") as handle:
        handle.write(scaled_pair(text, density))


def run(folder, arguments, log):
    """Run one signoff sim; a bench that fails leaves its figures out, and the table says so."""
    with open(log, "w") as handle:
        result = subprocess.run(arguments, cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    return result.returncode == 0


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--densities", default="0.7,2.5,6.4", help="pair current densities in uA/um")
    parser.add_argument("--jobs", default="2")
    arguments = parser.parse_args()
    rows = []
    failures = 0
    for text in arguments.densities.split(","):
        density = float(text)
        folder = os.path.join(ROOT, "build", "inversion", f"d{text}")
        copy_project(folder, density)
        log = os.path.join(folder, "sim.log")
        run(folder, ["signoff", "sim", "signoff/lirano.toml", "pnoise", "tune", "--corner", "tt", "--schematic",
                     "-j", arguments.jobs, "--out", "build/sim_tt"], log)
        loop_log = os.path.join(folder, "loop.log")
        run(folder, ["signoff", "sim", "records/records.toml", "loop_gain", "--corner", "slow", "--schematic",
                     "--out", "build/sim_slow"], loop_log)
        figures = {}
        for path in (log, loop_log):
            for _, _, values in record_table.read(path):
                values.pop("failure", None)
                figures.update(values)
        missing = [name for name in FIGURES if name not in figures]
        if missing:
            failures += 1
            print(f"inversion: {text} uA/um gave no {', '.join(missing)}; see {log} and {loop_log}",
                  file=sys.stderr)
        rows.append(("pair", f"{text} uA/um", figures))
    print(record_table.table(rows, FIGURES))
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
