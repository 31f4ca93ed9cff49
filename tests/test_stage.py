import math
from pathlib import Path

import numpy as np
import pytest

from abelo import gmid, kit, stage
from abelo.kit import SizingError

SLICE = Path(__file__).parent / "cases" / "gmid"


@pytest.fixture(scope="module")
def tables():
    return gmid.Tables(SLICE)


@pytest.fixture(scope="module")
def ring(tables):
    return stage.size(tables, stage.Target(swing_v=0.4, delay_s=125e-12, load_f=30e-15))


def point(gain, corner="tt", temp=27, vdd=1.62, source=0.5, vstar=0.3):
    return stage.Point(corner, temp, vdd, {}, {}, source, gain, vstar)


# START-UP

def test_startup_limit_is_one_over_cos_pi_over_8():
    assert stage.STARTUP_GAIN == pytest.approx(1.0824, abs=1e-4)


def test_gain_just_inside_the_startup_limit_oscillates():
    assert stage.oscillates(1.085)


def test_gain_just_past_the_startup_limit_does_not():
    assert not stage.oscillates(1.08)


def test_gain_below_the_startup_limit_is_refused_with_its_corner():
    with pytest.raises(SizingError, match=r"would not start at ss, 125 C, 1.62 V: gm R cos\(pi/8\) is 0.998"):
        stage.check_startup([point(2.0), point(1.08, "ss", 125)])


def test_gain_just_below_the_margin_is_refused_with_its_corner():
    with pytest.raises(SizingError, match="gm R is 1.490 at ff, -40 C, 1.98 V, below the design margin of 1.5"):
        stage.check_startup([point(1.49, "ff", -40, 1.98), point(2.0)])


def test_gain_just_above_the_margin_passes():
    assert stage.check_startup([point(1.51), point(2.0)]).gain == 1.51


@pytest.mark.parametrize("gains", [(1.7, 2.3), (2.3, 1.7)])
def test_least_gain_in_either_order(gains):
    points = [point(gains[0], "ss"), point(gains[1], "ff")]
    assert stage.least_gain(points).gain == 1.7


def test_no_points_fails():
    with pytest.raises(SizingError, match="no operating points"):
        stage.least_gain([])


# HEADROOM

@pytest.mark.parametrize("order", [0, 1])
def test_least_headroom_in_either_order(order):
    points = [point(2.0, "ss", -40, source=0.40, vstar=0.25), point(2.0, "ss", 125, source=0.55, vstar=0.45)]
    points = points[::-1] if order else points
    assert stage.least_headroom(points).temp == 125


def test_tail_just_out_of_saturation_is_refused():
    with pytest.raises(SizingError, match="beyond the headroom at 1.62 V: at ss, 125 C the tail has 0.449 V across it and needs 0.450 V"):
        stage.check_headroom([point(2.0, "ss", 125, source=0.449, vstar=0.45)], 0.4)


def test_tail_just_in_saturation_passes():
    assert stage.check_headroom([point(2.0, "ss", 125, source=0.451, vstar=0.45)], 0.4).source_v == 0.451


def test_swing_beyond_the_headroom_at_the_low_supply_fails(tables):
    sizes = stage.size(tables, stage.Target(swing_v=0.9, delay_s=125e-12, load_f=30e-15))
    with pytest.raises(SizingError, match="a 0.900 V swing is beyond the headroom at 1.62 V"):
        stage.check_headroom(stage.corners(tables, sizes), 0.9)


# SIZING

def test_soft_ring_runs_at_the_linear_law():
    # just above start-up the stages are nearly linear, and each turns pi/8 at tan(pi/8) = omega R C,
    # so the stage delay is pi / (8 tan(pi/8)) = 0.9481 R C
    inputs = np.linspace(-1.5, 1.5, 61)
    delay, amplitude = stage.ring_response(inputs, np.tanh(1.1 * inputs), span=400)
    assert delay == pytest.approx(0.9481, rel=1e-3)
    assert amplitude < 0.3


def test_hard_ring_runs_at_ln2():
    # A stage that switches at once charges its node from -a towards +1 with time constant R C, so it
    # crosses zero ln(1 + a) R C later, ln 2 for a full swing. a falls short of 1 by about 2 e^(-8 ln 2).
    inputs = np.linspace(-1.5, 1.5, 3001)
    delay, amplitude = stage.ring_response(inputs, np.tanh(1000 * inputs), step=0.002, span=80)
    assert amplitude == pytest.approx(1 - 2 * math.exp(-8 * math.log(2)), abs=2e-3)
    assert delay == pytest.approx(math.log(1 + amplitude), rel=1e-3)


def test_ring_step_is_converged():
    inputs = np.linspace(-1.5, 1.5, 61)
    coarse = stage.ring_response(inputs, np.tanh(2.3 * inputs))
    fine = stage.ring_response(inputs, np.tanh(2.3 * inputs), step=0.01)
    assert coarse == pytest.approx(fine, rel=1e-4)


def test_ring_just_below_startup_fails_while_it_still_swings():
    # at 1.07, below 1 / cos(pi/8), the ring dies out slowly and still crosses zero in the window
    inputs = np.linspace(-1.5, 1.5, 61)
    with pytest.raises(SizingError, match="has not settled"):
        stage.ring_response(inputs, np.tanh(1.07 * inputs))


def test_ring_without_gain_fails():
    inputs = np.linspace(-1.5, 1.5, 61)
    with pytest.raises(SizingError, match="does not oscillate"):
        stage.ring_response(inputs, np.tanh(1.0 * inputs))


