#!/usr/bin/env python3
import argparse
import concurrent.futures
import csv
import os
import queue
import re
import shlex
import subprocess
import sys
import tempfile
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import netlist
import ocba
import sample

ROOT = Path(__file__).resolve().parents[1]
CANDIDATES = ROOT / "sizing" / "candidates.toml"
RECORD = ROOT / "sizing" / "record.csv"
BUILD = ROOT / "build" / "sizing"
KIT_LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
CORNER = "tt"


class SearchError(Exception):
    pass


# MODEL HEADER
def _section(path, name):
    """The cards of a section of the kit's model library, with whole paths."""
    text = Path(path).read_text()
    match = re.search(rf"^\.lib {name}[ \t]*$(.*?)^\.endl", text, re.S | re.M)
    if not match:
        raise SearchError(f"{path} has no section {name}")
    for line in match[1].split("\n"):
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            yield from _section(Path(path).parent / words[1], words[2])
        elif line.startswith(".include "):
            yield f".include {Path(path).parent / words[1]}"
        elif line.startswith("."):
            yield line


def header_text(seed, limits_file=ocba.LIMITS_FILE, configuration=sample.CONFIGURATION, library=KIT_LIBRARY):
    """Models of the typical corner with mismatch, and the corner's temperature, supply and options."""
    with open(limits_file, "rb") as handle:
        corners = {corner["name"]: corner for corner in tomllib.load(handle).get("corner", [])}
    if CORNER not in corners:
        raise SearchError(f"{limits_file} has no corner {CORNER}")
    corner = corners[CORNER]
    spice = {}
    if Path(configuration).exists():
        with open(configuration, "rb") as handle:
            spice = tomllib.load(handle).get("spice", {})
    lines = list(_section(library, f"{corner['process']}_mm"))
    lines += [f".option seed={seed} {spice.get('options', '')}".rstrip(), f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    lines += [f".param {name}={value}" for name, value in corner.get("params", {}).items()]
    lines += [f'.include "{ROOT / path}"' for path in spice.get("include", [])]
    return "\n".join(lines) + "\n"


# SEARCH
@dataclass
class Search:
    names: list
    samples: dict = field(default_factory=dict)
    estimates: dict = field(default_factory=dict)
    best: dict = field(default_factory=dict)
    winner: str = ""


def _collect(names, jobs, sample_batch, search, limits):
    """Run one batch of (name, index) jobs and check every figure before anything is kept."""
    results = sample_batch(jobs)
    for (name, index), figures in zip(jobs, results):
        try:
            checked = ocba.figures_of(figures, limits)
        except ValueError as error:
            raise SearchError(f"candidate {name}, sample {index} (seed {ocba.sample_seed(name, index)}): {error}") from None
        search.samples[name].append(checked)


def _estimate(search, limits):
    for name in search.names:
        if name not in search.estimates or search.estimates[name].samples != len(search.samples[name]):
            search.estimates[name] = ocba.estimate(search.samples[name], limits)


def run_search(names, sample_batch, initial, step, budget, limits, allocation="ocba", progress=None):
    """Spend the budget over the candidates and pick the one most likely to have the highest yield.

    sample_batch takes a list of (name, sample index) and returns each one's figures.
    """
    ocba.check_budget(len(names), initial, step, budget)
    if len(set(ocba.sample_seed(name, 0) for name in names)) != len(names):
        raise SearchError("two candidates' names give the same seeds; rename one")
    search = Search(list(names), {name: [] for name in names})
    _collect(names, [(name, index) for name in names for index in range(initial)], sample_batch, search, limits)
    spent = len(names) * initial
    while spent < budget:
        _estimate(search, limits)
        new = min(step, budget - spent)
        counts = [len(search.samples[name]) for name in names]
        if allocation == "ocba":
            values = [search.estimates[name].sigma_level for name in names]
            errors = [search.estimates[name].sigma_level_error for name in names]
            added = ocba.allocate(values, errors, counts, new)
        else:
            added = ocba.allocate_equally(counts, new)
        jobs = [(name, counts[place] + offset) for place, name in enumerate(names) for offset in range(added[place])]
        _collect(names, jobs, sample_batch, search, limits)
        spent += new
        if progress:
            progress(search, spent)
    _estimate(search, limits)
    values = [search.estimates[name].sigma_level for name in names]
    errors = [search.estimates[name].sigma_level_error for name in names]
    search.best = dict(zip(names, ocba.probability_best(values, errors)))
    search.winner = max(names, key=lambda name: (search.best[name], search.estimates[name].yield_estimate))
    return search


# RECORD
def record_notes(limits):
    """The record's comment lines after its command: what a pass is, the CMRR bounds, and the extrapolation mark."""
    rows = [limit.row for limit in limits]
    notes = [f"pass: a sample passes when it meets every one of {', '.join(rows)}, and the yield is the joint normal"
             " fit of their figures"]
    bounds = [limit.high for limit in limits if limit.figure in ocba.SIGNED_FIGURES]
    if bounds:
        notes.append(
            f"cmrr: the signed common-mode gain relative to the differential gain is judged in phase and in quadrature,"
            f" each against +-{min(bounds):.6g} ppm. This box holds the row's disc |ratio| <= {min(bounds):.6g} ppm and"
            " reaches up to sqrt(2) times further at its corners. The pass of one sample and the fit both use the box,"
            " because it keeps both parts plain two-sided limits, which the joint normal fit, its delta-method error and"
            " its far-tail sum take as they take every other figure. The box and the disc differ only where both parts"
            " are large, and cmrr_box_corner counts the samples that fall there")
    notes.append("sampled_sigma: the largest normalised margin that any sample reached toward a limit, in fitted spreads;"
                 " extrapolated = 1 where the size of sigma_level exceeds it, so that the level rests on the normal fit alone")
    return notes


def record_columns(limits):
    figures = [f"{limit.figure}_{kind}" for limit in limits for kind in ("mean", "sd")]
    return ["candidate", "samples", "passes", *figures, "cmrr_box_corner", "sigma_level", "sigma_level_se",
            "sampled_sigma", "extrapolated", "yield", "yield_se", "yield_low", "yield_high",
            "beta_mean", "beta_low", "beta_high", "probability_best", "winner"]


def record_rows(search, limits):
    rows = []
    for name in search.names:
        found = search.estimates[name]
        low, high = found.interval
        row = {"candidate": name, "samples": found.samples, "passes": found.passes}
        for limit in limits:
            row[f"{limit.figure}_mean"] = f"{found.means[limit.figure]:.6g}"
            row[f"{limit.figure}_sd"] = f"{found.spreads[limit.figure]:.4g}"
        row |= {"cmrr_box_corner": sum(ocba.outside_disc(sample, limits) for sample in search.samples[name]),
                "sigma_level": f"{found.sigma_level:.4f}", "sigma_level_se": f"{found.sigma_level_error:.4f}",
                "sampled_sigma": f"{found.sampled_sigma:.4f}", "extrapolated": int(found.extrapolated),
                "yield": f"{found.yield_estimate:.6f}", "yield_se": f"{found.standard_error:.2e}",
                "yield_low": f"{low:.6f}", "yield_high": f"{high:.6f}", "beta_mean": f"{found.beta_mean:.4f}",
                "beta_low": f"{found.beta_low:.4f}", "beta_high": f"{found.beta_high:.4f}",
                "probability_best": f"{search.best[name]:.4f}", "winner": int(name == search.winner)}
        rows.append(row)
    return rows


def write_atomically(path, header_lines, columns, rows):
    """Write a CSV beside its final place and rename it, so a failed run never leaves half a file.

    Each header line is written first as a comment.
    """
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    handle = tempfile.NamedTemporaryFile("w", dir=path.parent, prefix=f".{path.name}.", suffix=".tmp", delete=False, newline="")
    try:
        with handle:
            for line in header_lines:
                handle.write(f"# {line}\n")
            writer = csv.DictWriter(handle, fieldnames=columns)
            writer.writeheader()
            writer.writerows(rows)
        os.replace(handle.name, path)
    except BaseException:
        Path(handle.name).unlink(missing_ok=True)
        raise


def read_record(path):
    """The comment lines and the rows of a record."""
    with open(path, newline="") as handle:
        lines = handle.read().split("\n")
    notes = [line[1:].strip() for line in lines if line.startswith("#")]
    return notes, list(csv.DictReader(line for line in lines if line and not line.startswith("#")))


def write_samples(path, search, limits):
    columns = ["candidate", "sample", "seed"] + [limit.figure for limit in limits] + ["pass"]
    rows = []
    for name in search.names:
        for index, figures in enumerate(search.samples[name]):
            rows.append({"candidate": name, "sample": index, "seed": ocba.sample_seed(name, index),
                         **{key: f"{value:.6g}" for key, value in figures.items()},
                         "pass": int(ocba.passes(figures, limits))})
    write_atomically(path, [], columns, rows)


# SIMULATION
class Simulator:
    """Runs samples through sample.py, one ngspice process per worker and a folder per worker."""

    def __init__(self, netlists, workers, build=BUILD):
        self.netlists = netlists
        self.workers = workers
        self.free = queue.Queue()
        for index in range(workers):
            folder = Path(build) / f"worker{index}"
            folder.mkdir(parents=True, exist_ok=True)
            self.free.put(folder)

    def one(self, job):
        name, index = job
        folder = self.free.get()
        try:
            run = folder / "run"
            header = folder / "header.spice"
            header.write_text(f"* {name} sample {index}\n" + header_text(ocba.sample_seed(name, index)))
            done = subprocess.run([sys.executable, str(ROOT / "sizing" / "sample.py"), "--search", "--header", str(header),
                                   "--netlist", str(self.netlists[name]), "--dir", str(run)],
                                  cwd=ROOT, capture_output=True, text=True)
            if done.returncode != 0:
                message = done.stderr.strip().split("\n")[-1] if done.stderr.strip() else f"exit {done.returncode}"
                raise SearchError(f"candidate {name}, sample {index} (seed {ocba.sample_seed(name, index)}): {message}")
            return sample.parse_values(done.stdout)
        finally:
            self.free.put(folder)

    def __call__(self, jobs):
        with concurrent.futures.ThreadPoolExecutor(self.workers) as pool:
            futures = [pool.submit(self.one, job) for job in jobs]
            try:
                return [future.result() for future in futures]
            except BaseException:
                for future in futures:
                    future.cancel()
                raise


def main(arguments=None, sample_batch=None):
    """The search from the command line. Tests pass their own sample_batch in place of the simulator."""
    parser = argparse.ArgumentParser(description="Monte Carlo yield search over the OTA candidates.")
    parser.add_argument("--n0", type=int, default=10, help="samples a candidate to start")
    parser.add_argument("--delta", type=int, default=16, help="samples a round")
    parser.add_argument("--budget", type=int, default=400, help="samples in all")
    parser.add_argument("--candidates", help="comma-separated subset of the names in candidates.toml")
    parser.add_argument("--file", default=CANDIDATES, help="candidates file")
    parser.add_argument("--workers", type=int, default=os.cpu_count())
    parser.add_argument("--out", default=RECORD, help="record file")
    parser.add_argument("--build", default=BUILD, help="folder for netlists, runs and samples.csv")
    options = parser.parse_args(arguments)
    command = shlex.join(["python3", "sizing/search.py", *(sys.argv[1:] if arguments is None else arguments)])

    try:
        candidates = netlist.load_candidates(options.file)
        names = list(candidates)
        if options.candidates:
            names = list(dict.fromkeys(name.strip() for name in options.candidates.split(",") if name.strip()))
            unknown = [name for name in names if name not in candidates]
            if unknown:
                raise SearchError(f"no candidate named {', '.join(unknown)} in {options.file}")
        ocba.check_budget(len(names), options.n0, options.delta, options.budget)
        limits = ocba.load_limits(names=ocba.SEARCH_ROWS)
        build = Path(options.build)
        if sample_batch is None:
            netlists = {}
            for name in names:
                path = build / "candidates" / f"{name}.spice"
                path.parent.mkdir(parents=True, exist_ok=True)
                path.write_text(netlist.candidate_netlist(candidates[name]))
                netlists[name] = path
            sample_batch = Simulator(netlists, max(1, options.workers), build)

        def progress(search, spent):
            print(f"{spent} of {options.budget} samples", file=sys.stderr)

        search = run_search(names, sample_batch, options.n0, options.delta, options.budget, limits, progress=progress)
    except (SearchError, ValueError, OSError) as error:
        print(f"search.py: {error}", file=sys.stderr)
        return 1
    write_samples(build / "samples.csv", search, limits)
    rows = record_rows(search, limits)
    write_atomically(options.out, [f"generated by {command}", *record_notes(limits)], record_columns(limits), rows)
    for row in rows:
        print(f"{row['candidate']}: sigma level {row['sigma_level']}{' (extrapolated)' if row['extrapolated'] else ''},"
              f" yield {row['yield']} +- {row['yield_se']}, passes {row['passes']} of {row['samples']},"
              f" best with {row['probability_best']}{' (winner)' if row['winner'] else ''}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
