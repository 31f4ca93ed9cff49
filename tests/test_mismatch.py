import copy
import json
import math
import os
import re
from pathlib import Path

import numpy as np
import pytest

from abelo import gmid, kit, mc, mismatch, stage
from abelo.kit import SizingError

from conftest import SLICE

STAGES = mismatch.STAGES


def kit_text(name):
    """A model file of the kit. A missing kit fails, because the coefficients can't be held against it."""
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    path = Path(root) / "sky130A/libs.tech/combined/continuous" / name
    assert path.is_file(), f"no {path}"
    return path.read_text()


def subckt(text, name):
    found = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends\s+{name}\b", text, re.M | re.S)
    assert found, f"no subckt {name}"
    return found.group(0)


def global_param(name):
    found = re.search(rf"^\+\s*{name}\s*=\s*([-+0-9.eE]+)", kit_text("models_global.spice"), re.M)
    assert found, f"no {name} in models_global.spice"
    return float(found.group(1))


@pytest.fixture(scope="module")
def tables():
    return gmid.Tables(SLICE)


@pytest.fixture(scope="module")
def curve(tables):
    table = tables.get(stage.DEVICE, "tt", 27)
    sizes = stage.size(tables, stage.Target(swing_v=0.4, delay_s=125e-12, load_f=30e-15))
    inputs, share, _, _ = stage.steering(table, sizes.target, sizes, sizes.point)
    return inputs, share, sizes.kappa


def batch(share, count):
    return (np.tile(share, (count, STAGES, 1)), np.ones((count, 2, STAGES)), np.ones((count, 2, STAGES)),
            np.ones((count, STAGES)), np.zeros((count, STAGES)))


@pytest.fixture(scope="module")
def rings(curve):
    """Nominal, every stage's loads +1 percent, stage 0's loads +1 and -1 percent, stage 3's loads +1
    percent, stage 0's p load +1 and n load -1 percent and the reverse, and an offset of 1 percent of
    the swing at stage 0 either way."""
    inputs, share, _ = curve
    curves, load, capacitance, current, offset = batch(share, 9)
    load[1] *= 1.01
    load[2, :, 0] *= 1.01
    load[3, :, 0] *= 0.99
    load[4, :, 3] *= 1.01
    load[5, 0, 0], load[5, 1, 0] = 1.01, 0.99
    load[6, 0, 0], load[6, 1, 0] = 0.99, 1.01
    offset[7, 0], offset[8, 0] = 0.01, -0.01
    return mismatch.two_sided_ring(inputs, curves, load, capacitance, current, offset)


@pytest.fixture(scope="module")
def block(block_sizes):
    return block_sizes["mismatch"]


# KIT COEFFICIENTS

def test_global_coefficients_match_the_kit():
    assert global_param("sw_mm_sky130_fd_pr__res_xhigh_po") == kit.XHIGH_PO_MISMATCH
    assert global_param("sw_mm_sky130_fd_pr__res_generic_po_head") == kit.POLY_HEAD_MISMATCH
    assert global_param("sw_mm_vth0_sky130_fd_pr__nfet_01v8") == kit.NFET_VTH_MISMATCH_V
    assert global_param("sw_mm_cmim") == kit.MIM_MISMATCH


def test_resistor_divides_body_by_area_and_heads_by_width():
    body = subckt(kit_text("models_resistors.spice"), "sky130_fd_pr__res_xhigh_po")
    assert re.search(r"rbody = \{rbody0\*\(1\+sw_mm_sky130_fd_pr__res_xhigh_po\*[^}]*AGAUSS\(0,1\.0,1\)/sqrt\(w\*l\*mult\)\)\}", body)
    assert re.search(r"rhead = \{rhead0\*[^}]*sw_mm_sky130_fd_pr__res_generic_po_head\*[^}]*AGAUSS\(0,1\.0,1\)/sqrt\(w\*mult\)\)\}", body)
    # one rhead parameter serves both heads, so they share one draw
    assert len(re.findall(r"^rend\d .* r = \{rhead\}", body, re.M)) == 2


def test_nfet_threshold_and_its_geometry_factors_match_the_kit():
    body = subckt(kit_text("models_fet.spice"), "sky130_fd_pr__nfet_01v8")
    assert "sw_mm_vth0_sky130_fd_pr__nfet_01v8*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)" in body
    found = re.search(r"delvto = \{swx_vth\*\(([\d.]+)\*(\d+)/l\+([\d.]+)\)\*\(([\d.]+)\*(\d+)/w\+([\d.]+)\)"
                      r"\*\(([\d.]+)\*(\d+)/\(w\*l\)\+([\d.]+)\)\}", body)
    assert found, "no delvto of the expected form"
    numbers = [float(value) for value in found.groups()]
    read = [value for k in range(3) for value in (numbers[3 * k] * numbers[3 * k + 1], numbers[3 * k + 2])]
    assert read == pytest.approx([value for pair in kit.NFET_VTH_GEOMETRY for value in pair])