def test_large_signal_cgs_against_hand_calculation():
    # 1 fF/V of Cgs while VGS moves 0.2 V of a 0.4 V gate swing is 0.5 fF a volt of swing
    assert stage.large_signal_cgs([0.7, 0.8, 0.9], [1e-15, 1e-15, 1e-15], 0.4) == pytest.approx(0.5e-15)


def test_node_capacitance_against_hand_calculation():
    # two 2 um fingers: own drain 4 (0.6 - 0.4 (1 - 0.33 / 0.58) + 0.24) fF with the shared drain's
    # junction, next gate 4 (1.2 - 0.8 + 0.5) fF, resistor end 0.5 x 0.106 x 1.354 x (2.99 + 2.08) fF
    pair = {"cdd": 0.6e-15, "cjd": 0.4e-15, "cgd": 0.24e-15, "cgg": 1.2e-15, "cgs": 0.8e-15}
    load = {"w": 1.41, "l": 2.99}
    total, parts = stage.node_capacitance(stage.Target(0.4, 125e-12, 30e-15), pair, 2, load, 0.5e-15)
    own = 4 * (0.6 - 0.4 * (1 - 0.33 / 0.58) + 0.24) * 1e-15
    assert parts["own_drain"] == pytest.approx(own)
    assert parts["next_gate"] == pytest.approx(3.6e-15)
    assert total == pytest.approx(30e-15 + own + 3.6e-15 + 0.5 * 0.106e-15 * 1.354 * 5.07, rel=1e-6)


def test_ring_stage_meets_its_target(ring):
    predicted = ring.predicted()
    assert predicted["delay_s"] == pytest.approx(125e-12, rel=0.01)
    assert ring.tail_a * ring.load_ohm == pytest.approx(0.4, rel=1e-9)
    assert predicted["swing_v"] == pytest.approx(0.4 * ring.amplitude, rel=1e-9)
    assert ring.pair_fingers % 2 == 0


def test_ring_stage_figures_against_hand_calculation(ring):
    # delay = 0.7075 R C of the node; gain = gm W R / (1 + gds W R) with W the pair's width a side
    width = ring.pair_fingers * gmid.WIDTH_UM
    pair = ring.point.pair
    gain = pair["gm"] * width * ring.load_ohm / (1 + pair["gds"] * width * ring.load_ohm)
    assert ring.point.gain == pytest.approx(gain, rel=1e-9)
    assert ring.delay_s == pytest.approx(ring.kappa * ring.load_ohm * ring.node_f, rel=1e-9)
    assert math.log(2) < ring.kappa < 0.9481
    assert pair["id"] * width == pytest.approx(ring.tail_a / 2, rel=1e-9)


def test_load_resistor_follows_the_budget(ring):
    load = ring.load
    assert load["w"] * load["l"] >= kit.MIN_LOAD_AREA_UM2 and load["l"] / 2 >= kit.MIN_HALF_LENGTH_UM
    assert kit.xhigh_po_ohms(load["w"], load["l"]) == pytest.approx(ring.load_ohm)


def test_load_just_below_the_area_budget_takes_a_wider_resistor():
    narrow = stage.choose_load(kit.xhigh_po_ohms(1.41, 1.27))   # 1.41 x 1.27 = 1.79 um2
    assert narrow["device"] != "res_xhigh_po_1p41" and narrow["w"] * narrow["l"] >= 1.8


def test_load_just_inside_the_area_budget_keeps_its_width():
    assert stage.choose_load(kit.xhigh_po_ohms(1.41, 1.28))["device"] == "res_xhigh_po_1p41"   # 1.805 um2


@pytest.mark.parametrize("reverse", [False, True])
def test_load_takes_the_least_capacitance_in_either_order(monkeypatch, reverse):
    widths = dict(sorted(kit.RESISTOR_WIDTHS.items(), reverse=reverse))
    monkeypatch.setattr(kit, "RESISTOR_WIDTHS", widths)
    chosen = stage.choose_load(8000)
    others = [kit.xhigh_po_end_capacitance(width, kit.xhigh_po_length(width, 8000)) for width in widths.values()
              if width * kit.xhigh_po_length(width, 8000) >= 1.8]
    assert kit.xhigh_po_end_capacitance(chosen["w"], chosen["l"]) == pytest.approx(min(others))


def test_resistor_too_small_for_the_budget_fails():
    with pytest.raises(SizingError, match="no res_xhigh_po gives 300 Ohm"):
        stage.choose_load(300)


# BAD INPUT

def test_delay_beyond_reach_fails(tables):
    with pytest.raises(SizingError, match="a delay of 10.0 ps is beyond the reach of nfet_01v8"):
        stage.size(tables, stage.Target(swing_v=0.4, delay_s=10e-12, load_f=30e-15))


@pytest.mark.parametrize("load, message", [(None, "load is missing"), (-1e-15, "load of -1 fF is negative"),
                                           (math.nan, "load is missing or not a number")])
def test_missing_or_negative_load_fails(tables, load, message):
    with pytest.raises(SizingError, match=message):
        stage.size(tables, stage.Target(swing_v=0.4, delay_s=125e-12, load_f=load))


def test_swing_too_small_to_steer_the_pair_fails(tables):
    with pytest.raises(SizingError, match="can't fully steer a pair at gm/ID 10"):
        stage.size(tables, stage.Target(swing_v=0.25, delay_s=125e-12, load_f=30e-15))


def test_corners_cover_every_table_and_both_supplies(tables, ring):
    points = stage.corners(tables, ring)
    assert len(points) == 9 * 2
    assert {(p.corner, p.temp, p.vdd) for p in points} == {(c, t, v) for c, t in tables.points("nfet_01v8") for v in (1.62, 1.98)}
