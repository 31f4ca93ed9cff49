"""Switched MIM trim bank of one ring node: unit capacitance at the kit's corners, the switch from Ron C, and the trim inequality."""

import math

from . import kit
from .kit import SizingError

DEVICE = "nfet_01v8"
UNIT_UM = 2.0               # cap_mim_m3_1 units drawn square
WEIGHTS = (1, 2, 4, 8)      # units on trim[0] to trim[3]
SWITCH_L = 0.15
RON_OMEGA_C = 0.1           # largest Ron C of a branch, in radians at fmax
MIN_FINGER_UM = 0.72      # narrowest switch whose source and drain buses fit beside the gate (layout/trim.py)
SHARED_FINGERS = 2          # fingers about one drain, where each is at least MIN_FINGER_UM wide


def unit_capacitance(corner="nominal"):
    return kit.mim_capacitance(UNIT_UM, UNIT_UM, corner)


def switched_capacitance(corner="nominal", weights=WEIGHTS, fringe=()):
    """Capacitance that every switch on puts on the node, Ron aside. fringe holds each branch's extracted
    coupling from the node to its bottom plates, which the kit's MIM model leaves out and which switches with them."""
    return sum(weights) * unit_capacitance(corner) + sum(fringe)


# SWITCH

def switch_ohm_um(table, vdd):
    """On resistance of an nfet_01v8 switch times its width near zero VDS, with the gate at vdd. The
    tables start at 0.2 V, so ID = a VDS - b VDS^2 is laid through their two least VDS and 1 / a taken."""
    low, high = table.grid("vds", SWITCH_L)[:2]
    # above the swept gate voltage the switch is taken at the sweep's top, where it conducts less
    gate = min(vdd, table.top_vgs(SWITCH_L))
    currents = [float(table.at_vgs(SWITCH_L, vds, 0.0, [gate], ("id",))["id"][0]) for vds in (low, high)]
    slope = (currents[0] * high ** 2 - currents[1] * low ** 2) / (low * high * (high - low))
    if not slope > 0:
        raise SizingError(f"the switch has no on resistance to read at {table.corner}, {table.temp} C, {vdd} V")
    return 1 / slope


def switch_fingers(finger_um, weights=WEIGHTS):
    """Device fingers of each branch's switch. A branch wide enough is drawn as two fingers either side
    of one drain, which cuts the drain junction; a narrower one stays a single finger."""
    return [SHARED_FINGERS if weight * finger_um / SHARED_FINGERS >= MIN_FINGER_UM - 1e-9 else 1 for weight in weights]


def drain_share(fingers):
    """Drain junction of a switch of this many fingers against the same width drawn as one finger."""
    if fingers == 1:
        return 1.0
    if fingers > 1 and fingers % 2 == 0:
        return kit.SHARED_DRAIN_SHARE
    raise SizingError(f"a switch of {fingers} fingers has no drain shared by every finger pair")


def drain_f_per_um(table, fingers=1):
    """Drain capacitance of an off switch per um of width at the table's least VDS: gate overlap, the
    intrinsic term, and the junction as far as the fingers' drains leave it."""
    vds = table.grid("vds", SWITCH_L)[0]
    found = table.at_vgs(SWITCH_L, vds, 0.0, [0.0], ("cdd", "cjd"))
    return float(found["cdd"][0] - (1 - drain_share(fingers)) * found["cjd"][0])


def switch_finger(ohm_um, fmax_hz, corner, weights=WEIGHTS):
    """Finger width of the switch of one unit, so that the largest branch (one finger a unit) keeps
    Ron C at most RON_OMEGA_C / omega at fmax."""
    if not fmax_hz > 0 or not ohm_um > 0:
        raise SizingError(f"the switch needs a positive fmax and on resistance (have {fmax_hz} Hz, {ohm_um} Ohm um)")
    largest = max(weights)
    capacitance = largest * unit_capacitance(corner)
    ohms = RON_OMEGA_C / (2 * math.pi * fmax_hz * capacitance)
    return ohm_um / ohms / largest


def drawn_finger(width):
    return max(kit.grid_up(width), MIN_FINGER_UM)


def off_capacitance(finger_um, drain_f_um, corner="nominal", weights=WEIGHTS, fringe=(), bottom=()):
    """What the branches add to the node with every switch off: each branch's MIM and fringe in series
    with its switch drain and the rest of its bottom plate's extracted capacitance. drain_f_um is one
    figure for every branch or one a branch."""
    unit = unit_capacitance(corner)
    fringe = list(fringe) or [0.0] * len(weights)
    bottom = list(bottom) or [0.0] * len(weights)
    drains = list(drain_f_um) if isinstance(drain_f_um, (list, tuple)) else [drain_f_um] * len(weights)
    if len(fringe) != len(weights) or len(bottom) != len(weights) or len(drains) != len(weights):
        raise SizingError(f"{len(weights)} trim branches, but {len(fringe)} fringe, {len(bottom)} bottom plate "
                          f"and {len(drains)} drain figures")
    total = 0.0
    for weight, edge, plate, drain in zip(weights, fringe, bottom, drains):
        mim, below = weight * unit + edge, weight * finger_um * drain + plate
        total += mim * below / (mim + below)
    return total


# TRIM INEQUALITY

def spread_limit(floor_fast, switched_fast, floor_slow, switched_slow):
    """Largest fastest-to-slowest spread of fmax that lets the trim both reach 500 MHz at the fastest
    point and keep its span at the slowest: ((F + C) / F) at the fastest times C / (F + C) at the slowest."""
    for value in (floor_fast, switched_fast, floor_slow, switched_slow):
        if not value > 0:
            raise SizingError("the trim inequality needs positive floors and switched capacitances")
    return (floor_fast + switched_fast) / floor_fast * switched_slow / (floor_slow + switched_slow)


def inequality_margin(spread, limit):
    """Margin of the inequality as a share of the spread: positive when it holds."""
    if not spread >= 1:
        raise SizingError(f"a spread of fmax of {spread} is below 1")
    return limit / spread - 1


def nearest_code(first, second, target, highest):
    """The trim code nearest the target from the frequencies of code 0 and code highest, given in either
    order and in one unit. The period is taken as linear in the code, and halves round up, as
    floor(x + 0.5) does in the ring_mc deck."""
    fast, slow = max(first, second), min(first, second)
    if not (math.isfinite(fast) and math.isfinite(slow) and slow > 0):
        raise SizingError(f"frequencies {first} and {second} can't give a code")
    if not slow <= target <= fast or slow == fast:
        raise SizingError(f"{target:g} lies outside the trim range from {slow:.4f} to {fast:.4f}")
    share = (1 / target - 1 / fast) / (1 / slow - 1 / fast)
    return math.floor(highest * share + 0.5)
