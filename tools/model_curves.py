#!/usr/bin/env python3
"""Tuning curves of the model at each corner that the model bench has run, as CSV."""

import argparse
import csv
import json
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from tank_model import ModelError, decks, extract  # noqa: E402

TUNES = [round(0.1 + 0.05 * step, 2) for step in range(21)]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", help="folder holding sim_<corner>, the model bench's run at each corner "
                        "(signoff sim ... --out runs/sim_<corner>)")
    parser.add_argument("output", help="folder for the CSV files")
    parser.add_argument("--corners", default="tt,slow,fast")
    arguments = parser.parse_args()

    osdi = os.path.abspath(os.path.join("build", "model", "lirano.osdi"))
    os.makedirs(arguments.output, exist_ok=True)
    points = [(code, tune) for code in decks.CODES for tune in TUNES]
    for corner in arguments.corners.split(","):
        path = os.path.join(arguments.runs, f"sim_{corner}", "spec", "model", corner, "model_parameters.json")
        try:
            with open(path) as handle:
                record = json.load(handle)
            folder = os.path.abspath(os.path.join(arguments.output, f"run_{corner}"))
            os.makedirs(folder, exist_ok=True)
            frequency, swing = extract.run_model(osdi, record["parameters"], record["vdd"], record["temp"],
                                                 folder, points, name="curves")
        except (OSError, KeyError, ValueError, ModelError) as error:
            print(f"model_curves: error at {corner}: {error}", file=sys.stderr)
            return 1
        table = os.path.join(arguments.output, f"tuning_{corner}.csv")
        with open(table, "w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(["code", "vtune_v", "f_ghz", "vpp_v"])
            for code, tune in points:
                writer.writerow([code, f"{tune:.2f}", f"{frequency[(code, tune)] / 1e9:.5f}",
                                 f"{swing[(code, tune)]:.4f}"])
        print(f"model_curves: wrote {table}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
