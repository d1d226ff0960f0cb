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


def common_mode(time, output, body, summing, gain, frequency, periods=2):
    """Rejection of a common-mode tone from the output residue at its frequency. The output's
    drift is fitted together with the tone, since a line fitted alone takes up part of it.
    Also the peak swing of the summing node."""
    window_time, window_output = last_periods(time, output, frequency, periods)
    _, window_body = last_periods(time, body, frequency, periods)
    _, window_summing = last_periods(time, summing, frequency, periods)
    phase = 2*numpy.pi*frequency*window_time
    basis = numpy.column_stack([numpy.ones_like(phase), window_time - window_time[0], numpy.sin(phase),
                                numpy.cos(phase)])
    fit = numpy.linalg.lstsq(basis, window_output, rcond=None)[0]
    residue = float(numpy.hypot(fit[2], fit[3]))
    common = harmonics(window_time, window_body, frequency, 1)[0]
    # below a microvolt the body carries no tone, only rounding
    if common < 1e-6 or residue <= 0:
        raise ValueError("no common-mode tone at the body or no residue at the output")
    swing = float(numpy.max(numpy.abs(window_summing - numpy.mean(window_summing))))
    return 20*numpy.log10(gain*common/residue), residue, swing


def main(argv):
    if len(argv) != 2 or argv[1] not in ("thd", "gain", "common"):
        raise SystemExit("usage: tone.py thd|gain|common  (reads $SIGNOFF_DIR)")
    folder = os.environ.get("SIGNOFF_DIR", ".")
    if argv[1] == "thd":
        time, (output, _, _) = read_wave(os.path.join(folder, "thd_wave.txt"))
        print(f"thd_pct = {thd_percent(time, output, 1e3):.6g}")
        print(f"vout_vpp = {peak_to_peak(time, output, 1e3):.6g}")
    elif argv[1] == "common":
        gain = numpy.loadtxt(os.path.join(folder, "cmrr_transient_gain.txt"), ndmin=2)
        if gain.shape != (1, 2) or not numpy.all(numpy.isfinite(gain)) or gain[0, 1] <= 0:
            raise ValueError(f"differential gain at 50 Hz unreadable, {gain.shape} values")
        time, (output, body, positive, _) = read_wave(os.path.join(folder, "cmrr_transient_wave.txt"))
        rejection, residue, swing = common_mode(time, output, body, positive, gain[0, 1], 50)
        print(f"cmrr_transient_db = {rejection:.6g}")
        print(f"residue_uv = {residue*1e6:.6g}")
        print(f"summing_swing_mv = {swing*1e3:.6g}")
    else:
        time, (output, positive, negative) = read_wave(os.path.join(folder, "function_wave.txt"))
        print(f"gain_db = {gain_db(time, output, positive - negative, 1e3):.6g}")
        print(f"vout_vpp = {peak_to_peak(time, output, 1e3):.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except ValueError as error:
        sys.exit(f"tone.py: {error}")
