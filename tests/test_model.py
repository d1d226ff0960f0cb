import math
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import bench  # noqa: E402
import sample  # noqa: E402

FREQUENCY = numpy.logspace(-6, 7, 261)


def band_pass(frequency, gain, low, high, extra=None):
    s = 2j * math.pi * frequency
    response = gain * (s / (2 * math.pi * low)) / (1 + s / (2 * math.pi * low)) / (1 + s / (2 * math.pi * high))
    if extra:
        response = response / (1 + s / (2 * math.pi * extra))
    return response


# POLES
def test_poles_of_a_band_pass():
    gain_db, low, high = bench.poles(FREQUENCY, band_pass(FREQUENCY, 100, 0.3, 25e3))
    assert gain_db == pytest.approx(40, abs=0.01)
    assert low == pytest.approx(0.3, rel=0.005)
    assert high == pytest.approx(25e3, rel=0.005)


def test_poles_ignore_the_sign_of_the_response():
    assert bench.poles(FREQUENCY, -band_pass(FREQUENCY, 100, 0.3, 25e3)) == pytest.approx(
        bench.poles(FREQUENCY, band_pass(FREQUENCY, 100, 0.3, 25e3)), rel=1e-9)


def test_upper_pole_moves_down_with_a_second_pole():
    _, _, alone = bench.poles(FREQUENCY, band_pass(FREQUENCY, 100, 0.3, 25e3))
    _, _, second = bench.poles(FREQUENCY, band_pass(FREQUENCY, 100, 0.3, 25e3, extra=100e3))
    assert 0.7 * alone < second < 0.97 * alone


def test_poles_need_both_roll_offs():
    with pytest.raises(bench.ModelError, match="6 dB"):
        bench.poles(FREQUENCY[FREQUENCY < 2e4], band_pass(FREQUENCY[FREQUENCY < 2e4], 100, 0.3, 25e3))


def test_poles_need_rising_frequencies():
    with pytest.raises(bench.ModelError, match="rise"):
        bench.poles(FREQUENCY[::-1], band_pass(FREQUENCY, 100, 0.3, 25e3)[::-1])


def test_poles_refuse_a_zero():
    response = band_pass(FREQUENCY, 100, 0.3, 25e3)
    response[5] = 0
    with pytest.raises(bench.ModelError, match="zero"):
        bench.poles(FREQUENCY, response)


# NOISE
def test_noise_terms_of_a_known_density():
    frequency = numpy.logspace(math.log10(0.5), 3, 67)
    power = 1.2e-15 + 5e-13 / frequency + 4e-14 / frequency ** 2
    white, flicker, junction = bench.noise_terms(frequency, power)
    assert white == pytest.approx(1.2e-15, rel=0.01)
    assert flicker == pytest.approx(5e-13, rel=0.01)
    assert junction == pytest.approx(4e-14, rel=0.01)


def test_noise_terms_leave_an_absent_term_at_zero():
    frequency = numpy.logspace(math.log10(0.5), 3, 67)
    white, flicker, junction = bench.noise_terms(frequency, 1e-15 + 2e-13 / frequency)
    assert junction < 1e-18
    assert white == pytest.approx(1e-15, rel=0.01)


def test_noise_terms_refuse_a_negative_density():
    with pytest.raises(bench.ModelError):
        bench.noise_terms([1, 2, 3], [1e-15, -1e-15, 1e-15])


def test_integral_of_a_power_law_spectrum():
    frequency = numpy.logspace(-2, 3, 101)
    power = 1e-15 + 3e-13 / frequency + 2e-14 / frequency ** 2
    expected = bench.band_power(1e-15, 3e-13, 2e-14, (0.5, 1e3))
    assert bench.integral(frequency, power, (0.5, 1e3)) == pytest.approx(expected, rel=0.002)


def test_integral_needs_the_band_in_the_spectrum():
    with pytest.raises(bench.ModelError, match="does not hold"):
        bench.integral(numpy.logspace(0, 3, 31), numpy.ones(31), (0.5, 1e3))


def test_junction_term_of_one_string_and_one_switch():
    kt = bench.BOLTZMANN * 300.15
    expected = 2 * 4 * kt * (1 / 6e13 + 1 / 3e14) / (4 * math.pi ** 2 * (20.6e-12) ** 2)
    assert bench.junction_term(27, 6e13, 3e14, 20.6e-12) == pytest.approx(expected, rel=1e-9)
    assert bench.junction_term(27, 3e13, 3e14, 20.6e-12) > 1.8 * bench.junction_term(27, 6e13, 1e30, 20.6e-12)


def test_junction_term_refuses_a_zero_resistance():
    with pytest.raises(bench.ModelError):
        bench.junction_term(27, 0, 3e14, 20.6e-12)


