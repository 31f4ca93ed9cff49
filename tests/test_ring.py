import math

import numpy as np
import pytest

from abelo import bias, design, gmid, kit, mismatch, ring, stage, trim
from abelo.kit import SizingError

from conftest import ROOT, SLICE

LIMITS = ROOT / "signoff" / "lo_core.limits.toml"


@pytest.fixture(scope="module")
def tables():
    return gmid.Tables(SLICE)


def point(corner="tt", temp=27.0):
    return ring.SpecPoint(corner, "tt", "nominal", "nominal", temp, 1.8)


def figures(fmax, fmin, gain=2.0, corner="tt", heated=False, node=50e-15, switched=139e-15):
    return ring.Figures(point(corner), heated, fmax, fmin, node, switched, gain, 2e-4, 2000.0)


# SPECIFICATION

def test_trim_points_are_read_from_the_limits():
    points, bounds = ring.spec(LIMITS)
    assert len(points) == 20
    assert {(item.temp, item.vdd) for item in points} == {(-40, 1.62), (-40, 1.98), (125, 1.62), (125, 1.98)}
    corners = {item.corner: (item.process, item.res, item.cap) for item in points}
    assert corners == {"tt": ("tt", "nominal", "nominal"), "ss_hi": ("ss", "high", "high"), "ss_lo": ("ss", "low", "low"),
                       "ff_lo": ("ff", "low", "low"), "ff_hi": ("ff", "high", "high")}
    assert (bounds.fmax_hz, bounds.fmin_hz, bounds.span_hz) == (500e6, 500e6, 500e6)


