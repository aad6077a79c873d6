#!/usr/bin/env python3
"""Datasheet plots (doc/img/) from the files that the pnoise and top benches leave in a run folder."""

import argparse
import json
import math
import pathlib
import sys

WAKE_FILE = "wake_waveform.txt"
WAKE_COLUMNS = ("time_s", "en_v", "envelope_v", "trip_v", "ready_v", "tail_a")
NET_LABELS = {"tankp": "TANKP", "tankn": "TANKN", "tail": "TAIL", "xtail.z": "tail cascode source"}
GROUPS = ("pair", "tail", "tank", "bias")


class PlotError(Exception):
    pass


# Readers

def read_pnoise(path):
    try:
        data = json.loads(pathlib.Path(path).read_text())
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error.strerror}")
    except json.JSONDecodeError as error:
        raise PlotError(f"{path} is not JSON: {error}")

    codes = data.get("codes") if isinstance(data, dict) else None
    if not codes:
        raise PlotError(f"{path} has no codes")
    for entry in codes:
        for key in ("code", "frequency_hz", "gamma", "groups_dbc", "parts_dbc"):
            if key not in entry:
                raise PlotError(f"{path}: code entry without {key}")
        for net, gamma in entry["gamma"].items():
            if not gamma or not all(isinstance(x, (int, float)) and math.isfinite(x) for x in gamma):
                raise PlotError(f"{path}: code {entry['code']} has no usable ISF for {net}")
        for group in GROUPS:
            value = entry["groups_dbc"].get(group)
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise PlotError(f"{path}: code {entry['code']} has no {group} part")
    return data


def read_wake(path):
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error.strerror}")

    rows = [line.split() for line in lines if line.strip()]
    if not rows or tuple(rows[0]) != WAKE_COLUMNS:
        raise PlotError(f"{path}: header is not {' '.join(WAKE_COLUMNS)}")
    columns = {name: [] for name in WAKE_COLUMNS}
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(WAKE_COLUMNS):
            raise PlotError(f"{path}, line {number}: {len(row)} fields, not {len(WAKE_COLUMNS)}")
        try:
            values = [float(field) for field in row]
        except ValueError:
            raise PlotError(f"{path}, line {number}: not a number")
        if not all(math.isfinite(v) for v in values):
            raise PlotError(f"{path}, line {number}: not a finite number")
        for name, value in zip(WAKE_COLUMNS, values):
            columns[name].append(value)

    times = columns["time_s"]
    if len(times) < 10:
        raise PlotError(f"{path}: only {len(times)} points")
    if any(b <= a for a, b in zip(times, times[1:])):
        raise PlotError(f"{path}: time does not increase")
    return columns


def bias_parts(entry):
    # The VTUNE pin and the varactor gates are correlated, so their joint part is shown, not the sum.
    parts = {}
    for name, label in (("VTUNE pin and varactor gates", "VTUNE pin and varactor gates"),
                        ("pair gates", "pair gates (VBIAS)")):
        value = entry["parts_dbc"].get(name, {}).get("fm")
        if value is not None:
            parts[label] = value
    return parts


def power_sum_dbc(values):
    return 10 * math.log10(sum(10 ** (v / 10) for v in values))


# Drawing

def footer(figure, text):
    if text:
        figure.text(0.01, 0.01, text, fontsize=7, color="0.35", ha="left", va="bottom")


def plot_isf(data, out, note):
    import matplotlib.pyplot as plt

    codes = data["codes"]
    figure, axes = plt.subplots(1, len(codes), figsize=(7.2, 2.9), sharey=True, squeeze=False)
    for axis, entry in zip(axes[0], codes):
        for net, gamma in entry["gamma"].items():
            phases = [360 * k / len(gamma) for k in range(len(gamma))]
            axis.plot(phases + [360], gamma + gamma[:1], marker="o", markersize=3, linewidth=1.2,
                      label=NET_LABELS.get(net, net))
        axis.axhline(0, color="0.6", linewidth=0.6)
        axis.set_xlim(0, 360)
        axis.set_xticks(range(0, 361, 90))
        axis.set_xlabel("phase after rising zero crossing (deg)")
        axis.set_title(f"code {entry['code']}, {entry['frequency_hz'] / 1e9:.3f} GHz", fontsize=9)
        axis.grid(linewidth=0.3)
    axes[0][0].set_ylabel("normalised ISF")
    axes[0][-1].legend(fontsize=7, loc="lower right")
    footer(figure, note)
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    figure.savefig(out, dpi=100)
    plt.close(figure)


