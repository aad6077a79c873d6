"""Netlist reading, and missing or garbled inputs that must stop the bench."""

import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "tools"))

from isf import IsfError, harness, netlist, spice  # noqa: E402

CELLS = os.path.join(ROOT, "tests", "cases", "small_cells.spice")
TOOL = os.path.join(ROOT, "tools", "pnoise.py")


def run_tool(environ):
    return subprocess.run([sys.executable, TOOL], env=environ, capture_output=True, text=True, timeout=120)


def environment(tmp_path, **changes):
    header = tmp_path / "header.spice"
    header.write_text("* header\n.param vdd=1.2\n")
    environ = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environ.update(SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=CELLS, SIGNOFF_DIR=str(tmp_path / "work"),
                   SIGNOFF_CORNER="tt", SIGNOFF_VDD="1.2", SIGNOFF_TEMP="27", SIGNOFF_PROCESS="tt")
    environ.update(changes)
    return environ


# netlist reading
def test_flattened_devices_and_nets():
    subckts = netlist.read_subckts(CELLS)
    core = netlist.flatten(subckts, "lirano_core", "xcore", harness.CORE_PORTS)
    names = {device.name: device for device in core}
    pair = names["xcore.xm1"]
    assert pair.model == "sg13_lv_nmos"
    assert pair.nets == ["tankp", "xcore.gp", "tail", "0"]
    assert pair.params["ng"] == "10" and pair.params["as"] == "4p"
    assert names["xcore.xm2"].params["w"] == "20u"
    assert names["xcore.xvar.xvp"].nets == ["vtune", "xcore.vgp", "vtune", "0"]
    assert names["xcore.xrgn"].nets == ["vbias", "xcore.gn", "0"]


def test_fingers_merged_into_one_device():
    fingers = [netlist.Device(f"xcore.x{i}", "sg13_lv_nmos", ["tankp", "xcore.gp", "tail", "0"],
                              {"w": "10u", "l": "0.13u", "as": "2p", "ad": "1.9p", "ps": "11u", "pd": "10u"},
                              "lirano_core") for i in range(3)]
    other = netlist.Device("xcore.x9", "sg13_lv_nmos", ["tankn", "xcore.gn", "tail", "0"],
                           {"w": "10u", "l": "0.13u"}, "lirano_core")
    longer = netlist.Device("xcore.x8", "sg13_lv_nmos", ["tankp", "xcore.gp", "tail", "0"],
                            {"w": "10u", "l": "0.5u"}, "lirano_core")
    merged = netlist.merge_parallel(fingers + [other, longer])
    assert [device.name for device in merged] == ["xcore.x0", "xcore.x9", "xcore.x8"]
    assert spice.si_value(merged[0].params["w"]) == pytest.approx(30e-6)
    assert spice.si_value(merged[0].params["as"]) == pytest.approx(6e-12)
    assert spice.si_value(merged[0].params["l"]) == pytest.approx(0.13e-6)
    assert merged[1].params["w"] == "10u" and merged[2].params["l"] == "0.5u"
    assert fingers[0].params["w"] == "10u"


def test_netlist_source_read_from_the_cell_header(tmp_path):
    assert netlist.source_of(CELLS, "lirano_core") == "schematic"
    extracted = tmp_path / "cells.spice"
    extracted.write_text("* lirano_core, extracted from build/gds/lirano_core.gds\n"
                         ".subckt lirano_core a b\nX0 a b a b sg13_lv_nmos w=1u l=0.13u\n.ends\n")
    assert netlist.source_of(str(extracted), "lirano_core") == "extracted"
    with pytest.raises(IsfError, match="lirano_tail"):
        netlist.source_of(str(extracted), "lirano_tail")


def test_si_values():
    assert spice.si_value("1n") == pytest.approx(1e-9)
    assert spice.si_value("2meg") == pytest.approx(2e6)
    assert spice.si_value("4.5e-12") == pytest.approx(4.5e-12)
    assert spice.si_value("1.28") == pytest.approx(1.28)
    with pytest.raises(IsfError):
        spice.si_value("{rtail}")


def test_missing_subckt_in_netlist():
    subckts = netlist.read_subckts(CELLS)
    with pytest.raises(IsfError, match="lirano_buf"):
        netlist.flatten(subckts, "lirano_buf", "xbuf", [])


def test_wrong_port_count():
    subckts = netlist.read_subckts(CELLS)
    with pytest.raises(IsfError, match="ports"):
        netlist.flatten(subckts, "lirano_ind", "xind", ["tankp", "tankn"])


# simulation outputs
def test_table_missing_node(tmp_path):
    path = tmp_path / "out.txt"
    path.write_text(" time v(tankp)\n 0 1.2\n 1e-12 1.21\n")
    assert spice.read_table(str(path), ["v(tankp)"])["v(tankp)"][1] == pytest.approx(1.21)
    with pytest.raises(IsfError, match="v\\(tankn\\)"):
        spice.read_table(str(path), ["v(tankp)", "v(tankn)"])


