import math

import pytest

from abelo import firstcut, kit
from abelo.kit import SizingError


def test_operating_point_against_hand_calculation():
    sizes = firstcut.size(500e6)
    predicted = sizes["predicted"]

    # 0.4 V over 2.4 kOhm, and f = 1.34 tan(pi/8) / (2 pi 2.4 kOhm 40 fF)
    assert predicted["tail_a"] == pytest.approx(166.7e-6, rel=0.002)
    assert predicted["fmax_hz"] == pytest.approx(920e6, rel=0.002)
    assert predicted["gm_r"] == pytest.approx(2.0, rel=0.01)
    assert predicted["stage_delay_s"] == pytest.approx(125e-12)
    assert predicted["ring_current_a"] == pytest.approx(1.333e-3, rel=0.002)


def test_load_resistor_against_hand_calculation():
    # body 2000 Ohm/sq over (1.41 - 0.056) um, heads 188.2 / 2.764 Ohm each
    load = firstcut.size(500e6)["stage"]["load"]
    hand = 2000 * (load["l"] - 0.0592) / 1.354 + 2 * 188.2 / 2.764
    assert kit.xhigh_po_ohms(load["w"], load["l"]) == pytest.approx(hand, rel=1e-6)
    assert 2350 < hand < 2450
    assert load["w"] * load["l"] >= 1.8 and load["l"] / 2 >= 0.5


def test_pair_width_against_hand_calculation():
    pair = firstcut.size(500e6)["stage"]["pair"]
    # half of 166.7 uA at 26 uA/um is 3.21 um, in two fingers
    assert pair["w_finger"] * pair["fingers"] == pytest.approx(3.21, abs=0.02)


def test_resistor_area_just_below_the_budget_fails():
    with pytest.raises(SizingError, match="matching budget"):
        kit.check_load(1.0, 1.79)


def test_resistor_area_at_the_budget_passes():
    kit.check_load(1.0, 1.8)


def test_half_length_just_below_the_rule_fails():
    with pytest.raises(SizingError, match="half length"):
        kit.check_load(5.73, 0.98)


def test_half_length_at_the_rule_passes():
    kit.check_load(5.73, 1.0)


def test_frequency_out_of_reach_fails():
    with pytest.raises(SizingError, match="below"):
        firstcut.size(2e9)


@pytest.mark.parametrize("freq", [0, -5e8, None])
def test_bad_frequency_fails(freq):
    with pytest.raises(SizingError):
        firstcut.size(freq)


def test_frequency_law():
    assert firstcut.frequency(2400, 40e-15) == pytest.approx(1.34 * math.tan(math.pi / 8) / (2 * math.pi * 2400 * 40e-15))
