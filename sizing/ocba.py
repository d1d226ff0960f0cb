import math
import tomllib
import zlib
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy import special, stats
from scipy.stats import qmc

ROOT = Path(__file__).resolve().parents[1]
LIMITS_FILE = ROOT / "signoff" / "laibex.limits.toml"
CONFIGURATION = ROOT / "signoff" / "laibex.toml"

# The sign-off's yield row judges these rows, and the search every row that
# mismatch moves at the typical corner.
YIELD_ROWS = ("gain", "noise", "phase_margin")
SEARCH_ROWS = YIELD_ROWS + ("ac_output_offset", "cmrr")

# CMRR in dB is skewed near balance, so its row is judged on the signed
# common-mode gain relative to the differential gain, in phase and in
# quadrature, each against +-10^(-min/20) of the row.
SIGNED_ROWS = {"cmrr": (("cmrr_inphase", "cm_inphase_ppm"), ("cmrr_quadrature", "cm_quadrature_ppm"))}
SIGNED_FIGURES = {figure for pair in SIGNED_ROWS.values() for _, figure in pair}
PPM = 1e6

# A figure with no spread across the samples (a deterministic one) gets this
# fraction of its limit scale as its spread, so that no bound divides by zero.
SPREAD_FLOOR = 1e-3

# Three samples give a poor correlation, so every sample correlation is
# multiplied by (n - 1)/(n - 1 + CORRELATION_PRIOR), as if that many samples
# of zero correlation had been seen beside the n real ones.
CORRELATION_PRIOR = 10

INTEGRATION_POINTS = 2048
INTEGRATION_SEED = 20260
BEST_DRAWS = 20000
BEST_SEED = 7
DIFFERENCE_STEP = 1e-2
# Ceiling of a level when no figure has a limit at all, and the clip of Phi^-1.
SIGMA_LIMIT = 37.0
FAILURE_FLOOR = 1e-11
TINY = 1e-12

# A figure whose own failure rate lies below this is left out of the joint
# integral, which moves the yield by no more than that rate. Figures far
# inside their limits then cost no integration time.
NEGLIGIBLE_TAIL = 1e-15


# LIMITS
@dataclass(frozen=True)
class Limit:
    row: str
    figure: str
    low: float | None
    high: float | None
    deck: str = ""

    @property
    def scale(self):
        if self.low is not None and self.high is not None:
            return (self.high - self.low) / 2
        return abs(self.low if self.low is not None else self.high)

    def margins(self, value):
        """Normalised margins, positive when the value meets the limit."""
        found = {}
        both = self.low is not None and self.high is not None
        if self.low is not None:
            found[f"{self.row}_low" if both else self.row] = (value - self.low) / self.scale
        if self.high is not None:
            found[f"{self.row}_high" if both else self.row] = (self.high - value) / self.scale
        return found


def spec_rows(path, seen=()):
    """The [[spec]] rows of a configuration and of every file it includes, by name.

    Included paths are taken from the project's root, as the sign-off takes them.
    """
    path = Path(path).resolve()
    if path in seen:
        raise ValueError(f"{path} includes itself")
    with open(path, "rb") as handle:
        content = tomllib.load(handle)
    rows = {}
    for row in content.get("spec", []):
        if row.get("name") in rows:
            raise ValueError(f"{path} holds row {row.get('name')} twice")
        rows[row.get("name")] = row | {"file": path}
    included = content.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        for key, row in spec_rows(ROOT / name, (*seen, path)).items():
            if key in rows:
                raise ValueError(f"row {key} is in both {rows[key]['file']} and {row['file']}")
            rows[key] = row
    return rows


def load_limits(path=CONFIGURATION, names=YIELD_ROWS):
    """The named rows of a configuration and its includes, as limits on the figures of one sample."""
    rows = spec_rows(path)
    limits = []
    for name in names:
        if name not in rows:
            raise ValueError(f"{path} and its includes have no row named {name}")
        row = rows[name]
        if "min" not in row and "max" not in row:
            raise ValueError(f"row {name} of {row['file']} has neither min nor max")
        deck, _, figure = str(row.get("figure", "")).rpartition(".")
        if not deck or not figure:
            raise ValueError(f"row {name} of {row['file']} has no figure of the form bench.name")
        if name not in SIGNED_ROWS:
            limits.append(Limit(name, figure, row.get("min"), row.get("max"), deck))
            continue
        if "max" in row or not isinstance(row.get("min"), (int, float)):
            raise ValueError(f"row {name} of {row['file']} must have a minimum in dB and no maximum")
        bound = PPM * 10 ** (-row["min"] / 20)
        limits += [Limit(label, signed, -bound, bound, deck) for label, signed in SIGNED_ROWS[name]]
    return tuple(limits)


