#!/usr/bin/env python3
"""Own measurement of the latch-up tie distance (LU.b) and the wide-metal spacing rules on a GDS."""

import os
import re
import sys

import gdstk

LAYER_TABLE = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout",
                           "tech", "sg13g2.lyp")
NEEDED = ["Activ", "pSD", "NWell", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal2"]
TIE_REACH = 20.0

# layer, width over which the rule applies, spacing, parallel run over which it applies
SPACING_RULES = [("Metal1", 0.3, 0.22, 1.0), ("Metal1", 10.0, 0.6, 10.0)]
for _name in ("Metal2", "Metal3", "Metal4", "Metal5"):
    SPACING_RULES += [(_name, 0.39, 0.24, 1.0), (_name, 10.0, 0.6, 10.0)]
SPACING_RULES.append(("TopMetal2", 5.0, 5.0, 50.0))


def layer_table(path=LAYER_TABLE):
    """Drawing layers of the kit's layer properties file, by name."""
    with open(path) as handle:
        text = handle.read()
    table = {}
    for name, layer, datatype in re.findall(
            r"<name>([A-Za-z0-9]+)\.drawing</name>\s*<source>(\d+)/(\d+)", text):
        table[name] = (int(layer), int(datatype))
    return table


def merged(polygons):
    return gdstk.boolean(polygons, [], "or") if polygons else []


def run_beside(piece, wide):
    """Parallel run of a neighbour's piece along a wide shape: the overlap of their projections."""
    (px0, py0), (px1, py1) = piece.bounding_box()
    (wx0, wy0), (wx1, wy1) = wide.bounding_box()
    return max(min(px1, wx1) - max(px0, wx0), min(py1, wy1) - max(py0, wy0), 0.0)


def area(polygons):
    return sum(p.area() for p in polygons)


def tie_check(shapes):
    """Parts of N+ Activ outside NWell farther than TIE_REACH from a p+ tie outside NWell."""
    activ = gdstk.boolean(shapes["Activ"], shapes["NWell"], "not")
    nplus = gdstk.boolean(activ, shapes["pSD"], "not")
    ties = gdstk.boolean(activ, shapes["pSD"], "and")
    reach = gdstk.offset(ties, TIE_REACH, join="round", tolerance=0.01)
    far = gdstk.boolean(nplus, reach, "not")
    far = [p for p in far if p.area() > 1e-4]
    print(f"LU.b: N+ area {area(nplus):.1f} um2, {len(ties)} ties, "
          f"{area(far):.3f} um2 farther than {TIE_REACH:g} um from a tie")
    for p in far[:5]:
        print(f"  LU.b violation near {p.bounding_box()[0]}")
    return len(far)


def spacing_check(polygons, name, width, space, run):
    """Neighbours closer than space to a part wider than width, over a run longer than run."""
    pieces = merged(polygons)
    boxes = [p.bounding_box() for p in pieces]
    wide_count = close = 0
    violations = []
    for i, piece in enumerate(pieces):
        wide = gdstk.offset(gdstk.offset(piece, -width / 2 - 1e-4, join="miter"), width / 2 + 1e-4,
                            join="miter")
        if not wide:
            continue
        wide_count += 1
        for part in wide:
            grown = gdstk.offset(part, space - 1e-4, join="miter")
            (gx0, gy0), (gx1, gy1) = grown[0].bounding_box()
            near = [pieces[j] for j, ((x0, y0), (x1, y1)) in enumerate(boxes)
                    if j != i and x0 < gx1 and x1 > gx0 and y0 < gy1 and y1 > gy0]
            for overlap in gdstk.boolean(grown, near, "and"):
                close += 1
                if run_beside(overlap, part) > run:
                    violations.append(overlap.bounding_box()[0])
    print(f"{name}: {len(pieces)} shapes, {wide_count} wider than {width:g} um, {close} neighbours "
          f"within {space:g} um, {len(violations)} over a run above {run:g} um")
    for corner in violations[:5]:
        print(f"  {name} spacing violation near {corner}")
    return len(violations)


def check(path, table=None):
    table = table or layer_table()
    library = gdstk.read_gds(path)
    tops = library.top_level()
    if len(tops) != 1:
        raise ValueError(f"{path}: {len(tops)} top cells")
    polygons = tops[0].get_polygons()
    shapes = {}
    for name in NEEDED:
        shapes[name] = [p for p in polygons if (p.layer, p.datatype) == table[name]]
        if not shapes[name]:
            raise ValueError(f"{path}: no {name} {table[name]}")
    failures = tie_check(shapes)
    for name, width, space, run in SPACING_RULES:
        failures += spacing_check(shapes[name], name, width, space, run)
    return failures


def main(argv):
    if len(argv) != 2:
        print("usage: layout_rules.py GDS", file=sys.stderr)
        return 2
    try:
        failures = check(argv[1])
    except Exception as error:  # a file that can't be read is a failure, never a pass
        print(f"FAIL: {error}")
        return 1
    print("FAIL" if failures else "PASS", f"{failures} violations")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
