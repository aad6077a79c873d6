"""Readers of the datasheet plots: a known file, the total of the parts, and missing or garbled input."""

import json
import os
import sys

import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "tools"))

import plots  # noqa: E402

HEADER = " ".join(plots.WAKE_COLUMNS)


def wake_text(points=20):
    lines = [HEADER]
    for k in range(points):
        t = (k + 1) * 2e-9
        lines.append(f"{t:.8e} {1.2 * (k > 3):.3f} {0.05 * k:.3f} 0 {1.2 * (k > 15):.3f} {1.6e-3:.4e}")
    return "\n".join(lines) + "\n"


def pnoise_entry(code=0):
    return {"code": code, "frequency_hz": 2.5e9,
            "gamma": {"tankp": [0.5, 0.0, -0.5, 0.0]},
            "groups_dbc": {"pair": -120.0, "tail": -120.0, "tank": -130.0, "bias": -125.0},
            "parts_dbc": {"VTUNE pin and varactor gates": {"fm": -126.0}, "pair gates": {"fm": -140.0}}}


def test_wake_columns_in_order(tmp_path):
    path = tmp_path / "wake_waveform.txt"
    path.write_text(wake_text())
    wave = plots.read_wake(path)
    assert len(wave["time_s"]) == 20
    assert wave["en_v"][3] == 0 and wave["en_v"][4] == 1.2
    assert wave["ready_v"][15] == 0 and wave["ready_v"][16] == 1.2
    assert wave["envelope_v"][10] == pytest.approx(0.5)


def test_wake_columns_swapped_fail(tmp_path):
    path = tmp_path / "wake_waveform.txt"
    path.write_text(wake_text().replace("trip_v ready_v", "ready_v trip_v"))
    with pytest.raises(plots.PlotError):
        plots.read_wake(path)


@pytest.mark.parametrize("damage", ["missing", "empty", "garbled", "short_row", "time_back", "nan"])
def test_wake_bad_input_fails(tmp_path, damage):
    path = tmp_path / "wake_waveform.txt"
    lines = wake_text().splitlines()
    if damage == "empty":
        path.write_text("")
    elif damage == "garbled":
        lines[5] = lines[5].replace("0", "x", 1)
    elif damage == "short_row":
        lines[5] = " ".join(lines[5].split()[:4])
    elif damage == "time_back":
        lines[5], lines[6] = lines[6], lines[5]
    elif damage == "nan":
        lines[5] = lines[5].split(" ", 1)[0] + " nan 0 0 0 0"
    if damage not in ("missing", "empty"):
        path.write_text("\n".join(lines) + "\n")
    with pytest.raises(plots.PlotError):
        plots.read_wake(path)


def test_total_is_the_power_sum_of_the_groups():
    # Two equal parts add 3.01 dB; the order of the parts must not matter.
    assert plots.power_sum_dbc([-120.0, -120.0]) == pytest.approx(-116.99, abs=0.01)
    assert plots.power_sum_dbc([-130.0, -110.0]) == pytest.approx(plots.power_sum_dbc([-110.0, -130.0]))
    assert plots.power_sum_dbc([-130.0, -110.0]) == pytest.approx(-109.96, abs=0.01)


def test_bias_parts_keep_the_joint_figure():
    parts = plots.bias_parts(pnoise_entry())
    assert parts == {"VTUNE pin and varactor gates": -126.0, "pair gates (VBIAS)": -140.0}


def test_pnoise_known_file(tmp_path):
    path = tmp_path / "pnoise.json"
    path.write_text(json.dumps({"source": "extracted", "codes": [pnoise_entry(0), pnoise_entry(7)]}))
    data = plots.read_pnoise(path)
    assert [entry["code"] for entry in data["codes"]] == [0, 7]


@pytest.mark.parametrize("damage", ["missing", "not_json", "no_codes", "no_group", "bad_gamma"])
def test_pnoise_bad_input_fails(tmp_path, damage):
    path = tmp_path / "pnoise.json"
    entry = pnoise_entry()
    if damage == "not_json":
        path.write_text("{codes: ")
    elif damage == "no_codes":
        path.write_text(json.dumps({"codes": []}))
    elif damage == "no_group":
        del entry["groups_dbc"]["tail"]
    elif damage == "bad_gamma":
        entry["gamma"]["tankp"] = [0.5, None, -0.5]
    if damage in ("no_group", "bad_gamma"):
        path.write_text(json.dumps({"codes": [entry]}))
    with pytest.raises(plots.PlotError):
        plots.read_pnoise(path)