def outside_disc(sample, limits):
    """True when a sample meets both signed bounds of a row but its magnitude misses the row.

    The signed pair is judged on its box of two bounds, which is larger than
    the row's disc at its corners. Such samples are counted in the record.
    """
    values = figures_of(sample, limits)
    for pair in SIGNED_ROWS.values():
        found = [limit for limit in limits if limit.figure in {figure for _, figure in pair}]
        if len(found) != 2:
            continue
        inside_box = all(limit.low <= values[limit.figure] <= limit.high for limit in found)
        if inside_box and math.hypot(*(values[limit.figure] for limit in found)) > found[0].high:
            return True
    return False


# ONE SAMPLE
def figures_of(sample, limits):
    """The figures of one sample as floats. A missing, garbled or non-finite figure raises ValueError."""
    values = {}
    for limit in limits:
        if limit.figure not in sample:
            raise ValueError(f"figure {limit.figure} is missing")
        raw = sample[limit.figure]
        try:
            value = float(raw)
        except (TypeError, ValueError):
            raise ValueError(f"figure {limit.figure} is not a number: {raw!r}") from None
        if not math.isfinite(value):
            raise ValueError(f"figure {limit.figure} is not finite: {raw!r}")
        values[limit.figure] = value
    return values


def margins_of(sample, limits):
    values = figures_of(sample, limits)
    found = {}
    for limit in limits:
        found |= limit.margins(values[limit.figure])
    return found


def passes(sample, limits):
    return all(margin >= 0 for margin in margins_of(sample, limits).values())


def sample_seed(name, index):
    """Seed of one mismatch sample: 100000 * (CRC-32 of the candidate's name mod 20000) + index + 1.

    The seed follows the name, so a candidate keeps its draws when others are
    added, removed or reordered. It stays below 2**31 for ngspice.
    """
    if not 0 <= index < 100000:
        raise ValueError(f"sample index {index} is outside 0 to 99999")
    return 100000 * (zlib.crc32(name.encode()) % 20000) + index + 1


# JOINT NORMAL YIELD
def _points(count):
    sobol = qmc.Sobol(count, scramble=True, seed=INTEGRATION_SEED)
    return sobol.random_base2(int(math.log2(INTEGRATION_POINTS)))


_POINTS = {}


def box_probability(lower, upper, correlation):
    """P(lower <= z <= upper) for z standard normal with the given correlation.

    Genz's separation of variables on fixed scrambled Sobol points: smooth in
    the bounds and exact when the correlation is the identity.
    """
    size = len(lower)
    factor = np.linalg.cholesky(correlation)
    if size not in _POINTS:
        _POINTS[size] = _points(max(size - 1, 1))
    points = _POINTS[size]
    count = len(points)
    low = special.ndtr(lower[0] / factor[0, 0]) * np.ones(count)
    high = special.ndtr(upper[0] / factor[0, 0]) * np.ones(count)
    weight = high - low
    drawn = np.zeros((count, size))
    for index in range(1, size):
        level = np.clip(low + points[:, index - 1] * (high - low), 1e-300, 1 - 1e-16)
        drawn[:, index - 1] = special.ndtri(level)
        shift = drawn[:, :index] @ factor[index, :index]
        low = special.ndtr((lower[index] - shift) / factor[index, index])
        high = special.ndtr((upper[index] - shift) / factor[index, index])
        weight = weight * (high - low)
    return float(np.mean(weight))


@dataclass
class Estimate:
    samples: int
    passes: int
    means: dict
    spreads: dict
    yield_estimate: float
    standard_error: float
    sigma_level: float
    sigma_level_error: float
    beta_mean: float
    beta_low: float
    beta_high: float
    sampled_sigma: float

    @property
    def extrapolated(self):
        """True when the sigma level lies beyond the deepest sample, so it rests on the normal fit alone.

        A negative level, with most samples failing, is judged alike on the passing side.
        """
        return abs(self.sigma_level) > self.sampled_sigma

    @property
    def interval(self):
        """95% interval of the yield, from the normal interval of its sigma level."""
        half = 1.959964 * self.sigma_level_error
        return float(special.ndtr(self.sigma_level - half)), float(special.ndtr(self.sigma_level + half))


