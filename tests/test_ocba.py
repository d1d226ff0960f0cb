import math

import numpy as np
import pytest
from scipy.stats import multivariate_normal, norm

import sizing_stub as stub
from sizing_stub import LIMITS, ocba


def figures(gain=40.0, noise=3.0, phase=70.0, offset=0.0, inphase=0.0, quadrature=0.0):
    return {"gain_db": gain, "vn_uvrms": noise, "pm_deg": phase, "out_offset_mv": offset,
            "cm_inphase_ppm": inphase, "cm_quadrature_ppm": quadrature}


# LIMITS AND MARGINS
def test_limits_come_from_their_files():
    bound = 1e6 * 10 ** (-70 / 20)
    assert [(limit.figure, limit.deck, limit.low, limit.high) for limit in LIMITS] == [
        ("gain_db", "ac", 39.5, 40.5), ("vn_uvrms", "noise", None, 6), ("pm_deg", "loop", 55, None),
        ("out_offset_mv", "ac", -60, 60), ("cm_inphase_ppm", "cmrr", -bound, bound),
        ("cm_quadrature_ppm", "cmrr", -bound, bound)]
    assert bound == pytest.approx(316.2278)
    assert [limit.scale for limit in LIMITS] == pytest.approx([0.5, 6, 55, 60, bound, bound])
    assert [limit.figure for limit in stub.YIELD_LIMITS] == ["gain_db", "vn_uvrms", "pm_deg"]


def test_margins_known_answer():
    sample = figures(40.2, 4.5, 66.0, offset=12.0, inphase=-120.0, quadrature=90.0)
    found = ocba.margins_of(sample, LIMITS)
    bound = stub.BOUND_PPM
    assert found == pytest.approx({"gain_low": 1.4, "gain_high": 0.6, "noise": 0.25, "phase_margin": 0.2,
                                   "ac_output_offset_low": 1.2, "ac_output_offset_high": 0.8,
                                   "cmrr_inphase_low": 1 - 120 / bound, "cmrr_inphase_high": 1 + 120 / bound,
                                   "cmrr_quadrature_low": 1 + 90 / bound, "cmrr_quadrature_high": 1 - 90 / bound})
    assert ocba.passes(sample, LIMITS)
    assert list(ocba.margins_of(sample, stub.YIELD_LIMITS)) == ["gain_low", "gain_high", "noise", "phase_margin"]


@pytest.mark.parametrize("sample, failing, margin", [
    (figures(gain=39.4), "gain_low", -0.2),
    (figures(gain=40.6), "gain_high", -0.2),
    (figures(noise=6.3), "noise", -0.05),
    (figures(phase=50.0), "phase_margin", -5 / 55),
    (figures(offset=-63.0), "ac_output_offset_low", -0.05),
    (figures(offset=66.0), "ac_output_offset_high", -0.1),
    (figures(inphase=-1.5 * stub.BOUND_PPM), "cmrr_inphase_low", -0.5),
    (figures(inphase=1.25 * stub.BOUND_PPM), "cmrr_inphase_high", -0.25),
    (figures(quadrature=-1.1 * stub.BOUND_PPM), "cmrr_quadrature_low", -0.1),
    (figures(quadrature=2 * stub.BOUND_PPM), "cmrr_quadrature_high", -1.0),
])
def test_each_limit_fails_on_its_own_side(sample, failing, margin):
    found = ocba.margins_of(sample, LIMITS)
    assert found[failing] == pytest.approx(margin)
    assert [name for name, value in found.items() if value < 0] == [failing]
    assert not ocba.passes(sample, LIMITS)


@pytest.mark.parametrize("inphase, quadrature, passed, corner", [
    (250.0, 250.0, True, True),      # 353.6 ppm, 69.0 dB, inside the box only
    (-250.0, 250.0, True, True),
    (300.0, -50.0, True, False),     # 304.1 ppm, 70.3 dB
    (0.0, -316.0, True, False),
    (320.0, 10.0, False, False),     # outside the box
])
def test_common_mode_box_and_disc(inphase, quadrature, passed, corner):
    sample = figures(inphase=inphase, quadrature=quadrature)
    assert ocba.passes(sample, LIMITS) == passed
    assert ocba.outside_disc(sample, LIMITS) == corner
    assert not ocba.outside_disc(sample, stub.YIELD_LIMITS)


