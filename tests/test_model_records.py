import math
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import records  # noqa: E402
import sample  # noqa: E402
from bench import ModelError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "model_records"
CARD = CASES / "parameters.spice"
GAIN_DB = 39.85
TONE = 0.5e-3  # differential amplitude of a 1 mVpp tone


def write_columns(path, time, *columns):
    """A file in the layout of ngspice's wrdata, which repeats the scale before each column."""
    rows = numpy.column_stack([value for column in columns for value in (time, column)])
    numpy.savetxt(path, rows, fmt="%.12e")
    return path


def tone(time):
    return TONE * numpy.sin(2 * math.pi * records.TONE_HZ * time)


# CARD AND PRINTED FIGURES
def test_card_reads_every_parameter():
    card = records.read_card(CARD)
    assert set(card) == set(records.PARAMETER_NAMES)
    assert card["c_np"] == pytest.approx(-20e-12)
    assert card["f_settle"] == pytest.approx(120e3)


def test_card_missing_or_garbled_fails(tmp_path):
    with pytest.raises(records.RecordError, match="was not written"):
        records.read_card(tmp_path / "parameters.spice")
    lines = CARD.read_text().split("\n")
    garbled = tmp_path / "garbled.spice"
    garbled.write_text("\n".join([lines[0], ".param f_low 0.01", *lines[2:]]))
    with pytest.raises(records.RecordError, match="not a .param line"):
        records.read_card(garbled)
    garbled.write_text("\n".join([lines[0], ".param f_low = nan", *lines[2:]]))
    with pytest.raises(records.RecordError, match="not finite"):
        records.read_card(garbled)
    short = tmp_path / "short.spice"
    short.write_text("\n".join(line for line in lines if "f_settle" not in line))
    with pytest.raises(records.RecordError, match="gives no f_settle"):
        records.read_card(short)


def test_printed_figures_missing_or_failed_fail(tmp_path):
    log = tmp_path / "command.log"
    with pytest.raises(records.RecordError, match="was not written"):
        records.read_printed(log, ("vn_low_uvrms",))
    log.write_text("vn_uvrms = 2.1\nvn_low_uvrms = 2.5\n")
    assert records.read_printed(log, ("vn_low_uvrms", "vn_uvrms")) == {"vn_low_uvrms": 2.5, "vn_uvrms": 2.1}
    log.write_text("vn_uvrms = 2.1\n")
    with pytest.raises(ModelError, match="no vn_low_uvrms"):
        records.read_printed(log, ("vn_low_uvrms",))
    log.write_text("vn_low_uvrms = failed\n")
    with pytest.raises(ModelError, match="not a number"):
        records.read_printed(log, ("vn_low_uvrms",))


def test_failed_parameter_run_fails(tmp_path, monkeypatch):
    def failing(command, **options):
        return subprocess.CompletedProcess(command, 1, stdout="", stderr="model tt: bench failed\n")
    monkeypatch.setattr(records.subprocess, "run", failing)
    with pytest.raises(records.RecordError, match="exited 1: model tt: bench failed"):
        records.model_parameters("tt", tmp_path)


def test_corner_conditions_come_from_the_locked_corners():
    assert records.corner_conditions("tt") == (1.8, 27.0)
    assert records.corner_conditions("ss_cold") == (1.6, 0.0)
    with pytest.raises(records.RecordError, match="no corner nocorner"):
        records.corner_conditions("nocorner")


# NOISE
def test_density_between_points_follows_the_power_law():
    frequency = numpy.logspace(-2, 3, 11)
    power = 4e-13 / frequency
    assert records.density_at(frequency, power, 0.2) == pytest.approx(2e-12, rel=1e-9)
    assert records.density_at(frequency, power, 0.01) == pytest.approx(4e-11, rel=1e-9)
    with pytest.raises(ModelError, match="does not hold"):
        records.density_at(frequency, power, 0.005)


