import math

import numpy as np
import pytest
from scipy.stats import multivariate_normal, norm

import sizing_stub as stub
from sizing_stub import LIMITS, ocba


def figures(gain=40.0, noise=3.0, phase=70.0):
    return {"gain_db": gain, "vn_uvrms": noise, "pm_deg": phase}


# LIMITS AND MARGINS
def test_limits_come_from_the_limits_file():
    assert [(limit.figure, limit.low, limit.high) for limit in LIMITS] == [
        ("gain_db", 39.5, 40.5), ("vn_uvrms", None, 6), ("pm_deg", 55, None)]
    assert [limit.scale for limit in LIMITS] == [0.5, 6, 55]


def test_margins_known_answer():
    found = ocba.margins_of(figures(40.2, 4.5, 66.0), LIMITS)
    assert found == pytest.approx({"gain_low": 1.4, "gain_high": 0.6, "noise": 0.25, "phase_margin": 0.2})
    assert ocba.passes(figures(40.2, 4.5, 66.0), LIMITS)


@pytest.mark.parametrize("sample, failing", [
    (figures(gain=39.4), "gain_low"),
    (figures(gain=40.6), "gain_high"),
    (figures(noise=6.3), "noise"),
    (figures(phase=50.0), "phase_margin"),
])
def test_each_limit_fails_on_its_own_side(sample, failing):
    found = ocba.margins_of(sample, LIMITS)
    assert found[failing] == pytest.approx(-0.2 if failing.startswith("gain") else
                                           (-0.05 if failing == "noise" else -5 / 55))
    assert [name for name, value in found.items() if value < 0] == [failing]
    assert not ocba.passes(sample, LIMITS)


@pytest.mark.parametrize("sample", [
    {"gain_db": 40.0, "vn_uvrms": 3.0},
    figures(noise="3,0 uV"),
    figures(phase=float("nan")),
    figures(gain=None),
])
def test_missing_or_garbled_figure_fails(sample):
    with pytest.raises(ValueError):
        ocba.margins_of(sample, LIMITS)


def test_limits_file_without_a_row_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "gain"\nfigure = "ac.gain_db"\nmin = 39.5\nmax = 40.5\n')
    with pytest.raises(ValueError, match="noise"):
        ocba.load_limits(path)


# BETA POSTERIOR
def test_beta_posterior_known_answers():
    mean, low, high = ocba.beta_posterior(10, 0)
    assert mean == pytest.approx(11 / 12)
    assert low == pytest.approx(0.025 ** (1 / 11))
    assert high == pytest.approx(0.975 ** (1 / 11))
    mean, low, high = ocba.beta_posterior(0, 10)
    assert mean == pytest.approx(1 / 12)
    assert (low, high) == pytest.approx((1 - 0.975 ** (1 / 11), 1 - 0.025 ** (1 / 11)))


def test_beta_posterior_refuses_negative_counts():
    with pytest.raises(ValueError):
        ocba.beta_posterior(-1, 3)


# JOINT NORMAL YIELD
def test_uncorrelated_samples_give_the_product_of_the_figures():
    # Orthogonal sign patterns give an exactly zero sample correlation.
    signs = np.array([[1, 1, 1], [1, -1, -1], [-1, 1, -1], [-1, -1, 1]])
    samples = [figures(40.0 + 0.2 * a, 4.0 + 1.0 * b, 65.0 + 4.0 * c) for a, b, c in signs]
    spread = math.sqrt(4 / 3)
    expected = ((norm.cdf(0.5 / (0.2 * spread)) - norm.cdf(-0.5 / (0.2 * spread)))
                * norm.cdf(2.0 / spread) * norm.cdf(10.0 / (4.0 * spread)))
    found = ocba.estimate(samples, LIMITS)
    assert found.yield_estimate == pytest.approx(expected, abs=1e-6)
    assert found.means == pytest.approx({"gain_db": 40.0, "vn_uvrms": 4.0, "pm_deg": 65.0})
    assert found.spreads == pytest.approx({"gain_db": 0.2 * spread, "vn_uvrms": spread, "pm_deg": 4.0 * spread})
    assert (found.samples, found.passes) == (4, 4)


