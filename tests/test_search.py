import pytest

from etfuse.search import (
    READS,
    RESOLUTION,
    WIDE,
    WINDOW,
    Bisection,
    SearchError,
    bracket,
    find_trip,
    replay,
)

# misses of a real calibrate-and-read run at typ (seen minus requested), in mV
MISSES_MV = [0.326, -0.482, -0.091, 0.109, 0.053, 0.003, -0.059, -0.023]


class Comparator:
    """One circuit run: the deck's halving in front of a known trip point."""

    def __init__(self, trip, misses_mv=None, invert=False):
        self.trip = trip
        self.misses = [miss * 1e-3 for miss in (misses_mv or [0.0] * READS)]
        self.invert = invert
        self.windows = []
        self.requests = []

    def __call__(self, center, half):
        self.windows.append((center, half))
        bisection = Bisection(center, half)
        pairs = []
        for index in range(READS):
            seen = bisection.requests[index] + self.misses[index]
            bit = int((seen > self.trip) != self.invert)
            bisection.record(seen, bit)
            pairs.append((seen, bit))
        self.requests.append(bisection.requests)
        return pairs


def check(result, trip, width=RESOLUTION):
    assert result.low <= trip < result.high
    assert result.high - result.low <= width * (1 + 1e-9)
    assert result.trip == pytest.approx((result.low + result.high) / 2, abs=1e-12)


# the halving itself

def test_bisection_halves_the_window_six_times():
    comparator = Comparator(0.37e-3)
    result = find_trip(comparator)
    requests_mv = [-5, 5, 0, 2.5, 1.25, 0.625, 0.3125, 0.46875]
    assert comparator.requests[0] == pytest.approx([m * 1e-3 for m in requests_mv], abs=1e-12)
    assert result.low == pytest.approx(0.3125e-3, abs=1e-12)
    assert result.high == pytest.approx(0.46875e-3, abs=1e-12)
    assert result.trip == pytest.approx(0.390625e-3, abs=1e-12)
    assert result.runs == 1


def test_bisection_takes_off_the_last_miss():
    bisection = Bisection(0.0, 5e-3)
    bisection.record(-4.7e-3, 0)
    bisection.record(4.5e-3, 1)
    # middle of -4.7 and 4.5 mV, less the 0.5 mV that read 1 fell short
    assert bisection.requests[2] == pytest.approx(0.4e-3, abs=1e-12)
    bisection.record(0.3e-3, 1)
    assert bisection.requests[3] == pytest.approx(-2.2e-3 + 0.1e-3, abs=1e-12)


def test_bisection_around_a_predicted_point():
    bisection = Bisection(22.7e-3, 5e-3)
    assert bisection.requests == pytest.approx([17.7e-3, 27.7e-3])


def test_replay_gives_eight_requests():
    comparator = Comparator(-1.3e-3, MISSES_MV)
    pairs = comparator(0.0, WINDOW)
    assert replay(0.0, WINDOW, pairs) == pytest.approx(comparator.requests[0], abs=1e-15)
    assert len(replay(0.0, WINDOW, pairs)) == READS


# searches

@pytest.mark.parametrize("trip_mv", [0.37, -1.2, 4.3, -4.3])
def test_known_trip_in_one_run(trip_mv):
    comparator = Comparator(trip_mv * 1e-3, MISSES_MV)
    result = find_trip(comparator)
    check(result, trip_mv * 1e-3)
    assert result.runs == 1
    assert comparator.windows == [(0.0, WINDOW)]
    assert abs(result.trip - trip_mv * 1e-3) <= RESOLUTION / 2


@pytest.mark.parametrize("trip_mv", [-4.999, 4.999])
def test_trip_just_inside_the_window_edge(trip_mv):
    comparator = Comparator(trip_mv * 1e-3)
    result = find_trip(comparator)
    check(result, trip_mv * 1e-3)
    assert result.runs == 1


