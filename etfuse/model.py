"""Read yield against sense margin, from block runs of the read path at one corner and the trip bench's samples there."""

import argparse
import math
import os
import re
import resource
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy

from .spice import ROOT, SpiceError, bench_includes, format_figures, parse, pdk_root, render, run

CONFIG = ROOT / "signoff" / "etfuse.toml"
LIMITS = ROOT / "signoff" / "etfuse.limits.toml"
DRAWN = ("core", "bias", "front")
BLOCKS_DECK = ROOT / "benches" / "blocks.sp"
MISMATCH_DECK = ROOT / "benches" / "mismatch.sp"
NOISE_DECK = ROOT / "benches" / "noise.sp"

CODES = 32
MID_CODE = 16
BITS = 5
READS_EACH_SIGN = 4

# Short mismatch run: fixed seeds, one ngspice process each, since a run keeps its draw.
MISMATCH_SEEDS = tuple(range(101, 121))
RNG_SEED = 1
SEEDS = 200000
MARGINS_MV = tuple(x / 2 for x in range(1, 17))
TARGET_YIELD = 0.999

BLOCK_FIGURES = (
    ["null_margin", "null_current", "margin_up", "current_up", "margin_down", "current_down"]
    + ["split_current_up", "split_current_down", "round_current"]
    + [f"code_current{code}" for code in range(CODES)]
)
MISMATCH_FIGURES = (
    "null_margin",
    "mirror_ref_current",
    "mirror_com_current",
    "resistor_split",
    "leakage",
    "reference_level",
    "calibration_margin",
)
NOISE_FIGURES = ("output_noise_uv", "strobe_gain_db", "noise_gain_db", "vn_uv")

# The sections of the kit's corner libraries that carry a mismatch twin.
MISMATCH_LIBRARIES = re.compile(
    r"^(\.lib\s+\S*corner(?:MOSlv|MOShv|RES|CAP|HBT)\.lib\s+)(\w+?)(_mismatch)?\s*$", re.IGNORECASE
)
SEED_OPTION = re.compile(r"^\.option\s+seed\s*=\s*\d+\s*$", re.IGNORECASE)


class ModelError(RuntimeError):
    pass


# Corners

