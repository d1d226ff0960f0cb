import subprocess
import sys
from pathlib import Path

import matplotlib
import numpy

matplotlib.use("Agg")
from matplotlib import pyplot  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
RUNS = ROOT / "build" / "signoff"


def simulate(bench, corner):
    done = subprocess.run(["signoff", "sim", "signoff/laibex.toml", bench, "--corner", corner], cwd=ROOT,
                          capture_output=True, text=True)
    if done.returncode != 0:
        sys.exit(f"make_plots.py: signoff sim {bench} {corner} failed:\n{done.stdout}{done.stderr}")
    return RUNS / f"laibex.sim.{bench}" / "spec" / bench / corner


def columns(path, count):
    table = numpy.loadtxt(path, ndmin=2)
    if table.shape[1] != 2 * count:
        sys.exit(f"make_plots.py: {path} has {table.shape[1]} columns, expected {2 * count}")
    return table[:, 0], [table[:, 2 * index + 1] for index in range(count)]


def closed_loop():
    figure, axes = pyplot.subplots(figsize=(6, 3.4), dpi=100)
    for corner in CORNERS:
        frequency, (gain,) = columns(simulate("ac", corner) / "ac_gain.txt", 1)
        axes.semilogx(frequency, gain, label=corner)
    axes.set(xlabel="frequency, Hz", ylabel="gain, dB", xlim=(1e-5, 1e7), ylim=(0, 45),
             title="Closed-loop gain, extracted OTA (ac bench)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "plots" / "closed_loop_gain.png")


def loop_gain():
    figure, (magnitude, phase) = pyplot.subplots(2, 1, figsize=(6, 4.4), dpi=100, sharex=True)
    for corner in CORNERS:
        frequency, (level, angle) = columns(simulate("loop", corner) / "loop_gain.txt", 2)
        magnitude.semilogx(frequency, level, label=corner)
        phase.semilogx(frequency, angle, label=corner)
    magnitude.set(ylabel="loop gain, dB", title="Loop gain by Tian's injection, extracted OTA (loop bench)")
    phase.set(xlabel="frequency, Hz", ylabel="phase, deg")
    for axes in (magnitude, phase):
        axes.grid(True, which="both", linewidth=0.3)
    magnitude.axhline(0, color="black", linewidth=0.5)
    magnitude.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "plots" / "loop_gain.png")


if __name__ == "__main__":
    closed_loop()
    loop_gain()
