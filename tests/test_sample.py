import math
import os
import shutil
import subprocess
import sys

import pytest

from sizing_stub import BOUND_PPM, ROOT

import netlist  # noqa: E402
import sample  # noqa: E402

CASES = ROOT / "tests" / "cases" / "sizing"
SIX_CELLS = CASES / "six_cells.toml"
FOUR_CELLS = CASES / "four_cells.toml"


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


def run_copy(folder, *more, cells=CASES / "cells.spice"):
    """sample.py on the fake set, with the four-cell case configuration unless the test names another."""
    if "--configuration" not in more:
        more = (*more, "--configuration", str(FOUR_CELLS))
    return run_sample(folder, "--header", str(folder / "header.spice"), "--netlist", str(cells),
                      "--dir", str(folder / "run"), "--benches", str(folder / "benches"), *more)


# DECKS
def test_flatten_drops_leaf_cells_and_inlines_the_rest():
    text = sample.build_deck(CASES / "benches" / "ac.sp", "/run/header.spice", "/run/cells.spice",
                             netlist.leaf_cells(FOUR_CELLS))
    lines = text.split("\n")
    assert lines[0].startswith("* fake ac deck")
    assert lines[1:3] == [".include /run/header.spice", ".include /run/cells.spice"]
    assert ".subckt laibex_channel vdd out" in text
    assert ".subckt laibex_load out" in text
    assert "laibex_ota.spice" not in text and "laibex_bias.spice" not in text
    assert "sky130_fd_pr__" not in text
    assert sum(line.lower().startswith(".include") for line in lines) == 2
    # The four-cell configuration lists no switch cells, so their schematics are written out.
    assert ".subckt laibex_settle_switch " in text and ".subckt laibex_output_switch " in text


def test_flatten_drops_every_leaf_cell_of_the_configuration():
    cells = netlist.leaf_cells(SIX_CELLS)
    text = sample.build_deck(CASES / "benches" / "ac.sp", "/run/header.spice", "/run/cells.spice", cells)
    assert ".subckt laibex_feedback vdd" in text
    assert "laibex_settle_switch.spice" not in text and ".subckt laibex_settle_switch" not in text
    assert "laibex_output_switch.spice" not in text and ".subckt laibex_output_switch" not in text


# SIGN-OFF SAMPLE
def test_sample_known_answers(bench_copy):
    done = run_copy(bench_copy)
    assert done.returncode == 0, done.stderr
    values = sample.parse_values(done.stdout)
    assert {name: float(values[name]) for name in ("gain_db", "vn_uvrms", "pm_deg")} == pytest.approx(
        {"gain_db": 40.0, "vn_uvrms": 3.0, "pm_deg": 70.0})
    assert float(values["margin_noise"]) == pytest.approx(0.5)
    assert float(values["margin_phase_margin"]) == pytest.approx(15 / 55)
    assert values["pass"] == "1"
    # The sign-off's yield row judges gain, noise and phase margin alone, on three decks.
    assert not [name for name in values if "offset" in name or "cm" in name]
    assert sorted(path.name for path in (bench_copy / "run").iterdir()) == ["ac", "loop", "noise"]
    for deck in ("ac", "noise", "loop"):
        assert "num_threads=1" in (bench_copy / "run" / deck / ".spiceinit").read_text()


def test_sample_reads_the_signoff_environment(bench_copy):
    environment = {**os.environ, "SIGNOFF_HEADER": str(bench_copy / "header.spice"),
                   "SIGNOFF_NETLIST": str(CASES / "cells.spice"), "SIGNOFF_DIR": str(bench_copy / "run")}
    done = run_sample(bench_copy, "--benches", str(bench_copy / "benches"), "--configuration", str(FOUR_CELLS),
                      environment=environment)
    assert done.returncode == 0, done.stderr
    assert "pass = 1" in done.stdout


def test_failing_sample_prints_pass_zero(bench_copy):
    (bench_copy / "header.spice").write_text(".param vdd=1.1\n")
    done = run_copy(bench_copy)
    assert done.returncode == 0, done.stderr
    values = sample.parse_values(done.stdout)
    # 44 dB is above the gain window; noise and phase margin still pass.
    assert float(values["margin_gain_high"]) == pytest.approx(-7.0)
    assert values["pass"] == "0"


def test_leaf_cells_follow_the_configuration(bench_copy):
    # With the switches as leaf cells, their schematics must come with the netlist.
    cells = bench_copy / "cells.spice"
    cells.write_text("".join(path.read_text() for path in (CASES / "cells.spice", CASES / "circuits" / "laibex_settle_switch.spice",
                                                            CASES / "circuits" / "laibex_output_switch.spice")))
    done = run_copy(bench_copy, "--configuration", str(SIX_CELLS), cells=cells)
    assert done.returncode == 0, done.stderr
    assert "pass = 1" in done.stdout
    done = run_copy(bench_copy, "--configuration", str(SIX_CELLS))
    assert done.returncode != 0
    assert "unknown subckt" in done.stderr and "laibex_settle_switch" in done.stderr