def corners(limits=LIMITS):
    try:
        table = tomllib.loads(Path(limits).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ModelError(f"cannot read the corners from {limits}: {error}") from None
    found = table.get("corner", [])
    if not found:
        raise ModelError(f"{limits} lists no corners")
    return found


def resolve_corner(name, limits=LIMITS):
    """The corner named, by its own name or by its process (tt, ss, ff)."""
    table = corners(limits)
    for corner in table:
        if name == corner["name"]:
            return corner["name"]
    matches = [corner["name"] for corner in table if corner.get("process") == name]
    if len(matches) == 1:
        return matches[0]
    known = ", ".join(f"{corner['name']} ({corner.get('process', '?')})" for corner in table)
    if matches:
        raise ModelError(f"process {name} names corners {', '.join(matches)}; give one of them")
    raise ModelError(f"unknown corner {name!r}; the corners are {known}")


# Block runs

@dataclass
class Blocks:
    """Nominal block run: out held at diode, currents into the 0 V source Vx.

    With out held at diode the mirror splits every imbalance evenly, so Vx
    carries half the pair's differential current (gm1 / 2 per volt of margin)
    and one unit current for each code, and a trip point is the margin at
    which the current through Vx is zero.
    """

    conductance: float
    split_conductance: float
    currents: list
    round_current: float
    null_margin: float

    @property
    def gm(self):
        return 2 * self.conductance

    @property
    def gds(self):
        return 2 * self.split_conductance

    @property
    def unit_current(self):
        return (self.currents[CODES - 1] - self.currents[0]) / (CODES - 1)

    @property
    def step(self):
        """Input-referred trim step, 2 Iu / gm1, the mean over the whole code range."""
        return 2 * self.unit_current / self.gm

    @property
    def steps(self):
        """Mean step over the whole range and over each half, as the trim bench takes them."""
        trips = self.trips()
        return {
            "full": (trips[0] - trips[CODES - 1]) / (CODES - 1),
            "low": (trips[0] - trips[MID_CODE]) / MID_CODE,
            "high": (trips[MID_CODE] - trips[CODES - 1]) / (CODES - 1 - MID_CODE),
        }

    @property
    def gain(self):
        return self.gm / self.gds

    def trips(self, rounding=False):
        """Trip point of each code in input margin, for the nominal circuit."""
        extra = self.round_current - self.currents[MID_CODE] if rounding else 0.0
        return numpy.array([self.null_margin - (current + extra) / self.conductance for current in self.currents])


def blocks_from_figures(figures):
    missing = [name for name in BLOCK_FIGURES if name not in figures]
    if missing:
        raise ModelError(f"block run lacks {', '.join(missing)}")
    conductance = (figures["current_up"] - figures["current_down"]) / (figures["margin_up"] - figures["margin_down"])
    # a positive split pushes current back through Vx, so the conductance is minus its slope
    split_conductance = -(figures["split_current_up"] - figures["split_current_down"]) / 20e-3
    if not conductance > 0:
        raise ModelError(f"block run gives a transconductance of {conductance:g} S, which cannot trim")
    if not split_conductance > 0:
        raise ModelError(f"block run gives an output conductance of {split_conductance:g} S")
    # A DAC that is not monotonic is modelled as it is, code by code; only one that
    # falls over its whole range, which no SAR can trim, is refused.
    currents = [figures[f"code_current{code}"] for code in range(CODES)]
    if not currents[-1] > currents[0]:
        raise ModelError("the DAC's current does not rise from code 0 to code 31")
    return Blocks(
        conductance=conductance,
        split_conductance=split_conductance,
        currents=currents,
        round_current=figures["round_current"],
        null_margin=figures["null_margin"],
    )


@dataclass
class Mismatch:
    """One short mismatch run of the read path's blocks, a draw a seed."""

    offsets: list
    calibration: list
    mirror: list
    resistor: list
    leakage: list
    reference_level: float

    @staticmethod
    def spread(values):
        return float(numpy.mean(values)), float(numpy.std(values, ddof=1))


def mismatch_from_figures(draws):
    if len(draws) < 2:
        raise ModelError(f"a mismatch run needs at least 2 draws, not {len(draws)}")
    for index, figures in enumerate(draws):
        missing = [name for name in MISMATCH_FIGURES if name not in figures]
        if missing:
            raise ModelError(f"mismatch draw {index} lacks {', '.join(missing)}")
    level = numpy.mean([figures["reference_level"] for figures in draws])
    return Mismatch(
        offsets=[figures["null_margin"] for figures in draws],
        calibration=[figures["calibration_margin"] for figures in draws],
        # the branch currents' ratio, as a voltage on the reference's level
        mirror=[(figures["mirror_com_current"] / figures["mirror_ref_current"] - 1) * level for figures in draws],
        resistor=[figures["resistor_split"] for figures in draws],
        # leakage of eight off switches at one input; the other input's copies draw their own
        leakage=[figures["leakage"] * level / 20e-6 for figures in draws],
        reference_level=float(level),
    )


def noise_from_figures(figures):
    missing = [name for name in NOISE_FIGURES if name not in figures]
    if missing:
        raise ModelError(f"noise run lacks {', '.join(missing)}")
    strobe_gain = 10 ** (figures["strobe_gain_db"] / 20)
    return figures["output_noise_uv"] * 1e-6 / strobe_gain, strobe_gain


def mismatch_header(text, seed):
    """The corner's header with every kit section that has one swapped for its mismatch twin."""
    lines = []
    swapped = seeded = 0
    for line in text.splitlines():
        library = MISMATCH_LIBRARIES.match(line)
        if library:
            lines.append(f"{library.group(1)}{library.group(2)}_mismatch")
            swapped += 1
        elif SEED_OPTION.match(line):
            lines.append(f".option seed={seed}")
            seeded += 1
        else:
            lines.append(line)
    if swapped == 0:
        raise ModelError("the header loads no corner section of the kit's libraries")
    if seeded == 0:
        lines.append(f".option seed={seed}")
    return "\n".join(lines) + "\n"


class Runner:
    """Block simulations through the bench's header and netlist, a folder a run."""

    def __init__(self, folder):
        self.folder = Path(folder)
        self.includes = bench_includes()
        self.runs = 0

    def run(self, deck, label, includes=None, required=()):
        self.runs += 1
        folder = self.folder / f"model{self.runs:02d}_{label}"
        text = render(Path(deck).read_text(), includes or self.includes)
        try:
            return run(text, folder, required)
        except SpiceError as error:
            raise ModelError(str(error)) from None

    def blocks(self):
        return blocks_from_figures(self.run(BLOCKS_DECK, "blocks", required=BLOCK_FIGURES))

    def mismatch(self, seeds=MISMATCH_SEEDS):
        header = self.includes[0].read_text()
        draws = []
        for seed in seeds:
            path = self.folder / f"header_seed{seed}.spice"
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(mismatch_header(header, seed))
            includes = [path] + self.includes[1:]
            draws.append(self.run(MISMATCH_DECK, f"mismatch{seed}", includes, MISMATCH_FIGURES))
        return mismatch_from_figures(draws)

    def noise(self):
        return noise_from_figures(self.run(NOISE_DECK, "noise", required=NOISE_FIGURES))


# The model

@dataclass
class Parameters:
    trips: numpy.ndarray
    calibration_trips: numpy.ndarray
    offset_sigma: float
    calibration_mean: float
    calibration_sigma: float
    noise: float
    draws: int = 0
    sources: dict = field(default_factory=dict)
    offset_mean: float = 0.0
    offset_draws: int = 0
    residue: float = 0.0
    residue_sigma: float = 0.0
    residue_draws: int = 0
    trip_run: object = None

    @property
    def step(self):
        return abs(self.trips[0] - self.trips[-1]) / (CODES - 1)


def parameters(blocks, mismatch, noise):
    offset_mean, offset_sigma = Mismatch.spread(mismatch.offsets)
    mirror_mean, mirror_sigma = Mismatch.spread(mismatch.mirror)
    resistor_mean, resistor_sigma = Mismatch.spread(mismatch.resistor)
    whole_mean, whole_sigma = Mismatch.spread(mismatch.calibration)
    _, leakage_sigma = Mismatch.spread(mismatch.leakage)
    sigma, strobe_gain = noise
    return Parameters(
        trips=blocks.trips(),
        calibration_trips=blocks.trips(rounding=True),
        offset_sigma=offset_sigma,
        calibration_mean=whole_mean,
        calibration_sigma=whole_sigma,
        noise=sigma,
        draws=len(mismatch.offsets),
        offset_draws=len(mismatch.offsets),
        sources={
            "gm_us": blocks.gm * 1e6,
            "gds_us": blocks.gds * 1e6,
            "gain_db": 20 * math.log10(blocks.gain),
            "unit_current_na": blocks.unit_current * 1e9,
            "round_shift_mv": (blocks.trips(rounding=True)[MID_CODE] - blocks.trips()[MID_CODE]) * 1e3,
            "offset_nominal_mv": blocks.null_margin * 1e3,
            "model_step_mv": blocks.step * 1e3,
            "offset_mean_mv": offset_mean * 1e3,
            "offset_sigma_mv": offset_sigma * 1e3,
            "mirror_sigma_mv": mirror_sigma * 1e3,
            "resistor_sigma_mv": resistor_sigma * 1e3,
            "leakage_sigma_mv": leakage_sigma * math.sqrt(2) * 1e3,
            "calibration_mean_mv": whole_mean * 1e3,
            "calibration_sigma_mv": whole_sigma * 1e3,
            "calibration_split_mean_mv": (mirror_mean + resistor_mean) * 1e3,
            "calibration_split_sigma_mv": math.hypot(mirror_sigma, resistor_sigma) * 1e3,
            "strobe_gain_db": 20 * math.log10(strobe_gain),
            "noise_uv": sigma * 1e6,
            "mismatch_draws": len(mismatch.offsets),
        },
    )


@dataclass
class Parts:
    codes: numpy.ndarray
    trimmed: numpy.ndarray
    untrimmed: numpy.ndarray
    calibration: numpy.ndarray = None
    residue_spread: float = 0.0


def in_reach(codes):
    """Parts whose calibration ended inside the codes, those that the controller leaves cal_err low."""
    return (codes > 0) & (codes < CODES - 1)


def calibrate(params, offset, calibration, decision_noise, residue):
    """The codes that the controller's SAR finds, one decision a bit from code 16 down."""
    code = numpy.full(len(offset), MID_CODE)
    trial = MID_CODE
    for bit in range(BITS):
        high = calibration + decision_noise[bit] > params.calibration_trips[code] + offset - residue
        code = numpy.where(high, code & ~trial, code)
        trial >>= 1
        code = code | trial
    return code


def draw_parts(params, seeds, rng_seed=RNG_SEED):
    """Trip points of many parts, after calibration and with code 16 held.

    Each part shifts every trip point by its own offset, calibrates against
    its calibration input with noise on every decision, and then reads with
    the code found. Its own residue moves the trip points that calibration
    sees against those of the reads. The residue is drawn with the trip run's
    mean, and with the share of the trip run's variance that the rounding to
    a code does not already give: the trip run's residue holds that rounding,
    and the SAR here rounds again, so its variance over the same parts,
    calibrated without noise or spread, is taken off first. As in the trip
    run, parts that run out of codes are left out of that variance.
    """
    if seeds < 1:
        raise ModelError(f"the model needs at least 1 seed, not {seeds}")
    rng = numpy.random.default_rng(rng_seed)
    offset = params.offset_mean + params.offset_sigma * rng.standard_normal(seeds)
    calibration = params.calibration_mean + params.calibration_sigma * rng.standard_normal(seeds)
    decision_noise = params.noise * rng.standard_normal((BITS, seeds))
    unit_residue = rng.standard_normal(seeds)

    rounded = calibrate(params, offset, calibration, numpy.zeros((BITS, seeds)), params.residue)
    inside = in_reach(rounded)
    rounding = float(numpy.var((params.trips[rounded] + offset - calibration)[inside])) if inside.any() else 0.0
    spread = math.sqrt(max(0.0, params.residue_sigma**2 - rounding))
    code = calibrate(params, offset, calibration, decision_noise, params.residue + spread * unit_residue)
    return Parts(
        codes=code,
        trimmed=params.trips[code] + offset,
        untrimmed=params.trips[MID_CODE] + offset,
        calibration=calibration,
        residue_spread=spread,
    )


ERFC = numpy.frompyfunc(math.erfc, 1, 1)


def normal_cdf(x):
    # math.erfc takes one element at a time, so the many parts far from the margin, where
    # Phi is 1 to double precision (above 9), skip it.
    x = numpy.asarray(x, dtype=float)
    result = numpy.ones_like(x)
    below = x < 9
    result[below] = 0.5 * ERFC(-x[below] / math.sqrt(2)).astype(float)
    return result


def read_yield(trips, margin, noise):
    """Share of parts that read four fuses at +margin and four at -margin right."""
    trips = numpy.asarray(trips)
    if noise > 0:
        one = normal_cdf((margin - trips) / noise)
        zero = normal_cdf((margin + trips) / noise)
    else:
        one = (margin > trips).astype(float)
        zero = (-margin < trips).astype(float)
    return float(numpy.mean(one**READS_EACH_SIGN * zero**READS_EACH_SIGN))


def margin_at(trips, noise, target=TARGET_YIELD, top=0.1):
    """Smallest margin with at least the target yield, by bisection."""
    if read_yield(trips, top, noise) < target:
        raise ModelError(f"the yield stays below {target} up to {top * 1e3:g} mV")
    low, high = 0.0, top
    for _ in range(60):
        middle = (low + high) / 2
        if read_yield(trips, middle, noise) >= target:
            high = middle
        else:
            low = middle
    return high


def chi_square_cdf(x, freedom):
    """Regularised lower incomplete gamma P(freedom / 2, x / 2), from its power series."""
    if x <= 0:
        return 0.0
    shape, half = freedom / 2, x / 2
    term = total = 1.0 / shape
    for count in range(1, 2000):
        term *= half / (shape + count)
        total += term
        if term < total * 1e-15:
            break
    return min(1.0, total * math.exp(shape * math.log(half) - half - math.lgamma(shape)))


def chi_square_quantile(probability, freedom):
    low, high = 0.0, freedom + 20 * math.sqrt(2 * freedom) + 20
    for _ in range(200):
        middle = (low + high) / 2
        if chi_square_cdf(middle, freedom) < probability:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def sigma_upper_factor(draws, confidence=0.95):
    """Upper confidence bound of a sigma estimated from this many draws, over the estimate."""
    if draws < 2:
        raise ModelError(f"a sigma from {draws} draws has no confidence bound")
    freedom = draws - 1
    return math.sqrt(freedom / chi_square_quantile((1 - confidence) / 2, freedom))


def upper(params):
    """The same parameters with the mismatch sigmas and the residue's at their upper 95 % bound."""
    offset_factor = sigma_upper_factor(params.offset_draws or params.draws)
    calibration_factor = sigma_upper_factor(params.draws)
    residue_factor = sigma_upper_factor(params.residue_draws) if params.residue_draws else 1.0
    return replace(
        params,
        offset_sigma=params.offset_sigma * offset_factor,
        calibration_sigma=params.calibration_sigma * calibration_factor,
        residue_sigma=params.residue_sigma * residue_factor,
    )


# Trip bench runs

TRIP_FIGURES = (
    "offset_trimmed_mv",
    "offset_untrimmed_mv",
    "offset_trimmed_signed_mv",
    "offset_untrimmed_signed_mv",
    "trim_code",
    "cal_err",
    "cal_margin_mv",
    "residue_mv",
)
SAMPLE_FOLDER = re.compile(r"^(?P<corner>.+)_sample_(?P<sample>\d+)$")
# the trip bench prints four decimals
PRINTED = 2e-4


@dataclass
class TripRun:
    """The trip bench's samples at one corner, signed figures in volts.

    A sample whose calibration ran out of codes (cal_err 1) keeps its held and
    trimmed trip points, but its residue is that of a part the DAC cannot
    reach, so it is left out of the residue and listed in saturated.
    """

    folder: Path
    corner: str
    samples: list
    untrimmed: numpy.ndarray
    trimmed: numpy.ndarray
    calibration: numpy.ndarray
    residue: numpy.ndarray
    codes: list
    saturated: list = field(default_factory=list)


def trip_sample(text, label):
    """The figures of one trip sample's command.log, checked against each other."""
    try:
        figures = parse(text, TRIP_FIGURES)
    except SpiceError as error:
        raise ModelError(f"{label}: {error}") from None
    for name in ("trimmed", "untrimmed"):
        signed = figures[f"offset_{name}_signed_mv"]
        if abs(abs(signed) - figures[f"offset_{name}_mv"]) > PRINTED:
            raise ModelError(f"{label}: offset_{name}_mv is not the magnitude of offset_{name}_signed_mv")
    residue = figures["offset_trimmed_signed_mv"] - figures["cal_margin_mv"]
    if abs(residue - figures["residue_mv"]) > 2 * PRINTED:
        raise ModelError(f"{label}: residue_mv is not the trimmed trip point less cal_margin_mv")
    code = figures["trim_code"]
    if code != int(code) or not 0 <= code < CODES:
        raise ModelError(f"{label}: trim_code {code:g} is not a code")

    # the controller flags exactly the calibrations that end on code 0 or 31
    flag = figures["cal_err"]
    if flag not in (0, 1):
        raise ModelError(f"{label}: cal_err {flag:g} is not a flag")
    if bool(flag) != (code in (0, CODES - 1)):
        raise ModelError(f"{label}: cal_err {flag:g} with trim_code {code:g}, which the controller cannot give")
    return figures


def trip_from_logs(logs, folder, corner):
    """A trip run from its samples' logs, a mapping of sample number to raw log bytes."""
    if len(logs) < 2:
        raise ModelError(f"{folder} holds {len(logs)} trip samples at {corner}; a sigma needs at least 2")
    numbers = sorted(logs)
    expected = list(range(1, len(numbers) + 1))
    if numbers != expected:
        gaps = sorted(set(range(1, numbers[-1] + 1)) - set(numbers))
        raise ModelError(f"{folder}: trip sample {gaps[0]} at {corner} is missing")
    samples = []
    for number in numbers:
        label = f"{folder}, {corner} sample {number}"
        raw = logs[number]
        if raw is None:
            raise ModelError(f"{label}: command.log is missing")
        if b"\0" in raw:
            raise ModelError(f"{label}: command.log is garbled (NUL bytes)")
        try:
            text = raw.decode("utf-8")
        except UnicodeDecodeError as error:
            raise ModelError(f"{label}: command.log is garbled ({error})") from None
        samples.append(trip_sample(text, label))

    def column(name, chosen=samples):
        return numpy.array([figures[name] for figures in chosen]) * 1e-3

    saturated = [number for number, figures in zip(numbers, samples) if figures["cal_err"]]
    reached = [figures for figures in samples if not figures["cal_err"]]
    if len(reached) < 2:
        raise ModelError(
            f"{folder}: {len(saturated)} of {len(numbers)} trip samples at {corner} have cal_err 1, "
            "which leaves fewer than 2 for the residue"
        )
    return TripRun(
        folder=Path(folder),
        corner=corner,
        samples=numbers,
        untrimmed=column("offset_untrimmed_signed_mv"),
        trimmed=column("offset_trimmed_signed_mv"),
        calibration=column("cal_margin_mv"),
        residue=column("residue_mv", reached),
        codes=[int(figures["trim_code"]) for figures in samples],
        saturated=saturated,
    )


def read_trip_run(folder, corner):
    """The trip bench's samples at one corner, from a sign-off or `signoff sim` output folder."""
    folder = Path(folder)
    if not folder.is_dir():
        raise ModelError(f"trip run folder {folder} does not exist")
    bench = next((place for place in (folder / "spec" / "trip", folder / "trip", folder) if place.is_dir()), None)
    logs = {}
    plain = False
    for entry in sorted(bench.iterdir()):
        if not entry.is_dir():
            continue
        if entry.name == corner:
            plain = True
        match = SAMPLE_FOLDER.match(entry.name)
        if match and match["corner"] == corner:
            log = entry / "command.log"
            logs[int(match["sample"])] = log.read_bytes() if log.is_file() else None
    if not logs:
        if plain:
            raise ModelError(f"{bench} holds a run at {corner} without mismatch samples")
        raise ModelError(f"{bench} holds no trip samples at {corner}")
    return trip_from_logs(logs, bench, corner)


def trip_parameters(params, trip):
    """The model with its untrimmed offset and residue from a trip run at the same corner.

    The block runs keep the trip points of the codes against code 16's; the trip
    run's code-16 trip point, a transient read, stands in for the DC null and
    brings the latch, kickback and Seq's charge with it. The residue's mean and
    sigma come from the samples that calibration brought within reach.
    """
    base = params.trips[MID_CODE]
    residue_sigma = float(numpy.std(trip.residue, ddof=1))
    sources = dict(params.sources)
    sources.update(
        {
            "trip_samples": len(trip.samples),
            "trip_saturated": len(trip.saturated),
            "untrimmed_mean_mv": float(numpy.mean(trip.untrimmed)) * 1e3,
            "untrimmed_sigma_mv": float(numpy.std(trip.untrimmed, ddof=1)) * 1e3,
            "residue_mean_mv": float(numpy.mean(trip.residue)) * 1e3,
            "residue_error_mv": residue_sigma / math.sqrt(len(trip.residue)) * 1e3,
            "residue_sigma_mv": residue_sigma * 1e3,
            "trip_calibration_mean_mv": float(numpy.mean(trip.calibration)) * 1e3,
            "trip_calibration_sigma_mv": float(numpy.std(trip.calibration, ddof=1)) * 1e3,
            "trip_trimmed_mean_mv": float(numpy.mean(trip.trimmed)) * 1e3,
            "trip_trimmed_sigma_mv": float(numpy.std(trip.trimmed, ddof=1)) * 1e3,
        }
    )
    return replace(
        params,
        trips=params.trips - base,
        calibration_trips=params.calibration_trips - base,
        offset_mean=float(numpy.mean(trip.untrimmed)),
        offset_sigma=float(numpy.std(trip.untrimmed, ddof=1)),
        offset_draws=len(trip.samples),
        residue=float(numpy.mean(trip.residue)),
        residue_sigma=residue_sigma,
        residue_draws=len(trip.residue),
        trip_run=trip,
        sources=sources,
    )


# Results

def summary(params, parts):
    trimmed = numpy.abs(parts.trimmed)
    bounded = draw_parts(upper(params), len(parts.codes))
    inside = in_reach(parts.codes)
    if not inside.any():
        raise ModelError("every part runs out of codes in calibration")
    residue = (parts.trimmed - parts.calibration)[inside]
    figures = {
        "model_step_mv": params.step * 1e3,
        "trimmed_mean_mv": float(numpy.mean(parts.trimmed)) * 1e3,
        "trimmed_sigma_mv": float(numpy.std(parts.trimmed)) * 1e3,
        "trimmed_worst_mv": float(numpy.max(trimmed)) * 1e3,
        "trimmed_p999_mv": float(numpy.quantile(trimmed, TARGET_YIELD)) * 1e3,
        "residue_model_mean_mv": float(numpy.mean(residue)) * 1e3,
        "residue_model_sigma_mv": float(numpy.std(residue)) * 1e3,
        "yield_3mv": read_yield(parts.trimmed, 3e-3, params.noise),
        "yield_6mv": read_yield(parts.trimmed, 6e-3, params.noise),
        "margin_999_mv": margin_at(parts.trimmed, params.noise) * 1e3,
        "margin_999_upper_mv": margin_at(bounded.trimmed, params.noise) * 1e3,
        "sigma_upper_factor": sigma_upper_factor(params.draws),
    }
    # the DC null alone misses the latch and the switching, so the held part is left out without a trip run
    if params.trip_run is not None:
        figures["residue_spread_mv"] = parts.residue_spread * 1e3
        figures["untrimmed_sigma_mv"] = float(numpy.std(parts.untrimmed)) * 1e3
        figures["untrimmed_margin_999_mv"] = margin_at(parts.untrimmed, params.noise) * 1e3
        figures["untrimmed_margin_999_upper_mv"] = margin_at(bounded.untrimmed, params.noise) * 1e3
    return figures


def yield_table(params, parts, margins_mv=MARGINS_MV):
    rows = []
    for margin in margins_mv:
        trimmed = read_yield(parts.trimmed, margin * 1e-3, params.noise)
        held = read_yield(parts.untrimmed, margin * 1e-3, params.noise) if params.trip_run is not None else None
        rows.append((margin, trimmed, held))
    return rows


# Reports

SOURCES = {
    "gm_us": "blocks.sp, twice the current into Vx per volt of margin, 1 mV either side of the null",
    "gds_us": "blocks.sp, twice the current into Vx per volt across it, 10 mV either side",
    "gain_db": "gm over gds, for comparison with the preamp bench (not used below)",
    "unit_current_na": "blocks.sp, currents into Vx at codes 0 and 31, over 31 codes",
    "round_shift_mv": "blocks.sp, current into Vx with the rounding unit on diode",
    "offset_nominal_mv": "blocks.sp, margin at which no current flows into Vx, code 16",
    "model_step_mv": "twice the unit current over gm",
    "offset_mean_mv": "mismatch.sp, the null margin over the mismatch draws",
    "offset_sigma_mv": "mismatch.sp, the null margin over the mismatch draws",
    "mirror_sigma_mv": "mismatch.sp, a second bias block's branch currents into sources",
    "resistor_sigma_mv": "mismatch.sp, a second reference and mux from equal bench currents",
    "leakage_sigma_mv": "mismatch.sp, eight off first halves from a held ncom (inside the resistor term)",
    "calibration_mean_mv": "mismatch.sp, V(ncom) - V(nref) with Rcal selected, same draws as the offset",
    "calibration_sigma_mv": "mismatch.sp, V(ncom) - V(nref) with Rcal selected, same draws as the offset",
    "calibration_split_mean_mv": "mirror and resistor terms added (a check of the whole)",
    "calibration_split_sigma_mv": "mirror and resistor terms added in quadrature (a check of the whole)",
    "strobe_gain_db": "noise.sp, out minus diode 50 ns after Seq opens, per volt of input",
    "noise_uv": "noise.sp, output noise 1 kHz to 100 MHz over the strobe gain",
    "mismatch_draws": "mismatch.sp, one ngspice process a seed",
}
TRIP_SOURCES = {
    "trip_samples": "trip bench samples at this corner",
    "trip_saturated": "trip bench samples with cal_err 1, left out of the residue",
    "untrimmed_mean_mv": "trip bench, offset_untrimmed_signed_mv, code 16 held",
    "untrimmed_sigma_mv": "trip bench, offset_untrimmed_signed_mv, code 16 held",
    "residue_mean_mv": "trip bench, residue_mv, trimmed trip point less the calibration input",
    "residue_error_mv": "standard error of residue_mean_mv, its sigma over the root of its samples",
    "residue_sigma_mv": "trip bench, residue_mv (a check of residue_model_sigma_mv)",
    "trip_calibration_mean_mv": "trip bench, cal_margin_mv (a check of mismatch.sp's)",
    "trip_calibration_sigma_mv": "trip bench, cal_margin_mv (a check of mismatch.sp's)",
    "trip_trimmed_mean_mv": "trip bench, offset_trimmed_signed_mv (a check of trimmed_mean_mv)",
    "trip_trimmed_sigma_mv": "trip bench, offset_trimmed_signed_mv (a check of trimmed_sigma_mv)",
}


def model_parameters(params, block_run):
    """What the model draws from, with the run that gave each."""
    trip = params.trip_run
    if trip is None:
        held = f"{block_run}, mismatch.sp DC null (no trip run given)"
    else:
        held = f"{trip.folder}, {trip.corner} samples 1 to {len(trip.samples)}, offset_untrimmed_signed_mv"
    rows = [
        ("trim step (mV)", params.step * 1e3, f"{block_run}, blocks.sp"),
        ("untrimmed offset mean (mV)", (params.trips[MID_CODE] + params.offset_mean) * 1e3, held),
        ("untrimmed offset sigma (mV)", params.offset_sigma * 1e3, held),
    ]
    if trip is not None:
        residue = f"{trip.folder}, {trip.corner}, the {len(trip.residue)} samples with cal_err 0, residue_mv"
        error = params.residue_sigma / math.sqrt(params.residue_draws)
        rows += [
            ("residue mean, reads against calibration (mV)", params.residue * 1e3, residue),
            ("residue mean, standard error (mV)", error * 1e3, residue),
            ("residue sigma (mV)", params.residue_sigma * 1e3, residue),
        ]
    rows += [
        ("calibration input mean (mV)", params.calibration_mean * 1e3, f"{block_run}, mismatch.sp"),
        ("calibration input sigma (mV)", params.calibration_sigma * 1e3, f"{block_run}, mismatch.sp"),
        ("noise at a decision (uV)", params.noise * 1e6, f"{block_run}, noise.sp"),
    ]
    return rows


def left_out(trip):
    """The line that lists the trip samples left out of the residue."""
    total = len(trip.samples)
    if not trip.saturated:
        return f"trip samples left out of the residue (cal_err 1): none of {total}"
    numbers = ", ".join(str(number) for number in trip.saturated)
    plural = "s" if len(trip.saturated) > 1 else ""
    return f"trip samples left out of the residue (cal_err 1): {len(trip.saturated)} of {total} (sample{plural} {numbers})"


def report(corner, params, rows, figures, seeds, cpu_blocks, cpu_seeds, block_run="block runs"):
    runs = "block runs" if params.trip_run is None else "block runs and a trip run"
    lines = [f"etfuse read yield at {corner}, model from {runs}, {seeds} seeds", ""]
    held = params.trip_run is not None
    header = f"{'margin (mV)':>12}  {'yield, trimmed':>16}"
    lines.append(header + (f"  {'yield, code 16 held':>20}" if held else ""))
    for margin, trimmed, untrimmed in rows:
        line = f"{margin:12.1f}  {trimmed:16.6f}"
        lines.append(line + (f"  {untrimmed:20.6f}" if held else ""))
    if not held:
        lines.append("(code 16 held is left out: without a trip run the untrimmed offset is the DC null alone)")
    lines += ["", "model parameters"]
    for name, value, source in model_parameters(params, block_run):
        lines.append(f"  {name:44} {value:>9.4g}  {source}")
    if held:
        lines.append(f"  {left_out(params.trip_run)}")
    lines += ["", "figures"]
    lines += [f"  {line}" for line in format_figures(figures, ".6g").splitlines()]
    lines += ["", "block and trip run figures"]
    described = dict(SOURCES, **TRIP_SOURCES)
    for name, value in params.sources.items():
        text = str(value) if isinstance(value, int) else f"{value:.4g}"
        lines.append(f"  {name:28} {text:>10}  {described[name]}")
    lines += [
        "",
        f"CPU: block runs {cpu_blocks:.1f} s (ngspice, one core), {seeds} seeds {cpu_seeds:.2f} s (numpy)",
    ]
    return "\n".join(lines)


def plot(path, corner, params, parts):
    try:
        import matplotlib

        matplotlib.use("Agg")
        import matplotlib.pyplot as pyplot
    except ImportError:
        raise ModelError("--plot needs matplotlib (python3 -m pip install matplotlib)") from None
    margins = numpy.linspace(0.1, 8, 80)
    figure, axes = pyplot.subplots(figsize=(5, 3.2), dpi=100)
    curves = [(parts.trimmed, "after calibration")]
    if params.trip_run is not None:
        curves.append((parts.untrimmed, "code 16 held"))
    for trips, label in curves:
        misses = [max(1 - read_yield(trips, m * 1e-3, params.noise), 1e-7) for m in margins]
        axes.semilogy(margins, misses, label=label)
    axes.set_xlabel("sense margin (mV)")
    axes.set_ylabel("parts with a misread")
    axes.set_title(f"etfuse model, {corner}, {len(parts.codes)} seeds")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(path)


# Entry points

def cpu_children():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def cpu_self():
    usage = resource.getrusage(resource.RUSAGE_SELF)
    return usage.ru_utime + usage.ru_stime


def mismatch_seeds():
    """The mismatch draws' seeds: 20 unless the bench's draws parameter asks for more."""
    text = os.environ.get("SIGNOFF_DRAWS")
    if text is None:
        return MISMATCH_SEEDS
    try:
        draws = int(float(text))
    except ValueError:
        raise ModelError(f"SIGNOFF_DRAWS is {text!r}, not a number of draws") from None
    if draws < 2:
        raise ModelError(f"the mismatch run needs at least 2 draws, not {draws}")
    return tuple(range(MISMATCH_SEEDS[0], MISMATCH_SEEDS[0] + draws))


def bench(seeds):
    """Inside a sign-off bench: block runs at the bench's corner, then the model."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise ModelError("SIGNOFF_DIR is not set")
    runner = Runner(folder)
    params = parameters(runner.blocks(), runner.mismatch(mismatch_seeds()), runner.noise())
    cpu_blocks = cpu_children()
    start = cpu_self()
    parts = draw_parts(params, seeds)
    figures = dict(params.sources)
    figures.update(summary(params, parts))
    figures["cpu_blocks_s"] = cpu_blocks
    figures["cpu_seeds_s"] = cpu_self() - start
    figures["cpu_s"] = cpu_blocks + figures["cpu_seeds_s"]
    figures["runs"] = runner.runs
    print(format_figures(figures, ".6g"))
    for code in range(CODES):
        print(f"trip_code{code}_mv = {params.trips[code] * 1e3:.6g}")
        print(f"calibration_trip_code{code}_mv = {params.calibration_trips[code] * 1e3:.6g}")


def parameters_from_log(text):
    """Parameters printed by the model bench, read back from its log."""
    names = [f"trip_code{code}_mv" for code in range(CODES)]
    names += [f"calibration_trip_code{code}_mv" for code in range(CODES)]
    names += list(SOURCES) + ["cpu_blocks_s"]
    try:
        figures = parse(text, names)
    except SpiceError as error:
        raise ModelError(f"model bench log: {error}") from None
    sources = {name: figures[name] for name in SOURCES}
    sources["mismatch_draws"] = int(sources["mismatch_draws"])
    params = Parameters(
        trips=numpy.array([figures[f"trip_code{code}_mv"] * 1e-3 for code in range(CODES)]),
        calibration_trips=numpy.array([figures[f"calibration_trip_code{code}_mv"] * 1e-3 for code in range(CODES)]),
        offset_sigma=figures["offset_sigma_mv"] * 1e-3,
        calibration_mean=figures["calibration_mean_mv"] * 1e-3,
        calibration_sigma=figures["calibration_sigma_mv"] * 1e-3,
        noise=figures["noise_uv"] * 1e-6,
        draws=sources["mismatch_draws"],
        offset_draws=sources["mismatch_draws"],
        sources=sources,
    )
    return params, figures["cpu_blocks_s"]


def standalone(corner, folder, draws=None):
    """Block runs at one corner through `signoff sim`, which supplies the header and netlist."""
    # the block benches simulate the drawn core, bias and front end; make layout draws and extracts them
    netlists = [ROOT / "build" / "layout" / f"{cell}_sim.spice" for cell in DRAWN]
    if not all(netlist.is_file() for netlist in netlists):
        built = subprocess.run(["make", "layout"], cwd=ROOT, stdout=subprocess.DEVNULL)
        missing = [str(netlist.relative_to(ROOT)) for netlist in netlists if not netlist.is_file()]
        if built.returncode != 0 or missing:
            raise ModelError("the drawn blocks' netlists could not be built (make layout failed); "
                             f"missing: {', '.join(missing) or 'none'}")
    command = ["signoff", "sim", str(CONFIG.relative_to(ROOT)), "model", "--corner", corner, "--out", str(folder)]
    if draws is not None:
        command += ["--at", f"draws={draws}"]
    try:
        process = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except OSError as error:
        raise ModelError(f"cannot start signoff: {error}") from None
    # a run with --at lands in a folder named after its point, such as typ_draws_100.0
    logs = sorted((Path(folder) / "spec" / "model").glob(f"{corner}*/command.log"))
    log = logs[0] if len(logs) == 1 else Path(folder) / "spec" / "model" / corner / "command.log"
    if process.returncode != 0 or not log.is_file():
        tail = "\n".join((process.stdout + process.stderr).splitlines()[-8:])
        raise ModelError(f"the block runs at {corner} failed:\n{tail}")
    return parameters_from_log(log.read_text())


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m etfuse.model", description=__doc__)
    parser.add_argument("--corner", help="a corner's name, or its process (tt, ss, ff)")
    parser.add_argument("--seeds", type=int, default=SEEDS, help="parts drawn by the model")
    parser.add_argument("--trip", help="trip bench output folder, for the untrimmed offset and the residue")
    parser.add_argument("--plot", help="write the yield curve to this PNG")
    parser.add_argument("--out", help="folder for the block runs (default build/model/CORNER)")
    parser.add_argument("--draws", type=int, help=f"mismatch draws of the block runs (default {len(MISMATCH_SEEDS)})")
    parser.add_argument("--bench", action="store_true", help="run inside a sign-off bench")
    args = parser.parse_args(argv)
    try:
        if args.seeds < 1:
            raise ModelError(f"--seeds must be at least 1, not {args.seeds}")
        if args.draws is not None and args.draws < 2:
            raise ModelError(f"--draws must be at least 2, not {args.draws}")
        kit = pdk_root() / "ihp-sg13g2"
        if not kit.is_dir():
            raise ModelError(f"the IHP SG13G2 kit is not under {kit.parent}")
        if args.bench:
            if args.trip:
                raise ModelError("--trip is for the command line; a sign-off bench simulates what it prints")
            bench(args.seeds)
            return 0
        if not args.corner:
            raise ModelError("--corner is needed")
        corner = resolve_corner(args.corner)
        # read the trip run first, so a bad folder fails before the block runs
        trip = read_trip_run(args.trip, corner) if args.trip else None
        folder = Path(args.out).resolve() if args.out else ROOT / "build" / "model" / corner
        params, cpu_blocks = standalone(corner, folder, args.draws)
        if trip is not None:
            params = trip_parameters(params, trip)
        start = cpu_self()
        parts = draw_parts(params, args.seeds)
        rows = yield_table(params, parts)
        figures = summary(params, parts)
        cpu_seeds = cpu_self() - start
        runs = sorted((folder / "spec" / "model").glob(f"{corner}*/command.log"))
        block_run = runs[0].parent if len(runs) == 1 else folder / "spec" / "model" / corner
        if block_run.is_relative_to(ROOT):
            block_run = block_run.relative_to(ROOT)
        print(report(corner, params, rows, figures, args.seeds, cpu_blocks, cpu_seeds, block_run))
        if args.plot:
            plot(args.plot, corner, params, parts)
    except (ModelError, SpiceError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