def test_mim_divides_by_the_grown_area():
    body = subckt(kit_text("models_capacitors.spice"), "sky130_fd_pr__cap_mim_m3_1")
    assert re.search(r"wc = \{w\+sw_cap_mim_dw\*1e6\}", body) and re.search(r"lc = \{l\+sw_cap_mim_dw\*1e6\}", body)
    assert "AGAUSS(0,1.0,1)*sw_mm_cmim/sqrt(wc*lc*mult)" in body


def test_device_sigmas_against_hand_calculation():
    # 1246 Ohm of body at 4.64 / sqrt(2.85 x 1.8) percent and 89.5 Ohm of heads at 6.3 / sqrt(2.85) percent
    body, heads = 2000 * (1.8 - 0.0592) / 2.794, 2 * 188.2 / 4.204
    hand = math.hypot(body * 0.0464 / math.sqrt(5.13), heads * 0.063 / math.sqrt(2.85)) / (body + heads)
    assert kit.xhigh_po_mismatch(2.85, 1.8) == pytest.approx(hand, rel=1e-4)
    # 3.356 mV / sqrt(0.3) times 1.4267 x 1.0875 x 1.1857
    geometry = (0.064 / 0.15 + 0.992) * (0.245 / 2 + 0.965) * (0.056 / 0.3 + 0.999)
    assert kit.nfet_vth_mismatch(2.0, 0.15) == pytest.approx(3.356e-3 / math.sqrt(0.3) * geometry, rel=1e-9)
    assert kit.mim_mismatch(2.0, 2.0) == pytest.approx(4.7e-3 / 2.15, rel=1e-9)


@pytest.mark.parametrize("call", [lambda: kit.nfet_vth_mismatch(0.0, 0.15), lambda: kit.mim_mismatch(2.0, 0.0),
                                  lambda: kit.xhigh_po_mismatch(2.85, 0.05)])
def test_device_without_area_fails(call):
    with pytest.raises(SizingError):
        call()


# STEP AND CODE SIGMAS

def unit_pattern(sensitivity, sigma):
    """Delay changes of a ring of equal stages whose delays sum to half a period, when stage 0's delay
    grows by sensitivity x sigma and the period absorbs it."""
    return 22.5 * sensitivity * sigma * (np.eye(STAGES)[0] - 1 / STAGES)


def test_step_sigma_against_hand_calculation():
    sigma = 0.02
    step = mismatch.step_sigmas({"load": unit_pattern(1.0, sigma)})["load"]
    assert step == pytest.approx(22.5 * sigma * math.sqrt(7 / 8), rel=0.05)


def test_code_sigmas_against_hand_calculation():
    sigma = 0.02
    found = mismatch.code_sigmas(mismatch.code_matrix({"load": unit_pattern(1.0, sigma)}))
    hand = [22.5 * sigma * math.sqrt(code * (8 - code) / 8) for code in range(1, 8)]
    assert found[:7] == pytest.approx(hand, rel=0.05)
    assert found[7] == 0.0
    assert list(found[8:]) == list(found[:7])


def test_sources_add_in_quadrature():
    first, second = unit_pattern(1.0, 0.02), unit_pattern(0.5, 0.01)
    matrix = mismatch.code_matrix({"a": first, "b": second})
    alone = [mismatch.code_sigmas(mismatch.code_matrix({"a": pattern})) for pattern in (first, second)]
    assert mismatch.code_sigmas(matrix) == pytest.approx(np.hypot(*alone))


def test_pattern_of_the_wrong_length_fails():
    with pytest.raises(SizingError, match="8 delays"):
        mismatch.code_matrix({"load": np.zeros(7)})


# NORMALISED TWO-SIDED RING

def test_nominal_ring_matches_the_one_sided_ring(curve, rings):
    _, _, kappa = curve
    delays, halves = rings
    assert halves[0] / STAGES == pytest.approx(kappa, rel=2e-3)
    assert delays[0] == pytest.approx(np.full(STAGES, 22.5), abs=0.002)


def test_scaling_every_load_keeps_the_steps(rings):
    delays, _ = rings
    assert delays[1] == pytest.approx(delays[0], abs=0.002)


