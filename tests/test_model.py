import math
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
    ModelError,
    Parameters,
    blocks_from_figures,
    draw_parts,
    margin_at,
    mismatch_from_figures,
    mismatch_header,
    parameters_from_log,
    read_yield,
    resolve_corner,
)
from etfuse.spice import SpiceError, check_log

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


def params_of(blocks, offset_sigma=0.0, calibration_sigma=0.0, noise=0.0, calibration_mean=0.0):
    return Parameters(
        draws=20,
        trips=blocks.trips(),
        calibration_trips=blocks.trips(rounding=True),
        offset_sigma=offset_sigma,
        calibration_mean=calibration_mean,
        calibration_sigma=calibration_sigma,
        noise=noise,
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


@pytest.mark.parametrize("name", ["blocks_garbled.log", "blocks_missing.log"])
def test_broken_block_log_fails(name):
    with pytest.raises(SpiceError):
        check_log((CASES / name).read_bytes(), 0, BLOCK_FIGURES)


def test_real_block_log_gives_the_step():
    figures = check_log((CASES / "blocks_typ.log").read_bytes(), 0, BLOCK_FIGURES)
    blocks = blocks_from_figures(figures)
    assert blocks.step * 1e3 == pytest.approx(1.377, abs=0.002)
    assert blocks.gm * 1e6 == pytest.approx(286.9, abs=0.2)
    assert blocks.unit_current * 1e9 == pytest.approx(197.6, abs=0.2)
    assert 20 * math.log10(blocks.gain) == pytest.approx(31.34, abs=0.02)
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
