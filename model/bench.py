#!/usr/bin/env python3
import argparse
import math
import os
import sys
from pathlib import Path

import numpy
from scipy.optimize import minimize_scalar, nnls

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "sizing"))
import sample  # noqa: E402
from netlist import leaf_cells  # noqa: E402

MODEL = ROOT / "model"
OSDI = ROOT / "build" / "model" / "laibex_channel.osdi"
CONFIGURATION = ROOT / "signoff" / "laibex.toml"
BAND_HZ = (0.5, 1e3)
LOW_BAND_HZ = (0.01, 0.5)
BOLTZMANN = 1.380649e-23
C1_UNITS = 100
SUPPLY_HZ = 1e3
FIT_FLOOR_DB = 0.05
FIT_SPAN_DB = 6


class ModelError(Exception):
    pass


# FILES
def read_columns(path, count):
    """Frequency and count data columns of a wrdata file, which repeats the frequency before each column."""
    path = Path(path)
    if not path.exists():
        raise ModelError(f"{path} was not written")
    rows = []
    for number, line in enumerate(path.read_text().split("\n"), 1):
        if not line.strip():
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise ModelError(f"{path}, line {number}: {line.strip()!r} is not a row of numbers") from None
        if len(values) != 2 * count:
            raise ModelError(f"{path}, line {number}: {len(values)} columns, expected {2 * count}")
        rows.append(values)
    if len(rows) < 3:
        raise ModelError(f"{path} holds {len(rows)} rows, too few for a spectrum")
    table = numpy.array(rows)
    if not numpy.all(numpy.isfinite(table)):
        raise ModelError(f"{path} holds a value that is not finite")
    frequency = table[:, 0]
    if not numpy.all(numpy.diff(frequency) > 0):
        raise ModelError(f"{path}: the frequencies do not rise")
    return frequency, [table[:, 2 * index + 1] for index in range(count)]


def read_response(path):
    frequency, (real, imaginary) = read_columns(path, 2)
    return frequency, real + 1j * imaginary


def read_density(path):
    """Frequency and the noise power density (V^2/Hz) from a wrdata file of V/sqrt(Hz)."""
    frequency, (density,) = read_columns(path, 1)
    if numpy.any(density <= 0):
        raise ModelError(f"{path} holds a noise density that is not positive")
    return frequency, density ** 2


def figure(values, name):
    if name not in values:
        raise ModelError(f"the deck printed no {name}")
    try:
        value = float(values[name])
    except ValueError:
        raise ModelError(f"the deck printed {name} = {values[name]}, not a number") from None
    if not math.isfinite(value):
        raise ModelError(f"the deck printed {name} = {values[name]}, not a finite number")
    return value


def phasor(values, name):
    return figure(values, f"{name}_re") + 1j * figure(values, f"{name}_im")


# MEASUREMENTS
def _pole(frequency, drop_db, side):
    """Single-pole frequency whose magnitude best fits the drops (dB) below midband, in least squares of dB."""
    if frequency.size < 2:
        raise ModelError(f"the response has too few points near its {side} corner to fit a pole")
    exponent = 1 if side == "upper" else -1

    def misfit(log_pole):
        ratio = (frequency / math.exp(log_pole)) ** exponent
        return float(numpy.sum((10 * numpy.log10(1 + ratio ** 2) - drop_db) ** 2))

    logs = numpy.log(frequency)
    found = minimize_scalar(misfit, bounds=(logs.min() - 3, logs.max() + 3), method="bounded",
                            options={"xatol": 1e-9})
    if not found.success:
        raise ModelError(f"the {side} pole fit did not converge")
    return float(math.exp(found.x))