def test_large_sample_estimate_and_its_error():
    candidate = stub.noise_limited(2.0)
    samples = [candidate.draw(ocba.sample_seed("known", index)) for index in range(4000)]
    found = ocba.estimate(samples, LIMITS)
    # Delta method for one figure: sigma level error sqrt((1 + z^2/2)/n).
    assert found.sigma_level_error == pytest.approx(math.sqrt(3 / 4000), rel=0.1)
    assert found.standard_error == pytest.approx(norm.pdf(2.0) * math.sqrt(3 / 4000), rel=0.15)
    assert abs(found.yield_estimate - candidate.true_yield()) < 3 * found.standard_error
    low, high = found.interval
    assert low < candidate.true_yield() < high


def test_correlated_failures_are_not_multiplied():
    # Noise and phase margin fail together, so the joint yield is well above their product.
    rng = np.random.default_rng(3)
    draws = rng.multivariate_normal([0, 0], [[1, 0.9], [0.9, 1]], 3000)
    samples = [figures(40.0, 6 - 1.2 * (2.0 + a), 55 + 5 * (2.0 + b)) for a, b in draws]
    found = ocba.estimate(samples, LIMITS)
    joint = multivariate_normal.cdf([2.0, 2.0], mean=[0, 0], cov=[[1, 0.9], [0.9, 1]])
    assert found.yield_estimate == pytest.approx(joint, abs=0.004)
    assert found.yield_estimate > norm.cdf(2.0) ** 2 + 0.01


def test_few_samples_shrink_the_correlation():
    # Three samples on a line have a sample correlation of exactly 1.
    samples = [figures(40.0, 6 - 1.2 * value, 55 + 5 * value) for value in (1.0, 2.0, 3.0)]
    weight = 2 / (2 + ocba.CORRELATION_PRIOR)
    found = ocba.estimate(samples, LIMITS)
    expected = multivariate_normal.cdf([2.0, 2.0], mean=[0, 0], cov=[[1, weight], [weight, 1]])
    assert found.yield_estimate == pytest.approx(expected, abs=1e-4)


def test_fixed_figures_do_not_divide_by_zero():
    found = ocba.estimate([figures(40.0, 3.0, 70.0)] * 5, LIMITS)
    assert found.yield_estimate == pytest.approx(1.0)
    assert math.isfinite(found.sigma_level_error)
    failing = ocba.estimate([figures(40.0, 7.0, 70.0)] * 5, LIMITS)
    assert failing.yield_estimate == pytest.approx(0.0, abs=1e-12)
    assert failing.passes == 0


def test_one_sample_is_not_an_estimate():
    with pytest.raises(ValueError):
        ocba.estimate([figures()], LIMITS)


# THE REVIEW'S PAIR
def review_pair():
    # A: phase margin fixed at 0.30, noise margin N(0.50, 0.20), true yield Phi(2.5).
    # B: one limiting margin N(0.30, 0.10) on the phase margin, true yield Phi(3.0).
    first = stub.Stub(gain=(40.0, 0), noise=(6 * (1 - 0.5), 6 * 0.2), phase=(55 * 1.3, 0))
    second = stub.Stub(gain=(40.0, 0), noise=(6 * 0.1, 0), phase=(55 * 1.3, 55 * 0.1))
    return first, second


def worst_margin_yield(samples):
    """The plan's first estimator, Phi(mean/sd) of the worst margin, kept here to show its fault."""
    worst = np.array([min(ocba.margins_of(sample, LIMITS).values()) for sample in samples])
    return norm.cdf(worst.mean() / worst.std(ddof=1))


def test_review_pair_true_yields():
    first, second = review_pair()
    assert first.true_yield() == pytest.approx(norm.cdf(2.5))
    assert second.true_yield() == pytest.approx(norm.cdf(3.0))


def test_worst_margin_ranks_the_review_pair_wrongly_and_the_joint_fit_does_not():
    first, second = review_pair()
    samples = {name: [candidate.draw(ocba.sample_seed(name, index)) for index in range(2000)]
               for name, candidate in (("A", first), ("B", second))}
    assert worst_margin_yield(samples["A"]) > 0.99999 > worst_margin_yield(samples["B"])
    joint = {name: ocba.estimate(found, LIMITS) for name, found in samples.items()}
    assert joint["B"].yield_estimate > joint["A"].yield_estimate
    assert joint["A"].yield_estimate == pytest.approx(norm.cdf(2.5), abs=3 * joint["A"].standard_error)


# ALLOCATION
def test_allocation_adds_exactly_the_round_and_takes_nothing_away():
    added = ocba.allocate([3.0, 2.5, 1.0, 2.9], [0.2, 0.2, 0.2, 0.2], [10, 10, 10, 10], 17)
    assert sum(added) == 17 and min(added) >= 0
    # A candidate far below the best gets almost nothing, a close one the most.
    assert added[2] == 0
    assert added[3] > added[1]


