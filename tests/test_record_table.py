"""The records table: known rows, lines that are not results, and a garbled or missing log."""

import os
import sys

import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "tools"))

import record_table  # noqa: E402


def test_rows_in_printed_order(tmp_path):
    log = tmp_path / "sim.log"
    log.write_text("tune ss_1v32_m40c: f_min_ghz=2.2, f_max_ghz=2.6\n"
                   "row band_low, met on the schematic: 2.2 GHz\n"
                   "tune ff_1v08_85c: f_min_ghz=2.3, f_max_ghz=2.7\n")
    rows = record_table.read(str(log))
    assert [(bench, where) for bench, where, _ in rows] == [("tune", "ss_1v32_m40c"), ("tune", "ff_1v08_85c")]
    text = record_table.table(rows, ["f_max_ghz", "f_min_ghz"])
    assert text.splitlines()[2] == "| tune | ss_1v32_m40c | 2.6 | 2.2 |"
    assert text.splitlines()[3] == "| tune | ff_1v08_85c | 2.7 | 2.3 |"


def test_figure_missing_from_a_row_left_blank(tmp_path):
    log = tmp_path / "sim.log"
    log.write_text("top slow: t_ready_ns=199.4\nsleep slow: i_ua=0.0001\n")
    text = record_table.table(record_table.read(str(log)), ["t_ready_ns", "i_ua"])
    assert "| top | slow | 199.4 |  |" in text and "| sleep | slow |  | 0.0001 |" in text


def test_garbled_figure_fails(tmp_path):
    log = tmp_path / "sim.log"
    log.write_text("top slow: t_ready_ns=199.4, errors\n")
    with pytest.raises(ValueError, match="unparsed"):
        record_table.read(str(log))


def test_failed_bench_kept_with_its_reason(tmp_path):
    log = tmp_path / "sim.log"
    log.write_text("pnoise tt: the command of bench pnoise exited with 1: no oscillation\n"
                   "tune tt: f_min_ghz=2.03\n")
    rows = record_table.read(str(log))
    assert rows[0] == ("pnoise", "tt", {"failure": "the command of bench pnoise exited with 1: no oscillation"})
    assert rows[1][2] == {"f_min_ghz": "2.03"}


def test_log_without_results_fails(tmp_path):
    log = tmp_path / "sim.log"
    log.write_text("Not a sign-off.\n")
    with pytest.raises(ValueError, match="no bench results"):
        record_table.read(str(log))


def test_missing_log_fails(tmp_path):
    with pytest.raises(OSError):
        record_table.read(str(tmp_path / "none.log"))


def write_run(root, bench, where, text):
    folder = root / "spec" / bench / where
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(text)


def test_run_folders_give_every_echoed_figure(tmp_path):
    write_run(tmp_path, "top_weak", "slow_ten_7.45e-08", "Note: x\nt_ready_ns = 176.34\nerrors = 0\n")
    write_run(tmp_path, "top", "slow_ten_5.07e-08", "t_ready_ns = 149.34\nmeas = a b\n")
    rows = record_table.read_runs(str(tmp_path))
    assert rows == [("top", "slow_ten_5.07e-08", {"t_ready_ns": "149.34"}),
                    ("top_weak", "slow_ten_7.45e-08", {"t_ready_ns": "176.34", "errors": "0"})]


def test_run_without_figures_is_a_failure(tmp_path):
    write_run(tmp_path, "tune", "ss_1v32_m40c", "run code 0 vtune 0.1 f_ghz 2.19\n")
    rows = record_table.read_runs(str(tmp_path))
    assert rows[0][2] == {"failure": "no figures in run.log (the run did not finish)"}


def test_run_folder_without_log_is_a_failure(tmp_path):
    (tmp_path / "spec" / "top" / "slow").mkdir(parents=True)
    rows = record_table.read_runs(str(tmp_path))
    assert rows == [("top", "slow", {"failure": "no run.log (the run did not start)"})]


def test_folder_without_runs_fails(tmp_path):
    (tmp_path / "spec").mkdir()
    with pytest.raises(ValueError, match="no run folders"):
        record_table.read_runs(str(tmp_path))