def poles(frequency, response, span_db=FIT_SPAN_DB):
    """Midband gain (dB) and the lower and upper single-pole frequencies of a band-pass response.

    The midband is where the magnitude peaks. Each pole is fitted to the magnitude on its own side,
    from 0.05 dB to span_db below the midband, so a pole is where a first-order section best matches
    the roll-off that the transistors show, not merely its -3 dB point.
    """
    frequency = numpy.asarray(frequency, float)
    response = numpy.asarray(response, complex)
    if frequency.shape != response.shape or frequency.size < 3:
        raise ModelError("the response needs matching frequency and value arrays of three points or more")
    if not numpy.all(numpy.diff(frequency) > 0) or numpy.any(frequency <= 0):
        raise ModelError("the frequencies of the response must be positive and rise")
    magnitude = numpy.abs(response)
    if numpy.any(magnitude <= 0):
        raise ModelError("the response holds a zero")
    peak = int(numpy.argmax(magnitude))
    drop = 20 * numpy.log10(magnitude[peak] / magnitude)
    fitted = (drop >= FIT_FLOOR_DB) & (drop <= span_db)
    index = numpy.arange(frequency.size)
    low, high = (fitted & (index < peak)), (fitted & (index > peak))
    if not numpy.any(drop[:peak] > span_db) or not numpy.any(drop[peak:] > span_db):
        raise ModelError(f"the sweep does not reach {span_db} dB below midband on both sides")
    return (20 * math.log10(magnitude[peak]), _pole(frequency[low], drop[low], "lower"),
            _pole(frequency[high], drop[high], "upper"))


def noise_terms(frequency, power):
    """White (V^2/Hz), 1/f and 1/f^2 coefficients (V^2/Hz at 1 Hz) of a density, fitted in relative error."""
    frequency = numpy.asarray(frequency, float)
    power = numpy.asarray(power, float)
    if frequency.shape != power.shape or frequency.size < 3:
        raise ModelError("the noise fit needs matching arrays of three points or more")
    if numpy.any(power <= 0) or numpy.any(frequency <= 0):
        raise ModelError("the noise fit needs positive frequencies and densities")
    basis = numpy.column_stack([numpy.ones_like(frequency), 1 / frequency, 1 / frequency ** 2])
    terms, _ = nnls(basis / power[:, None], numpy.ones_like(power))
    return tuple(float(term) for term in terms)


def integral(frequency, power, band):
    """Integral of a sampled density over the band, as a power law between points (as ngspice integrates)."""
    frequency = numpy.asarray(frequency, float)
    power = numpy.asarray(power, float)
    low, high = band
    if not frequency[0] <= low < high <= frequency[-1]:
        raise ModelError(f"the spectrum from {frequency[0]:g} to {frequency[-1]:g} Hz does not hold {low:g} to {high:g} Hz")
    total = 0.0
    for index in range(frequency.size - 1):
        f1, f2 = frequency[index], frequency[index + 1]
        start, stop = max(f1, low), min(f2, high)
        if start >= stop:
            continue
        slope = math.log(power[index + 1] / power[index]) / math.log(f2 / f1)
        level = power[index] * (start / f1) ** slope
        if abs(slope + 1) < 1e-9:
            total += level * start * math.log(stop / start)
        else:
            total += level * start / (slope + 1) * ((stop / start) ** (slope + 1) - 1)
    return total


def band_power(white, flicker, junction, band=BAND_HZ):
    """Integral of white + flicker/f + junction/f^2 over the band, V^2."""
    low, high = band
    return white * (high - low) + flicker * math.log(high / low) + junction * (1 / low - 1 / high)


def junction_term(temperature_c, r_junction, r_switch, c_input):
    """1/f^2 coefficient of the junction shot noise of two strings and two open switches, input-referred.

    Each zero-bias junction is a conductance 1/r with 4kT/r of current noise into its summing node,
    which is 4kT/(r w^2 C1^2) at the input.
    """
    if min(r_junction, r_switch, c_input) <= 0:
        raise ModelError("junction resistances and the input capacitance must be positive")
    kt = BOLTZMANN * (273.15 + temperature_c)
    return 2 * 4 * kt * (1 / r_junction + 1 / r_switch) / (4 * math.pi ** 2 * c_input ** 2)


