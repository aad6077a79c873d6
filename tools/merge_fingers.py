"""Writes the core's extracted netlist in the kit's multi-finger form.

Magic writes one device for each finger. The kit's MOS model scales its outer fringe capacitance
(cfrw = 2e-16/ng in the model parameters) by the number of fingers, so a 10 um finger simulated
alone carries 2 fF of fringe on each side where the same finger inside an ng=32 device carries
0.06 fF: on the pair, 62 fF more on the drain and on the source of each device than the kit gives
the same multi-finger device (a dev deck, 2026-12-25, read the PSP instances' cgdol and cgsol). The
merged netlist keeps every wiring capacitor and resistor that Magic wrote, sums the widths, finger
counts, areas and perimeters of the fingers that share all four nets and their length, and is
what the sign-off simulates (cell key `extracted`).

usage: python3 tools/merge_fingers.py MAGIC_NETLIST CELL OUTPUT
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from isf import IsfError, netlist  # noqa: E402


def main(argv):
    if len(argv) != 4:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    source, cell, output = argv[1:]
    try:
        fingers, devices = netlist.write_merged(
            source, cell, output,
            note="extracted by Magic (signoff extract), fingers merged into the kit's multi-finger form")
    except IsfError as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    if devices >= fingers:
        print(f"merge_fingers: nothing merged in {source} ({fingers} MOS)", file=sys.stderr)
        return 1
    print(f"merge_fingers: {fingers} MOS fingers in {source} written as {devices} devices to {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
