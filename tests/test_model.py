import math
from dataclasses import replace
import statistics
from pathlib import Path
from statistics import NormalDist

import numpy
import pytest

from etfuse import model
from etfuse.model import (
    BLOCK_FIGURES,
    CODES,
    MID_CODE,
    Blocks,
    Mismatch,
    ModelError,
    Parameters,
    blocks_from_figures,
    draw_parts,
    margin_at,
    mismatch_from_figures,
    mismatch_header,
    noise_from_figures,
    parameters,
    parameters_from_log,
    read_trip_run,
    read_yield,
    resolve_corner,
    sigma_upper_factor,
    summary,
    trip_from_logs,
    trip_parameters,
    upper,
    yield_table,
)
from etfuse.spice import SpiceError, check_log, format_figures, parse

CASES = Path(__file__).parent / "cases"

GM = 100e-6
UNIT = 100e-9
STEP = 2 * UNIT / GM


def ideal_blocks(offset=0.0, unit=UNIT, gm=GM):
    """A DAC of equal units; Vx carries half of gm1 and one unit a code."""
    currents = [unit * (code - MID_CODE) for code in range(CODES)]
    return Blocks(
        conductance=gm / 2,
        split_conductance=gm / 80,
        currents=currents,
        round_current=-unit / 2,
        null_margin=offset,
    )


def params_of(blocks, offset_sigma=0.0, calibration_sigma=0.0, noise=0.0, calibration_mean=0.0, **extra):
    return Parameters(
        draws=20,
        trips=blocks.trips(),
        calibration_trips=blocks.trips(rounding=True),
        offset_sigma=offset_sigma,
        calibration_mean=calibration_mean,
        calibration_sigma=calibration_sigma,
        noise=noise,
        **extra,
    )


def block_figures(blocks):
    figures = {
        "null_margin": blocks.null_margin,
        "null_current": 0.0,
        "margin_up": 1e-3,
        "current_up": blocks.conductance * 1e-3,
        "margin_down": -1e-3,
        "current_down": -blocks.conductance * 1e-3,
        "split_current_up": -blocks.split_conductance * 10e-3,
        "split_current_down": blocks.split_conductance * 10e-3,
        "round_current": blocks.round_current,
    }
    figures.update({f"code_current{code}": current for code, current in enumerate(blocks.currents)})
    return figures


# block runs

def test_blocks_from_figures_gives_gm_gds_and_step():
    blocks = blocks_from_figures(block_figures(ideal_blocks()))
    assert blocks.gm == pytest.approx(GM)
    assert blocks.gds == pytest.approx(GM / 40)
    assert blocks.unit_current == pytest.approx(UNIT)
    assert blocks.step == pytest.approx(STEP)
    assert 20 * math.log10(blocks.gain) == pytest.approx(20 * math.log10(40))


def test_trips_fall_with_the_code_and_rounding_adds_half_a_step():
    blocks = ideal_blocks(offset=0.3e-3)
    trips = blocks.trips()
    assert trips[MID_CODE] == pytest.approx(0.3e-3)
    assert trips[0] - trips[MID_CODE] == pytest.approx(MID_CODE * STEP)
    assert trips[31] - trips[MID_CODE] == pytest.approx(-15 * STEP)
    assert blocks.trips(rounding=True) - trips == pytest.approx(numpy.full(CODES, STEP / 2))


@pytest.mark.parametrize("name", ["code_current7", "gm", "round_current", "margin_up"])
def test_block_result_with_a_figure_missing_fails(name):
    figures = block_figures(ideal_blocks())
    figures.pop(name, None)
    if name == "gm":
        figures.pop("current_up")
    with pytest.raises(ModelError, match="lacks"):
        blocks_from_figures(figures)


def test_block_result_with_a_reversed_dac_fails():
    figures = block_figures(ideal_blocks())
    for code in range(CODES):
        figures[f"code_current{code}"] = -figures[f"code_current{code}"]
    with pytest.raises(ModelError, match="does not rise"):
        blocks_from_figures(figures)