def input_capacitance(differential, common, frequency=SUPPLY_HZ):
    """2 x 2 capacitance matrix (F) of the inputs from two drives, each (i_p, i_n, v_p, v_n) as phasors."""
    currents = numpy.array([[differential[0], common[0]], [differential[1], common[1]]], complex)
    voltages = numpy.array([[differential[2], common[2]], [differential[3], common[3]]], complex)
    if abs(numpy.linalg.det(voltages)) < 1e-12 * numpy.abs(voltages).max() ** 2:
        raise ModelError("the two input drives are not independent")
    admittance = currents @ numpy.linalg.inv(voltages)
    return admittance.imag / (2 * math.pi * frequency)


def supply_coupling(signal_gain, supply_gain):
    """Input-referred supply coupling, signed by whether the supply's path is in phase with the signal's."""
    if signal_gain == 0:
        raise ModelError("the signal gain is zero")
    ratio = supply_gain / signal_gain
    return math.copysign(abs(ratio), ratio.real)


def error_pct(model, reference):
    if reference == 0:
        raise ModelError("the reference figure is zero")
    return 100 * abs(model / reference - 1)


# PARAMETERS
def parameters(values, response, density, temperature_c):
    """The model's parameters from the channel deck's figures, its response and its noise density."""
    gain_db, pole_low, pole_high = poles(*response)
    frequency, power = density
    inside = (frequency >= BAND_HZ[0] * 0.999) & (frequency <= BAND_HZ[1] * 1.001)
    white, flicker, junction_simulated = noise_terms(frequency[inside], power[inside])
    c_input = C1_UNITS * figure(values, "c_unit_f")
    junction_hand = junction_term(temperature_c, figure(values, "r_junction_ohm"), figure(values, "r_switch_ohm"),
                                  c_input)
    signal = phasor(values, "signal")
    drives = [tuple(phasor(values, f"{drive}_{name}") for name in ("ip", "in", "vp", "vn"))
              for drive in ("differential", "common")]
    matrix = input_capacitance(*drives)
    return {
        "gain_db": gain_db, "f_low": pole_low, "f_high": pole_high,
        "white": white, "flicker": flicker, "junction": junction_simulated + junction_hand,
        "supply_coupling": supply_coupling(signal, phasor(values, "supply")),
        "idd": figure(values, "idd_ua") * 1e-6,
        "c_pp": matrix[0, 0], "c_pn": matrix[0, 1], "c_np": matrix[1, 0], "c_nn": matrix[1, 1],
        "f_settle": 1 / (2 * math.pi * figure(values, "r_closed_ohm") * matrix[1, 1]),
    }, junction_hand


def model_card(values):
    return "\n".join(f".param {name} = {value:.10g}" for name, value in values.items())


def write_curves(folder, responses, densities, junction_hand):
    """Gain and noise density of the transistors and the model side by side, for the datasheet's plots.

    responses and densities each hold the transistors' curve, then the model's.
    """
    (frequency, channel), (model_frequency, model) = responses
    if not numpy.allclose(frequency, model_frequency, rtol=1e-9):
        raise ModelError("the channel's and the model's sweeps differ")
    numpy.savetxt(folder / "gain.txt", numpy.column_stack([frequency, 20 * numpy.log10(numpy.abs(channel)),
                                                           20 * numpy.log10(numpy.abs(model))]),
                  header="frequency_hz transistors_db model_db")
    (frequency, power), (model_frequency, model_power) = densities
    if not numpy.allclose(frequency, model_frequency, rtol=1e-9):
        raise ModelError("the channel's and the model's noise sweeps differ")
    transistors = power + junction_hand / frequency ** 2
    numpy.savetxt(folder / "density.txt", numpy.column_stack([frequency, numpy.sqrt(transistors), numpy.sqrt(model_power)]),
                  header="frequency_hz transistors_v_per_root_hz model_v_per_root_hz, input-referred, junction terms included")