def plot_parts(data, out, note):
    import matplotlib.pyplot as plt

    codes = data["codes"]
    figure, axes = plt.subplots(1, len(codes), figsize=(7.2, 3.0), sharey=True, squeeze=False)
    for axis, entry in zip(axes[0], codes):
        rows = [("total", power_sum_dbc(entry["groups_dbc"][g] for g in GROUPS))]
        rows += [(group, entry["groups_dbc"][group]) for group in GROUPS]
        rows += [(f"  {label}", value) for label, value in bias_parts(entry).items()]
        labels = [label for label, _ in rows][::-1]
        values = [value for _, value in rows][::-1]
        floor = -135
        axis.barh(labels, [v - floor for v in values], left=floor, height=0.6,
                  color=["C3" if label == "total" else "C0" for label in labels])
        for y, value in enumerate(values):
            axis.text(value + 0.4, y, f"{value:.1f}", va="center", fontsize=7)
        axis.axvline(-108, color="C3", linewidth=0.8, linestyle="--")
        axis.set_xlim(floor, -100)
        axis.set_xlabel("dBc/Hz at 1 MHz")
        axis.set_title(f"code {entry['code']}", fontsize=9)
        axis.tick_params(axis="y", labelsize=8)
        axis.grid(axis="x", linewidth=0.3)
    footer(figure, note)
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    figure.savefig(out, dpi=100)
    plt.close(figure)


def plot_wake(wave, out, note):
    import matplotlib.pyplot as plt

    time_ns = [t * 1e9 for t in wave["time_s"]]
    # The tail current column is a point sample of a current that ripples at twice the carrier,
    # so it aliases at this spacing and is left out of the plot.
    figure, axes = plt.subplots(3, 1, figsize=(7.2, 4.0), sharex=True)
    traces = (
        ("EN (V)", [("EN", wave["en_v"])]),
        ("tank peak, diff. (V)", [("envelope", wave["envelope_v"])]),
        ("logic (V)", [("TRIP", wave["trip_v"]), ("READY", wave["ready_v"])]),
    )
    for axis, (ylabel, lines) in zip(axes, traces):
        for label, values in lines:
            axis.plot(time_ns, values, linewidth=1.2, label=label)
        axis.set_ylabel(ylabel, fontsize=8)
        axis.grid(linewidth=0.3)
        if len(lines) > 1:
            axis.legend(fontsize=7, loc="upper right")
    axes[-1].set_xlabel("time (ns)")
    axes[-1].set_xlim(time_ns[0], time_ns[-1])
    footer(figure, note)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(out, dpi=100)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="spec folder of a run, holding pnoise/CORNER/pnoise.json")
    parser.add_argument("--top-run", help="folder holding top/CORNER/wake_waveform.txt, if not the same run")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default="doc/img")
    parser.add_argument("--note", default="", help="footer naming the run")
    parser.add_argument("--top-note", help="footer of the wake plot, if its run differs")
    args = parser.parse_args(argv)

    run = pathlib.Path(args.run)
    top_run = pathlib.Path(args.top_run) if args.top_run else run
    out = pathlib.Path(args.out)
    try:
        pnoise = read_pnoise(run / "pnoise" / args.corner / "pnoise.json")
        wake = read_wake(top_run / "top" / args.corner / WAKE_FILE)
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1

    out.mkdir(parents=True, exist_ok=True)
    source = pnoise.get("source", "netlist not named")
    note = f"{args.note}, {args.corner}, {source} core".strip(", ")
    top_note = f"{args.top_note if args.top_note is not None else args.note}, {args.corner}".strip(", ")
    plot_isf(pnoise, out / "isf.png", note)
    plot_parts(pnoise, out / "pnoise_parts.png", note)
    plot_wake(wake, out / "wake.png", top_note)
    for name in ("isf.png", "pnoise_parts.png", "wake.png"):
        print(f"wrote {out / name} ({(out / name).stat().st_size // 1024} kB)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