@pytest.mark.parametrize("row", [" 1e-12 abc\n", " 1e-12 nan\n", " 1e-12\n"])
def test_table_garbled_number(tmp_path, row):
    path = tmp_path / "out.txt"
    path.write_text(" time v(tankp)\n 0 1.2\n" + row)
    with pytest.raises(IsfError):
        spice.read_table(str(path), ["v(tankp)"])


def test_table_missing_file(tmp_path):
    with pytest.raises(IsfError, match="cannot read"):
        spice.read_table(str(tmp_path / "absent.txt"), ["v(tankp)"])


def test_noise_missing_tag():
    text = "@@ d0p0\nIndex frequency onoise_spectrum inoise_spectrum\n0\t1e6\t2e-11\t3e-9\n"
    results = spice.read_noise(text, ["d0p0"])
    assert results["d0p0"][0, 1] == pytest.approx(2e-11)
    with pytest.raises(IsfError, match="d0p1"):
        spice.read_noise(text, ["d0p0", "d0p1"])


def test_noise_garbled_row():
    text = "@@ d0p0\n0\t1e6\t2e-1x\t3e-9\n"
    with pytest.raises(IsfError):
        spice.read_noise(text, ["d0p0"])


def test_failed_ngspice_run(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed, so a failed run cannot be shown")
    deck = "* broken\nr1 a 0 1k\nxbad a 0 nokit_device\n.control\nop\n.endc\n.end\n"
    with pytest.raises(IsfError, match="broken|failed|exited"):
        spice.run(deck, "broken", str(tmp_path))


# the bench entry point
def test_tool_without_environment(tmp_path):
    environ = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = run_tool(environ)
    assert result.returncode != 0
    assert "SIGNOFF_HEADER" in result.stderr
    assert "pn_1mhz_dbc" not in result.stdout


def test_tool_with_missing_netlist(tmp_path):
    result = run_tool(environment(tmp_path, SIGNOFF_NETLIST=str(tmp_path / "absent.spice")))
    assert result.returncode != 0
    assert "file not found" in result.stderr
    assert "pn_1mhz_dbc" not in result.stdout


def test_tool_with_netlist_lacking_a_cell(tmp_path):
    cells = tmp_path / "cells.spice"
    text = open(CELLS).read()
    cells.write_text(text[:text.index(".subckt lirano_tail")])
    result = run_tool(environment(tmp_path, SIGNOFF_NETLIST=str(cells)))
    assert result.returncode != 0
    assert "lirano_tail not found" in result.stderr


def test_tool_with_unparsable_temperature(tmp_path):
    result = run_tool(environment(tmp_path, SIGNOFF_TEMP="warm"))
    assert result.returncode != 0
    assert "SIGNOFF_TEMP" in result.stderr


def test_tool_when_ngspice_fails(tmp_path):
    # The header names a model file that does not exist, so every run fails.
    header = tmp_path / "bad_header.spice"
    header.write_text("* header\n.include /nonexistent/nokit/models.lib\n.param vdd=1.2\n")
    result = run_tool(environment(tmp_path, SIGNOFF_HEADER=str(header)))
    assert result.returncode != 0
    assert "pnoise: error" in result.stderr
    assert "pn_1mhz_dbc" not in result.stdout


def test_harness_junction_areas_are_in_square_metres():
    # A slip such as as=3.4u (3.4 mm2) puts nanofarads on a net and still simulates.
    for line in harness.cells_and_bias(7, 0.6, 0.8):
        if " sg13_lv_" not in line:
            continue
        _, _, _, params = netlist.split_instance(line)
        for key in ("as", "ad"):
            assert 1e-14 < spice.si_value(params[key]) < 1e-9, line


def test_fingers_drawn_both_ways_merge_into_one(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text("* lirano_core, extracted by Magic\n"
                     ".subckt lirano_core TANKP TAIL G VSS\n"
                     "X0 TANKP G TAIL VSS sg13_lv_nmos ad=1.9p pd=10u as=2p ps=11u w=10u l=0.13u\n"
                     "X1 TAIL G TANKP VSS sg13_lv_nmos ad=2p pd=11u as=1.9p ps=10u w=10u l=0.13u\n"
                     "C0 TANKP VSS 1.5f\n"
                     ".ends\n.subckt lirano_ind A B\nL1 A B 1n\n.ends\n")
    output = tmp_path / "merged.spice"
    assert netlist.write_merged(str(cells), "lirano_core", str(output)) == (2, 1)
    merged = netlist.read_subckts(str(output))
    assert "c0 tankp vss 1.5f" in merged["lirano_core"].lines
    assert merged["lirano_ind"].lines == ["l1 a b 1n"]
    _, nodes, _, params = netlist.split_instance(merged["lirano_core"].lines[-1])
    assert nodes == ["tail", "g", "tankp", "vss"]
    assert params["ng"] == "2"
    assert spice.si_value(params["w"]) == pytest.approx(20e-6)
    assert spice.si_value(params["as"]) == pytest.approx(3.8e-12)
    assert spice.si_value(params["pd"]) == pytest.approx(22e-6)