def test_a_dac_with_a_short_msb_is_modelled_as_it_is():
    # the MSB with 8 units in place of 16, as in the planted DAC fault
    blocks = ideal_blocks()
    currents = [UNIT * ((code % 16) + 8 * (code // 16) - MID_CODE) for code in range(CODES)]
    figures = block_figures(blocks)
    figures.update({f"code_current{code}": current for code, current in enumerate(currents)})
    short = blocks_from_figures(figures)
    assert short.step == pytest.approx(STEP * 23 / 31)
    assert short.steps["low"] == pytest.approx(STEP * 8 / 16)
    assert short.steps["high"] == pytest.approx(STEP)
    # code 16 now trips 8 steps above code 15's neighbour rather than one below it
    assert short.trips()[16] - short.trips()[15] == pytest.approx(7 * STEP)


def test_block_result_with_the_wrong_sign_of_gm_fails():
    figures = block_figures(ideal_blocks())
    figures["current_up"], figures["current_down"] = figures["current_down"], figures["current_up"]
    with pytest.raises(ModelError, match="cannot trim"):
        blocks_from_figures(figures)


@pytest.mark.parametrize(
    "old, new, message",
    [
        (b"margin_up = 0.00100321", b"margin_up = 1.00321e-03 V", "margin_up is not a number"),
        (b"code_current7 = -1.77629E-06\n", b"", "code_current7 is missing"),
    ],
)
def test_broken_block_log_fails(old, new, message):
    raw = (CASES / "blocks_typ.log").read_bytes()
    assert raw.count(old) == 1
    with pytest.raises(SpiceError, match=message):
        check_log(raw.replace(old, new), 0, BLOCK_FIGURES)


def test_real_block_log_gives_the_step():
    figures = check_log((CASES / "blocks_typ.log").read_bytes(), 0, BLOCK_FIGURES)
    blocks = blocks_from_figures(figures)
    assert blocks.step * 1e3 == pytest.approx(1.3795, abs=0.0002)
    assert blocks.gm * 1e6 == pytest.approx(286.15, abs=0.02)
    assert blocks.unit_current * 1e9 == pytest.approx(197.37, abs=0.02)
    assert 20 * math.log10(blocks.gain) == pytest.approx(31.338, abs=0.002)
    steps = blocks.steps
    assert steps["low"] == pytest.approx(steps["high"], rel=0.01)


def test_mismatch_needs_two_draws_and_every_figure():
    draw = {name: 1e-4 for name in model.MISMATCH_FIGURES}
    draw.update(mirror_ref_current=20e-6, mirror_com_current=20.02e-6, reference_level=0.16)
    with pytest.raises(ModelError, match="at least 2"):
        mismatch_from_figures([draw])
    broken = dict(draw)
    del broken["calibration_margin"]
    with pytest.raises(ModelError, match="lacks calibration_margin"):
        mismatch_from_figures([draw, broken])
    mismatch = mismatch_from_figures([draw, draw])
    assert mismatch.mirror[0] == pytest.approx(0.001 * 0.16)


def test_model_bench_log_with_a_line_missing_fails():
    text = (CASES / "model_bench.log").read_text()
    params, cpu = parameters_from_log(text)
    assert params.step * 1e3 == pytest.approx(params.sources["model_step_mv"], rel=1e-4)
    assert cpu > 0
    broken = "\n".join(line for line in text.splitlines() if not line.startswith("noise_uv"))
    with pytest.raises(ModelError, match="noise_uv is missing"):
        parameters_from_log(broken)
    garbled = text.replace("offset_sigma_mv = ", "offset_sigma_mv = x")
    with pytest.raises(ModelError, match="offset_sigma_mv is not a number"):
        parameters_from_log(garbled)


# the kit's mismatch sections

HEADER = """* run at ss, 1.08 V, -40 C
.lib /kit/models/cornerMOSlv.lib mos_ss
.lib /kit/models/cornerMOShv.lib mos_ss
.lib /kit/models/cornerRES.lib res_wcs
.lib /kit/models/cornerCAP.lib cap_wcs
.lib /kit/models/cornerHBT.lib hbt_wcs
.lib /kit/models/cornerDIO.lib dio_ss
.option seed=1
.temp -40
"""


def test_mismatch_header_swaps_every_section_that_has_a_twin():
    lines = mismatch_header(HEADER, 107).splitlines()
    assert ".lib /kit/models/cornerMOSlv.lib mos_ss_mismatch" in lines
    assert ".lib /kit/models/cornerRES.lib res_wcs_mismatch" in lines
    assert ".lib /kit/models/cornerHBT.lib hbt_wcs_mismatch" in lines
    assert ".lib /kit/models/cornerDIO.lib dio_ss" in lines
    assert ".option seed=107" in lines and ".option seed=1" not in lines
    assert mismatch_header(mismatch_header(HEADER, 3), 4) == mismatch_header(HEADER, 4)


def test_header_without_the_kit_fails():
    with pytest.raises(ModelError, match="no corner section"):
        mismatch_header("* nothing\n.temp 27\n", 1)


# the SAR and the read yield, with known answers

@pytest.mark.parametrize(
    "offset_steps, code",
    [(0.0, 16), (0.4, 16), (-0.4, 16), (0.6, 17), (-0.6, 15), (3.2, 19), (-20.0, 0), (20.0, 31)],
)
def test_sar_with_rounding_ends_on_the_nearest_code(offset_steps, code):
    parts = draw_parts(params_of(ideal_blocks(offset=offset_steps * STEP)), 1)
    assert parts.codes[0] == code


def test_zero_sigma_zero_noise_yield_is_a_step_at_half_the_trim_step():
    # an offset just under half a step is the worst that the rounding leaves at code 16
    parts = draw_parts(params_of(ideal_blocks(offset=0.5 * STEP * (1 - 1e-9))), 10)
    assert read_yield(parts.trimmed, 0.5 * STEP * (1 - 2e-9), 0.0) == 0.0
    assert read_yield(parts.trimmed, 0.5 * STEP, 0.0) == 1.0
    assert margin_at(parts.trimmed, 0.0) == pytest.approx(0.5 * STEP, rel=1e-6)

    # no offset at all reads at any margin
    parts = draw_parts(params_of(ideal_blocks()), 10)
    assert margin_at(parts.trimmed, 0.0) == pytest.approx(0.0, abs=1e-12)

    # across one step of offsets, the margin never needs more than half a step
    worst = max(margin_at(draw_parts(params_of(ideal_blocks(offset=x * STEP)), 1).trimmed, 0.0)
                for x in numpy.linspace(-1, 1, 41))
    assert worst == pytest.approx(0.5 * STEP, rel=1e-3)


@pytest.mark.parametrize("noise", [50e-6, 100e-6])
def test_noise_alone_sets_the_margin_of_eight_reads(noise):
    # a 20 mV step leaves zero offset exactly at code 16, and noise this small cannot move the SAR
    blocks = ideal_blocks(unit=1e-6)
    margin = margin_at(draw_parts(params_of(blocks, noise=noise), 50).trimmed, noise)
    # eight reads each right with probability 0.999 ** (1 / 8), 3.66 sigma
    assert margin == pytest.approx(noise * NormalDist().inv_cdf(0.999 ** (1 / 8)), rel=1e-6)


def test_doubling_the_noise_doubles_the_margin():
    blocks = ideal_blocks(unit=1e-6)
    single = margin_at(draw_parts(params_of(blocks, noise=80e-6), 50).trimmed, 80e-6)
    double = margin_at(draw_parts(params_of(blocks, noise=160e-6), 50).trimmed, 160e-6)
    assert double / single == pytest.approx(2.0, rel=1e-6)


def test_doubling_the_offset_sigma_doubles_the_untrimmed_margin():
    blocks = ideal_blocks()
    single = margin_at(draw_parts(params_of(blocks, offset_sigma=0.5e-3), 4000).untrimmed, 0.0)
    double = margin_at(draw_parts(params_of(blocks, offset_sigma=1.0e-3), 4000).untrimmed, 0.0)
    assert double / single == pytest.approx(2.0, rel=1e-6)
    # 99.9 % of a normal offset lies within 3.29 sigma
    assert single == pytest.approx(3.29 * 0.5e-3, rel=0.1)


def test_calibration_follows_its_input_and_leaves_half_a_step():
    # a 0.1 mV step trims a 0.5 mV sigma calibration input to within 0.05 mV of it
    blocks = ideal_blocks(unit=5e-9)
    parts = draw_parts(params_of(blocks, offset_sigma=0.2e-3, calibration_sigma=0.5e-3), 2000)
    step = 2 * 5e-9 / GM
    rng = numpy.random.default_rng(model.RNG_SEED)
    offset = 0.2e-3 * rng.standard_normal(2000)
    calibration = 0.5e-3 * rng.standard_normal(2000)
    inside = numpy.abs(calibration - offset) < 14 * step
    residue = parts.trimmed[inside] - calibration[inside]
    assert numpy.max(numpy.abs(residue)) <= step / 2 * (1 + 1e-6)
    assert numpy.std(parts.trimmed) == pytest.approx(0.5e-3, rel=0.1)


def test_yield_counts_both_signs():
    assert read_yield([0.7e-3], 0.6e-3, 0.0) == 0.0
    assert read_yield([-0.7e-3], 0.6e-3, 0.0) == 0.0
    assert read_yield([0.5e-3, -0.7e-3], 0.6e-3, 0.0) == 0.5


def test_seeds_below_one_fail():
    with pytest.raises(ModelError, match="at least 1 seed"):
        draw_parts(params_of(ideal_blocks()), 0)


# corners and the command line

@pytest.mark.parametrize("name, corner", [("tt", "typ"), ("ss", "slow_cold"), ("ff", "fast_hot"), ("fast_hot", "fast_hot")])
def test_corner_by_process_or_name(name, corner):
    assert resolve_corner(name) == corner


@pytest.mark.parametrize("name", ["hot", "sf", "nokit", ""])
def test_unknown_corner_fails(name):
    with pytest.raises(ModelError, match="unknown corner"):
        resolve_corner(name)


@pytest.mark.parametrize(
    "argv, message",
    [
        (["--corner", "hot"], "unknown corner 'hot'"),
        (["--corner", "ss", "--seeds", "0"], "--seeds must be at least 1"),
        (["--seeds", "100"], "--corner is needed"),
    ],
)
def test_bad_command_line_fails_with_a_message(argv, message, capsys):
    assert model.main(argv) == 1
    captured = capsys.readouterr()
    assert message in captured.err
    assert captured.out == ""


def test_missing_kit_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert model.main(["--corner", "ss"]) == 1
    assert "kit is not under" in capsys.readouterr().err
    monkeypatch.delenv("PDK_ROOT")
    assert model.main(["--corner", "ss"]) == 1
    assert "PDK_ROOT is not set" in capsys.readouterr().err


# known answers for every step on the way to a yield

def phi(x):
    return NormalDist().cdf(x)


@pytest.mark.parametrize("trip", [0.5e-3, -0.5e-3])
def test_read_yield_of_one_part_with_noise(trip):
    # a trip 0.5 mV off centre, 1 mV margin and 0.2 mV noise: one side reads at 2.5 sigma, the other at 7.5
    expected = phi(2.5) ** 4 * phi(7.5) ** 4
    assert read_yield([trip], 1e-3, 0.2e-3) == pytest.approx(expected, rel=1e-12)


def test_read_yield_averages_over_parts():
    expected = (phi(2.5) ** 4 * phi(7.5) ** 4 + phi(5.0) ** 8) / 2
    assert read_yield([0.5e-3, 0.0], 1e-3, 0.2e-3) == pytest.approx(expected, rel=1e-12)


def test_read_yield_counts_each_side_four_times():
    # at zero trip each read is right with Phi(1), so eight reads give Phi(1) ** 8
    assert read_yield([0.0], 0.2e-3, 0.2e-3) == pytest.approx(phi(1.0) ** 8, rel=1e-12)


def test_margin_at_without_noise_is_the_worst_trip():
    assert margin_at([0.2e-3, -0.7e-3, 0.4e-3], 0.0, target=0.6) == pytest.approx(0.4e-3, abs=1e-12)
    assert margin_at([0.2e-3, -0.7e-3, 0.4e-3], 0.0, target=0.9) == pytest.approx(0.7e-3, abs=1e-12)


def test_margin_at_takes_a_yield_equal_to_the_target():
    # two of three parts read right from 0.4 mV on, and every part from 0.7 mV on
    assert margin_at([0.2e-3, -0.7e-3, 0.4e-3], 0.0, target=2 / 3) == pytest.approx(0.4e-3, abs=1e-12)
    assert margin_at([0.2e-3, -0.7e-3, 0.4e-3], 0.0, target=1.0) == pytest.approx(0.7e-3, abs=1e-12)


def test_margin_at_beyond_its_range_fails():
    with pytest.raises(ModelError, match="stays below"):
        margin_at([0.2], 0.0)


def test_noise_is_the_output_noise_over_the_strobe_gain():
    figures = {"output_noise_uv": 1000.0, "strobe_gain_db": 20.0, "noise_gain_db": 30.0, "vn_uv": 31.6}
    sigma, gain = noise_from_figures(figures)
    assert gain == pytest.approx(10.0)
    assert sigma == pytest.approx(100e-6)
    figures["strobe_gain_db"] = 26.0206
    assert noise_from_figures(figures)[0] == pytest.approx(50e-6, rel=1e-4)


def test_noise_run_with_a_figure_missing_fails():
    with pytest.raises(ModelError, match="strobe_gain_db"):
        noise_from_figures({"output_noise_uv": 1000.0, "noise_gain_db": 30.0, "vn_uv": 31.6})


@pytest.mark.parametrize("draws, factor", [(20, 1.4606), (10, 1.8256), (100, 1.1617), (3, 6.2847), (2, 31.910)])
def test_sigma_upper_factor_is_the_chi_square_bound(draws, factor):
    # sqrt((n - 1) / chi2 at 2.5 %), from the tables: 8.9065 for 19, 2.7004 for 9, 73.361 for 99,
    # 0.05064 for 2 and 0.000982 for 1 degree of freedom
    assert sigma_upper_factor(draws) == pytest.approx(factor, rel=1e-3)


@pytest.mark.parametrize("probability, freedom, quantile", [(0.975, 19, 32.852), (0.5, 1, 0.45494), (0.025, 99, 73.361)])
def test_chi_square_quantile_against_the_tables(probability, freedom, quantile):
    assert model.chi_square_quantile(probability, freedom) == pytest.approx(quantile, rel=1e-4)


def test_sigma_upper_factor_needs_two_draws():
    with pytest.raises(ModelError, match="no confidence bound"):
        sigma_upper_factor(1)


def test_upper_bounds_each_sigma_by_its_own_draws():
    params = params_of(ideal_blocks(), offset_sigma=1e-3, calibration_sigma=0.5e-3, noise=0.1e-3, offset_draws=10)
    bounded = upper(params)
    assert bounded.offset_sigma == pytest.approx(1e-3 * sigma_upper_factor(10))
    assert bounded.calibration_sigma == pytest.approx(0.5e-3 * sigma_upper_factor(20))
    assert bounded.noise == params.noise
    assert bounded.offset_mean == params.offset_mean


def mismatch_of(offsets, calibration):
    count = len(offsets)
    return Mismatch(
        offsets=offsets,
        calibration=calibration,
        mirror=[0.0] * count,
        resistor=[0.0] * count,
        leakage=[0.0] * count,
        reference_level=0.16,
    )


def test_parameters_report_every_block_and_mismatch_figure():
    blocks = ideal_blocks(offset=0.3e-3)
    mismatch = mismatch_of([1e-3, 3e-3, 2e-3], [-0.2e-3, 0.2e-3, 0.6e-3])
    mismatch.mirror = [0.0, 0.2e-3, 0.4e-3]
    mismatch.resistor = [0.4e-3, 0.1e-3, -0.2e-3]
    mismatch.leakage = [0.0, 0.1e-3, 0.2e-3]
    sources = parameters(blocks, mismatch, (120e-6, 100.0)).sources
    expected = {
        "gm_us": 100.0,
        "gds_us": 2.5,
        "gain_db": 20 * math.log10(40),
        "unit_current_na": 100.0,
        "round_shift_mv": 1.0,
        "offset_nominal_mv": 0.3,
        "model_step_mv": 2.0,
        "offset_mean_mv": 2.0,
        "offset_sigma_mv": 1.0,
        "mirror_sigma_mv": 0.2,
        "resistor_sigma_mv": 0.3,
        # one input's leakage, and the other input's copies draw their own
        "leakage_sigma_mv": 0.1 * math.sqrt(2),
        "calibration_mean_mv": 0.2,
        "calibration_sigma_mv": 0.4,
        "calibration_split_mean_mv": 0.3,
        "calibration_split_sigma_mv": math.hypot(0.2, 0.3),
        "strobe_gain_db": 40.0,
        "noise_uv": 120.0,
        "mismatch_draws": 3,
    }
    assert set(sources) == set(expected)
    for name, value in expected.items():
        assert sources[name] == pytest.approx(value), name


def test_parameters_take_each_spread_from_its_own_run():
    blocks = ideal_blocks(offset=0.3e-3)
    mismatch = mismatch_of([1e-3, 3e-3, 2e-3], [-0.2e-3, 0.2e-3, 0.6e-3])
    params = parameters(blocks, mismatch, (120e-6, 10.0))
    assert params.offset_sigma == pytest.approx(1e-3)
    assert params.offset_mean == 0.0
    assert params.calibration_mean == pytest.approx(0.2e-3)
    assert params.calibration_sigma == pytest.approx(0.4e-3)
    assert params.noise == pytest.approx(120e-6)
    assert params.draws == params.offset_draws == 3
    assert params.trips == pytest.approx(blocks.trips())
    assert params.calibration_trips == pytest.approx(blocks.trips(rounding=True))
    assert params.calibration_trips[MID_CODE] - params.trips[MID_CODE] == pytest.approx(STEP / 2)
    assert params.sources["offset_mean_mv"] == pytest.approx(2.0)
    assert params.sources["strobe_gain_db"] == pytest.approx(20.0)
    assert params.sources["model_step_mv"] == pytest.approx(STEP * 1e3)


def test_model_bench_log_gives_the_printed_parameters():
    params, _ = parameters_from_log((CASES / "model_bench.log").read_text())
    assert params.offset_sigma == pytest.approx(0.417987e-3)
    assert params.calibration_mean == pytest.approx(-0.0169872e-3)
    assert params.calibration_sigma == pytest.approx(0.321202e-3)
    assert params.noise == pytest.approx(113.199e-6)
    assert params.draws == params.offset_draws == 20
    assert params.trips[0] == pytest.approx(22.0703e-3)
    assert params.calibration_trips[0] == pytest.approx(22.7601e-3)


def test_offset_mean_moves_every_part():
    params = params_of(ideal_blocks(offset=0.3e-3), offset_mean=1.0e-3)
    parts = draw_parts(params, 5)
    assert parts.untrimmed == pytest.approx(numpy.full(5, 1.3e-3))


def test_decision_noise_sets_the_share_of_the_last_code():
    # 20 mV steps, so only the decision between codes 16 and 17 sits within reach of the noise,
    # 0.1 mV from an offset of half a step; code 17 is kept with Phi(0.1 / sigma)
    blocks = ideal_blocks(unit=1e-6)
    step = 2 * 1e-6 / GM
    for noise, share in ((0.1e-3, phi(1.0)), (0.2e-3, phi(0.5)), (0.05e-3, phi(2.0))):
        parts = draw_parts(params_of(blocks, noise=noise, calibration_mean=-(step / 2 + 0.1e-3)), 40000)
        assert set(parts.codes) <= {16, 17}
        assert numpy.mean(parts.codes == 17) == pytest.approx(share, abs=0.01)


def test_calibration_sees_its_own_trips_not_the_reads():
    # the rounding unit moves every calibration trip half a step, so an input 0.4 steps
    # below the code-16 trip point keeps code 16 and 0.6 steps below moves to code 17
    blocks = ideal_blocks()
    near = draw_parts(params_of(blocks, calibration_mean=-0.4 * STEP), 1)
    far = draw_parts(params_of(blocks, calibration_mean=-0.6 * STEP), 1)
    assert (near.codes[0], far.codes[0]) == (16, 17)
    assert near.trimmed[0] == pytest.approx(0.0, abs=1e-12)
    assert far.trimmed[0] == pytest.approx(-STEP)


@pytest.mark.parametrize("residue", [0.3e-3, -0.3e-3])
def test_residue_moves_the_reads_against_calibration(residue):
    # a 0.1 mV step leaves the trimmed trip within 0.05 mV of calibration plus the residue
    blocks = ideal_blocks(unit=5e-9)
    step = 2 * 5e-9 / GM
    params = params_of(blocks, offset_sigma=0.5e-3, calibration_sigma=0.3e-3, residue=residue)
    parts = draw_parts(params, 2000)
    inside = numpy.abs(parts.codes - MID_CODE) < 14
    left = parts.trimmed[inside] - parts.calibration[inside] - residue
    assert numpy.max(numpy.abs(left)) <= step / 2 * (1 + 1e-6)
    assert numpy.mean(parts.trimmed - parts.calibration) == pytest.approx(residue, abs=0.02e-3)


# trip bench runs

def trip_log(untrimmed_mv, trimmed_mv, cal_margin_mv, code=16, cal_err=None):
    # the controller flags a calibration that ends on code 0 or 31
    if cal_err is None:
        cal_err = int(code in (0, 31))
    figures = {
        "offset_trimmed_mv": abs(trimmed_mv),
        "offset_untrimmed_mv": abs(untrimmed_mv),
        "offset_trimmed_signed_mv": trimmed_mv,
        "offset_untrimmed_signed_mv": untrimmed_mv,
        "trim_code": code,
        "cal_err": cal_err,
        "cal_margin_mv": cal_margin_mv,
        "residue_mv": trimmed_mv - cal_margin_mv,
        "runs": 2,
        "cpu_s": 300.0,
    }
    return (format_figures(figures) + "\n").encode()


SAMPLES = {1: (1.0, 0.4, 0.1, 16), 2: (-2.0, 0.2, -0.3, 14), 3: (7.0, -0.3, -0.8, 19)}


def trip_logs():
    return {number: trip_log(*values) for number, values in SAMPLES.items()}


def test_trip_run_gives_each_figure_signed():
    trip = trip_from_logs(trip_logs(), "run", "typ")
    assert trip.samples == [1, 2, 3]
    assert trip.untrimmed == pytest.approx([1e-3, -2e-3, 7e-3])
    assert trip.trimmed == pytest.approx([0.4e-3, 0.2e-3, -0.3e-3])
    assert trip.calibration == pytest.approx([0.1e-3, -0.3e-3, -0.8e-3])
    assert trip.residue == pytest.approx([0.3e-3, 0.5e-3, 0.5e-3])
    assert trip.codes == [16, 14, 19]
    assert (trip.corner, trip.folder) == ("typ", Path("run"))


def write_run(root, logs, corner="typ"):
    for number, raw in logs.items():
        folder = root / "spec" / "trip" / f"{corner}_sample_{number}"
        folder.mkdir(parents=True)
        if raw is not None:
            (folder / "command.log").write_bytes(raw)
    return root


@pytest.mark.parametrize("place", ["", "spec", "spec/trip"])
def test_trip_run_is_found_from_any_level_of_the_output(tmp_path, place):
    write_run(tmp_path, trip_logs())
    write_run(tmp_path, {1: trip_log(9.0, 0.0, 0.0), 2: trip_log(-9.0, 0.0, 0.0)}, corner="fast_hot")
    start = tmp_path / place if place != "spec" else tmp_path
    trip = read_trip_run(start, "typ")
    assert trip.untrimmed == pytest.approx([1e-3, -2e-3, 7e-3])
    assert read_trip_run(start, "fast_hot").untrimmed == pytest.approx([9e-3, -9e-3])


def test_trip_parameters_replace_the_null_and_add_the_residue():
    params = params_of(ideal_blocks(offset=0.3e-3), offset_sigma=0.38e-3, calibration_sigma=0.3e-3)
    trip = trip_from_logs(trip_logs(), "run", "typ")
    model = trip_parameters(params, trip)
    assert model.trips[MID_CODE] == pytest.approx(0.0, abs=1e-15)
    assert model.trips - model.trips[MID_CODE] == pytest.approx(params.trips - params.trips[MID_CODE])
    assert model.calibration_trips - model.trips == pytest.approx(params.calibration_trips - params.trips)
    # mean 2 and sigma sqrt(21) mV, where the median would give 1 mV
    assert model.offset_mean == pytest.approx(2e-3)
    assert model.offset_sigma == pytest.approx(math.sqrt(21) * 1e-3)
    assert model.offset_draws == 3
    assert model.residue == pytest.approx(1.3e-3 / 3)
    assert model.calibration_sigma == params.calibration_sigma
    assert model.draws == params.draws
    parts = draw_parts(model, 4000)
    assert numpy.mean(parts.untrimmed) == pytest.approx(2e-3, abs=0.25e-3)
    assert numpy.std(parts.untrimmed) == pytest.approx(math.sqrt(21) * 1e-3, rel=0.05)


def test_trip_parameters_report_each_spread_of_the_run():
    params = params_of(ideal_blocks(), offset_sigma=0.38e-3, calibration_sigma=0.3e-3)
    sources = trip_parameters(params, trip_from_logs(trip_logs(), "run", "typ")).sources
    columns = {
        "untrimmed": [1.0, -2.0, 7.0],
        "residue": [0.3, 0.5, 0.5],
        "trip_calibration": [0.1, -0.3, -0.8],
        "trip_trimmed": [0.4, 0.2, -0.3],
    }
    assert sources["trip_samples"] == 3
    for name, values in columns.items():
        assert sources[f"{name}_mean_mv"] == pytest.approx(statistics.mean(values)), name
        assert sources[f"{name}_sigma_mv"] == pytest.approx(statistics.stdev(values)), name


def test_saturated_samples_are_listed_and_left_out_of_the_residue():
    # sample 4 ran out of codes at 0 (cal_err 1) and trims to 14 mV, 14.1 mV off its calibration input
    logs = trip_logs()
    logs[4] = trip_log(-30.0, 14.0, -0.1, code=0)
    trip = trip_from_logs(logs, "run", "typ")
    assert trip.codes == [16, 14, 19, 0]
    assert trip.saturated == [4]
    assert trip.residue == pytest.approx([0.3e-3, 0.5e-3, 0.5e-3])
    # its held and trimmed trip points are still those of a part
    assert trip.untrimmed == pytest.approx([1e-3, -2e-3, 7e-3, -30e-3])
    assert trip.trimmed[3] == pytest.approx(14e-3)
    params = trip_parameters(params_of(ideal_blocks()), trip)
    assert params.residue == pytest.approx(1.3e-3 / 3)
    assert params.residue_draws == 3
    assert params.offset_draws == 4
    assert params.sources["trip_saturated"] == 1
    assert model.left_out(trip) == "trip samples left out of the residue (cal_err 1): 1 of 4 (sample 4)"
    logs[5] = trip_log(25.0, -12.0, 0.2, code=31)
    assert model.left_out(trip_from_logs(logs, "run", "typ")).endswith(": 2 of 5 (samples 4, 5)")
    assert model.left_out(trip_from_logs(trip_logs(), "run", "typ")).endswith(": none of 3")


def test_trip_run_with_too_few_samples_in_reach_fails():
    logs = trip_logs()
    logs[2] = trip_log(-30.0, -14.0, -0.4, code=0)
    logs[3] = trip_log(30.0, 12.0, 0.3, code=31)
    with pytest.raises(ModelError, match="2 of 3 trip samples at typ have cal_err 1"):
        trip_from_logs(logs, "run", "typ")


@pytest.mark.parametrize("code, cal_err", [(0, 0), (31, 0), (16, 1), (1, 1), (30, 1)])
def test_cal_err_that_does_not_follow_the_code_fails(code, cal_err):
    logs = trip_logs()
    logs[2] = trip_log(-2.0, 0.2, -0.3, code=code, cal_err=cal_err)
    with pytest.raises(ModelError, match=f"sample 2: cal_err {cal_err} with trim_code {code}"):
        trip_from_logs(logs, "run", "typ")


def test_cal_err_that_is_not_a_flag_fails():
    logs = trip_logs()
    logs[1] = trip_log(1.0, 0.4, 0.1, cal_err=2)
    with pytest.raises(ModelError, match="cal_err 2 is not a flag"):
        trip_from_logs(logs, "run", "typ")


def test_held_figures_need_a_trip_run():
    params = params_of(ideal_blocks(), offset_sigma=0.4e-3, calibration_sigma=0.3e-3, noise=0.1e-3)
    parts = draw_parts(params, 200)
    assert "untrimmed_sigma_mv" not in summary(params, parts)
    assert all(held is None for _, _, held in yield_table(params, parts))
    logs = {number: trip_log(untrimmed, 0.2, 0.0) for number, untrimmed in enumerate([0.5, -0.3, 0.1, 0.9, -0.6], 1)}
    model = trip_parameters(params, trip_from_logs(logs, "run", "typ"))
    parts = draw_parts(model, 200)
    figures = summary(model, parts)
    assert figures["untrimmed_sigma_mv"] == pytest.approx(numpy.std(parts.untrimmed) * 1e3)
    assert figures["untrimmed_margin_999_upper_mv"] > figures["untrimmed_margin_999_mv"]
    assert all(held is not None for _, _, held in yield_table(model, parts))


@pytest.mark.parametrize(
    "change, message",
    [
        ({2: None}, "sample 2: command.log is missing"),
        ({2: b"offset_trimmed_mv = 0.1\n"}, "figure offset_untrimmed_mv is missing"),
        ({3: trip_log(7.0, -0.3, -0.8).replace(b"residue_mv = 0.5", b"residue_mv = x0.5")}, "residue_mv is not a number"),
        ({3: trip_log(7.0, -0.3, -0.8).replace(b"residue_mv = 0.5", b"residue_mv = 0.9")}, "residue_mv is not the trimmed"),
        ({3: trip_log(7.0, -0.3, -0.8).replace(b"residue_mv = 0.5000", b"residue_mv = 0.5006")}, "residue_mv is not the trimmed"),
        ({1: trip_log(1.0, 0.4, 0.1).replace(b"offset_untrimmed_mv = 1.0", b"offset_untrimmed_mv = 1.3")}, "not the magnitude"),
        ({1: trip_log(1.0, 0.4, 0.1, code=32)}, "trim_code 32 is not a code"),
        ({1: b"offset\0_trimmed_mv = 0.1\n"}, "garbled"),
        ({1: b"\xff\xfe offset"}, "garbled"),
    ],
)
def test_broken_trip_sample_fails(change, message):
    logs = trip_logs()
    logs.update(change)
    with pytest.raises(ModelError, match=message):
        trip_from_logs(logs, "run", "typ")


def test_trip_run_with_a_gap_fails(tmp_path):
    logs = trip_logs()
    del logs[2]
    with pytest.raises(ModelError, match="trip sample 2 at typ is missing"):
        read_trip_run(write_run(tmp_path, logs), "typ")


def test_trip_run_needs_two_samples_at_the_corner(tmp_path):
    write_run(tmp_path, {1: trip_log(1.0, 0.4, 0.1)})
    with pytest.raises(ModelError, match="at least 2"):
        read_trip_run(tmp_path, "typ")
    with pytest.raises(ModelError, match="no trip samples at slow_cold"):
        read_trip_run(tmp_path, "slow_cold")
    (tmp_path / "spec" / "trip" / "fast_hot").mkdir()
    with pytest.raises(ModelError, match="without mismatch samples"):
        read_trip_run(tmp_path, "fast_hot")


def test_missing_trip_folder_fails_before_the_block_runs(tmp_path, capsys):
    assert model.main(["--corner", "tt", "--trip", str(tmp_path / "none")]) == 1
    captured = capsys.readouterr()
    assert "does not exist" in captured.err
    assert captured.out == ""


def test_trip_run_of_two_samples_at_typ():
    # signoff sim of the trip bench at typ, 2 samples, extracted core
    trip = read_trip_run(CASES / "trip_typ", "typ")
    assert trip.untrimmed == pytest.approx([0.2690e-3, 0.2945e-3])
    assert trip.codes == [16, 16]
    assert trip.saturated == []
    params = trip_parameters(params_of(ideal_blocks()), trip)
    assert params.residue * 1e3 == pytest.approx((-0.1347 + 0.5580) / 2)
    # two samples differ by d, so their sigma is d / sqrt(2) and its standard error d / 2
    assert params.residue_sigma * 1e3 == pytest.approx(0.6927 / math.sqrt(2))
    assert params.sources["residue_error_mv"] == pytest.approx(0.6927 / 2)
    assert params.offset_sigma * 1e3 == pytest.approx(0.0255 / math.sqrt(2))


# the reported figures, worked by hand

# With 20 mV steps every part below keeps code 16, so its trimmed trip point is its offset.
WIDE = 1e-6
WIDE_STEP = 2 * WIDE / GM


def margin_of_one_part(trip, noise, target=0.999):
    """Margin at which one part's eight reads are right with the target probability, by bisection."""
    low, high = 0.0, abs(trip) + 20 * noise
    for _ in range(100):
        middle = (low + high) / 2
        if phi((middle - trip) / noise) ** 4 * phi((middle + trip) / noise) ** 4 >= target:
            high = middle
        else:
            low = middle
    return high


def alike():
    """Every part trims to -2 mV, and reads with 1 mV of noise."""
    return params_of(ideal_blocks(offset=-2e-3, unit=WIDE), noise=1e-3)


def spread():
    """Trimmed trip points that are the offsets, normal with 0.5 mV sigma, and no noise."""
    return params_of(ideal_blocks(unit=WIDE), offset_sigma=0.5e-3)


def test_summary_of_parts_that_are_alike():
    params = alike()
    figures = summary(params, draw_parts(params, 1000))
    assert figures["model_step_mv"] == pytest.approx(20.0)
    assert figures["trimmed_mean_mv"] == pytest.approx(-2.0)
    assert figures["trimmed_sigma_mv"] == pytest.approx(0.0, abs=1e-9)
    assert figures["trimmed_worst_mv"] == pytest.approx(2.0)
    # the magnitude's quantile; the signed trip points would give -2 mV
    assert figures["trimmed_p999_mv"] == pytest.approx(2.0)
    assert figures["residue_model_mean_mv"] == pytest.approx(-2.0)
    assert figures["residue_model_sigma_mv"] == pytest.approx(0.0, abs=1e-9)
    # at 3 mV one side reads at 5 sigma and the other at 1 sigma; at 6 mV at 8 and 4 sigma
    assert figures["yield_3mv"] == pytest.approx(phi(5.0) ** 4 * phi(1.0) ** 4, rel=1e-9)
    assert figures["yield_6mv"] == pytest.approx(phi(8.0) ** 4 * phi(4.0) ** 4, rel=1e-9)
    margin = margin_of_one_part(-2.0, 1.0)
    assert margin == pytest.approx(5.48, abs=0.01)
    assert figures["margin_999_mv"] == pytest.approx(margin, rel=1e-6)
    # no sigma to bound
    assert figures["margin_999_upper_mv"] == pytest.approx(margin, rel=1e-6)
    assert figures["sigma_upper_factor"] == pytest.approx(1.4606, rel=1e-3)
    assert "untrimmed_sigma_mv" not in figures


def test_summary_of_normal_offsets():
    params = spread()
    parts = draw_parts(params, model.SEEDS)
    assert set(parts.codes) == {MID_CODE}
    figures = summary(params, parts)
    assert figures["trimmed_mean_mv"] == pytest.approx(0.0, abs=0.01)
    assert figures["trimmed_sigma_mv"] == pytest.approx(0.5, rel=0.01)
    # 99.9 % of the magnitudes lie within 3.29 sigma, of the signed values within 3.09 sigma
    assert figures["trimmed_p999_mv"] == pytest.approx(3.2905 * 0.5, rel=0.02)
    assert 4.0 * 0.5 < figures["trimmed_worst_mv"] < 6.0 * 0.5
    assert figures["margin_999_mv"] == pytest.approx(3.2905 * 0.5, rel=0.02)
    # the bound draws the same normals with the offset sigma 1.4606 times larger
    assert figures["margin_999_upper_mv"] == pytest.approx(1.4606 * figures["margin_999_mv"], rel=1e-3)
    assert figures["residue_model_mean_mv"] == pytest.approx(0.0, abs=0.01)
    assert figures["residue_model_sigma_mv"] == pytest.approx(0.5, rel=0.01)


def held_logs():
    """Held trips with mean 0 and sigma sqrt(2.5) mV; sample 5 ran out of codes at 0."""
    logs = {
        number: trip_log(untrimmed, trimmed, 0.1)
        for number, (untrimmed, trimmed) in enumerate([(1.0, 0.4), (-1.0, 0.0), (2.0, 0.6), (-2.0, 0.2)], 1)
    }
    logs[5] = trip_log(0.0, 14.0, 0.0, code=0)
    return logs


def test_summary_of_the_held_code():
    params = trip_parameters(spread(), trip_from_logs(held_logs(), "run", "typ"))
    parts = draw_parts(params, model.SEEDS)
    figures = summary(params, parts)
    sigma = math.sqrt(2.5)
    assert figures["untrimmed_sigma_mv"] == pytest.approx(sigma, rel=0.01)
    assert figures["untrimmed_margin_999_mv"] == pytest.approx(3.2905 * sigma, rel=0.02)
    # five samples, so the bound is sqrt(4 / 0.48442) times the sigma
    factor = math.sqrt(4 / 0.48442)
    assert sigma_upper_factor(5) == pytest.approx(factor, rel=1e-4)
    assert figures["untrimmed_margin_999_upper_mv"] == pytest.approx(factor * figures["untrimmed_margin_999_mv"], rel=1e-3)
    # with code 16 kept, the rounding is the offset itself, 1.58 mV sigma, beyond the residue's 0.258 mV
    assert figures["residue_spread_mv"] == 0.0


def test_residue_mean_comes_with_its_standard_error():
    trip = trip_from_logs(held_logs(), "run", "typ")
    sources = trip_parameters(spread(), trip).sources
    # residues 0.3, -0.1, 0.5 and 0.1 mV; sample 5's 14 mV is left out
    assert sources["residue_mean_mv"] == pytest.approx(0.2)
    assert sources["residue_sigma_mv"] == pytest.approx(math.sqrt(0.2 / 3))
    assert sources["residue_error_mv"] == pytest.approx(math.sqrt(0.2 / 3) / 2)
    assert sources["trip_samples"] == 5
    assert sources["trip_saturated"] == 1
    assert sources["untrimmed_mean_mv"] == pytest.approx(0.0)


def figures_section(text):
    """The report's figures, from its heading to the blank line after them."""
    lines = text.splitlines()
    start = lines.index("figures") + 1
    end = lines.index("", start)
    return parse("\n".join(lines[start:end]))


def report_of(params, seeds):
    parts = draw_parts(params, seeds)
    return model.report("typ", params, yield_table(params, parts), summary(params, parts), seeds, 12.5, 0.5)


def test_report_prints_the_figures_of_parts_that_are_alike():
    text = report_of(alike(), 1000)
    printed = figures_section(text)
    expected = {
        "model_step_mv": 20.0,
        "trimmed_mean_mv": -2.0,
        "trimmed_worst_mv": 2.0,
        "trimmed_p999_mv": 2.0,
        "residue_model_mean_mv": -2.0,
        "yield_3mv": phi(5.0) ** 4 * phi(1.0) ** 4,
        "yield_6mv": phi(8.0) ** 4 * phi(4.0) ** 4,
        "margin_999_mv": margin_of_one_part(-2.0, 1.0),
        "margin_999_upper_mv": margin_of_one_part(-2.0, 1.0),
    }
    for name, value in expected.items():
        assert printed[name] == pytest.approx(value, rel=1e-5), name
    assert abs(printed["trimmed_sigma_mv"]) < 1e-9

    # the yield table, margin and yield after calibration
    rows = {}
    for line in text.splitlines()[3:19]:
        margin, trimmed = line.split()
        rows[float(margin)] = float(trimmed)
    assert sorted(rows) == [x / 2 for x in range(1, 17)]
    for margin, trimmed in rows.items():
        assert trimmed == pytest.approx(phi(margin + 2) ** 4 * phi(margin - 2) ** 4, abs=1e-6), margin
    assert text.splitlines()[0] == "etfuse read yield at typ, model from block runs, 1000 seeds"


def test_report_prints_the_held_code_and_the_residue():
    params = trip_parameters(spread(), trip_from_logs(held_logs(), "run", "typ"))
    text = report_of(params, 20000)
    printed = figures_section(text)
    assert printed["untrimmed_sigma_mv"] == pytest.approx(math.sqrt(2.5), rel=0.02)
    assert printed["untrimmed_margin_999_upper_mv"] == pytest.approx(
        math.sqrt(4 / 0.48442) * printed["untrimmed_margin_999_mv"], rel=1e-3
    )
    lines = {line[:46].strip(): line[46:].split()[0] for line in text.splitlines() if line.startswith("  ") and "(mV)" in line}
    assert float(lines["residue mean, reads against calibration (mV)"]) == pytest.approx(0.2, rel=1e-3)
    assert float(lines["residue mean, standard error (mV)"]) == pytest.approx(math.sqrt(0.2 / 3) / 2, rel=1e-3)
    assert float(lines["residue sigma (mV)"]) == pytest.approx(math.sqrt(0.2 / 3), rel=1e-3)
    assert float(lines["untrimmed offset sigma (mV)"]) == pytest.approx(math.sqrt(2.5), rel=1e-3)
    assert "  trip samples left out of the residue (cal_err 1): 1 of 5 (sample 5)" in text.splitlines()
    # each row carries the held yield of normal offsets with no noise, 2 Phi(m / sigma) - 1
    for line in text.splitlines()[3:19]:
        margin, _, held = (float(word) for word in line.split())
        assert held == pytest.approx(2 * phi(margin / math.sqrt(2.5)) - 1, abs=0.01), margin


def bench_log(params, sources):
    """What the model bench prints, as the command line reads it back."""
    figures = dict(sources, cpu_blocks_s=12.5)
    for code in range(CODES):
        figures[f"trip_code{code}_mv"] = params.trips[code] * 1e3
        figures[f"calibration_trip_code{code}_mv"] = params.calibration_trips[code] * 1e3
    return format_figures(figures, ".9g") + "\n"


def fake_signoff(monkeypatch, text):
    """Stands in for `signoff sim`, writing the bench log where the corner of its command puts it."""
    commands = []

    def run(command, **_):
        commands.append(command)
        if command[0] == "signoff":
            corner = command[command.index("--corner") + 1]
            # signoff names a run with --at after its point, as in typ_draws_100.0
            if "--at" in command:
                name, value = command[command.index("--at") + 1].split("=")
                corner = f"{corner}_{name}_{float(value)}"
            folder = Path(command[command.index("--out") + 1]) / "spec" / "model" / corner
            folder.mkdir(parents=True)
            (folder / "command.log").write_text(text)
        return model.subprocess.CompletedProcess(command, 0, "", "")

    monkeypatch.setattr(model.subprocess, "run", run)
    return commands


@pytest.mark.parametrize("name, corner", [("ss", "slow_cold"), ("fast_hot", "fast_hot"), ("tt", "typ")])
def test_block_runs_are_made_at_the_corner_asked_for(name, corner, tmp_path, monkeypatch, capsys):
    params = alike()
    sources = {name: 0.0 for name in model.SOURCES}
    sources.update(offset_sigma_mv=0.0, calibration_mean_mv=0.0, calibration_sigma_mv=0.0, noise_uv=1000.0)
    sources["mismatch_draws"] = 20
    commands = fake_signoff(monkeypatch, bench_log(params, sources))
    assert model.main(["--corner", name, "--seeds", "1000", "--out", str(tmp_path)]) == 0
    command = [words for words in commands if words[0] == "signoff"]
    assert command == [["signoff", "sim", "signoff/etfuse.toml", "model", "--corner", corner, "--out", str(tmp_path)]]
    text = capsys.readouterr().out
    assert text.splitlines()[0] == f"etfuse read yield at {corner}, model from block runs, 1000 seeds"
    assert f"{tmp_path}/spec/model/{corner}, blocks.sp" in text
    printed = figures_section(text)
    assert printed["yield_6mv"] == pytest.approx(phi(8.0) ** 4 * phi(4.0) ** 4, rel=1e-5)
    assert printed["margin_999_mv"] == pytest.approx(margin_of_one_part(-2.0, 1.0), rel=1e-5)


def test_failed_block_runs_fail(tmp_path, monkeypatch, capsys):
    def run(command, **_):
        failed = int(command[0] == "signoff")
        return model.subprocess.CompletedProcess(command, failed, "", "stopped")

    monkeypatch.setattr(model.subprocess, "run", run)
    assert model.main(["--corner", "ss", "--out", str(tmp_path)]) == 1
    assert "the block runs at slow_cold failed" in capsys.readouterr().err


# the residue's spread

@pytest.mark.parametrize(
    "unit, calibration_sigma, residue_sigma, spread",
    [
        # inputs spread over many 1 mV codes round uniformly, by step / sqrt(12)
        (50e-9, 3e-3, 0.5e-3, math.sqrt(0.5**2 - 1 / 12) * 1e-3),
        (50e-9, 3e-3, 0.2e-3, 0.0),
        # every input within one 20 mV code keeps code 16, so the rounding is the input itself
        (WIDE, 0.1e-3, 0.3e-3, math.sqrt(0.3**2 - 0.1**2) * 1e-3),
    ],
)
def test_residue_spread_is_what_the_rounding_leaves(unit, calibration_sigma, residue_sigma, spread):
    params = params_of(ideal_blocks(unit=unit), calibration_sigma=calibration_sigma, residue_sigma=residue_sigma)
    parts = draw_parts(params, model.SEEDS)
    assert parts.residue_spread == pytest.approx(spread, rel=0.01, abs=1e-12)


def test_each_part_draws_its_own_residue():
    # a 0.2 mV step reaches 3.2 mV either way, beyond every part here, and rounds by step / sqrt(12);
    # the part draws the rest, so its residue has the trip run's sigma
    blocks = ideal_blocks(unit=10e-9)
    params = params_of(blocks, offset_sigma=0.2e-3, calibration_sigma=0.2e-3, residue=0.2e-3, residue_sigma=0.4e-3)
    parts = draw_parts(params, 20000)
    assert 0 < min(parts.codes) and max(parts.codes) < 31
    residue = parts.trimmed - parts.calibration
    assert numpy.mean(residue) == pytest.approx(0.2e-3, abs=0.01e-3)
    assert numpy.std(residue) == pytest.approx(0.4e-3, rel=0.02)
    still = draw_parts(replace(params, residue_sigma=0.0), 20000)
    assert numpy.std(still.trimmed - still.calibration) == pytest.approx(params.step / math.sqrt(12), rel=0.05)


def test_residue_spread_widens_the_trimmed_margin_and_its_bound():
    # a 0.5 mV step, so that the bound's 1.2 mV sigma stays well inside the reach of 8 mV
    blocks = ideal_blocks(unit=25e-9)
    params = params_of(blocks, offset_sigma=0.2e-3, calibration_sigma=0.3e-3, residue_draws=5)
    plain = summary(params, draw_parts(params, model.SEEDS))
    wide = replace(params, residue_sigma=0.4e-3)
    figures = summary(wide, draw_parts(wide, model.SEEDS))
    # without a residue the trimmed trip is the calibration input and the rounding of a step
    assert plain["margin_999_mv"] == pytest.approx(3.2905 * math.hypot(0.3, 0.5 / math.sqrt(12)), rel=0.02)
    # with one, calibration input and residue add in quadrature to 0.5 mV sigma, rounding and all
    assert figures["margin_999_mv"] == pytest.approx(3.2905 * 0.5, rel=0.02)
    bound = math.hypot(0.3 * sigma_upper_factor(20), 0.4 * sigma_upper_factor(5))
    assert figures["margin_999_upper_mv"] == pytest.approx(3.2905 * bound, rel=0.02)


def test_upper_bounds_the_residue_by_its_own_samples():
    params = params_of(ideal_blocks(), residue_sigma=0.4e-3, residue_draws=5)
    assert upper(params).residue_sigma == pytest.approx(0.4e-3 * sigma_upper_factor(5))
    assert upper(params_of(ideal_blocks())).residue_sigma == 0.0


def test_margin_of_many_parts_holds_from_one_generator_seed_to_the_next():
    # the model bench's parameters at typ; 2000 parts moved the margin by about 0.3 mV between seeds
    params, _ = parameters_from_log((CASES / "model_bench.log").read_text())
    margins = [margin_at(draw_parts(params, model.SEEDS, rng_seed=seed).trimmed, params.noise) for seed in (1, 2, 3)]
    assert model.SEEDS >= 200000
    assert max(margins) - min(margins) < 0.03e-3


def test_residue_figures_leave_out_parts_that_run_out_of_codes():
    # offsets of 20 mV sigma against a reach of about 31 mV: some 12 % of parts end on code 0 or 31,
    # and the rest round evenly over 2 mV steps, by step / sqrt(12)
    params = params_of(ideal_blocks(), offset_sigma=20e-3)
    parts = draw_parts(params, 20000)
    saturated = numpy.mean(~model.in_reach(parts.codes))
    assert saturated == pytest.approx(2 * (1 - phi(31 / 20)), abs=0.02)
    figures = summary(params, parts)
    assert figures["residue_model_mean_mv"] == pytest.approx(0.0, abs=0.03)
    assert figures["residue_model_sigma_mv"] == pytest.approx(2 / math.sqrt(12), rel=0.03)


def test_summary_of_parts_that_all_run_out_of_codes_fails():
    params = params_of(ideal_blocks(offset=50e-3))
    with pytest.raises(ModelError, match="every part runs out of codes"):
        summary(params, draw_parts(params, 10))


def test_mismatch_seeds_default_and_draws(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DRAWS", raising=False)
    assert model.mismatch_seeds() == model.MISMATCH_SEEDS
    monkeypatch.setenv("SIGNOFF_DRAWS", "100.0")
    seeds = model.mismatch_seeds()
    assert len(seeds) == 100 and seeds[0] == model.MISMATCH_SEEDS[0] and seeds[:20] == model.MISMATCH_SEEDS


@pytest.mark.parametrize("text", ["1", "0", "many"])
def test_mismatch_seeds_refuses_bad_draws(monkeypatch, text):
    monkeypatch.setenv("SIGNOFF_DRAWS", text)
    with pytest.raises(model.ModelError):
        model.mismatch_seeds()


def test_draws_below_two_fail(capsys):
    assert model.main(["--corner", "tt", "--draws", "1"]) == 1
    assert "--draws must be at least 2" in capsys.readouterr().err


def test_draws_reach_the_block_runs(tmp_path, monkeypatch, capsys):
    params = alike()
    sources = {name: 0.0 for name in model.SOURCES}
    sources.update(offset_sigma_mv=0.0, calibration_mean_mv=0.0, calibration_sigma_mv=0.0, noise_uv=1000.0)
    sources["mismatch_draws"] = 100
    commands = fake_signoff(monkeypatch, bench_log(params, sources))
    assert model.main(["--corner", "tt", "--seeds", "1000", "--draws", "100", "--out", str(tmp_path)]) == 0
    command = [words for words in commands if words[0] == "signoff"]
    assert command == [["signoff", "sim", "signoff/etfuse.toml", "model", "--corner", "typ", "--out", str(tmp_path),
                        "--at", "draws=100"]]
    assert f"{tmp_path}/spec/model/typ_draws_100.0, blocks.sp" in capsys.readouterr().out
