#!/usr/bin/env python3
"""Phase noise of Lirano at 1 MHz offset, estimated from its ISF; run by signoff per corner."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from isf import IsfError, bench  # noqa: E402


def main():
    try:
        lines, cpu_seconds, estimates = bench.main(os.environ)
    except IsfError as error:
        print(f"pnoise: error: {error}", file=sys.stderr)
        return 1
    for estimate in estimates:
        for note in sorted(set(estimate.notes)):
            print(f"pnoise: note: code {estimate.code}: {note}", file=sys.stderr)
        drifts = ", ".join(f"{net} {value * 100:.1f}%" for net, value in estimate.isf.settle.items())
        print(f"pnoise: code {estimate.code}: phase drift in the reading windows against the "
              f"largest kick step: {drifts}", file=sys.stderr)
    print("\n".join(lines))
    print(f"pnoise: ngspice CPU time {cpu_seconds:.0f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