def _bounds(means, spreads, limits):
    lower = np.array([-np.inf if limit.low is None else (limit.low - mean) / spread
                      for limit, mean, spread in zip(limits, means, spreads)])
    upper = np.array([np.inf if limit.high is None else (limit.high - mean) / spread
                      for limit, mean, spread in zip(limits, means, spreads)])
    return lower, upper


def _sigma_level(means, spreads, correlation, limits):
    """Yield and its sigma level Phi^-1(yield) under the joint normal fit.

    Below a failure rate of 1e-11 the yield's own digits run out, so the
    failure rate is taken as the sum of the single tails there, in logarithms.
    That sum ignores overlaps, which are of second order that far out. Every
    tail is kept in logarithms, so candidates tens of sigma from every limit
    still rank by their sigma level instead of tying at a ceiling.
    """
    lower, upper = _bounds(means, spreads, limits)
    kept = special.ndtr(lower) + special.ndtr(-upper) >= NEGLIGIBLE_TAIL
    value = box_probability(lower[kept], upper[kept], correlation[np.ix_(kept, kept)]) if kept.any() else 1.0
    if value < 1 - FAILURE_FLOOR:
        return value, float(np.clip(special.ndtri(value), -SIGMA_LIMIT, SIGMA_LIMIT))
    tails = np.concatenate([special.log_ndtr(lower[np.isfinite(lower)]), special.log_ndtr(-upper[np.isfinite(upper)])])
    if len(tails) == 0:
        return 1.0, SIGMA_LIMIT
    log_failure = float(special.logsumexp(tails))
    return 1 - math.exp(log_failure), _level_of_log_tail(log_failure)


def _level_of_log_tail(log_failure):
    """The z with log Phi(-z) = log_failure, by bisection, for failure rates below double precision too."""
    low, high = 0.0, 1.0
    while special.log_ndtr(-high) > log_failure:
        low, high = high, 2 * high
    for _ in range(200):
        middle = (low + high) / 2
        if special.log_ndtr(-middle) > log_failure:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def sampled_sigma(table, means, spreads, limits):
    """The largest normalised margin that any sample reached toward a limit.

    A sample moves toward a limit by its distance from the figure's fitted mean
    in the direction of that limit, in fitted spreads. The direction is the
    failing side while the mean meets the limit and the passing side once it
    misses it. The largest move over every sample and every bound is how deep
    into a tail the samples actually went. A sigma level whose size exceeds it
    comes from the normal fit's tail past every sample, so it is an
    extrapolation. A fixed figure moves nowhere, so it adds nothing.
    """
    table = np.asarray(table, dtype=float)
    deepest = 0.0
    for index, limit in enumerate(limits):
        moves = (table[:, index] - means[index]) / spreads[index]
        for bound, side in ((limit.high, 1), (limit.low, -1)):
            if bound is not None:
                toward = side if side * (bound - means[index]) >= 0 else -side
                deepest = max(deepest, float((toward * moves).max()))
    return deepest


def beta_posterior(passed, failed):
    """Mean and equal-tailed 95% interval of Beta(1 + passed, 1 + failed)."""
    if passed < 0 or failed < 0:
        raise ValueError("pass and fail counts must not be negative")
    first, second = 1 + passed, 1 + failed
    low, high = special.betaincinv(first, second, [0.025, 0.975])
    return first / (first + second), float(low), float(high)


