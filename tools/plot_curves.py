#!/usr/bin/env python3
"""Draws the model's tuning curves from the CSV files of tools/model_curves.py."""

import argparse
import csv
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

STYLES = {"tt": "-", "slow": "--", "fast": ":"}
BAND_GHZ = (2.400, 2.4835)


def read(path):
    curves = {}
    with open(path, newline="") as handle:
        for row in csv.DictReader(handle):
            code = int(row["code"])
            curves.setdefault(code, ([], []))
            curves[code][0].append(float(row["vtune_v"]))
            curves[code][1].append(float(row["f_ghz"]))
    if not curves:
        raise ValueError(f"no rows in {path}")
    return curves


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="folder holding tuning_<corner>.csv")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--title", default="")
    arguments = parser.parse_args()

    figure, axes = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    colours = plt.get_cmap("viridis")
    for corner, style in STYLES.items():
        path = os.path.join(arguments.folder, f"tuning_{corner}.csv")
        try:
            curves = read(path)
        except (OSError, KeyError, ValueError) as error:
            print(f"plot_curves: error: {error}", file=sys.stderr)
            return 1
        for code, (tunes, frequencies) in sorted(curves.items()):
            axes.plot(tunes, frequencies, style, color=colours(code / 8), linewidth=1.2,
                      label=f"code {code}" if corner == "tt" else None)
        axes.plot([], [], style, color="grey", label=corner)
    axes.axhspan(*BAND_GHZ, color="red", alpha=0.12, label="band")
    axes.set_xlabel("VTUNE (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(arguments.title, fontsize=9)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, ncol=2, loc="upper left", bbox_to_anchor=(1.01, 1.0))
    figure.tight_layout()
    figure.savefig(arguments.output)
    print(f"plot_curves: wrote {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
