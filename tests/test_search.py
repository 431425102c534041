import pytest

from etfuse.search import RESOLUTION, WINDOW, SearchError, find_trip, narrow, split
from etfuse.trip import FIRST_MARGINS


class Comparator:
    """Reads 1 where the margin is above a known trip point."""

    def __init__(self, trip):
        self.trip = trip
        self.margins = []

    def __call__(self, margins):
        assert len(margins) == 7
        self.margins.extend(margins)
        return [int(margin > self.trip) for margin in margins]


def opening(comparator):
    return list(zip(FIRST_MARGINS, comparator(FIRST_MARGINS)))


def check(result, trip):
    assert result.low <= trip < result.high
    assert result.high - result.low <= RESOLUTION * (1 + 1e-9)
    assert result.trip == pytest.approx((result.low + result.high) / 2, abs=1e-12)
    assert abs(result.trip - trip) <= RESOLUTION / 2 * (1 + 1e-9)


def test_split_cuts_eight_parts():
    assert split(-12.8e-3, 12.8e-3) == pytest.approx([m * 1e-3 for m in (-9.6, -6.4, -3.2, 0, 3.2, 6.4, 9.6)])


@pytest.mark.parametrize("trip_mv, runs", [(0.37, 4), (-1.2, 4), (25, 4), (-25, 4), (35, 4), (-38.5, 4)])
def test_known_trip_over_window(trip_mv, runs):
    comparator = Comparator(trip_mv * 1e-3)
    result = find_trip(comparator)
    check(result, trip_mv * 1e-3)
    assert result.runs == runs
    assert len(result.points) == 7 * runs
    assert all(-WINDOW <= margin <= WINDOW for margin in comparator.margins)


@pytest.mark.parametrize("trip_mv, runs", [(0.37, 2), (-1.2, 2), (25, 4), (-25, 4)])
def test_known_trip_after_first_run(trip_mv, runs):
    comparator = Comparator(trip_mv * 1e-3)
    first = opening(comparator)
    result = find_trip(comparator, first=first)
    check(result, trip_mv * 1e-3)
    assert result.runs == runs
    assert result.points[:7] == first
    assert len(result.points) == 7 * (runs + 1)


def test_widening_reaches_window_edge():
    comparator = Comparator(39.99e-3)
    result = find_trip(comparator, first=opening(comparator))
    check(result, 39.99e-3)
    assert WINDOW in comparator.margins


@pytest.mark.parametrize("trip_mv", [45, -45])
def test_trip_beyond_window_fails(trip_mv):
    comparator = Comparator(trip_mv * 1e-3)
    with pytest.raises(SearchError, match="no flip"):
        find_trip(comparator)
    assert len(comparator.margins) == 14


def test_trip_beyond_narrow_window_fails():
    with pytest.raises(SearchError, match="no flip"):
        find_trip(Comparator(25e-3), window=20e-3)
    check(find_trip(Comparator(25e-3), window=30e-3), 25e-3)


def test_non_monotonic_fails():
    def decide(margins):
        return [int(0.37e-3 < margin < 20e-3) for margin in margins]

    with pytest.raises(SearchError, match="not monotonic"):
        find_trip(decide)


def test_inverted_comparator_fails():
    with pytest.raises(SearchError, match="not monotonic"):
        find_trip(lambda margins: [int(margin < 1e-3) for margin in margins])


def test_coarse_resolution_needs_fewer_runs():
    result = find_trip(Comparator(0.37e-3), resolution=1e-3)
    assert result.runs == 3
    assert result.low <= 0.37e-3 < result.high
    assert result.high - result.low <= 1e-3


def test_run_count_is_bounded():
    with pytest.raises(SearchError, match="after 3 runs"):
        find_trip(Comparator(0.37e-3), max_runs=3)


def test_bad_decisions_fail():
    with pytest.raises(SearchError, match="returned"):
        find_trip(lambda margins: [0] * 6)
    with pytest.raises(SearchError, match="returned"):
        find_trip(lambda margins: [2] * 7)
    with pytest.raises(SearchError, match="returned"):
        find_trip(lambda margins: [0.5] * 7)


def test_narrow_keeps_trials_half_a_resolution_apart():
    margins = narrow(1.0e-3, 1.08e-3, 50e-6)
    assert sorted(set(margins)) == pytest.approx([1.025e-3, 1.05e-3, 1.075e-3])
    assert sorted(margins) == margins and len(margins) == 7
    assert margins.count(margins[0]) == 3


def test_bracket_a_little_over_the_resolution_ends_in_one_run():
    comparator = Comparator(-0.04e-3)
    result = find_trip(comparator, first=[(-0.07e-3, 0), (0.0, 1)] + [(-1e-3, 0)] * 5)
    assert result.runs == 1
    assert result.low == pytest.approx(-0.045e-3) and result.high == pytest.approx(-0.02e-3)


def test_narrow_splits_a_wide_bracket_in_eight():
    assert narrow(-8e-3, 8e-3, 50e-6) == pytest.approx([-6e-3, -4e-3, -2e-3, 0, 2e-3, 4e-3, 6e-3])


def test_repeated_trial_that_flips_fails():
    """A trial read twice in one run must give the same bit twice."""
    seen = set()

    def decide(margins):
        bits = []
        for margin in margins:
            key = round(margin, 9)
            bits.append(int(margin > 0.37e-3 or (key in seen and margin > 0.3e-3)))
            seen.add(key)
        return bits

    with pytest.raises(SearchError, match="not monotonic"):
        find_trip(decide)


def test_inversion_within_half_the_resolution_bounds_the_trip():
    # a 0 read 1 uV above a 1, as the simulator gives right at the trip point
    points = [(-1.0752e-3, 1), (-1.0743e-3, 0), (-1.2e-3, 0), (-0.9e-3, 1)]
    from etfuse.search import bracket

    assert bracket(points, 25e-6) == pytest.approx((-1.0752e-3, -1.0743e-3))
    with pytest.raises(SearchError, match="not monotonic"):
        bracket(points)
    with pytest.raises(SearchError, match="not monotonic"):
        bracket([(-1.0e-3, 1), (-0.96e-3, 0)], 25e-6)
