import os
import sys

import gdstk
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import layout_rules  # noqa: E402

TABLE = layout_rules.layer_table()


def write(tmp_path, shapes, skip=()):
    """A one-cell GDS with the given (layer name, box) shapes and a small square of every layer."""
    cell = gdstk.Cell("case")
    for i, name in enumerate(layout_rules.NEEDED):
        if name not in skip:
            # Activ and pSD share one square, a substrate tie
            x = 500 + 100 * (0 if name == "pSD" else i)
            layer, datatype = TABLE[name]
            cell.add(gdstk.rectangle((x, 500), (x + 1, 501), layer=layer, datatype=datatype))
    for name, (x0, y0, x1, y1) in shapes:
        layer, datatype = TABLE[name]
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))
    library = gdstk.Library()
    library.add(cell)
    path = str(tmp_path / "case.gds")
    library.write_gds(path)
    return path


def verdict(path):
    return layout_rules.main(["layout_rules.py", path])


def tie_case(tmp_path, far_edge):
    return write(tmp_path, [("Activ", (0, 0, 1, 1)), ("pSD", (-0.1, -0.1, 1.1, 1.1)),
                            ("Activ", (far_edge - 1, 0, far_edge, 1))])


def test_tie_just_inside(tmp_path):
    assert verdict(tie_case(tmp_path, 1 + 19.9)) == 0


def test_tie_just_outside(tmp_path):
    assert verdict(tie_case(tmp_path, 1 + 20.1)) == 1


def test_nplus_in_nwell_needs_no_substrate_tie(tmp_path):
    path = write(tmp_path, [("NWell", (40, -1, 45, 2)), ("Activ", (41, 0, 42, 1))])
    assert verdict(path) == 0


def pair(tmp_path, layer, width, gap, run, length=None):
    """A wide line and a thin neighbour beside it over the given parallel run."""
    length = length or run + 2
    return write(tmp_path, [(layer, (0, 0, width, length)),
                            (layer, (width + gap, 1, width + gap + 0.3, 1 + run))])


@pytest.mark.parametrize("layer,width,space", [("Metal1", 0.31, 0.22), ("Metal2", 0.4, 0.24),
                                               ("Metal5", 0.4, 0.24)])
def test_wide_spacing(tmp_path, layer, width, space):
    assert verdict(pair(tmp_path, layer, width, space + 0.01, 1.5)) == 0
    assert verdict(pair(tmp_path, layer, width, space - 0.01, 1.5)) == 1


def test_wide_spacing_short_run(tmp_path):
    assert verdict(pair(tmp_path, "Metal1", 0.4, 0.2, 0.9)) == 0


def test_narrow_line_keeps_minimum_spacing(tmp_path):
    assert verdict(pair(tmp_path, "Metal3", 0.3, 0.21, 5)) == 0


def test_very_wide_spacing(tmp_path):
    assert verdict(pair(tmp_path, "Metal3", 10.5, 0.61, 10.5)) == 0
    assert verdict(pair(tmp_path, "Metal3", 10.5, 0.59, 10.5)) == 1


def test_top_metal2_spacing(tmp_path):
    assert verdict(pair(tmp_path, "TopMetal2", 5.5, 5.01, 51)) == 0
    assert verdict(pair(tmp_path, "TopMetal2", 5.5, 4.99, 51)) == 1
    assert verdict(pair(tmp_path, "TopMetal2", 5.5, 4.99, 49)) == 0


def test_missing_file_fails(tmp_path):
    assert verdict(str(tmp_path / "none.gds")) == 1


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58 this is not a stream file")
    assert verdict(str(path)) == 1


def test_missing_layer_fails(tmp_path):
    assert verdict(write(tmp_path, [], skip=("Metal4",))) == 1
