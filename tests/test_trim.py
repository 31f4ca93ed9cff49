import math

import pytest

from abelo import gmid, kit, ngspice, trim
from abelo.kit import SizingError

from conftest import SLICE

KIT_LIBRARY = "sky130A/libs.tech/combined/sky130.lib.spice"


# MIM UNIT

@pytest.mark.parametrize("corner, hand", [
    # C = ca (2 + dw)^2 with ca in fF/um2 and dw in um (parameters_cap_*.spice)
    ("nominal", 2.00 * 2.150 ** 2),
    ("high", 2.23 * 2.245 ** 2),
    ("low", 1.78 * 2.055 ** 2),
])
def test_unit_capacitance_against_hand_calculation(corner, hand):
    assert trim.unit_capacitance(corner) * 1e15 == pytest.approx(hand, rel=1e-9)


def test_unit_keeps_its_edge_growth():
    # without the edge term a 2 um unit would be 8 fF, 13 percent below the kit's 9.245 fF
    assert trim.unit_capacitance() > 1.1 * 2e-15 * 4
    assert trim.switched_capacitance("nominal") == pytest.approx(15 * 9.245e-15)


def test_unknown_capacitor_corner_fails():
    with pytest.raises(SizingError, match="no capacitor corner 'nokit'"):
        kit.mim_capacitance(2, 2, "nokit")


# SWITCH

def test_switch_finger_against_hand_calculation():
    # MSB of 8 units at the high corner: 8 x 11.2393 fF = 89.91 fF; Ron <= 0.1 / (2 pi 1 GHz 89.91 fF) = 177.0 Ohm;
    # 1000 Ohm um over 177.0 Ohm is 5.650 um for 8 fingers, 0.7062 um a finger
    assert trim.switch_finger(1000.0, 1e9, "high") == pytest.approx(0.70624, rel=1e-4)
    assert trim.drawn_finger(1.20624) == pytest.approx(1.21)
    assert trim.drawn_finger(0.70624) == trim.MIN_FINGER_UM == 0.72


@pytest.mark.parametrize("ohm_um, fmax", [(0.0, 1e9), (1000.0, 0.0), (1000.0, float("nan"))])
def test_switch_without_resistance_or_frequency_fails(ohm_um, fmax):
    with pytest.raises(SizingError, match="positive fmax"):
        trim.switch_finger(ohm_um, fmax, "high")


def test_off_capacitance_against_hand_calculation():
    # each branch: n units of 9.245 fF in series with n fingers of 1 um at 0.9 fF/um
    hand = sum(n * 9.245 * n * 0.9 / (n * 9.245 + n * 0.9) for n in (1, 2, 4, 8))
    assert trim.off_capacitance(1.0, 0.9e-15) * 1e15 == pytest.approx(hand, rel=1e-9)
    assert hand == pytest.approx(15 * 9.245 * 0.9 / 10.145, rel=1e-9)


def test_off_capacitance_takes_a_drain_figure_a_branch():
    # the MSB's drain at half the others' changes only its own series term
    drains = [0.9e-15, 0.9e-15, 0.9e-15, 0.45e-15]
    hand = sum(n * 9.245 * n * d / (n * 9.245 + n * d) for n, d in zip((1, 2, 4, 8), (0.9, 0.9, 0.9, 0.45)))
    assert trim.off_capacitance(1.0, drains) * 1e15 == pytest.approx(hand, rel=1e-9)
    with pytest.raises(SizingError, match="3 drain"):
        trim.off_capacitance(1.0, drains[:3])


def test_wide_branches_share_their_drains():
    # 0.72 um fingers: the LSB stays one finger, the others split in two of at least 0.72 um
    assert trim.switch_fingers(0.72) == [1, 2, 2, 2]
    assert trim.switch_fingers(0.71) == [1, 1, 2, 2]
    assert trim.switch_fingers(1.44) == [2, 2, 2, 2]