# INPUT AND SUPPLY
def test_input_capacitance_matrix():
    matrix = numpy.array([[0.5e-12, -0.05e-12], [-20e-12, 20.6e-12]])
    omega = 2 * math.pi * bench.SUPPLY_HZ
    drives = []
    for voltages in ((0.5, -0.5), (1.0 + 0.01j, 0.98)):
        currents = 1j * omega * matrix @ numpy.array(voltages)
        drives.append((currents[0], currents[1], voltages[0], voltages[1]))
    assert bench.input_capacitance(*drives) == pytest.approx(matrix, rel=1e-6, abs=1e-18)


def test_input_capacitance_needs_independent_drives():
    with pytest.raises(bench.ModelError, match="independent"):
        bench.input_capacitance((1j, 1j, 0.5, -0.5), (2j, 2j, 1.0, -1.0))


def test_supply_coupling_keeps_its_sign():
    assert bench.supply_coupling(100, -0.01) == pytest.approx(-1e-4)
    assert bench.supply_coupling(100, 0.01) == pytest.approx(1e-4)
    assert bench.supply_coupling(-100, 0.01) == pytest.approx(-1e-4)


def test_error_pct_in_both_orders():
    assert bench.error_pct(110, 100) == pytest.approx(10)
    assert bench.error_pct(90, 100) == pytest.approx(10)
    assert bench.error_pct(100, 110) == pytest.approx(100 / 11)
    with pytest.raises(bench.ModelError):
        bench.error_pct(1, 0)


# FILES AND FIGURES
def test_read_columns_of_a_wrdata_file(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text("".join(f" {f:.6e}  {1e-6 / f:.6e} \n" for f in (0.5, 1, 2, 4)))
    frequency, (density,) = bench.read_columns(path, 1)
    assert list(frequency) == [0.5, 1, 2, 4]
    assert density[0] == pytest.approx(2e-6)


def test_read_columns_of_a_missing_file(tmp_path):
    with pytest.raises(bench.ModelError, match="not written"):
        bench.read_columns(tmp_path / "none.txt", 1)


@pytest.mark.parametrize("text, message", [
    ("1 2\n2 x\n3 4\n", "not a row of numbers"),
    ("1 2\n2 3 4\n3 4\n", "columns"),
    ("1 2\n2 3\n", "too few"),
    ("1 2\n3 4\n2 3\n", "do not rise"),
    ("1 2\n2 nan\n3 4\n", "not finite"),
])
def test_read_columns_refuses_a_garbled_file(tmp_path, text, message):
    path = tmp_path / "garbled.txt"
    path.write_text(text)
    with pytest.raises(bench.ModelError, match=message):
        bench.read_columns(path, 1)


def test_figure_refuses_a_missing_or_failed_value():
    with pytest.raises(bench.ModelError, match="printed no"):
        bench.figure({}, "f_high_hz")
    with pytest.raises(bench.ModelError, match="not a number"):
        bench.figure({"f_high_hz": "failed"}, "f_high_hz")


def test_run_needs_the_compiled_model(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "OSDI", tmp_path / "none.osdi")
    with pytest.raises(bench.ModelError, match="make build"):
        bench.run("header.spice", "cells.spice", tmp_path, 1.8, 27)


def test_main_needs_the_run_environment(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(SystemExit) as stop:
        bench.main([])
    assert stop.value.code == 2


# COMPILED MODEL
@pytest.mark.simulation
def test_compiled_model_follows_its_equations(tmp_path):
    if not bench.OSDI.exists():
        pytest.fail(f"{bench.OSDI} is missing; make build compiles it")
    parameters = {"gain_db": 40, "f_low": 0.2, "f_high": 20e3, "white": 1e-15, "flicker": 4e-13, "junction": 3e-14,
                  "supply_coupling": -1e-4, "idd": 15e-6, "c_pp": 0.5e-12, "c_pn": 0, "c_np": -20e-12,
                  "c_nn": 20.6e-12, "f_settle": 1e5}
    lines = sample.flatten(bench.MODEL / "model.sp", ())
    text = "\n".join([lines[0], ".param vdd = 1.8", ".temp 27", bench.model_card(parameters), *lines[1:]]) + "\n"
    printed = sample.run_text("model", text, tmp_path, ["set num_threads=1", f"osdi {bench.OSDI}"])
    assert float(printed["model_gain_db"]) == pytest.approx(40, abs=0.01)
    assert float(printed["model_f_high_hz"]) == pytest.approx(20e3, rel=0.01)
    assert float(printed["model_f_low_hz"]) == pytest.approx(0.2, rel=0.01)
    assert float(printed["model_psrr_db"]) == pytest.approx(80, abs=0.05)
    assert float(printed["model_idd_ua"]) == pytest.approx(15, rel=1e-3)
    noise = bench.integral(*bench.read_density(tmp_path / "model" / "model_noise.txt"), bench.BAND_HZ)
    assert noise == pytest.approx(bench.band_power(1e-15, 4e-13, 3e-14), rel=0.01)
