import os
import shutil
import subprocess
import sys

import pytest

from sizing_stub import ROOT

import sample  # noqa: E402

CASES = ROOT / "tests" / "cases" / "sizing"


@pytest.fixture
def bench_copy(tmp_path):
    """A copy of the fake bench and circuit set that a test may break."""
    shutil.copytree(CASES / "benches", tmp_path / "benches")
    shutil.copytree(CASES / "circuits", tmp_path / "circuits")
    (tmp_path / "header.spice").write_text(".param vdd=1.0\n")
    return tmp_path


def run_sample(folder, *more, environment=None):
    command = [sys.executable, str(ROOT / "sizing" / "sample.py"), *more]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, env=environment)


def test_flatten_drops_leaf_cells_and_inlines_the_rest():
    text = sample.build_deck(CASES / "benches" / "ac.sp", "/run/header.spice", "/run/cells.spice")
    lines = text.split("\n")
    assert lines[0].startswith("* fake ac deck")
    assert lines[1:3] == [".include /run/header.spice", ".include /run/cells.spice"]
    assert ".subckt laibex_channel vdd out" in text
    assert ".subckt laibex_load out" in text
    assert "laibex_ota.spice" not in text and "laibex_bias.spice" not in text
    assert "sky130_fd_pr__" not in text
    assert sum(line.lower().startswith(".include") for line in lines) == 2


def test_sample_known_answers(bench_copy):
    done = run_sample(bench_copy, "--header", str(bench_copy / "header.spice"), "--netlist", str(CASES / "cells.spice"),
                      "--dir", str(bench_copy / "run"), "--benches", str(bench_copy / "benches"))
    assert done.returncode == 0, done.stderr
    values = sample.parse_values(done.stdout)
    assert {name: float(values[name]) for name in ("gain_db", "vn_uvrms", "pm_deg")} == pytest.approx(
        {"gain_db": 40.0, "vn_uvrms": 3.0, "pm_deg": 70.0})
    assert float(values["margin_noise"]) == pytest.approx(0.5)
    assert float(values["margin_phase_margin"]) == pytest.approx(15 / 55)
    assert values["pass"] == "1"
    for deck in ("ac", "noise", "loop"):
        assert "num_threads=1" in (bench_copy / "run" / deck / ".spiceinit").read_text()


def test_sample_reads_the_signoff_environment(bench_copy):
    environment = {**os.environ, "SIGNOFF_HEADER": str(bench_copy / "header.spice"),
                   "SIGNOFF_NETLIST": str(CASES / "cells.spice"), "SIGNOFF_DIR": str(bench_copy / "run")}
    done = run_sample(bench_copy, "--benches", str(bench_copy / "benches"), environment=environment)
    assert done.returncode == 0, done.stderr
    assert "pass = 1" in done.stdout


def test_failing_sample_prints_pass_zero(bench_copy):
    (bench_copy / "header.spice").write_text(".param vdd=1.1\n")
    done = run_sample(bench_copy, "--header", str(bench_copy / "header.spice"), "--netlist", str(CASES / "cells.spice"),
                      "--dir", str(bench_copy / "run"), "--benches", str(bench_copy / "benches"))
    assert done.returncode == 0, done.stderr
    values = sample.parse_values(done.stdout)
    # 44 dB is above the gain window; noise and phase margin still pass.
    assert float(values["margin_gain_high"]) == pytest.approx(-7.0)
    assert values["pass"] == "0"


@pytest.mark.parametrize("deck, old, new, message", [
    ("loop", 'echo "pm_deg = $&pm_deg"', 'echo "loop_gain = 1"', "printed no pm_deg"),
    ("noise", 'echo "vn_uvrms = $&vn_uvrms"', 'echo "vn_uvrms = garbage"', "not a number"),
    ("ac", "xload out laibex_load", "xload out laibex_missing", "ac deck"),
])
def test_broken_deck_fails(bench_copy, deck, old, new, message):
    path = bench_copy / "benches" / f"{deck}.sp"
    path.write_text(path.read_text().replace(old, new))
    done = run_sample(bench_copy, "--header", str(bench_copy / "header.spice"), "--netlist", str(CASES / "cells.spice"),
                      "--dir", str(bench_copy / "run"), "--benches", str(bench_copy / "benches"))
    assert done.returncode != 0
    assert message in done.stderr
    assert "pass =" not in done.stdout


def test_missing_include_fails(bench_copy):
    (bench_copy / "benches" / "fixture.spice").unlink()
    with pytest.raises(sample.SampleError, match="fixture.spice"):
        sample.build_deck(bench_copy / "benches" / "ac.sp", "header.spice", "cells.spice")


def test_missing_inputs_fail(tmp_path):
    done = run_sample(tmp_path, "--dir", str(tmp_path), environment={"PATH": "/usr/bin:/bin"})
    assert done.returncode != 0
    assert "header" in done.stderr
