import os
import sys

import numpy


def read_wave(path):
    """Time and columns from an ngspice wrdata file (time, value pairs)."""
    try:
        table = numpy.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ValueError(f"cannot read waveform {path}: {error}") from None
    if table.shape[0] < 16 or table.shape[1] < 2 or table.shape[1] % 2:
        raise ValueError(f"waveform {path} has {table.shape} values, expected time-value pairs")
    if not numpy.all(numpy.isfinite(table)):
        raise ValueError(f"waveform {path} holds a value that is not a number")
    time = table[:, 0]
    columns = [table[:, index] for index in range(1, table.shape[1], 2)]
    return time, columns


def last_periods(time, value, frequency, periods):
    """The last whole periods of a uniformly sampled record."""
    span = periods/frequency
    if time[-1] - time[0] < span*(1 - 1e-9):
        raise ValueError(f"record of {time[-1] - time[0]:.3g} s is shorter than {periods} periods")
    step = numpy.median(numpy.diff(time))
    count = int(round(span/step))
    return time[-count:], value[-count:]


def harmonics(time, value, frequency, count=10):
    """Amplitudes of the fundamental and its harmonics over whole periods."""
    phase = 2*numpy.pi*frequency*(time - time[0])
    amplitudes = []
    for order in range(1, count + 1):
        cosine = 2*numpy.mean(value*numpy.cos(order*phase))
        sine = 2*numpy.mean(value*numpy.sin(order*phase))
        amplitudes.append(numpy.hypot(cosine, sine))
    return numpy.array(amplitudes)


def thd_percent(time, value, frequency, periods=2, count=10):
    window_time, window_value = last_periods(time, value, frequency, periods)
    amplitudes = harmonics(window_time, window_value, frequency, count)
    if amplitudes[0] <= 0:
        raise ValueError("no fundamental in the record")
    return 100*numpy.sqrt(numpy.sum(amplitudes[1:]**2))/amplitudes[0]


def peak_to_peak(time, value, frequency, periods=2):
    _, window_value = last_periods(time, value, frequency, periods)
    return float(numpy.max(window_value) - numpy.min(window_value))


def gain_db(time, output, differential, frequency, periods=2):
    _, window_output = last_periods(time, output, frequency, periods)
    window_time, window_input = last_periods(time, differential, frequency, periods)
    out_amplitude = harmonics(window_time, window_output, frequency, 1)[0]
    in_amplitude = harmonics(window_time, window_input, frequency, 1)[0]
    if in_amplitude <= 0:
        raise ValueError("no tone at the input")
    return 20*numpy.log10(out_amplitude/in_amplitude)


def main(argv):
    if len(argv) != 2 or argv[1] not in ("thd", "gain"):
        raise SystemExit("usage: tone.py thd|gain  (reads $SIGNOFF_DIR)")
    folder = os.environ.get("SIGNOFF_DIR", ".")
    if argv[1] == "thd":
        time, (output, _, _) = read_wave(os.path.join(folder, "thd_wave.txt"))
        print(f"thd_pct = {thd_percent(time, output, 1e3):.6g}")
        print(f"vout_vpp = {peak_to_peak(time, output, 1e3):.6g}")
    else:
        time, (output, positive, negative) = read_wave(os.path.join(folder, "function_wave.txt"))
        print(f"gain_db = {gain_db(time, output, positive - negative, 1e3):.6g}")
        print(f"vout_vpp = {peak_to_peak(time, output, 1e3):.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except ValueError as error:
        sys.exit(f"tone.py: {error}")
