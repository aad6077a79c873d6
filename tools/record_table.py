#!/usr/bin/env python3
"""Tabulate the figures that `signoff sim` printed, one row a bench and corner, for the records in doc/."""

import argparse
import os
import re
import sys

LINE = re.compile(r"^(\w+) ([\w.=,-]+): (.+)$")


def read(path):
    rows = []
    with open(path) as handle:
        for line in handle:
            match = LINE.match(line.strip())
            if not match:
                continue
            figures = {}
            if "=" not in match.group(3).split(", ")[0]:
                # A bench that failed prints its reason in place of figures.
                rows.append((match.group(1), match.group(2), {"failure": match.group(3)}))
                continue
            for item in match.group(3).split(", "):
                name, _, value = item.partition("=")
                if not value:
                    raise ValueError(f"unparsed figure '{item}' in: {line.strip()}")
                figures[name] = value
            rows.append((match.group(1), match.group(2), figures))
    if not rows:
        raise ValueError(f"no bench results in {path}")
    return rows


FIGURE = re.compile(r"^(\w+) = (\S+)$")


def read_runs(folder):
    """Rows from the run folders of `signoff sim --out FOLDER`: every "name = value" line that a
    bench echoed into its run.log. signoff sim's own summary shortens long lines ("and 25 more"),
    so a record that needs all figures reads them here."""
    spec = os.path.join(folder, "spec")
    rows = []
    for bench in sorted(os.listdir(spec)):
        if not os.path.isdir(os.path.join(spec, bench)):
            continue
        for where in sorted(os.listdir(os.path.join(spec, bench))):
            if not os.path.isdir(os.path.join(spec, bench, where)):
                continue
            log = os.path.join(spec, bench, where, "run.log")
            if not os.path.isfile(log):
                rows.append((bench, where, {"failure": "no run.log (the run did not start)"}))
                continue
            figures = {}
            with open(log, errors="replace") as handle:
                for line in handle:
                    match = FIGURE.match(line.strip())
                    if match:
                        figures[match.group(1)] = match.group(2)
            rows.append((bench, where, figures or {"failure": "no figures in run.log (the run did not finish)"}))
    if not rows:
        raise ValueError(f"no run folders with a run.log under {spec}")
    return rows


def table(rows, names):
    head = ["Bench", "Where"] + names
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for bench, where, figures in rows:
        lines.append("| " + " | ".join([bench, where] + [figures.get(name, "") for name in names]) + " |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("log", help="what signoff sim printed, or with --runs the folder it ran in")
    parser.add_argument("names", nargs="*", help="figures to show, in order (default: all)")
    parser.add_argument("--runs", action="store_true", help="read the benches' run.log files under the folder")
    arguments = parser.parse_args()
    try:
        rows = read_runs(arguments.log) if arguments.runs else read(arguments.log)
    except (OSError, ValueError) as error:
        print(f"record_table: error: {error}", file=sys.stderr)
        return 1
    names = arguments.names or sorted({name for _, _, figures in rows for name in figures})
    print(table(rows, names))
    return 0


if __name__ == "__main__":
    sys.exit(main())
