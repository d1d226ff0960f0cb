import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "crossings"))
import table  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "crossings"


@pytest.fixture
def folder(tmp_path):
    shutil.copytree(CASES, tmp_path / "crossings")
    return tmp_path / "crossings"


def run_table(folder, bench, corner, capsys):
    out = folder / "tables.md"
    status = table.main([str(folder), "--benches", bench, "--corners", corner, "--out", str(out)])
    capsys.readouterr()
    return status, out.read_text()


def test_clean_run(folder, capsys):
    status, text = run_table(folder, "headroom", "sf_cold", capsys)
    assert status == 0
    assert "No row missed." in text
    assert "| sf_cold vdd=1.6 | extracted | 12.957 |" in text
    assert "58.183 | none |" in text


# The missed row comes from a scratch configuration with a bound of 0.001 fC.
def test_missed_row(folder, capsys):
    status, text = run_table(folder, "injection", "fs_hot", capsys)
    assert status == 1
    assert "| injection | fs_hot | probe_tight | 0.36846 | fC (at most 0.001) at fs_hot | missed on the schematic |" in text
    assert "| fs_hot | no OTA | 3.6846e-16 |" in text
    assert text.rstrip().endswith("| 0.36847 | probe_tight |")


def test_missing_log_fails(folder, capsys):
    (folder / "logs" / "headroom.sf_cold.log").unlink()
    status, text = run_table(folder, "headroom", "sf_cold", capsys)
    assert status == 1
    assert "no log" in text


def test_missing_and_garbled_status_fail(folder, capsys):
    (folder / "status" / "headroom.sf_cold").unlink()
    status, text = run_table(folder, "headroom", "sf_cold", capsys)
    assert status == 1
    assert "no exit status" in text

    (folder / "status" / "headroom.sf_cold").write_text("done\n")
    status, text = run_table(folder, "headroom", "sf_cold", capsys)
    assert status == 1
    assert "unreadable exit status" in text


def test_failed_exit_without_a_miss_fails(folder, capsys):
    (folder / "status" / "headroom.sf_cold").write_text("2\n")
    status, text = run_table(folder, "headroom", "sf_cold", capsys)
    assert status == 1
    assert "headroom at sf_cold: exit 2" in text


def test_garbled_figures_fail(folder, capsys):
    log = folder / "logs" / "headroom.sf_cold.log"
    lines = log.read_text().splitlines()
    lines[0] = "headroom sf_cold vdd=1.6: idd_ua=12.957, tail_mv 58.183"
    log.write_text("\n".join(lines) + "\n")
    status, text = run_table(folder, "headroom", "sf_cold", capsys)
    assert status == 1
    assert "unparsed figures" in text

    log.write_text("".join(line + "\n" for line in lines if not line.startswith("headroom")))
    status, text = run_table(folder, "headroom", "sf_cold", capsys)
    assert status == 1
    assert "no figures printed" in text


def test_mixed_or_missing_ota_netlist_fails(folder, capsys):
    runs = folder / "runs" / "headroom.sf_cold" / "spec" / "headroom"
    (runs / "sf_cold_vdd_1.6").mkdir()
    (runs / "sf_cold_vdd_1.6" / "cells.spice").write_text("* laibex_ota\n* laibex_bias\n")
    status, text = run_table(folder, "headroom", "sf_cold", capsys)
    assert status == 1
    assert "OTA netlist" in text

    shutil.rmtree(folder / "runs")
    status, text = run_table(folder, "headroom", "sf_cold", capsys)
    assert status == 1
    assert "OTA netlist" in text