def estimate(samples, limits):
    """Joint normal yield of a candidate's samples and its sigma level, with delta-method standard errors."""
    count = len(samples)
    if count < 2:
        raise ValueError(f"a yield estimate needs at least 2 samples, not {count}")
    table = np.array([[figures_of(sample, limits)[limit.figure] for limit in limits] for sample in samples])
    means = table.mean(axis=0)
    raw = table.std(axis=0, ddof=1)
    floors = np.array([SPREAD_FLOOR * limit.scale for limit in limits])
    spreads = np.maximum(raw, floors)

    # SHRUNK CORRELATION
    correlation = np.eye(len(limits))
    weight = (count - 1) / (count - 1 + CORRELATION_PRIOR)
    for row in range(len(limits)):
        for column in range(row):
            if raw[row] > 0 and raw[column] > 0:
                covariance = np.cov(table[:, row], table[:, column])[0, 1]
                value = weight * covariance / (raw[row] * raw[column])
                correlation[row, column] = correlation[column, row] = value
    value, level = _sigma_level(means, spreads, correlation, limits)

    # DELTA METHOD ON THE SIGMA LEVEL
    # The estimate is near normal as a sigma level, not as a yield: a yield
    # near 1 hides how little a few samples know about the tail. Each figure's
    # mean and spread is moved alone; the error of the correlation is left out.
    variance = 0.0
    for index in range(len(limits)):
        for kind, spread_of_estimate in (("mean", 1 / math.sqrt(count)), ("spread", 1 / math.sqrt(2 * (count - 1)))):
            moved = []
            for sign in (1, -1):
                shifted_means, shifted_spreads = means.copy(), spreads.copy()
                if kind == "mean":
                    shifted_means[index] += sign * DIFFERENCE_STEP * spreads[index]
                else:
                    shifted_spreads[index] *= 1 + sign * DIFFERENCE_STEP
                moved.append(_sigma_level(shifted_means, shifted_spreads, correlation, limits)[1])
            slope = (moved[0] - moved[1]) / (2 * DIFFERENCE_STEP)
            variance += (slope * spread_of_estimate) ** 2
    level_error = math.sqrt(variance)

    passed = sum(passes(sample, limits) for sample in samples)
    beta_mean, beta_low, beta_high = beta_posterior(passed, count - passed)
    names = [limit.figure for limit in limits]
    return Estimate(count, passed, dict(zip(names, means)), dict(zip(names, raw)), value,
                    level_error * float(stats.norm.pdf(level)), level, level_error, beta_mean, beta_low, beta_high,
                    sampled_sigma(table, means, spreads, limits))


# BUDGET
def check_budget(candidates, initial, step, total):
    if candidates < 1:
        raise ValueError("the search needs at least one candidate")
    if initial < 2:
        raise ValueError(f"n0 = {initial}: a yield estimate needs at least 2 samples a candidate")
    if step < 1:
        raise ValueError(f"delta = {step}: each round must add at least one sample")
    if candidates * initial > total:
        raise ValueError(f"K*n0 = {candidates}*{initial} = {candidates * initial} samples exceed the budget T = {total}")


def _largest_remainders(shares, count):
    whole = np.floor(shares).astype(int)
    left = count - int(whole.sum())
    order = sorted(range(len(shares)), key=lambda index: (-(shares[index] - whole[index]), index))
    for index in order[:left]:
        whole[index] += 1
    return whole


def allocate(estimates, errors, counts, new):
    """New samples for each candidate by Algorithm 1 of the OCBA reference, adding up to exactly new.

    The search passes sigma levels and their standard errors. The spread of one
    sample is the standard error times sqrt(n). The gap to the best is floored
    at the standard error of the difference, so a tie spends evenly.
    """
    estimates, errors, counts = (np.asarray(values, dtype=float) for values in (estimates, errors, counts))
    size = len(estimates)
    if size == 1:
        return [new]
    spreads = np.maximum(errors * np.sqrt(counts), TINY)
    best = int(np.argmax(estimates))
    others = [index for index in range(size) if index != best]
    weights = np.zeros(size)
    for index in others:
        gap = max(estimates[best] - estimates[index], math.hypot(errors[best], errors[index]), TINY)
        weights[index] = (spreads[index] / gap) ** 2
    weights[best] = spreads[best] * math.sqrt(sum(weights[index] ** 2 / spreads[index] ** 2 for index in others))
    targets = (counts.sum() + new) * weights / weights.sum()
    wanted = np.maximum(targets - counts, 0)
    return [int(value) for value in _largest_remainders(new * wanted / wanted.sum(), new)]


def allocate_equally(counts, new):
    """New samples spread evenly, to the candidates with the fewest samples first."""
    counts = np.asarray(counts, dtype=float)
    targets = (counts.sum() + new) / len(counts) * np.ones(len(counts))
    wanted = np.maximum(targets - counts, 0)
    return [int(value) for value in _largest_remainders(new * wanted / wanted.sum(), new)]


# SELECTION
def probability_best(estimates, errors):
    """Share of fixed-seed normal draws in which each candidate is the highest; a drawn tie is split."""
    estimates, errors = np.asarray(estimates, dtype=float), np.asarray(errors, dtype=float)
    draws = np.random.default_rng(BEST_SEED).standard_normal((BEST_DRAWS, len(estimates)))
    values = estimates + draws * errors
    top = values == values.max(axis=1, keepdims=True)
    return (top / top.sum(axis=1, keepdims=True)).mean(axis=0)