def test_shared_drain_cuts_the_junction():
    table = gmid.Tables(SLICE).get("nfet_01v8", "tt", 27)
    single, shared = trim.drain_f_per_um(table, 1), trim.drain_f_per_um(table, 2)
    junction = float(table.at_vgs(trim.SWITCH_L, 0.2, 0.0, [0.0], ("cjd",))["cjd"][0])
    # the extracted two-finger switch of 2 x 2.88 um has ad 0.95 um2 against 1.67 um2 as one finger
    assert trim.drain_share(2) == pytest.approx(0.95 / 1.67, rel=0.01)
    assert single - shared == pytest.approx(junction * (1 - trim.drain_share(2)), rel=1e-9)
    assert trim.drain_share(4) == trim.drain_share(2)
    with pytest.raises(SizingError, match="3 fingers"):
        trim.drain_share(3)


def test_switch_resistance_against_ngspice(tmp_path):
    # the table's straight-line reading near zero VDS against the kit's nfet at 10 mV, ss, 125 C, gate at 1.62 V
    tables = gmid.Tables(SLICE)
    table = tables.get("nfet_01v8", "ss", 125)
    predicted = trim.switch_ohm_um(table, 1.62)
    deck = tmp_path / "switch.sp"
    deck.write_text(f"""* switch on resistance
.lib {gmid.kit_library()} ss
.temp 125
vg g 0 1.62
vd d 0 0.01
xm d g 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
.control
op
let ron_ohm_um = 0.02 / (-i(vd))
print ron_ohm_um
.endc
.end
""")
    measured = ngspice.run(deck, tmp_path / "run", ["ron_ohm_um"])["ron_ohm_um"]
    assert predicted == pytest.approx(measured, rel=0.1)


def test_worst_switch_point_is_the_highest_resistance():
    tables = gmid.Tables(SLICE)
    values = {(corner, temp): trim.switch_ohm_um(tables.get("nfet_01v8", corner, temp), 1.62) for corner, temp in tables.points("nfet_01v8")}
    assert max(values, key=values.get) == ("ss", 125)


# TRIM INEQUALITY

def test_spread_limit_against_hand_calculation():
    # the plan's case: F = 40 fF, C = 140 fF at +22 and -19 percent: (40 + 113.4) / 40 x 170.8 / 210.8 = 3.108
    limit = trim.spread_limit(40e-15, 113.4e-15, 40e-15, 170.8e-15)
    assert limit == pytest.approx((153.4 / 40) * (170.8 / 210.8), rel=1e-9)
    assert limit == pytest.approx(3.107, abs=1e-3)


def test_inequality_just_inside_and_just_past_its_limit():
    limit = trim.spread_limit(40e-15, 113.4e-15, 40e-15, 170.8e-15)
    assert trim.inequality_margin(limit * 0.999, limit) > 0
    assert trim.inequality_margin(limit * 1.001, limit) < 0


@pytest.mark.parametrize("values", [(0.0, 1e-13, 4e-14, 1e-13), (4e-14, -1e-13, 4e-14, 1e-13), (4e-14, 1e-13, 4e-14, float("nan"))])
def test_inequality_refuses_empty_floors_and_capacitances(values):
    with pytest.raises(SizingError, match="positive"):
        trim.spread_limit(*values)


def test_spread_below_one_fails():
    with pytest.raises(SizingError, match="below 1"):
        trim.inequality_margin(0.9, 3.0)


def test_fringe_and_plates_switch_with_their_branches():
    # fringe of 0.2, 0.4, 0.8 and 1.6 fF: all of it on with every switch; when off, each branch's MIM and
    # fringe in series with its drain (n fingers of 1 um at 0.9 fF/um) and its plate (1, 2, 3 and 4 fF)
    fringe, plates = [0.2e-15, 0.4e-15, 0.8e-15, 1.6e-15], [1e-15, 2e-15, 3e-15, 4e-15]
    assert trim.switched_capacitance("nominal", fringe=fringe) == pytest.approx(15 * 9.245e-15 + 3e-15)
    hand = 0.0
    for n, edge, plate in zip((1, 2, 4, 8), (0.2, 0.4, 0.8, 1.6), (1, 2, 3, 4)):
        mim, below = n * 9.245 + edge, n * 0.9 + plate
        hand += mim * below / (mim + below)
    assert trim.off_capacitance(1.0, 0.9e-15, fringe=fringe, bottom=plates) * 1e15 == pytest.approx(hand, rel=1e-9)


def test_branch_figures_of_the_wrong_count_fail():
    with pytest.raises(SizingError, match="4 trim branches, but 3 fringe"):
        trim.off_capacitance(1.0, 0.9e-15, fringe=[1e-15] * 3)
