import pytest

from abelo import bias, gmid, kit, ring
from abelo.kit import SizingError
from conftest import SLICE

MIRROR = {"w_finger": 4.0, "fingers": 1, "l": 1.0}


@pytest.fixture(scope="module")
def tables():
    return gmid.Tables(SLICE)


@pytest.fixture(scope="module")
def sizes(tables):
    return bias.size(tables, 50e-6, MIRROR)


@pytest.fixture(scope="module")
def points():
    return ring.spec()[0]


def typical(tables, sizes, res="nominal", vref=bias.VREF_V):
    return bias.at_point(tables.get("nfet_01v8", "tt", 27), tables.get("pfet_01v8_lvt", "tt", 27), sizes, res, 1.8, vref, point="tt")


# CURRENTS

def test_reference_current_against_hand_calculation(tables, sizes):
    # four segments of res_xhigh_po_1p41: body 2000 (l - 0.0592) / (1.41 - 0.056) and two heads of
    # 188.2 / (2 x 1.41 - 0.056) Ohm each
    rref = sizes["rref"]
    segment = 2000 * (rref["l"] - 0.0592) / (1.41 - 0.056) + 2 * 188.2 / (2 * 1.41 - 0.056)
    found = typical(tables, sizes)
    assert found["rref_ohm"] == pytest.approx(4 * segment, rel=1e-6)
    assert found["reference_a"] == pytest.approx(1.2 / (4 * segment), rel=1e-6)


def test_copies_carry_their_finger_ratios(tables, sizes):
    # the ring's copy has twice the pass device's fingers and the selector's as many, and each runs a
    # few percent high because its drain sits lower than rtop
    found = typical(tables, sizes)
    assert sizes["copy_ring"]["fingers"] == 2 * sizes["pass"]["fingers"] == 2 * sizes["copy_sel"]["fingers"]
    assert 2.0 < found["ring_a"] / found["reference_a"] < 2.2
    assert 1.0 < found["selector_a"] / found["reference_a"] < 1.1
    assert found["ring_a"] == pytest.approx(50e-6, rel=1e-3)


def test_currents_follow_vref_and_the_resistor_corner(tables, sizes):
    nominal, high = typical(tables, sizes), typical(tables, sizes, "high")
    assert high["reference_a"] / nominal["reference_a"] == pytest.approx(nominal["rref_ohm"] / high["rref_ohm"], rel=1e-9)
    assert 2000 / 2300 * 0.98 < high["ring_a"] / nominal["ring_a"] < 2000 / 2300 * 1.02
    lower = typical(tables, sizes, vref=0.6)
    assert lower["reference_a"] == pytest.approx(nominal["reference_a"] / 2, rel=1e-9)


def test_supply_current_adds_every_branch(tables, sizes):
    found = typical(tables, sizes)
    assert found["supply_a"] == pytest.approx(found["reference_a"] + found["ring_a"] + found["selector_a"] + 2 * found["ota_a"])
    assert found["ota_a"] == pytest.approx(bias.OTA_TAIL_A, rel=0.02)


def test_ring_current_scales_with_the_resistor_temperature_factor(tables, sizes):
    cold = bias.ring_current(tables, sizes, "tt", 27, "nominal", 1.8, factor=1.2)
    warm = bias.ring_current(tables, sizes, "tt", 27, "nominal", 1.8)
    assert 0.8 < cold / warm < 0.86


def test_compensation_gives_the_unity_gain_asked(tables, sizes, points):
    predicted = bias.predict(tables, sizes, points)
    capacitance = sizes["comp_cap"]["units"] * kit.mim_capacitance(10.0, 10.0)
    assert predicted["comp_f"] == pytest.approx(capacitance)
    assert 0.8 * bias.UGF_HZ < predicted["ugf_hz"] <= bias.UGF_HZ
    assert predicted["lhp_zero_hz"] > 5 * predicted["ugf_hz"]


@pytest.mark.parametrize("value", [0.0, -1.2, float("nan"), None])
def test_bad_vref_fails(tables, value):
    with pytest.raises(SizingError, match="vref"):
        bias.size(tables, 50e-6, MIRROR, vref=value)


def test_bad_ring_current_fails(tables):
    with pytest.raises(SizingError, match="ring bias"):
        bias.size(tables, 0.0, MIRROR)


# HEADROOM

def test_headroom_just_inside_and_just_past_its_limit():
    inside = bias.Headroom("pass device", "ss_hi, -40 C, 1.62 V", 0.2001, 0.2)
    assert bias.check_headroom([inside]) is inside
    past = bias.Headroom("pass device", "ss_hi, -40 C, 1.62 V", 0.1999, 0.2)
    with pytest.raises(SizingError, match="pass device has 0.200 V across it at ss_hi, -40 C, 1.62 V and needs 0.200 V"):
        bias.check_headroom([inside, past])


@pytest.mark.parametrize("order", [1, -1])
def test_least_headroom_from_unequal_values_in_either_order(order):
    tight = bias.Headroom("OTA tail", "ss_hi, -40 C, 1.62 V", 0.30, 0.15)
    loose = bias.Headroom("ring copy", "ff_lo, 125 C, 1.98 V", 0.90, 0.20)
    assert bias.least([tight, loose][::order]) is tight


def test_no_headroom_to_judge_fails():
    with pytest.raises(SizingError, match="no headroom"):
        bias.least([])


def test_the_stack_holds_at_every_point(tables, sizes, points):
    predicted = bias.predict(tables, sizes, points)
    assert predicted["headroom"]["least"]["margin"] > 0
    named = {entry["device"] for entry in predicted["headroom"]["at_headroom_corner"]}
    assert named == {"pass device", "ring copy", "selector copy", "OTA tail", "OTA input on vref", "OTA input on rtop",
                     "OTA load on the output"}
    assert all(entry["at"].startswith("ss_hi, -40 C, 1.62 V") for entry in predicted["headroom"]["at_headroom_corner"])


def test_a_reference_beyond_the_headroom_is_refused_by_device_and_corner(tables, points):
    # 1.36 V plus its 2 percent leaves the pass device about 0.23 V at 1.62 V
    high = bias.size(tables, 50e-6, MIRROR, vref=1.36)
    with pytest.raises(SizingError, match=r"lo_bias is out of saturation: the pass device has 0\.\d+ V across it at \w+, -?\d+ C, 1\.62 V, vref 1\.387 V"):
        bias.predict(tables, high, points, vref=1.36)