@pytest.mark.parametrize("trip_mv", [-5.001, 5.0])
def test_trip_just_outside_the_window_edge_is_widened(trip_mv):
    comparator = Comparator(trip_mv * 1e-3)
    result = find_trip(comparator)
    check(result, trip_mv * 1e-3)
    assert result.runs == 3
    assert comparator.windows[:2] == [(0.0, WINDOW), (0.0, WIDE)]


@pytest.mark.parametrize("trip_mv", [12.3, -27.9])
def test_failed_bracket_is_widened_then_narrowed(trip_mv):
    trip = trip_mv * 1e-3
    comparator = Comparator(trip, MISSES_MV)
    result = find_trip(comparator)
    check(result, trip)
    assert result.runs == 3
    assert comparator.windows[:2] == [(0.0, WINDOW), (0.0, WIDE)]

    # the widened run alone ends near 80 mV / 2**6, and the third is placed on it
    wide_low, wide_high = bracket(result.points[READS : 2 * READS])
    assert wide_low <= trip < wide_high
    assert 0.5e-3 < wide_high - wide_low < 2e-3
    low, high = bracket(result.points[: 2 * READS])
    center, half = comparator.windows[2]
    assert center == pytest.approx((low + high) / 2)
    assert half == pytest.approx(2 * (high - low))
    assert result.windows == comparator.windows


def test_widened_run_without_noise_ends_at_one_and_a_quarter_mv():
    comparator = Comparator(12.3e-3)
    result = find_trip(comparator)
    wide_low, wide_high = bracket(result.points[READS : 2 * READS])
    assert wide_high - wide_low == pytest.approx(1.25e-3, abs=1e-12)


def test_bracket_over_the_resolution_is_narrowed_in_a_window_twice_its_width():
    comparator = Comparator(0.37e-3)
    result = find_trip(comparator, resolution=0.1e-3)
    assert result.runs == 2
    # the first run ends on 0.3125 to 0.46875 mV
    assert comparator.windows[1] == pytest.approx((0.390625e-3, 0.3125e-3), abs=1e-12)
    check(result, 0.37e-3, width=0.1e-3)
    assert result.high - result.low == pytest.approx(0.625e-3 / 64, abs=1e-12)


def test_search_around_a_predicted_point():
    comparator = Comparator(21.0e-3, MISSES_MV)
    result = find_trip(comparator, center=22.7e-3)
    check(result, 21.0e-3)
    assert result.runs == 1
    assert comparator.windows == [(22.7e-3, WINDOW)]


def test_first_run_already_made():
    comparator = Comparator(-0.8e-3, MISSES_MV)
    first = comparator(0.0, WINDOW)
    result = find_trip(comparator, first=first)
    check(result, -0.8e-3)
    assert result.runs == 1
    assert len(comparator.windows) == 1
    assert result.points == first


@pytest.mark.parametrize("trip_mv", [45, -45])
def test_trip_beyond_the_wide_window_fails(trip_mv):
    comparator = Comparator(trip_mv * 1e-3)
    with pytest.raises(SearchError, match="no flip within \\+-40 mV"):
        find_trip(comparator)
    assert len(comparator.windows) == 2


def test_run_count_is_bounded():
    with pytest.raises(SearchError, match="after 2 runs"):
        find_trip(Comparator(12.3e-3), max_runs=2)


# decisions that cannot be trusted

def test_inverted_decisions_fail():
    with pytest.raises(SearchError, match="not monotonic"):
        find_trip(Comparator(0.37e-3, invert=True))


def test_decision_out_of_order_fails():
    def run(center, half):
        pairs = Comparator(0.37e-3)(center, half)
        seen, bit = pairs[3]
        pairs[3] = (seen, 1 - bit)
        return pairs

    with pytest.raises(SearchError, match="not monotonic"):
        find_trip(run)


def test_missing_decision_fails():
    with pytest.raises(SearchError, match="missing decision: 7 reads"):
        find_trip(lambda center, half: Comparator(0.37e-3)(center, half)[:7])

    def gap(center, half):
        pairs = Comparator(0.37e-3)(center, half)
        pairs[4] = (pairs[4][0], None)
        return pairs

    with pytest.raises(SearchError, match="missing decision at read 4"):
        find_trip(gap)


