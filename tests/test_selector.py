import cmath
import math

import numpy as np
import pytest

from abelo import bias, gmid, mismatch, selector
from abelo.kit import SizingError
from conftest import SLICE

PERIOD = 2e-9
TT = selector.Corner("tt", "tt", "nominal", "nominal", 27.0, 1.8, 20e-15)
FF_HI = selector.Corner("ff_hi", "ff", "high", "high", 125.0, 1.98, 20e-15)


def figures(amp_mv, corner=TT, stage1_mv=380.0):
    return selector.Figures(corner, stage1_mv / 1e3, 250e-12, amp_mv / 1e3, 150e-12, 0.1, [0.0] * 16, 400e-12, 150e-12,
                            15e-15, 24e-15, 20e-6, 65e-6, 0.3e-15)


# CURRENTS

def test_stage_currents_are_tail_fingers_over_mirror_fingers_of_ibias_sel():
    sizes = {"mirror": {"fingers": 4}, "stage1": {"tail": {"fingers": 3}}, "stage2": {"tail": {"fingers": 10}}}
    first, second = selector.stage_currents(sizes, 26e-6)
    assert first == pytest.approx(19.5e-6)
    assert second == pytest.approx(65e-6)


def test_selector_current_is_eight_stage_1_pairs_and_two_sign_pairs():
    # 8 x 3 units and 2 x 10 units of 6.5 uA
    assert selector.Candidate(3, 10, 0.45, 6.5e-6).current_a == pytest.approx(286e-6)


# STEADY STATE