@pytest.mark.parametrize("sample", [
    {"gain_db": 40.0, "vn_uvrms": 3.0, "pm_deg": 70.0, "out_offset_mv": 1.0, "cm_inphase_ppm": 10.0},
    figures(noise="3,0 uV"),
    figures(phase=float("nan")),
    figures(gain=None),
    figures(inphase="-"),
    figures(offset=float("inf")),
])
def test_missing_or_garbled_figure_fails(sample):
    with pytest.raises(ValueError):
        ocba.margins_of(sample, LIMITS)


def test_limits_file_without_a_row_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "gain"\nfigure = "ac.gain_db"\nmin = 39.5\nmax = 40.5\n')
    with pytest.raises(ValueError, match="noise"):
        ocba.load_limits(path)


def limits_case(tmp_path, offset_row, cmrr_row='[[spec]]\nname = "cmrr"\nfigure = "cmrr.cmrr_db"\nmin = 60\n'):
    """A configuration whose own offset row and an included file's rows stand in for the project's."""
    included = tmp_path / "limits.toml"
    rows = (stub.ROOT / "signoff" / "laibex.limits.toml").read_text().split("[[spec]]")
    kept = [row for row in rows[1:] if 'name = "cmrr"' not in row]
    included.write_text(rows[0] + "".join(f"[[spec]]{row}" for row in kept) + cmrr_row)
    path = tmp_path / "configuration.toml"
    path.write_text(f'include = "{included}"\n' + offset_row)
    return path


def test_each_bound_is_read_from_its_own_file(tmp_path):
    path = limits_case(tmp_path, '[[spec]]\nname = "ac_output_offset"\nfigure = "ac.out_offset_mv"\nmin = -25\nmax = 35\n')
    found = {limit.figure: limit for limit in ocba.load_limits(path, ocba.SEARCH_ROWS)}
    assert (found["out_offset_mv"].low, found["out_offset_mv"].high) == (-25, 35)
    assert found["cm_inphase_ppm"].high == pytest.approx(1000.0)
    assert found["cm_quadrature_ppm"].low == pytest.approx(-1000.0)


@pytest.mark.parametrize("offset_row, cmrr_row, message", [
    ("", '[[spec]]\nname = "cmrr"\nfigure = "cmrr.cmrr_db"\nmin = 70\n', "ac_output_offset"),
    ('[[spec]]\nname = "ac_output_offset"\nfigure = "out_offset_mv"\nmin = -60\nmax = 60\n',
     '[[spec]]\nname = "cmrr"\nfigure = "cmrr.cmrr_db"\nmin = 70\n', "bench.name"),
    ('[[spec]]\nname = "ac_output_offset"\nfigure = "ac.out_offset_mv"\nmin = -60\nmax = 60\n',
     '[[spec]]\nname = "cmrr"\nfigure = "cmrr.cmrr_db"\nmax = 70\n', "minimum in dB"),
    ('[[spec]]\nname = "gain"\nfigure = "ac.gain_db"\nmin = 39\nmax = 41\n',
     '[[spec]]\nname = "cmrr"\nfigure = "cmrr.cmrr_db"\nmin = 70\n', "both"),
])
def test_missing_or_garbled_row_fails(tmp_path, offset_row, cmrr_row, message):
    path = limits_case(tmp_path, offset_row, cmrr_row)
    with pytest.raises(ValueError, match=message):
        ocba.load_limits(path, ocba.SEARCH_ROWS)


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
    fixed = {"out_offset_mv": 0.0, "cm_inphase_ppm": 0.0, "cm_quadrature_ppm": 0.0}
    assert found.means == pytest.approx({"gain_db": 40.0, "vn_uvrms": 4.0, "pm_deg": 65.0} | fixed)
    assert found.spreads == pytest.approx({"gain_db": 0.2 * spread, "vn_uvrms": spread, "pm_deg": 4.0 * spread} | fixed)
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


# EXTRAPOLATION
@pytest.mark.parametrize("steps, deepest", [((-1, -1, -1, 3), 1.5), ((1, 1, 1, -3), 0.5)])
def test_sampled_sigma_follows_the_limit_direction(steps, deepest):
    # Noise of mean 4 and spread 1 has a maximum only, so a sample 1.5 spreads
    # below the mean goes nowhere toward its limit.
    found = ocba.estimate([figures(noise=4 + 0.5 * step) for step in steps], LIMITS)
    assert found.spreads["vn_uvrms"] == pytest.approx(1.0)
    assert found.sampled_sigma == pytest.approx(deepest)
    assert found.sigma_level == pytest.approx(2.0, abs=1e-6)
    assert found.extrapolated