# SEARCH SAMPLE
def test_search_sample_known_answers(bench_copy):
    done = run_copy(bench_copy, "--search")
    assert done.returncode == 0, done.stderr
    values = {name: float(value) for name, value in sample.parse_values(done.stdout).items()}
    assert values["out_offset_mv"] == pytest.approx(12.0)
    assert values["cm_inphase_ppm"] == pytest.approx(-120.0)
    assert values["cm_quadrature_ppm"] == pytest.approx(90.0)
    assert values["cmrr_db"] == pytest.approx(-20 * math.log10(150e-6))
    assert values["margin_ac_output_offset_low"] == pytest.approx(1.2)
    assert values["margin_ac_output_offset_high"] == pytest.approx(0.8)
    assert values["margin_cmrr_inphase_low"] == pytest.approx(1 - 120 / BOUND_PPM, abs=1e-5)
    assert values["margin_cmrr_quadrature_high"] == pytest.approx(1 - 90 / BOUND_PPM, abs=1e-5)
    assert values["pass"] == 1
    assert sorted(path.name for path in (bench_copy / "run").iterdir()) == ["ac", "cmrr", "loop", "noise"]


def test_common_mode_failure_moves_the_search_pass_alone(bench_copy):
    # -390 ppm in phase is 68.2 dB, outside the lower bound.
    path = bench_copy / "benches" / "cmrr.sp"
    path.write_text(path.read_text().replace("60 - 360*v(out)", "60 - 900*v(out)"))
    searched = run_copy(bench_copy, "--search")
    assert searched.returncode == 0, searched.stderr
    values = sample.parse_values(searched.stdout)
    assert float(values["margin_cmrr_inphase_low"]) == pytest.approx(1 - 390 / BOUND_PPM, abs=1e-5)
    assert values["pass"] == "0"
    signed_off = run_copy(bench_copy)
    assert "pass = 1" in signed_off.stdout


@pytest.mark.parametrize("deck, old, new, message", [
    ("loop", 'echo "pm_deg = $&pm_deg"', 'echo "loop_gain = 1"', "printed no pm_deg"),
    ("noise", 'echo "vn_uvrms = $&vn_uvrms"', 'echo "vn_uvrms = garbage"', "not a number"),
    ("ac", "xload out laibex_load", "xload out laibex_missing", "ac deck"),
    ("ac", 'echo "out_offset_mv = $&out_offset_mv"', "", "printed no out_offset_mv"),
    ("cmrr", 'echo "cm_quadrature_ppm = $&cm_quadrature_ppm"', "", "printed no cm_quadrature_ppm"),
    ("cmrr", 'echo "cmrr_db = $&cmrr_db"', "", "printed no cmrr_db"),
    # A pair printed at twice its size reads 6 dB below the deck's own CMRR.
    ("cmrr", "*1e-6)", "*0.5e-6)", "signed pair gives"),
])
def test_broken_deck_fails(bench_copy, deck, old, new, message):
    path = bench_copy / "benches" / f"{deck}.sp"
    assert old in path.read_text()
    path.write_text(path.read_text().replace(old, new))
    done = run_copy(bench_copy, "--search")
    assert done.returncode != 0
    assert message in done.stderr
    assert "pass =" not in done.stdout


def test_missing_include_fails(bench_copy):
    (bench_copy / "benches" / "fixture.spice").unlink()
    with pytest.raises(sample.SampleError, match="fixture.spice"):
        sample.build_deck(bench_copy / "benches" / "ac.sp", "header.spice", "cells.spice", netlist.leaf_cells())


def test_missing_inputs_fail(tmp_path):
    done = run_sample(tmp_path, "--dir", str(tmp_path), environment={"PATH": "/usr/bin:/bin"})
    assert done.returncode != 0
    assert "header" in done.stderr


def test_configuration_without_a_search_row_fails(bench_copy, tmp_path):
    # The project's limits alone hold no output-offset row, which the search needs.
    configuration = tmp_path / "limits_only.toml"
    configuration.write_text('include = "signoff/laibex.limits.toml"\n[library]\ncells = ["laibex_ota"]\n'
                             'schematic = "tests/cases/sizing/circuits/{cell}.spice"\n')
    assert run_copy(bench_copy, "--configuration", str(configuration)).returncode == 0
    done = run_copy(bench_copy, "--search", "--configuration", str(configuration))
    assert done.returncode != 0
    assert "ac_output_offset" in done.stderr