def test_garbled_decision_fails():
    def garbled(center, half):
        pairs = Comparator(0.37e-3)(center, half)
        pairs[2] = (pairs[2][0], 0.5)
        return pairs

    with pytest.raises(SearchError, match="read 2 decided 0.5"):
        find_trip(garbled)


def test_inversion_within_the_tolerance_bounds_the_trip():
    # a 0 read 1 uV above a 1, as the simulator gives right at the trip point
    points = [(-1.0752e-3, 1), (-1.0743e-3, 0), (-1.2e-3, 0), (-0.9e-3, 1)]
    assert bracket(points) == pytest.approx((-1.0752e-3, -1.0743e-3))
    with pytest.raises(SearchError, match="not monotonic"):
        bracket(points, tolerance=0.0)
    with pytest.raises(SearchError, match="not monotonic"):
        bracket([(-1.0e-3, 1), (-0.9e-3, 0)])


def test_bracket_with_one_side_only():
    assert bracket([(1e-3, 1), (2e-3, 1)]) == (None, 1e-3)
    assert bracket([(1e-3, 0), (2e-3, 0)]) == (2e-3, None)


# per-fuse corrections in later runs

STALLING_TRIP = -0.3598e-3
STALLING_MISSES = [m * 1e-3 for m in (0.0912, -0.093, 0.1383, -0.1291, 0.1312, 0.0083, -0.1937, 0.1561)]


def fuse_deck(trip, misses, own, contraction=0.08):
    """A deck whose fuses miss their requests by fixed amounts of their own.

    The printed margin is pulled 8 % towards the trip point, as the preamp's
    feedback through the pair does once Seq opens. With own set, runs after the
    first correct each fuse by its own miss in the run before.
    """
    last = {}

    def run(center, half):
        bisection = Bisection(center, half, last.get("misses") if own else None)
        pairs = []
        for index in range(READS):
            request = bisection.requests[index]
            seen = trip + (1 - contraction) * (request - trip) + misses[index]
            pairs.append((seen, int(seen > trip)))
            if index < READS - 1:
                bisection.record(*pairs[-1])
        last["misses"] = [seen - request for (seen, _), request in zip(pairs, bisection.requests)]
        return pairs

    return run


def test_replay_corrects_each_fuse_by_its_own_miss():
    misses = [k * 1e-5 for k in range(1, 9)]
    pairs = [(-4.9e-3, 0), (5.1e-3, 1), (0.2e-3, 1), (-2.4e-3, 0), (-1.1e-3, 1), (-1.8e-3, 0), (-1.4e-3, 1), (-1.6e-3, 0)]
    requests = replay(0.0, 5e-3, pairs, misses)
    assert requests[0] == pytest.approx(-5e-3 - misses[0])
    assert requests[1] == pytest.approx(5e-3 - misses[1])
    assert requests[2] == pytest.approx((-4.9e-3 + 5.1e-3) / 2 - misses[2])
    assert requests[7] == pytest.approx((-1.8e-3 + -1.4e-3) / 2 - misses[7])
    # without misses the last read's miss moves the next request
    plain = replay(0.0, 5e-3, pairs)
    assert plain[2] == pytest.approx((-4.9e-3 + 5.1e-3) / 2 - (5.1e-3 - 5e-3))


def test_replay_needs_a_miss_for_every_fuse():
    with pytest.raises(ValueError, match="8 misses"):
        replay(0.0, 5e-3, [(0.0, 1)] * 8, [0.0] * 7)


def test_last_read_correction_can_stall_a_search():
    with pytest.raises(SearchError, match="no 0.3 mV bracket after 4 runs"):
        find_trip(fuse_deck(STALLING_TRIP, STALLING_MISSES, own=False))


def test_own_miss_correction_closes_the_same_search():
    result = find_trip(fuse_deck(STALLING_TRIP, STALLING_MISSES, own=True))
    assert result.runs <= 2
    assert result.low <= STALLING_TRIP < result.high
    assert result.high - result.low <= RESOLUTION
