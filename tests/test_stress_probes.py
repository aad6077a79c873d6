"""The generated device-stress lines: known pairs, stale includes, and bad netlists."""

import filecmp
import os
import subprocess
import sys

import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "tools"))

import stress_probes  # noqa: E402
from isf import IsfError, netlist  # noqa: E402

TOOL = os.path.join(ROOT, "tools", "stress_probes.py")
CELLS = [os.path.join(ROOT, "cells", name) for name in ("lirano_core.spice", "lirano_tail.spice")]


def device(nets, model="sg13_lv_nmos"):
    return netlist.Device("x1", model, nets, {}, "lirano_core")


def test_four_distinct_terminals_give_six_pairs():
    pairs = stress_probes.device_pairs([device(["d", "g", "s", "0"])])
    assert pairs == [("0", "d"), ("0", "g"), ("0", "s"), ("d", "g"), ("d", "s"), ("g", "s")]


def test_shared_terminals_and_repeats_counted_once():
    varactor = device(["vtune", "vg", "vtune", "0"])
    same = device(["vg", "vtune", "0", "vtune"], "sg13_lv_pmos")
    assert stress_probes.device_pairs([varactor, same]) == [("0", "vg"), ("0", "vtune"), ("vg", "vtune")]


def test_only_mos_counted():
    with pytest.raises(IsfError):
        stress_probes.device_pairs([device(["a", "b", "0"], "rppd")])


def test_three_terminal_mos_refused():
    with pytest.raises(IsfError, match="terminals"):
        stress_probes.device_pairs([device(["d", "g", "s"])])


def test_difference_against_ground_in_both_orders():
    assert stress_probes.difference(("0", "tankp")) == "v(tankp)"
    assert stress_probes.difference(("tankp", "0")) == "v(tankp)"
    assert stress_probes.difference(("gp", "tankp")) == "v(gp) - v(tankp)"


def test_committed_includes_match_the_schematics(tmp_path):
    result = subprocess.run([sys.executable, TOOL, str(tmp_path)] + CELLS, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    for name in sorted(os.listdir(tmp_path)):
        committed = os.path.join(ROOT, "benches", "stress", name)
        assert filecmp.cmp(tmp_path / name, committed, shallow=False), f"{name} is stale: rerun the generator"


def test_missing_netlist_fails(tmp_path):
    result = subprocess.run([sys.executable, TOOL, str(tmp_path), str(tmp_path / "none.spice")],
                            capture_output=True, text=True)
    assert result.returncode != 0 and "cannot read netlist" in result.stderr


def test_netlist_without_the_core_fails(tmp_path):
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(".subckt lirano_core VDD\nXM1 a b sg13_lv_nmos\n")
    result = subprocess.run([sys.executable, TOOL, str(tmp_path), str(garbled)], capture_output=True, text=True)
    assert result.returncode != 0 and "error" in result.stderr