def test_one_load_moves_its_own_step_and_the_period_absorbs_it(rings):
    delays, halves = rings
    change = delays[2] - delays[0]
    assert 0.10 < change[0] < 0.25                 # degrees for 1 percent, near 22.5 x 0.01 x 7/8
    assert np.all(change[2:] < 0)
    assert abs(change.sum()) < 0.002
    # eight stages each 1 percent up move the period eight times as far as one does
    assert halves[2] - halves[0] == pytest.approx((halves[1] - halves[0]) / STAGES, rel=0.05)


def test_one_load_is_odd_in_its_change(rings):
    delays, _ = rings
    assert delays[3] - delays[0] == pytest.approx(-(delays[2] - delays[0]), abs=0.003)


def test_rotation_moves_the_pattern_with_the_stage(rings):
    delays, _ = rings
    assert delays[4] - delays[0] == pytest.approx(np.roll(delays[2] - delays[0], 3), abs=0.002)


@pytest.mark.parametrize("rows", [(5, 6), (7, 8)], ids=["load_sides", "pair"])
def test_side_difference_has_no_first_order_step_change(rings, rows):
    delays, _ = rings
    common = abs(delays[2, 0] - delays[0, 0])
    first = (delays[rows[0]] - delays[rows[1]]) / 2
    assert np.max(np.abs(first)) < 0.01 * common


def test_linear_steps_take_each_stage_by_rotation():
    pattern = np.arange(STAGES, dtype=float)
    draws = np.zeros((STAGES, 1, STAGES))
    for at in range(STAGES):
        draws[at, 0, at] = 1.0
    # a source at stage m moves the crossed step (delay 0) by pattern[-m]
    assert list(mismatch.linear_steps({"load": pattern}, draws, names=("load",))) == [0, 7, 6, 5, 4, 3, 2, 1]


def test_drawn_rings_follow_the_first_order(tables, block_sizes, block):
    found = mismatch.check(tables, block_sizes, block, 16)
    assert found["sigma_deg"] == pytest.approx(found["predicted_deg"], rel=0.1)
    assert found["left_rms_deg"] < 0.1 * found["predicted_deg"]


def test_ragged_input_grid_fails(curve):
    inputs, share, _ = curve
    ragged = inputs.copy()
    ragged[5] += 0.01
    with pytest.raises(SizingError, match="uniform"):
        mismatch.two_sided_ring(ragged, *batch(share, 1))


def test_ring_without_gain_fails(curve):
    inputs, share, _ = curve
    with pytest.raises(SizingError, match="two-sided ring 0"):
        mismatch.two_sided_ring(inputs, *batch(0.3 * share, 1))


# WORST CODE AND YIELD

@pytest.mark.parametrize("errors", [[0.3, -1.2, 0.5], [0.5, -1.2, 0.3], [-1.2, 0.5, 0.3]])
def test_worst_code_in_any_order(errors):
    assert mismatch.worst_code(errors) == 1.2


def test_worst_code_of_each_part():
    assert list(mismatch.worst_code([[0.1, -0.4], [0.7, 0.2]])) == [0.4, 0.7]


def test_no_codes_fail():
    with pytest.raises(SizingError, match="no code errors"):
        mismatch.worst_code(np.zeros((3, 0)))


# One code of sigma s: the yield is P(|z| <= 1.5 / s), which is exactly 99 percent at s = 1.5 / 2.5758.
@pytest.mark.parametrize("scale, holds", [(0.97, True), (1.03, False)])
def test_yield_just_inside_and_just_past_the_target(scale, holds):
    sigma = 1.5 / 2.5758 * scale
    found = mismatch.part_yield(mismatch.worst_errors(np.array([[sigma]])))
    assert mismatch.meets(found) == holds
    assert found == pytest.approx(math.erf(1.5 / sigma / math.sqrt(2)), abs=0.001)


def test_yield_at_the_target_meets_it():
    assert mismatch.meets(0.99) and not mismatch.meets(0.9899)


def test_draw_is_fixed_by_its_seed():
    matrix = np.array([[0.3, 0.2], [0.1, -0.4]])
    assert np.array_equal(mismatch.worst_errors(matrix, 1000), mismatch.worst_errors(matrix, 1000))


# TRIM CODE

def test_code_frequencies_take_the_period_as_linear_in_the_code():
    # 1/f runs from 1 ns at code 0 to 2.5 ns at code 15, so codes 6 and 7 give 625.0 and 588.2 MHz
    frequencies = mismatch.code_frequencies(1e9, 0.4e9, 16)
    assert frequencies[6:8] == pytest.approx([1e9 / 1.6, 1e9 / 1.7])
    assert frequencies[0] == pytest.approx(1e9) and frequencies[15] == pytest.approx(0.4e9)


def test_frequency_outside_the_trim_range_is_refused(tables, block_sizes):
    with pytest.raises(SizingError, match="outside the trim range .* MHz at tt, 27 C, 1.8 V"):
        mismatch.predict(tables, block_sizes, freq_hz=2e9, samples=10)


