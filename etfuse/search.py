"""Trip-point search over seven trial margins a circuit run."""

from dataclasses import dataclass, field

TRIALS = 7
WINDOW = 40e-3
RESOLUTION = 50e-6
MAX_RUNS = 8


class SearchError(RuntimeError):
    pass


@dataclass
class Trip:
    trip: float
    low: float
    high: float
    runs: int
    points: list = field(default_factory=list)


def split(low, high):
    """Seven margins that cut [low, high] into eight equal parts."""
    part = (high - low) / (TRIALS + 1)
    return [low + part * k for k in range(1, TRIALS + 1)]


def narrow(low, high, resolution):
    """Trial margins inside (low, high), at least half a resolution apart.

    Points much finer than the resolution would ask the circuit for decisions
    below the simulator's own accuracy (reltol of 1e-4 is 17 uV at ncom),
    where they scatter, so they stay half a resolution apart or more. Trials left over read the inner points a second time, right after
    the first, so a decision that does not repeat shows as non-monotonic.
    """
    part = max((high - low) / (TRIALS + 1), resolution / 2)
    inner = [low + part * k for k in range(1, TRIALS + 1) if low + part * k < high - part * 1e-6]
    margins = list(inner)
    while len(margins) < TRIALS:
        margins.append(inner[len(margins) % len(inner)])
    return sorted(margins)


def bracket(points, tolerance=0.0):
    """Highest margin read as 0 and lowest read as 1 (None where not seen).

    A 0 above a 1 by no more than the tolerance is a decision at the trip
    point itself, within what the circuit resolves, and the two margins then
    bound the trip; a larger inversion fails.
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


def find_trip(decide, window=WINDOW, resolution=RESOLUTION, first=None, start=None, max_runs=MAX_RUNS):
    """Margin (volts) at which decide() flips from 0 to 1.

    decide takes the trial margins and returns a bit for each, 1 where the
    margin is above the trip point, or the bits and the margins that the
    circuit really applied, which then stand for the trials in the bracket.
    first holds (margin, bit) pairs already read, which take the place of the
    opening run over start (default: the whole window).
    """
    points = list(first or [])
    runs = 0

    def measure(margins):
        nonlocal runs
        if runs >= max_runs:
            raise SearchError(f"no {resolution * 1e3:g} mV bracket after {runs} runs")
        answer = decide(margins)
        runs += 1
        if isinstance(answer, tuple):
            bits, seen = (list(part) for part in answer)
        else:
            bits, seen = list(answer), list(margins)
        if (
            len(bits) != len(margins)
            or len(seen) != len(margins)
            or any(bit not in (0, 1) for bit in bits)
        ):
            raise SearchError(f"decide returned {bits} for {len(margins)} margins")
        points.extend(zip(seen, map(int, bits)))

    if not points:
        measure(split(*(start or (-window, window))))

    while True:
        low, high = bracket(points, resolution / 2)
        if (low is not None and low >= window) or (high is not None and high <= -window):
            raise SearchError(f"no flip within +-{window * 1e3:g} mV")

        if low is not None and high is not None:
            # the margins a circuit applies miss their requests by a few uV
            if high - low <= resolution * 1.1:
                return Trip((low + high) / 2, low, high, runs, points)
            margins = narrow(low, high, resolution)
        elif low is None:
            # every read was 1: widen down to the window edge in one run
            step = (high + window) / TRIALS
            margins = [high - step * k for k in range(1, TRIALS)] + [-window]
        else:
            # every read was 0: widen up to the window edge in one run
            step = (window - low) / TRIALS
            margins = [low + step * k for k in range(1, TRIALS)] + [window]
        measure(margins)
