import csv
import dataclasses

import numpy as np
import pytest

import sizing_stub as stub
from sizing_stub import LIMITS, ROOT, ocba

import search  # noqa: E402

CASES = ROOT / "tests" / "cases" / "sizing"

# BUDGETS
# Pass counts separate two yields p1 and p2 by 3 standard errors only after
# n = 9 (p1 q1 + p2 q2)/(p1 - p2)^2 samples each. The normal fit is judged on the
# sigma level z, whose error is sqrt((1 + z^2/2)/n), so it needs
# n = 9 (2 + z1^2/2 + z2^2/2)/(z1 - z2)^2. Each budget below gives the normal
# fit at least that and stays far under the binomial count.


def run(stubs, order, budget, initial=10, step=20, allocation="ocba"):
    return search.run_search(list(order), stub.batch(stubs), initial, step, budget, LIMITS, allocation=allocation)


def shares(found):
    total = sum(len(samples) for samples in found.samples.values())
    return {name: len(samples) / total for name, samples in found.samples.items()}


@pytest.mark.parametrize("order", [["high", "middle", "low"], ["low", "middle", "high"]])
def test_clear_best(order):
    # 99.87%, 97.7% and 93.3%: binomial n = 450 each, normal fit n = 77 each.
    stubs = {"high": stub.noise_limited(3.0), "middle": stub.noise_limited(2.0), "low": stub.noise_limited(1.5)}
    found = run(stubs, order, 300)
    assert found.winner == "high"
    assert found.best["high"] > 0.99
    assert len(found.samples["low"]) < len(found.samples["high"])
    assert sum(len(samples) for samples in found.samples.values()) == 300


@pytest.mark.parametrize("order", [["better", "worse"], ["worse", "better"]])
def test_close_pair(order):
    # 99.87% against 99.38%: binomial n = 2,800 each, normal fit n = 350 each.
    stubs = {"better": stub.noise_limited(3.0), "worse": stub.noise_limited(2.5)}
    found = run(stubs, order, 1000)
    assert found.winner == "better"
    assert found.best["better"] > 0.95


@pytest.mark.parametrize("order", [["one", "two"], ["two", "one"]])
def test_exact_tie(order):
    # Both candidates draw the same samples, so their estimates tie exactly.
    stubs = {"one": stub.noise_limited(2.5), "two": dataclasses.replace(stub.noise_limited(2.5), stream="one")}
    found = run(stubs, order, 400)
    assert 0.4 <= found.best["one"] <= 0.6
    assert abs(len(found.samples["one"]) - len(found.samples["two"])) <= 1


@pytest.mark.parametrize("order", [["one", "two"], ["two", "one"]])
def test_tie_of_independent_candidates(order):
    # With two candidates the split follows the ratio of their estimated
    # per-sample spreads. At 200 samples each that ratio moves by about 6%
    # (1 SE) for a true sigma level of 2.5, so 40% to 60% is about 3 SE.
    stubs = {"one": stub.noise_limited(2.5), "two": stub.noise_limited(2.5)}
    found = run(stubs, order, 400)
    assert all(0.4 <= share <= 0.6 for share in shares(found).values())
    assert found.best["one"] + found.best["two"] == pytest.approx(1.0)


@pytest.mark.parametrize("order", [["centred", "offset"], ["offset", "centred"]])
def test_folded_common_mode_pair(order):
    # Signed common-mode gains N(0, 90) and N(180, 52) ppm against +-316 ppm:
    # 99.956% (sigma level 3.33) and 99.56% (2.62), normal fit n = 200 each.
    from test_ocba import folded_pair
    centred, offset = folded_pair()
    found = run({"centred": centred, "offset": offset}, order, 500)
    assert found.winner == "centred"
    assert found.best["centred"] > 0.95
    assert found.estimates["centred"].sigma_level > found.estimates["offset"].sigma_level


@pytest.mark.parametrize("order", [["A", "B"], ["B", "A"]])
def test_review_pair_search_picks_b(order):
    # Phi(3.0) against Phi(2.5), as the close pair.
    from test_ocba import review_pair
    first, second = review_pair()
    found = run({"A": first, "B": second}, order, 1000)
    assert found.winner == "B"
    assert found.estimates["B"].yield_estimate > found.estimates["A"].yield_estimate


def test_ocba_against_equal_allocation():
    # One best at sigma level 3.0, one rival between 2.6 and 2.9, four clearly
    # worse. With 30 problems either count of correct picks spreads by about
    # +-2.7, so OCBA may fall short of equal allocation by 3 before it fails.
    rng = np.random.default_rng(5)
    correct = {"ocba": 0, "equal": 0}
    problems = 30
    for problem in range(problems):
        levels = [3.0, rng.uniform(2.6, 2.9), *rng.uniform(1.5, 2.3, 4)]
        stubs = {f"problem{problem}_candidate{index}": stub.noise_limited(level) for index, level in enumerate(levels)}
        for allocation in correct:
            found = run(stubs, list(stubs), 300, allocation=allocation)
            correct[allocation] += found.winner == f"problem{problem}_candidate0"
    print(f"correct selections over {problems} problems: OCBA {correct['ocba'] / problems:.2f},"
          f" equal allocation {correct['equal'] / problems:.2f}")
    assert correct["ocba"] >= correct["equal"] - 3