def test_allocation_follows_chen_ratios():
    estimates, errors, counts = [3.0, 2.0, 1.0], [0.1, 0.1, 0.1], [1, 1, 1]
    added = ocba.allocate(estimates, errors, counts, 100003)
    # N1/N2 = (d2/d1)^2 = 4 and Nb = sigma_b sqrt(N1^2 + N2^2)/sigma = sqrt(17) N2.
    second = (100006) / (4 + 1 + math.sqrt(17))
    assert added[2] + 1 == pytest.approx(second, rel=1e-3)
    assert added[1] + 1 == pytest.approx(4 * second, rel=1e-3)
    assert added[0] + 1 == pytest.approx(math.sqrt(17) * second, rel=1e-3)


@pytest.mark.parametrize("order", [1, -1])
def test_allocation_in_both_orders(order):
    estimates, errors = [3.0, 2.6, 1.5][::order], [0.2, 0.3, 0.2][::order]
    added = ocba.allocate(estimates, errors, [10, 10, 10], 30)[::order]
    assert added == ocba.allocate([3.0, 2.6, 1.5], [0.2, 0.3, 0.2], [10, 10, 10], 30)


def test_exact_tie_spends_evenly():
    assert ocba.allocate([2.5, 2.5], [0.1, 0.1], [10, 10], 20) == [10, 10]
    assert ocba.allocate([2.5, 2.5], [0.0, 0.0], [10, 10], 20) == [10, 10]


def test_equal_allocation_fills_the_smallest_first():
    assert ocba.allocate_equally([10, 14, 10], 6) == [3, 0, 3]


# BUDGET AND SEEDS
@pytest.mark.parametrize("count, initial, step, total", [(2, 10, 2, 12), (8, 10, 16, 79)])
def test_budget_below_k_times_n0_is_refused(count, initial, step, total):
    with pytest.raises(ValueError, match=r"K\*n0"):
        ocba.check_budget(count, initial, step, total)


def test_budget_at_k_times_n0_is_accepted():
    ocba.check_budget(2, 3, 2, 6)


def test_seeds_follow_the_name_and_the_sample():
    assert ocba.sample_seed("pair300_cc3", 0) == ocba.sample_seed("pair300_cc3", 0)
    assert ocba.sample_seed("pair300_cc3", 1) == ocba.sample_seed("pair300_cc3", 0) + 1
    assert ocba.sample_seed("pair300_cc3", 0) != ocba.sample_seed("pair300_cc4", 0)
    assert 0 < ocba.sample_seed("any", 99999) < 2 ** 31
    with pytest.raises(ValueError):
        ocba.sample_seed("any", 100000)


# PROBABILITY OF BEING BEST
@pytest.mark.parametrize("order", [1, -1])
def test_probability_best_in_both_orders(order):
    found = ocba.probability_best([3.0, 2.0][::order], [0.5, 0.5][::order])[::order]
    # P(N(1, 0.5^2 * 2) > 0) = Phi(1.414)
    assert found[0] == pytest.approx(norm.cdf(1 / math.sqrt(0.5)), abs=0.01)
    assert found.sum() == pytest.approx(1.0)


def test_probability_best_splits_a_certain_tie():
    assert list(ocba.probability_best([2.5, 2.5], [0.0, 0.0])) == [0.5, 0.5]


# FAR TAILS
@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_candidates_far_beyond_the_floor_still_rank(order):
    # Gain 0.36 dB above its lower limit with sd 0.006 dB (60 sigma) against
    # sd 0.0045 dB (80 sigma); noise and phase margin far off in both.
    rng = np.random.default_rng(5)
    base = rng.standard_normal((40, 3))
    base = (base - base.mean(axis=0)) / base.std(axis=0, ddof=1)
    made = []
    for spread in (0.006, 0.0045):
        made.append([figures(39.86 + spread * row[0], 2.4 + 0.02 * row[1], 84.6 + 0.1 * row[2]) for row in base])
    first, second = (ocba.estimate(made[index], LIMITS) for index in order)
    levels = {order[0]: first.sigma_level, order[1]: second.sigma_level}
    assert levels[0] == pytest.approx(60, rel=1e-3)
    assert levels[1] == pytest.approx(80, rel=1e-3)
    assert first.yield_estimate == second.yield_estimate == 1.0