# RUN
def run(header, netlist, folder, vdd, temperature_c):
    folder = Path(folder)
    if not OSDI.exists():
        raise ModelError(f"{OSDI} is missing; make build compiles it")
    init_lines = sample.start_lines(CONFIGURATION)
    channel = sample.run_deck("channel", MODEL, header, netlist, folder, init_lines, leaf_cells(CONFIGURATION))
    response = read_response(folder / "channel" / "channel_response.txt")
    density = read_density(folder / "channel" / "channel_noise.txt")
    found, junction_hand = parameters(channel, response, density, temperature_c)
    (folder / "parameters.spice").write_text(model_card(found) + "\n")

    lines = sample.flatten(MODEL / "model.sp", ())
    text = "\n".join([lines[0], f".param vdd = {vdd}", f".temp {temperature_c}", model_card(found), *lines[1:]]) + "\n"
    model = sample.run_text("model", text, folder, [*init_lines, f"osdi {OSDI}"])

    model_response = read_response(folder / "model" / "model_response.txt")
    model_density = read_density(folder / "model" / "model_noise.txt")
    write_curves(folder, (response, model_response), (density, model_density), junction_hand)
    noise = {}
    for name, band in (("band", BAND_HZ), ("low", LOW_BAND_HZ)):
        transistors = integral(*density, band) + band_power(0, 0, junction_hand, band)
        noise[name] = math.sqrt(transistors), math.sqrt(integral(*model_density, band))
    reference_psrr = 20 * math.log10(abs(phasor(channel, "signal") / phasor(channel, "supply")))
    printed = {
        "fh_error_pct": error_pct(figure(model, "model_f_high_hz"), figure(channel, "f_high_hz")),
        "gain_error_db": abs(figure(model, "model_gain_db") - figure(channel, "gain_db")),
        "noise_error_pct": error_pct(noise["band"][1], noise["band"][0]),
        "psrr_error_db": abs(figure(model, "model_psrr_db") - reference_psrr),
        "f_high_hz": figure(channel, "f_high_hz"),
        "model_f_high_hz": figure(model, "model_f_high_hz"),
        "f_low_hz": figure(channel, "f_low_hz"),
        "model_f_low_hz": figure(model, "model_f_low_hz"),
        "gain_db": figure(channel, "gain_db"),
        "model_gain_db": figure(model, "model_gain_db"),
        "vn_uvrms": noise["band"][0] * 1e6,
        "model_vn_uvrms": noise["band"][1] * 1e6,
        "vn_low_uvrms": noise["low"][0] * 1e6,
        "model_vn_low_uvrms": noise["low"][1] * 1e6,
        "noise_low_error_pct": error_pct(noise["low"][1], noise["low"][0]),
        "psrr_db": reference_psrr,
        "model_psrr_db": figure(model, "model_psrr_db"),
        "idd_ua": figure(channel, "idd_ua"),
        "pole_low_hz": found["f_low"],
        "pole_high_hz": found["f_high"],
        "white_nv": math.sqrt(found["white"]) * 1e9,
        "flicker_nv": math.sqrt(found["flicker"]) * 1e9,
        "junction_nv": math.sqrt(found["junction"]) * 1e9,
        "supply_coupling_ppm": found["supply_coupling"] * 1e6,
        "c_pp_pf": found["c_pp"] * 1e12,
        "c_pn_pf": found["c_pn"] * 1e12,
        "c_np_pf": found["c_np"] * 1e12,
        "c_nn_pf": found["c_nn"] * 1e12,
        "f_settle_hz": found["f_settle"],
    }
    return printed


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Parameters of the channel's Verilog-A model from the transistors at"
                                                 " one corner, and the model's agreement with them.")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--vdd", default=os.environ.get("SIGNOFF_VDD"))
    parser.add_argument("--temp", default=os.environ.get("SIGNOFF_TEMP"))
    options = parser.parse_args(arguments)
    for key in ("header", "netlist", "dir", "vdd", "temp"):
        if not getattr(options, key):
            parser.error(f"--{key} or $SIGNOFF_{key.upper()} is needed")
    try:
        printed = run(options.header, options.netlist, options.dir, float(options.vdd), float(options.temp))
    except (ModelError, sample.SampleError, ValueError, OSError) as error:
        print(f"bench.py: {error}", file=sys.stderr)
        return 1
    print("\n".join(f"{name} = {value:.6g}" for name, value in printed.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
