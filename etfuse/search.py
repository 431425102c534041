"""Trip-point search: eight bisecting reads a circuit run, over as few runs as it takes."""

from dataclasses import dataclass, field

READS = 8
WINDOW = 5e-3
WIDE = 40e-3
# A clean run ends on 10 mV / 2**6, about 0.16 mV. Each fuse's switch misses its
# request by its own few tens of uV, which can widen that to 0.26 mV.
RESOLUTION = 0.3e-3
TOLERANCE = 50e-6
MAX_RUNS = 4


class SearchError(RuntimeError):
    pass


@dataclass
class Trip:
    trip: float
    low: float
    high: float
    runs: int
    points: list = field(default_factory=list)
    windows: list = field(default_factory=list)


class Bisection:
    """The halving that the trip deck runs between its reads.

    The first two reads sit at the ends of the window. After each read the
    margin seen at its strobe replaces the low end (decision 0) or the high
    end (decision 1), and the next fuse is requested at the middle, less a
    correction for how far its margin will miss the request. A first run takes
    the miss of the last read (seen minus requested), because nothing is known
    of the fuses yet. A later run of the same sample takes each fuse's own miss
    from the run before, since the fuse switches and their mismatch draw repeat,
    while the last read's miss belongs to another fuse and can keep a bracket
    from closing.
    """

    def __init__(self, center, half, misses=None):
        if misses is not None and len(misses) != READS:
            raise ValueError(f"{READS} misses are needed, not {len(misses)}")
        self.misses = misses
        self.low = center - half
        self.high = center + half
        self.requests = [self.low - self.own(0), self.high - self.own(1)]
        self.count = 0

    def own(self, index):
        return 0.0 if self.misses is None else self.misses[index]

    def record(self, seen, bit):
        index = self.count
        if bit:
            self.high = seen
        else:
            self.low = seen
        self.count += 1
        if 0 < index < READS - 1:
            if self.misses is None:
                correction = seen - self.requests[index]
            else:
                correction = self.misses[index + 1]
            self.requests.append((self.low + self.high) / 2 - correction)


def replay(center, half, pairs, misses=None):
    """Margins that the deck should have requested, given what it saw."""
    bisection = Bisection(center, half, misses)
    for seen, bit in pairs[: READS - 1]:
        bisection.record(seen, bit)
    return bisection.requests


def bracket(points, tolerance=TOLERANCE):
    """Highest margin read as 0 and lowest read as 1 (None where not seen).

    A 0 above a 1 by no more than the tolerance is a decision at the trip
    point itself, within what the circuit resolves, and the two margins then
    bound the trip. A larger inversion fails.
    """
    zeros = [margin for margin, bit in points if bit == 0]
    ones = [margin for margin, bit in points if bit == 1]
    low = max(zeros) if zeros else None
    high = min(ones) if ones else None
    if low is not None and high is not None and low >= high:
        if low - high > tolerance:
            raise SearchError(
                f"decisions are not monotonic in margin: 0 at {low * 1e3:.4f} mV, "
                f"1 at {high * 1e3:.4f} mV"
            )
        low, high = high, low
    return low, high


def checked(pairs):
    pairs = list(pairs)
    if len(pairs) != READS:
        raise SearchError(f"missing decision: {len(pairs)} reads of {READS}")
    for index, (seen, bit) in enumerate(pairs):
        if bit is None or seen is None:
            raise SearchError(f"missing decision at read {index}")
        if bit not in (0, 1):
            raise SearchError(f"read {index} decided {bit!r}, not 0 or 1")
    return [(float(seen), int(bit)) for seen, bit in pairs]


def find_trip(
    run,
    center=0.0,
    first=None,
    window=WINDOW,
    wide=WIDE,
    resolution=RESOLUTION,
    tolerance=TOLERANCE,
    max_runs=MAX_RUNS,
):
    """Margin (volts) at which the decision flips from 0 to 1.

    run(center, half) is one circuit run whose reads bisect the window
    center +- half, returning a (margin seen, decision) pair for each read.
    first holds the pairs of a run over center +- window that was already made.
    """
    points = []
    windows = [(center, window)]
    runs = 0
    half = window

    pairs = first
    while True:
        if pairs is None:
            if runs >= max_runs:
                raise SearchError(f"no {resolution * 1e3:g} mV bracket after {runs} runs")
            pairs = run(center, half)
        runs += 1
        points.extend(checked(pairs))
        pairs = None

        low, high = bracket(points, tolerance)
        if low is None or high is None:
            if half >= wide:
                raise SearchError(f"no flip within +-{wide * 1e3:g} mV of {center * 1e3:.3f} mV")
            half = wide
        elif high - low <= resolution:
            return Trip((low + high) / 2, low, high, runs, points, windows)
        else:
            # twice the bracket, so the next run does not repeat the reads of the last
            center = (low + high) / 2
            half = min(window, 2 * (high - low))
        windows.append((center, half))