@pytest.mark.parametrize("tau", [100e-12, 250e-12, 400e-12])
def test_square_driven_node_peaks_at_tanh_of_a_quarter_period_over_tau(tau):
    count = 4000
    square = np.where(np.arange(count) < count // 2, 1.0, -1.0)
    node = selector.settle(square, tau, PERIOD)
    assert node.max() == pytest.approx(math.tanh(PERIOD / (4 * tau)), rel=2e-3)
    assert selector.steady_peak(tau, PERIOD) == pytest.approx(math.tanh(PERIOD / (4 * tau)))


def test_steady_state_repeats_after_one_period():
    count = 1000
    drive = np.sin(2 * np.pi * np.arange(count) / count)
    node = selector.settle(drive, 300e-12, PERIOD)
    again = selector.settle(drive, 300e-12, PERIOD)
    # one more step of the recursion from the last sample lands on the first
    decay = math.exp(-PERIOD / count / 300e-12)
    assert np.allclose(node, again)
    assert node[0] == pytest.approx(decay * node[-1] + (1 - decay) * drive[-1] + (drive[0] - drive[-1]) * (1 - (1 - decay) * 300e-12 / (PERIOD / count)), abs=1e-9)


def test_delay_of_a_shifted_copy_is_its_shift():
    count = 1000
    wave = np.sin(2 * np.pi * np.arange(count) / count)
    later = np.roll(wave, 60)
    assert selector.delay(wave, later, PERIOD) == pytest.approx(60 * PERIOD / count, rel=1e-3)


def test_a_node_that_crosses_twice_a_period_fails():
    count = 1000
    wave = np.sin(4 * np.pi * np.arange(count) / count)
    with pytest.raises(SizingError, match="crosses zero 2 times"):
        selector.delay(np.sin(2 * np.pi * np.arange(count) / count), wave, PERIOD)


# FEEDTHROUGH PULL

def hand_pull(code, omega_c, ring=1.0, wanted=1.0):
    """Every pair feeds -j omega C V_k, V_k = ring e^(-j k pi/8): the sum of the eight phasors is
    2 / (1 - e^(-j pi/8)), which lies at -7 pi/16 with a magnitude of 1 / sin(pi/16)."""
    total = ring / math.sin(math.pi / 16) * cmath.exp(-7j * math.pi / 16)
    feed = -1j * omega_c * total
    turn = cmath.exp(-1j * math.pi * (code % 8) / 8)
    return math.degrees(cmath.phase(1 + feed / (wanted * turn)))


def test_pull_of_equal_uncancelled_pairs_matches_the_eight_phasors():
    freq, cgd = 500e6, 0.5e-15
    wanted = 20e-6                      # fundamental of the selected pair's current
    ring = 0.4                          # fundamental of the ring's differential voltage
    omega_c = 2 * math.pi * freq * cgd * ring / wanted
    found = selector.pull(wanted, ring, cgd, cgd, 0.0, freq)
    for code in range(16):
        assert found[code] == pytest.approx(hand_pull(code, omega_c) - hand_pull(0, omega_c), abs=1e-9)
    assert max(abs(value) for value in found) == pytest.approx(max(abs(found[code]) for code in (3, 4, 11, 12)))


def test_neutralisers_equal_to_the_idle_cgd_leave_no_code_error():
    found = selector.pull(20e-6, 0.4, 0.3e-15, 0.5e-15, 0.5e-15, 500e6)
    assert max(abs(value) for value in found) < 1e-9


def test_pull_changes_sign_with_the_residual():
    over = selector.pull(20e-6, 0.4, 0.5e-15, 0.5e-15, 0.4e-15, 500e6)
    under = selector.pull(20e-6, 0.4, 0.5e-15, 0.5e-15, 0.6e-15, 500e6)
    # the phase is not linear in the residual, so the two differ by its square, about 0.08 deg here
    assert over == pytest.approx([-value for value in under], abs=0.1)
    assert max(abs(value) for value in over) > 0.5


# WINDOW AND LEAST CURRENT

@pytest.mark.parametrize("amp_mv, holds", [(384.1, True), (383.9, False), (417.9, True), (418.1, False)])
def test_amplitude_window_just_inside_and_just_past_each_end(amp_mv, holds):
    found = [figures(400.0), figures(amp_mv, FF_HI)]
    if holds:
        selector.check_window(found)
    else:
        with pytest.raises(SizingError, match=r"amp_mv .* at ff_hi, 125 C, 1.98 V, (below 384|above 418) mV: set by the stage"):
            selector.check_window(found)


def test_window_miss_names_the_furthest_corner_in_both_orders():
    low, lower = figures(380.0), figures(370.0, FF_HI)
    for found in ([low, lower], [lower, low]):
        assert "370.0 mV at ff_hi" in selector.window_miss(found)


def test_least_current_picked_from_unequal_candidates_in_both_orders():
    cheap, dear = selector.Candidate(3, 10, 0.45, 6.5e-6), selector.Candidate(4, 10, 0.40, 6.5e-6)
    assert selector.least_current([cheap, dear]) is cheap
    assert selector.least_current([dear, cheap]) is cheap
    with pytest.raises(SizingError):
        selector.least_current([])


def test_pull_past_its_limit_names_the_corner():
    found = [figures(400.0), figures(400.0, FF_HI)]
    found[1].pull_deg = 0.51
    with pytest.raises(SizingError, match="0.51 deg at ff_hi"):
        selector.check_pull(found)
    found[1].pull_deg = 0.49
    assert selector.check_pull(found) is found[1]


# CODES

CODE_TABLE = {
    # code: (I pair, sign_i, Q pair, sign_q)
    0: (0, 0, 4, 1), 1: (1, 0, 5, 1), 2: (2, 0, 6, 1), 3: (3, 0, 7, 1),
    4: (4, 0, 0, 0), 5: (5, 0, 1, 0), 6: (6, 0, 2, 0), 7: (7, 0, 3, 0),
    8: (0, 1, 4, 0), 9: (1, 1, 5, 0), 10: (2, 1, 6, 0), 11: (3, 1, 7, 0),
    12: (4, 1, 0, 1), 13: (5, 1, 1, 1), 14: (6, 1, 2, 1), 15: (7, 1, 3, 1),
}


@pytest.mark.parametrize("code", range(16))
def test_code_table(code):
    word = selector.select_word(code)
    pair_i, sign_i, pair_q, sign_q = CODE_TABLE[code]
    assert word["sel_i"] == [int(k == pair_i) for k in range(8)]
    assert word["sel_q"] == [int(k == pair_q) for k in range(8)]
    assert (word["sign_i"], word["sign_q"]) == (sign_i, sign_q)
    # Q leads I by 90 degrees: its ring phase, 22.5 degrees a step and 180 with the sign, is 4 steps earlier
    phase_i = 22.5 * (pair_i + 8 * sign_i)
    phase_q = 22.5 * (pair_q + 8 * sign_q)
    assert (phase_i - phase_q) % 360 == pytest.approx(90.0)


@pytest.mark.parametrize("code", [-1, 16, 2.0, None])
def test_a_code_outside_the_table_fails(code):
    with pytest.raises(SizingError):
        selector.select_word(code)


# SPECIFICATION

def test_corners_of_the_limits_carry_their_cload(tmp_path):
    found = selector.corners()
    assert [corner.name for corner in found] == ["tt", "ss_hi", "ss_lo", "ff_lo", "ff_hi"]
    assert all(corner.cload == pytest.approx(20e-15) for corner in found)
    broken = tmp_path / "limits.toml"
    broken.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.8\ntemp = 27\n')
    with pytest.raises(SizingError, match="cload"):
        selector.corners(broken)
    broken.write_text("[[corner]\n")
    with pytest.raises(SizingError):
        selector.corners(broken)
    broken.write_text('[[corner]]\nname = "ss_hi"\nprocess = "ss"\nvdd = 1.62\ntemp = -40\nres = "hgih"\ncap = "high"\n'
                      'params = {cload = 2e-14}\n')
    with pytest.raises(SizingError, match="unknown resistor or capacitor corner"):
        selector.corners(broken)


# THE SIZED BLOCK

def test_sized_selector_holds_the_window_and_the_pull_at_every_corner(block_sizes):
    found = block_sizes["predicted"]["selector"]
    low, high = selector.WINDOW_V
    assert [item["corner"] for item in found["corners"]] == ["tt", "ss_hi", "ss_lo", "ff_lo", "ff_hi"]
    assert all(1e3 * low <= item["amp_mv"] <= 1e3 * high for item in found["corners"])
    assert all(item["pull_deg"] < selector.PULL_DEG for item in found["corners"])
    shares = block_sizes["predicted"]["lo_core"]
    assert shares["total_a"] == pytest.approx(shares["ring_a"] + shares["bias_a"] + shares["selector_stage1_a"] + shares["selector_stage2_a"])


def test_a_current_below_the_least_is_refused_naming_the_figure_and_corner(block_sizes):
    tables = gmid.Tables(SLICE)
    drawn, floor = mismatch.drawn_from(block_sizes)
    points = selector.corners()
    drives = {corner.name: selector.ring_drive(tables, drawn, floor, corner) for corner in points}
    currents = {corner.name: bias.at_point(tables.get(bias.NFET, corner.process, corner.temp), tables.get(bias.PFET, corner.process, corner.temp),
                                           drawn.bias, corner.res, corner.vdd)["selector_a"] for corner in points}
    least = block_sizes["predicted"]["selector"]["current_a"]
    wiring = block_sizes["selector_wiring"]
    wire = selector.Wire(wiring["summing_fF"] * 1e-15, wiring["output_fF"] * 1e-15)
    with pytest.raises(SizingError, match=r"no selector within 0\.\d+ mA holds .*(amp_mv|pulls|short of saturation).* at (tt|ss_hi|ss_lo|ff_lo|ff_hi)"):
        selector.size(tables, drives, currents, points, block_sizes["selector"]["mirror"], wire, most_a=0.95 * least)