def test_units_on_follow_the_code():
    assert mismatch.units_on(6, (1, 2, 4, 8)) == 6
    assert mismatch.units_on(15, (1, 2, 4, 8)) == 15


# THE BLOCK IN THE SIZES

def test_block_holds_what_the_bench_is_held_to(block):
    assert 0 <= block["code"] <= 15
    assert set(block["sources"]) == set(mismatch.SOURCES)
    assert sum(item["share"] for item in block["sources"].values()) == pytest.approx(1.0)
    assert block["step_sigma_deg"] == pytest.approx(math.hypot(*(item["step_sigma_deg"] for item in block["sources"].values())))
    sigmas = [block["code_sigma_deg"][str(code)] for code in range(1, 16)]
    assert sigmas[0] == pytest.approx(block["step_sigma_deg"])
    assert block["worst_code_sigma"]["sigma_deg"] == max(sigmas)
    assert block["worst_code_error"]["median_deg"] < block["worst_code_error"]["p90_deg"]
    assert 0 <= block["yield"] <= 1 and block["yield_target"] == 0.99 and block["yield_limit_deg"] == 1.5


def test_block_takes_the_common_sources_at_first_order_only(block):
    sources = block["sources"]
    own = abs(sources["load"]["delay_deg_per_unit"][0])
    for name in ("load_sides", "pair"):
        assert max(abs(value) for value in sources[name]["delay_deg_per_unit"]) < 0.01 * own
    assert sources["load"]["share"] > 0.5


def test_summary_names_the_figures_and_the_target(block):
    line = mismatch.summary(block)
    assert "step sigma" in line and "worst code sigma" in line and "99 percent" in line
    assert ("meets" in line) == (block["yield"] >= 0.99)


# AGAINST THE BENCH
# runs/ring_mc.samples.csv holds the 40 samples of the step_sigma row on the extracted ring, as the
# ring_mc bench read them in the signoff run that its first line names. A sigma of 40 samples is
# known to about 11 percent, so a bound of 30 percent still catches a model off by a factor of 2.

SAMPLES = Path(__file__).resolve().parents[1] / "runs" / "ring_mc.samples.csv"


@pytest.fixture(scope="module")
def measured():
    return mc.recorded(SAMPLES)


def test_step_sigma_against_the_40_samples(block, measured):
    assert len(measured["step_deg"]) == 40
    found = mc.statistics(measured["step_deg"], 22.5)["sigma"]
    assert 0.7 < block["step_sigma_deg"] / found < 1.3


def test_worst_code_error_against_the_40_samples(block, measured):
    found = float(np.median(measured["code_err_deg"]))
    assert 0.7 < block["worst_code_error"]["median_deg"] / found < 1.3
    assert max(measured["code_err_deg"]) < mismatch.CODE_LIMIT_DEG - mismatch.SELECTOR_RESIDUAL_DEG


def test_bound_catches_a_model_off_by_a_factor_of_two(block, measured):
    found = mc.statistics(measured["step_deg"], 22.5)["sigma"]
    for factor in (0.5, 2.0):
        assert not 0.7 < factor * block["step_sigma_deg"] / found < 1.3


# SIZES INPUT

def test_missing_sizes_file_fails(tmp_path, capsys):
    with pytest.raises(SizingError, match="No such file"):
        mismatch.load(tmp_path / "lo_core.json")
    assert mismatch.main([str(tmp_path / "lo_core.json"), "--tables", str(SLICE)]) == 1
    assert "lo_core.json" in capsys.readouterr().err


def test_garbled_sizes_file_fails(tmp_path):
    path = tmp_path / "lo_core.json"
    path.write_text('{"stage": {"load": ')
    with pytest.raises(SizingError, match=str(path)):
        mismatch.load(path)


@pytest.mark.parametrize("keys, value, message", [
    (("stage", "load", "l"), None, "stage.load.l is missing"),
    (("stage", "load", "l"), "1.8x", "stage.load.l is missing or not a number"),
    (("selector", "stage1", "gmid"), None, "selector.stage1.gmid is missing"),
    (("wiring", "fringe_fF"), ["0.9", "x"], "wiring.fringe_fF is missing or not a list"),
])
def test_missing_or_garbled_size_fails(tables, block_sizes, keys, value, message):
    sizes = copy.deepcopy(block_sizes)
    place = sizes
    for key in keys[:-1]:
        place = place[key]
    if value is None:
        del place[keys[-1]]
    else:
        place[keys[-1]] = value
    with pytest.raises(SizingError, match=re.escape(message)):
        mismatch.predict(tables, sizes)