@pytest.mark.parametrize("sign", [1, -1])
def test_sampled_sigma_takes_the_deeper_side_of_a_window(sign):
    # Gain of spread 0.2 dB: 1.5 spreads toward one bound, 0.5 toward the other.
    found = ocba.estimate([figures(gain=40 + sign * 0.1 * step) for step in (-1, -1, -1, 3)], LIMITS)
    assert found.sampled_sigma == pytest.approx(1.5)
    assert found.sigma_level == pytest.approx(norm.ppf(2 * norm.cdf(2.5) - 1), abs=1e-6)
    assert found.extrapolated


def test_level_inside_the_samples_is_not_extrapolated():
    # One sample at 6.5 uV lies beyond the 6 uV limit, at 1.5 spreads, and the level is 1.0.
    found = ocba.estimate([figures(noise=5 + 0.5 * step) for step in (-1, -1, -1, 3)], LIMITS)
    assert found.sampled_sigma == pytest.approx(1.5)
    assert found.sigma_level == pytest.approx(1.0, abs=1e-6)
    assert not found.extrapolated
    assert found.passes == 3


@pytest.mark.parametrize("steps, deepest, passed", [((-1, -1, -1, 3), 0.5, 0), ((1, 1, 1, -3), 1.5, 1)])
def test_failing_mean_is_measured_toward_the_passing_side(steps, deepest, passed):
    # Noise of mean 7 and spread 1 misses the 6 uV limit, at a sigma level of -1.
    found = ocba.estimate([figures(noise=7 + 0.5 * step) for step in steps], LIMITS)
    assert found.sigma_level == pytest.approx(-1.0, abs=1e-6)
    assert found.sampled_sigma == pytest.approx(deepest)
    assert found.extrapolated == (deepest < 1)
    assert found.passes == passed


def test_fixed_figures_reach_no_depth():
    assert ocba.estimate([figures()] * 4, LIMITS).sampled_sigma == 0.0


# FOLDED COMMON-MODE GAIN
def folded_pair():
    # Centred at zero, both tails fail: 2 Phi(316.23/90) - 1 = 99.956%, sigma level 3.33.
    # Off centre, one tail fails: Phi((316.23 - 180)/52) = 99.56%, sigma level 2.62.
    return stub.common_mode(0.0, 90.0), stub.common_mode(180.0, 52.0)


def test_folded_pair_true_yields():
    centred, offset = folded_pair()
    bound = stub.BOUND_PPM
    assert centred.true_yield() == pytest.approx(2 * norm.cdf(bound / 90) - 1, rel=1e-9)
    assert offset.true_yield() == pytest.approx(norm.cdf((bound - 180) / 52) - norm.cdf((-bound - 180) / 52), rel=1e-9)
    assert centred.true_yield() == pytest.approx(0.999558, abs=1e-6)
    assert offset.true_yield() == pytest.approx(0.995600, abs=1e-6)


def db_fit_level(samples):
    """A normal fit of CMRR in dB against 70 dB, kept here to show its fault on a signed figure near zero."""
    levels = np.array([-20 * math.log10(math.hypot(sample["cm_inphase_ppm"], sample["cm_quadrature_ppm"]) / ocba.PPM)
                       for sample in samples])
    return (levels.mean() - 70) / levels.std(ddof=1)


def test_signed_fit_ranks_the_folded_pair_and_the_db_fit_does_not():
    pair = folded_pair()
    names = ("centred", "offset")
    samples = {name: [candidate.draw(ocba.sample_seed(name, draw)) for draw in range(2000)]
               for name, candidate in zip(names, pair)}
    assert db_fit_level(samples["offset"]) > db_fit_level(samples["centred"])
    found = {name: ocba.estimate(samples[name], LIMITS) for name in samples}
    assert found["centred"].sigma_level > found["offset"].sigma_level
    for name, candidate in zip(names, pair):
        assert abs(found[name].sigma_level - norm.ppf(candidate.true_yield())) < 3 * found[name].sigma_level_error
