import pytest

from conftest import ROOT
from voutrim import startstudy

CASES = ROOT / "tests" / "cases" / "startstudy"


def result(start, seed, runs, found=True):
    return {"start": start, "seed": seed, "runs": runs, "found": found}


def test_first_candidate_counts_its_whole_batch():
    _, rows = startstudy.read_trials(CASES / "found.csv")
    found = startstudy.summary(rows, 30)

    # batch 1 spent 3 + 3 runs and batch 2 spent 9 + 3, so the first candidate is counted at 18
    assert found["found"] and found["runs"] == 18
    assert found["area"] == 420.0 and found["candidate"] == 5
    assert found["spent"] == 36


def test_nothing_found_counts_the_budget():
    _, rows = startstudy.read_trials(CASES / "none.csv")
    found = startstudy.summary(rows, 30)
    assert not found["found"]
    assert found["runs"] == 30 and found["area"] is None


@pytest.mark.parametrize("order", [1, -1])
def test_ratio_of_medians_with_seeds_in_both_orders(order):
    results = [result("size", 1, 48), result("size", 2, 90), result("size", 3, 60),
               result("random", 1, 400, False), result("random", 2, 120), result("random", 3, 300)]
    value, medians = startstudy.ratio(results[::order])
    assert medians == {"size": 60, "random": 300}
    assert value == pytest.approx(5.0)


def test_ratio_needs_both_starts():
    with pytest.raises(startstudy.StudyError, match="no run from the random start"):
        startstudy.ratio([result("size", 1, 48)])


def test_least_size_median_is_accepted_and_zero_refused():
    # whole runs over two seeds give 0.5 as the least median above 0
    randoms = [result("random", seed, 120) for seed in (1, 2, 3)]
    value, medians = startstudy.ratio([result("size", 1, 0), result("size", 2, 1)] + randoms)
    assert medians["size"] == 0.5 and value == pytest.approx(240.0)

    with pytest.raises(startstudy.StudyError, match="the weak-inversion start needed no runs"):
        startstudy.ratio([result("size", 1, 0), result("size", 2, 0), result("size", 3, 1)] + randoms)


def test_curve_follows_the_least_area():
    _, rows = startstudy.read_trials(CASES / "found.csv")
    assert startstudy.curve(rows) == [(6, None), (18, 450.0), (36, 420.0)]


def test_least_batch_and_runs_are_accepted():
    _, rows = startstudy.read_trials(CASES / "least_counts.csv")
    assert [(row["batch"], row["runs"]) for row in rows] == [(1, 0), (1, 3)]
    assert startstudy.summary(rows, 30)["runs"] == 3


@pytest.mark.parametrize("case, message", [
    ("absent", "no trials file"),
    ("no_heading", "does not name voutrim refine"),
    ("garbled", r"garbled\.csv:4: candidate, batch, runs or area is missing or not a number"),
    ("bad_candidate", r"bad_candidate\.csv:4: candidate, batch, runs or area is missing or not a number"),
    ("unordered", "batches are out of order"),
    ("negative_runs", r"negative_runs\.csv:4: a batch below 1 or a negative count of runs"),
    ("batch_zero", r"batch_zero\.csv:3: a batch below 1 or a negative count of runs"),
    ("misspelt", r"misspelt\.csv:4: status 'meets every margins' is not one that voutrim refine writes"),
    ("no_status", r"no_status\.csv:3: the status is missing"),
])
def test_bad_trials_file(case, message):
    with pytest.raises(startstudy.StudyError, match=message):
        startstudy.read_trials(CASES / f"{case}.csv")