def test_noise_figures_of_a_known_spectrum(tmp_path):
    frequency = numpy.logspace(-2, 4, 301)
    white, flicker = 1e-15, 4e-13
    spectrum = write_columns(tmp_path / "spectrum.txt", frequency, numpy.sqrt(white + flicker / frequency))
    curve = tmp_path / "density.txt"
    numpy.savetxt(curve, numpy.column_stack([frequency[:251], numpy.sqrt(2 * white + flicker / frequency[:251]),
                                             numpy.ones(251)]), header="frequency_hz transistors model")
    card = {"white": white, "flicker": flicker, "junction": 0.0}
    printed = {"vn_low_uvrms": 2.5, "vn_uvrms": 2.1}
    row, problems = records.measure_noise(spectrum, curve, card, printed)["noise"]
    assert problems == []
    # A sum of power laws is integrated as one power law between points, within 1e-4 at 50 points a decade.
    assert row["vn_band_uvrms"] == pytest.approx(math.sqrt(1e-15 * 999.5 + 4e-13 * math.log(2000)) * 1e6, rel=1e-4)
    assert row["vn_low_uvrms"] == pytest.approx(math.sqrt(1e-15 * 0.49 + 4e-13 * math.log(50)) * 1e6, rel=1e-4)
    assert row["density_1hz_nv"] == pytest.approx(math.sqrt(4.01e-13) * 1e9, rel=1e-6)
    assert row["transistors_density_100hz_nv"] == pytest.approx(math.sqrt(2e-15 + 4e-15) * 1e9, rel=1e-6)
    assert row["transistors_vn_low_uvrms"] == 2.5 and row["transistors_vn_band_uvrms"] == 2.1


def test_noise_against_another_card_or_over_the_limit_is_reported(tmp_path):
    frequency = numpy.logspace(-2, 4, 301)
    spectrum = write_columns(tmp_path / "spectrum.txt", frequency, numpy.sqrt(4e-13 / frequency))
    curve = tmp_path / "density.txt"
    numpy.savetxt(curve, numpy.column_stack([frequency, numpy.ones_like(frequency), numpy.ones_like(frequency)]))
    printed = {"vn_low_uvrms": 2.5, "vn_uvrms": 2.1}
    _, problems = records.measure_noise(spectrum, curve, {"white": 0, "flicker": 8e-13, "junction": 0}, printed)["noise"]
    assert len(problems) == len(records.BANDS_HZ)
    loud = write_columns(tmp_path / "loud.txt", frequency, numpy.full_like(frequency, 200e-9))
    _, problems = records.measure_noise(loud, curve, {"white": 4e-14, "flicker": 0, "junction": 0}, printed)["noise"]
    assert problems == ["6.323 uVrms from 0.5 Hz to 1 kHz, limit below 6"]


def test_curve_missing_or_garbled_fails(tmp_path):
    curve = tmp_path / "density.txt"
    with pytest.raises(records.RecordError, match="was not written"):
        records.read_curve(curve)
    curve.write_text("0.01 1e-6 1e-6\n0.1 1e-7 oops\n1 1e-8 1e-8\n")
    with pytest.raises(records.RecordError, match="not a table of numbers"):
        records.read_curve(curve)
    curve.write_text("0.01 1e-6\n0.1 1e-7\n1 1e-8\n")
    with pytest.raises(records.RecordError, match="expected three columns"):
        records.read_curve(curve)
    curve.write_text("0.01 1e-6 1\n0.1 -1e-7 1\n1 1e-8 1\n")
    with pytest.raises(records.RecordError, match="finite and positive"):
        records.read_curve(curve)


# OFFSET RECORD
def test_largest_takes_either_sign_in_either_order():
    time = numpy.arange(6.0)
    assert records.largest(time, [9, 0, 2, -3, 0, 0], 1) == 3
    assert records.largest(time, [9, 0, -3, 2, 0, 0], 1) == 3
    assert records.largest(time, [0, 0, 3, -2, 0, 0], 1) == 3
    with pytest.raises(ModelError, match="fewer than two points"):
        records.largest(time, numpy.zeros(6), 5.5)


def test_time_outside_of_a_sine():
    time = numpy.linspace(0, 2, 20001)
    error = numpy.sin(2 * math.pi * time)
    # |sin| > 0.5 for two thirds of each period
    assert records.time_outside(time, error, 0.5, 0) == pytest.approx(4 / 3, abs=1e-6)
    assert records.time_outside(time, error, 0.5, 1) == pytest.approx(2 / 3, abs=1e-6)
    assert records.time_outside(time, 3 * error, 0.5, 0) == pytest.approx(2 * (1 - 2 * math.asin(1 / 6) / math.pi),
                                                                          abs=1e-6)


def test_time_outside_on_either_side_within_one_segment():
    assert records.time_outside([0, 1], [1, -1], 0.5, 0) == pytest.approx(0.5)
    assert records.time_outside([0, 1], [-1, 1], 0.5, 0) == pytest.approx(0.5)
    assert records.time_outside([0, 1, 3], [-2, -2, 0], 0.5, 0) == pytest.approx(2.5)
    assert records.time_outside([0, 1, 3], [0.4, 0.4, -0.4], 0.5, 0) == 0