def test_budget_below_k_times_n0_is_refused():
    stubs = {"one": stub.noise_limited(3.0), "two": stub.noise_limited(2.0)}
    with pytest.raises(ValueError, match=r"K\*n0"):
        run(stubs, ["one", "two"], 12, initial=10, step=2)


# COMMAND LINE
def arguments(tmp_path, *more):
    return ["--file", str(CASES / "candidates.toml"), "--n0", "3", "--delta", "2", "--budget", "12",
            "--out", str(tmp_path / "record.csv"), "--build", str(tmp_path / "build"), *more]


def stubs_of_case():
    return {"wide_pair": stub.noise_limited(3.0), "long_pair": stub.noise_limited(2.0)}


def test_command_writes_the_record(tmp_path):
    assert search.main(arguments(tmp_path), sample_batch=stub.batch(stubs_of_case())) == 0
    notes, rows = search.read_record(tmp_path / "record.csv")
    assert notes[0].startswith("generated by python3 sizing/search.py --file")
    assert any(note.startswith("cmrr:") and "+-316.228 ppm" in note and "box" in note for note in notes)
    assert any(note.startswith("sampled_sigma:") for note in notes)
    assert [row["candidate"] for row in rows] == ["wide_pair", "long_pair"]
    for figure in ("gain_db", "vn_uvrms", "pm_deg", "out_offset_mv", "cm_inphase_ppm", "cm_quadrature_ppm"):
        assert f"{figure}_mean" in rows[0] and f"{figure}_sd" in rows[0]
    for row in rows:
        assert int(row["extrapolated"]) == (abs(float(row["sigma_level"])) > float(row["sampled_sigma"]))
    assert sum(int(row["samples"]) for row in rows) == 12
    assert [row["winner"] for row in rows] == ["1", "0"]
    assert float(rows[0]["yield_low"]) <= float(rows[0]["yield"]) <= float(rows[0]["yield_high"])
    assert float(rows[0]["beta_low"]) <= float(rows[0]["beta_mean"]) <= float(rows[0]["beta_high"])
    samples = list(csv.DictReader((tmp_path / "build" / "samples.csv").open()))
    assert len(samples) == 12
    assert float(samples[0]["cm_quadrature_ppm"]) != 0


def test_record_counts_samples_in_the_corners_of_the_box():
    # 250 + 250j ppm is inside both bounds but 69.0 dB; 300 - 50j ppm is 70.3 dB.
    points = [(250.0, 250.0), (300.0, -50.0), (-250.0, -250.0), (10.0, 0.0), (-20.0, 5.0)]
    samples = [{limit.figure: value for limit, value in zip(LIMITS, (40.0, 3.0, 70.0, 0.0, inphase, quadrature))}
               for inphase, quadrature in points]
    found = search.Search(["only"], {"only": samples})
    found.estimates = {"only": ocba.estimate(samples, LIMITS)}
    found.best, found.winner = {"only": 1.0}, "only"
    row = search.record_rows(found, LIMITS)[0]
    assert row["cmrr_box_corner"] == 2
    assert row["passes"] == 5


def test_command_refuses_a_small_budget(tmp_path, capsys):
    assert search.main(arguments(tmp_path, "--n0", "7"), sample_batch=stub.batch(stubs_of_case())) == 1
    assert "K*n0" in capsys.readouterr().err
    assert not (tmp_path / "record.csv").exists()


def test_command_refuses_an_unknown_candidate(tmp_path, capsys):
    assert search.main(arguments(tmp_path, "--candidates", "wide_pair,narrow"), sample_batch=stub.batch(stubs_of_case())) == 1
    assert "narrow" in capsys.readouterr().err


@pytest.mark.parametrize("figures", [
    {"gain_db": 40.0, "vn_uvrms": "garbage", "pm_deg": 70.0},
    {"gain_db": 40.0, "pm_deg": 70.0},
    {"gain_db": float("nan"), "vn_uvrms": 3.0, "pm_deg": 70.0},
    {"gain_db": 40.0, "vn_uvrms": 3.0, "pm_deg": 70.0, "out_offset_mv": 2.0, "cm_inphase_ppm": 10.0},
])
def test_bad_figure_stops_the_search_and_keeps_the_record(tmp_path, capsys, figures):
    record = tmp_path / "record.csv"
    record.write_text("# an earlier record\ncandidate,winner\nwide_pair,1\n")
    before = record.read_bytes()
    batch = stub.batch(stubs_of_case(), garbled={("long_pair", 4): figures})
    assert search.main(arguments(tmp_path), sample_batch=batch) == 1
    message = capsys.readouterr().err
    assert "candidate long_pair, sample 4" in message
    assert any(figure in message for figure in ("vn_uvrms", "gain_db", "out_offset_mv", "cm_quadrature_ppm"))
    assert record.read_bytes() == before
    assert not [path for path in tmp_path.iterdir() if path.name.endswith(".tmp")]


def test_model_header_has_mismatch_and_the_typical_corner():
    text = search.header_text(ocba.sample_seed("wide_pair", 3))
    assert ".param MC_MM_SWITCH=1" in text
    assert f".option seed={ocba.sample_seed('wide_pair', 3)}" in text
    assert ".temp 27" in text and ".param vdd=1.8" in text
    assert "parameters_fet_tt.spice" in text
