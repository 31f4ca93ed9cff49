import pytest

from abelo import kit
from abelo.kit import SizingError


def test_load_resistor_against_hand_calculation():
    # body 2000 Ohm/sq over (1.41 - 0.056) um, heads 188.2 / 2.764 Ohm each
    hand = 2000 * (2.99 - 0.0592) / 1.354 + 2 * 188.2 / 2.764
    assert kit.xhigh_po_ohms(1.41, 2.99) == pytest.approx(hand, rel=1e-6)
    assert kit.xhigh_po_length(1.41, hand) == pytest.approx(2.99)


def test_end_capacitance_against_hand_calculation():
    # half of 0.106 fF/um2 over (1.41 - 0.056) um by (2.99 + 2.08) um
    assert kit.xhigh_po_end_capacitance(1.41, 2.99) == pytest.approx(0.5 * 0.106e-15 * 1.354 * 5.07, rel=1e-6)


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


def test_resistance_below_the_heads_fails():
    with pytest.raises(SizingError, match="heads"):
        kit.xhigh_po_length(1.41, 100)