def test_tone_fit_over_a_decay_on_uneven_steps():
    rng = numpy.random.default_rng(1)
    time = numpy.cumsum(rng.uniform(0.5e-3, 1e-3, 20000))
    time = time[time <= 12]
    baseline = -9e-3 * numpy.exp(-time / 200)
    out = baseline + 98 * tone(time + 1e-3)
    phasor, level = records.tone_fit(time, out, records.TONE_HZ, time[-1] - 10)
    assert abs(phasor) == pytest.approx(98 * TONE, rel=1e-6)
    assert level == pytest.approx(baseline[-1], rel=1e-4)
    _, level = records.tone_fit(time, -out, records.TONE_HZ, time[-1] - 10)
    assert level == pytest.approx(-baseline[-1], rel=1e-4)
    assert records.tone_gain_db(time, out, tone(time), records.TONE_HZ, time[-1] - 10) == pytest.approx(
        20 * math.log10(98), abs=1e-5)
    with pytest.raises(ModelError, match="fewer than two periods"):
        records.tone_fit(time, out, records.TONE_HZ, time[-1] - 0.15)


def offset_record(path, settle_level=0.0, gain=10 ** (GAIN_DB / 20), end=records.RECORD_S):
    """A made-up record: 30 V from the step to the pulse's end in the settle case, a slow decay in the free one."""
    time = numpy.concatenate([numpy.linspace(0, 5e-3, 5001), numpy.arange(6e-3, end + 1e-9, 1e-3)])
    drive = tone(time) + numpy.where(time >= records.STEP_TIME_S, 0.3, 0)
    step = (time >= records.STEP_TIME_S) & (time <= records.SETTLE_START_S)
    settled = numpy.where(step, 30.0, 0) + gain * tone(time) + numpy.where(time > records.SETTLE_STOP_S,
                                                                           settle_level - 5e-3, 0)
    free = numpy.where(time >= records.STEP_TIME_S, 30 * numpy.exp(-(time - records.STEP_TIME_S) / 200), 0)
    return write_columns(path, time, settled, free + gain * tone(time), drive)


def test_offset_record_known_answers(tmp_path):
    found = records.measure_offset(offset_record(tmp_path / "record.txt"), GAIN_DB)
    settled, problems = found["offset_settle"]
    assert problems == []
    assert settled["peak_v"] == pytest.approx(30 + 10 ** (GAIN_DB / 20) * tone(records.SETTLE_START_S), abs=1e-3)
    assert settled["outside_s"] == pytest.approx(1e-3, abs=2e-6)
    assert settled["release_peak_mv"] == pytest.approx(5 + 1e3 * 10 ** (GAIN_DB / 20) * TONE, abs=1e-3)
    assert settled["baseline_end_mv"] == pytest.approx(-5, abs=1e-3)
    assert settled["tone_error_db"] == pytest.approx(0, abs=1e-4)
    free, problems = found["offset_free"]
    assert problems == []
    assert free["peak_v"] == pytest.approx(30, abs=0.06)
    assert free["outside_s"] == pytest.approx(records.RECORD_S - records.STEP_TIME_S, abs=1e-6)
    assert free["baseline_end_mv"] == pytest.approx(30e3 * math.exp(-(60 - 1e-3) / 200), rel=1e-5)
    assert free["tone_gain_db"] == pytest.approx(GAIN_DB, abs=1e-4)


def test_offset_record_misses_are_reported(tmp_path):
    found = records.measure_offset(offset_record(tmp_path / "record.txt", settle_level=0.6, gain=2 * 10 ** (GAIN_DB / 20)),
                                   GAIN_DB)
    _, problems = found["offset_settle"]
    assert len(problems) == 2
    assert "+6.02 dB off" in problems[0] and "from 1 ms after release" in problems[1]
    _, problems = found["offset_free"]
    assert len(problems) == 1 and "+6.02 dB off" in problems[0]


def test_offset_record_short_missing_or_garbled_fails(tmp_path):
    with pytest.raises(ModelError, match="short of 60 s"):
        records.measure_offset(offset_record(tmp_path / "short.txt", end=50), GAIN_DB)
    with pytest.raises(ModelError, match="was not written"):
        records.measure_offset(tmp_path / "none.txt", GAIN_DB)
    garbled = tmp_path / "garbled.txt"
    lines = offset_record(garbled).read_text().split("\n")
    garbled.write_text("\n".join([*lines[:100], lines[100].replace("e", "x", 1), *lines[101:]]))
    with pytest.raises(ModelError, match="not a row of numbers"):
        records.measure_offset(garbled, GAIN_DB)