def test_limits_without_a_trim_row_fail(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text(LIMITS.read_text().replace('name = "trim_span"', 'name = "trim_width"'))
    with pytest.raises(SizingError, match="no trim_span"):
        ring.spec(path)


def test_garbled_limits_fail(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text(LIMITS.read_text().replace("min = 500", "min = 5OO", 1))
    with pytest.raises(SizingError, match=str(path)):
        ring.spec(path)


# WORST POINTS

@pytest.mark.parametrize("order", [1, -1])
def test_worst_points_from_unequal_values_in_either_order(order):
    slow = figures(700e6, 180e6, gain=2.4, corner="ss_hi")
    fast = figures(1100e6, 350e6, gain=1.7, corner="ff_lo")
    narrow = figures(800e6, 320e6, gain=2.0, corner="tt")
    found = ring.worst([slow, fast, narrow][::order], ring.Bounds(500e6, 500e6, 500e6))
    assert found["fmax"] is slow and found["fmin"] is fast and found["span"] is narrow and found["gain"] is fast
    assert ring.fastest([slow, fast][::order]) is fast and ring.slowest([slow, fast][::order]) is slow


def test_shortfall_names_each_bound_just_past_its_margin():
    bounds = ring.Bounds(500e6, 500e6, 500e6)
    high, low = 500e6 * (1 + ring.FREQUENCY_MARGIN), 500e6 * (1 - ring.FMIN_MARGIN)
    assert ring.shortfall([figures(high + 1e3, 0.5e3)], bounds) == []
    assert [miss.split()[0] for miss in ring.shortfall([figures(high - 1e3, 0.5e3)], bounds)] == ["fmax", "span"]
    assert [miss.split()[0] for miss in ring.shortfall([figures(2 * high, high + 1e3)], bounds)] == ["span", "fmin"]
    assert ring.shortfall([figures(high + low - 1e3, low - 1e3)], bounds) == []
    assert ring.shortfall([figures(high + low + 2e3, low + 1e3)], bounds) == ["fmin 425 MHz at tt, 27 C, 1.8 V"]
    assert ring.shortfall([figures(1100e6, 400e6, gain=1.49)], bounds) == ["gm R 1.49 at tt, 27 C, 1.8 V"]
    assert ring.shortfall([figures(1100e6, 400e6, gain=1.5)], bounds) == []


def test_heated_point_is_named_as_such():
    assert ring.where(figures(1e9, 3e8, heated=True)) == "tt, 27 C, 1.8 V with the resistor coefficient"


# TRIM INEQUALITY ON THE RING

def test_ring_inequality_just_inside_and_just_past_its_limit():
    node, low, high = 50e-15, 112.8e-15, 168.6e-15
    limit = trim.spread_limit(node, low, node, high)
    slow = figures(600e6, 100e6, node=node, switched=high)
    inside = figures(600e6 * limit * 0.999, 100e6, node=node, switched=low)
    past = figures(600e6 * limit * 1.001, 100e6, node=node, switched=low)
    assert ring.inequality([slow, inside])["margin"] > 0
    assert ring.inequality_miss(ring.inequality([slow, inside])) is None
    assert "past the trim inequality's limit of" in ring.inequality_miss(ring.inequality([past, slow]))


# ONE POINT

def resistor_fed(monkeypatch, vbias, rbias_l, start_a):
    """The rings held below ran on the ring bench's former bias, vbias through a res_xhigh_po_0p35 into
    the mirror input, so the ring model takes that current law in place of lo_bias's."""
    def current(tables, sizes, process, temp, res, vdd, factor=1.0):
        table = tables.get("nfet_01v8", process, temp)
        ohms = kit.xhigh_po_ohms(0.35, rbias_l, res, factor)
        found = start_a
        for _ in range(30):
            vgs = table.lookup(1.0, 0.8, 0.0, "id", found / stage.TAIL_FINGER_UM)["vgs"]
            found = (vbias - vgs) / ohms
        return found
    monkeypatch.setattr(ring.bias, "ring_current", current)


def test_trim_on_scales_fmax_by_the_floor(tables, block_sizes):
    drawn, _ = mismatch.drawn_from(block_sizes)
    floor = ring.Floor(8e-15, 15e-15, 0.99, 10.0)
    found = ring.at_point(tables, drawn, floor, ring.SpecPoint("ss_hi", "ss", "high", "high", 125.0, 1.62))
    # fmin = fmax F / (F + C), with C the 15 units at the high corner less the off branches that they replace
    table = tables.get("nfet_01v8", "ss", 125)
    drains = [trim.drain_f_per_um(table, fingers) for fingers in trim.switch_fingers(drawn.switch_w)]
    off = trim.off_capacitance(drawn.switch_w, drains, "high")
    assert found.switched_f == pytest.approx(15 * kit.mim_capacitance(2, 2, "high") - off)
    assert found.fmin_hz == pytest.approx(found.fmax_hz * found.node_off_f / (found.node_off_f + found.switched_f), rel=1e-9)


def test_resistor_temperature_factor_against_hand_calculation():
    # tc1 = -1.47e-3 - 5e-7 x 2000 = -2.47e-3 and tc2 = 2.7e-6, about 25 C
    assert kit.xhigh_po_temperature(-40) == pytest.approx(1 + 2.47e-3 * 65 + 2.7e-6 * 65 ** 2)
    assert kit.xhigh_po_temperature(125) == pytest.approx(1 - 2.47e-3 * 100 + 2.7e-6 * 100 ** 2)


@pytest.mark.parametrize("order", [1, -1])
def test_switch_follows_the_point_that_asks_most(tables, order):
    hot = figures(900e6, 300e6)
    hot.point = ring.SpecPoint("ss_hi", "ss", "high", "high", 125.0, 1.62)
    cold = figures(1100e6, 350e6)
    cold.point = ring.SpecPoint("ff_lo", "ff", "low", "low", -40.0, 1.98)
    need = ring.switch_need(tables, [hot, cold][::order])
    assert need[2] is hot


@pytest.mark.parametrize("where, measured", [
    (ring.SpecPoint("ss_hi", "ss", "high", "high", 125.0, 1.62), 857.0),
    (ring.SpecPoint("ff_lo", "ff", "low", "low", -40.0, 1.98), 1315.8),
])
def test_model_against_the_extracted_ring_without_trim(tables, where, measured, monkeypatch):
    # the ring of commit 376ac81 (4229 Ohm, 94.6 uA tails, two pair fingers, no trim bank and no bus) read
    # 857.0 and 1315.8 MHz on the ring bench of its CI run, with 7.4 to 8.0 fF of extracted wiring a node;
    # its pair fingers each had a drain of their own
    monkeypatch.setattr(stage, "PAIR_DRAIN_SHARE", 1.0)
    resistor_fed(monkeypatch, 3.3, 21.2, 15.764e-6)
    target = stage.Target(swing_v=0.4, delay_s=125e-12, load_f=30e-15, name="ring stage")
    drawn = ring.Drawn(target, {"device": "res_xhigh_po_1p41", "w": 1.41, "l": 2.83}, 2, 6, 94.6e-6, 4229.0, {}, 0.0)
    found = ring.at_point(tables, drawn, ring.Floor(7.6e-15, 0.0, 0.99, 10.0), where)
    assert found.fmax_hz / 1e6 == pytest.approx(measured, rel=0.08)


@pytest.mark.parametrize("where, figure, measured", [
    (ring.SpecPoint("ss_hi", "ss", "high", "high", 125.0, 1.62), "fmax", 734.81),
    (ring.SpecPoint("ss_hi", "ss", "high", "high", 125.0, 1.62), "span", 505.34),
    (ring.SpecPoint("ff_lo", "ff", "low", "low", -40.0, 1.98), "fmin", 442.87),
])
def test_model_reads_low_against_the_extracted_trimmed_ring(tables, where, figure, measured, monkeypatch):
    # the ring of commit 324b04d (1336 Ohm, six 4 um tail fingers, four pair fingers a side in shared-drain
    # groups, 0.72 um switch fingers, 15.055 fF of wiring on its heaviest node) on the ring bench of
    # commit a8dad09, which starts from the balanced operating point at full supply (signoff run of that
    # commit). fmax and the span get no margin beyond the model's low reading, so the model must stay
    # below the bench, and not so far below that the ring spends much more current than it needs.
    resistor_fed(monkeypatch, 3.3, 6.53, 49.914e-6)
    target = stage.Target(swing_v=0.4, delay_s=72.1e-12, load_f=52.4e-15, name="ring stage")
    load = {"device": "res_xhigh_po_2p85", "w": 2.85, "l": 1.8}
    drawn = ring.Drawn(target, load, 4, 6, 299.5e-6, 1335.6, {}, 0.72)
    floor = ring.Floor(15.055e-15, 15e-15, 0.99, 10.0, (0.891e-15, 1.52e-15, 3.338e-15, 6.022e-15),
                       (1.439e-15, 3.804e-15, 3.424e-15, 7.458e-15))
    found = ring.at_point(tables, drawn, floor, where)
    predicted = {"fmax": found.fmax_hz, "fmin": found.fmin_hz, "span": found.span_hz}[figure] / 1e6
    assert 0.85 * measured < predicted < measured


@pytest.mark.parametrize("where, figure, measured", [
    (ring.SpecPoint("ss_hi", "ss", "high", "high", 125.0, 1.62), "fmax", 735.27),
    (ring.SpecPoint("ss_hi", "ss", "high", "high", 125.0, 1.62), "span", 505.67),
    (ring.SpecPoint("ff_lo", "ff", "low", "low", -40.0, 1.98), "fmin", 442.73),
])
def test_model_reads_low_against_the_ring_fed_from_lo_bias(tables, where, figure, measured):
    # the same ring and wiring fed from the extracted lo_bias (signoff run of commit d8d560c), with
    # lo_bias sized from the ring's tail as abelo size sizes it
    target = stage.Target(swing_v=0.4, delay_s=72.1e-12, load_f=52.4e-15, name="ring stage")
    load = {"device": "res_xhigh_po_2p85", "w": 2.85, "l": 1.8}
    feed = bias.size(tables, 299.5e-6 / 6, {"w_finger": 4.0, "fingers": 1, "l": 1.0})
    drawn = ring.Drawn(target, load, 4, 6, 299.5e-6, 1335.6, feed, 0.72)
    floor = ring.Floor(15.055e-15, 15e-15, 0.99, 10.0, (0.891e-15, 1.52e-15, 3.338e-15, 6.022e-15),
                       (1.439e-15, 3.804e-15, 3.424e-15, 7.458e-15))
    found = ring.at_point(tables, drawn, floor, where)
    predicted = {"fmax": found.fmax_hz, "fmin": found.fmin_hz, "span": found.span_hz}[figure] / 1e6
    assert 0.85 * measured < predicted < measured


# The ring of this run: res_xhigh_po_2p85 1.68 um long (1250 Ohm), a 320.1 uA tail of six 4 um
# fingers, four pair fingers a side, 0.73 um switch fingers, 15.045 fF of ring_vco wiring on its
# heaviest node, and phase_sel's ring inputs weighed by the ring's wave at ss_hi, 125 C, 1.62 V
# (16.60 fF a node; 15.21 fF as sinusoids). The ring bench held the extracted ring_vco, lo_bias and
# phase_sel at code 0 (signoff run on the sizes that these wirings give).
EXTRACTED_SELECTOR = [
    (ring.SpecPoint("ss_hi", "ss", "high", "high", 125.0, 1.62), "fmax", 750.75),
    (ring.SpecPoint("ss_hi", "ss", "high", "high", 125.0, 1.62), "span", 509.68),
    (ring.SpecPoint("ff_lo", "ff", "low", "low", -40.0, 1.98), "fmin", 461.57),
]


def ring_with_phase_sel(tables, selector_wire_f):
    target = stage.Target(swing_v=0.4, delay_s=71.39e-12, load_f=55.67e-15, name="ring stage")
    load = {"device": "res_xhigh_po_2p85", "w": 2.85, "l": 1.68}
    feed = bias.size(tables, 320.07e-6 / 6, {"w_finger": 4.0, "fingers": 1, "l": 1.0}, {"w_finger": 2.47, "fingers": 4, "l": 1.0})
    drawn = ring.Drawn(target, load, 4, 6, 320.07e-6, 1249.7, feed, 0.73)
    floor = ring.Floor(15.045e-15, selector_wire_f, 0.84, 9.0, (0.891e-15, 1.52e-15, 3.338e-15, 6.022e-15),
                       (1.441e-15, 3.807e-15, 3.43e-15, 7.47e-15), 0.84)
    return drawn, floor


@pytest.mark.parametrize("where, figure, measured", EXTRACTED_SELECTOR)
def test_model_reads_low_against_the_ring_on_the_extracted_phase_sel(tables, where, figure, measured):
    drawn, floor = ring_with_phase_sel(tables, 16.602e-15)
    found = ring.at_point(tables, drawn, floor, where)
    predicted = {"fmax": found.fmax_hz, "fmin": found.fmin_hz, "span": found.span_hz}[figure] / 1e6
    assert 0.85 * measured < predicted < measured


def test_phase_sel_lines_weighed_as_sinusoids_read_the_span_above_the_bench(tables):
    # sinusoids weigh a neighbouring line 0.076 in place of the ring wave's 0.24, and the model then
    # puts the binding span above what the extracted cells read
    where, _, measured = EXTRACTED_SELECTOR[1]
    drawn, floor = ring_with_phase_sel(tables, 15.208e-15)
    assert ring.at_point(tables, drawn, floor, where).span_hz / 1e6 > measured


# SELECTOR WIRE

def test_line_weights_of_a_sinusoid_against_hand_calculation():
    weights = ring.line_weights(np.sin(2 * np.pi * np.arange(400) / 400))
    assert weights[0] == 1.0
    assert weights[1] == pytest.approx(1 - math.cos(math.radians(22.5)), abs=1e-9)
    assert weights[4] == pytest.approx(1.0, abs=1e-9)
    assert weights[8] == pytest.approx(2.0, abs=1e-9)


def test_steeper_edges_weigh_a_neighbour_more_and_the_complement_the_same():
    time = 2 * np.pi * np.arange(400) / 400
    steep = ring.line_weights(np.tanh(3 * np.sin(time)))
    assert 0.15 < steep[1] < 0.5
    assert steep[8] == pytest.approx(2.0, abs=1e-6)
    assert all(a < b for a, b in zip(steep[1:], steep[2:]))


@pytest.mark.parametrize("shape", [np.zeros(400), np.ones(400), np.sin(np.arange(20)), np.array([np.nan] * 400)])
def test_line_weights_without_a_moving_wave_fail(shape):
    with pytest.raises(SizingError, match="no ring wave"):
        ring.line_weights(shape)


def test_selector_wire_is_the_mean_of_the_weighed_inputs_in_either_order():
    weights = [1.0, 0.25] + [1.0] * 6 + [2.0]
    light = [6.0, 9.0] + [0.0] * 6 + [3.0]      # 6 + 2.25 + 6 = 14.25
    heavy = [11.0, 4.5] + [0.0] * 6 + [3.0]     # 11 + 1.125 + 6 = 18.125
    for inputs in ({"p1": light, "p0": heavy}, {"p0": heavy, "p1": light}):
        assert ring.selector_wire(inputs, weights) == pytest.approx((14.25 + 18.125) / 2)


def test_selector_wire_with_a_short_input_or_none_fails():
    with pytest.raises(SizingError, match="needs 9 capacitances"):
        ring.selector_wire({"p0": [1.0] * 9, "p1": [1.0] * 8}, [1.0] * 9)
    with pytest.raises(SizingError, match="no ring inputs"):
        ring.selector_wire({}, [1.0] * 9)