# RESULTS
def test_results_keep_other_rows_and_say_how_they_were_made(tmp_path):
    path = tmp_path / "records.csv"
    records.write_results(path, [{"corner": "ff_hot", "record": "noise", "status": "ok", "vn_band_uvrms": 4.0},
                                 {"corner": "tt", "record": "offset_free", "status": "ok", "peak_v": 29.5}])
    records.write_results(path, [{"corner": "tt", "record": "noise", "status": "failed: no spectrum"},
                                 {"corner": "ff_hot", "record": "noise", "status": "ok", "vn_band_uvrms": 4.25}])
    lines = path.read_text().split("\n")
    assert lines[0].startswith("# generated by model/records.py") and "make model-records" in lines[0]
    rows = records.read_results(path)
    assert list(rows) == [("tt", "noise"), ("tt", "offset_free"), ("ff_hot", "noise")]
    assert rows[("tt", "noise")]["status"] == "failed: no spectrum"
    assert rows[("tt", "offset_free")]["peak_v"] == "29.5"
    assert rows[("ff_hot", "noise")]["vn_band_uvrms"] == "4.25"


def test_garbled_results_file_fails(tmp_path):
    path = tmp_path / "records.csv"
    path.write_text("# generated\nwhere,what\ntt,noise\n")
    with pytest.raises(records.RecordError, match="does not begin with the columns"):
        records.write_results(path, [])


def test_every_corner_runs_before_a_failure_is_returned(tmp_path, monkeypatch):
    visited = []

    def run_corner(corner, chosen):
        visited.append(corner)
        status = "failed: signoff sim exited 1" if corner == "ss_cold" else "ok"
        return [{"corner": corner, "record": "noise", "status": status}]
    monkeypatch.setattr(records, "run_corner", run_corner)
    assert records.main(["noise", "--out", str(tmp_path / "records.csv")]) == 1
    assert visited == list(records.CORNERS)
    assert len(records.read_results(tmp_path / "records.csv")) == 4


def test_failed_parameters_fail_every_row_of_the_corner(tmp_path, monkeypatch):
    def failing(corner, folder):
        raise records.RecordError("signoff sim model --corner tt exited 1")
    monkeypatch.setattr(records, "model_parameters", failing)
    rows = records.run_corner("tt", ["noise", "offset"], runs=tmp_path)
    assert [row["record"] for row in rows] == ["noise", "offset_settle", "offset_free"]
    assert all(row["status"] == "failed: signoff sim model --corner tt exited 1" for row in rows)


# DECKS ON THE MODEL
@pytest.mark.simulation
def test_spectrum_deck_gives_the_card_terms(tmp_path):
    card = records.read_card(CARD)
    sample.run_text("spectrum", records.deck_text("spectrum", card, 1.8, 27), tmp_path, records.init_lines())
    frequency, power = records.bench.read_density(tmp_path / "spectrum" / "spectrum.txt")
    assert frequency[0] == pytest.approx(0.01) and frequency[-1] == pytest.approx(1e4)
    expected = records.bench.band_power(card["white"], card["flicker"], card["junction"], (0.01, 1e3))
    assert records.bench.integral(frequency, power, (0.01, 1e3)) == pytest.approx(expected, rel=0.01)
    assert records.density_at(frequency, power, 1) == pytest.approx(1e-15 + 4e-13 + 4e-14, rel=0.01)


@pytest.mark.simulation
def test_offset_deck_recovers_with_settle_alone(tmp_path):
    card = records.read_card(CARD)
    text = records.deck_text("offset", card, 1.8, 27, records.record_parameters())
    sample.run_text("offset", text, tmp_path, records.init_lines())
    found = records.measure_offset(tmp_path / "offset" / "record.txt", card["gain_db"])
    settled, problems = found["offset_settle"]
    assert problems == []
    assert settled["peak_v"] == pytest.approx(30, rel=0.05)
    assert settled["outside_s"] == pytest.approx(1e-3, rel=0.01)
    assert settled["release_peak_mv"] < 60
    free, problems = found["offset_free"]
    assert problems == []
    # f_low of 10 mHz: 30 V decays with a 16 s time constant to about 0.7 V at 60 s
    assert free["baseline_end_mv"] == pytest.approx(30e3 * math.exp(-2 * math.pi * 0.01 * 60), rel=0.05)
    assert free["tone_error_db"] == pytest.approx(0, abs=0.01)
