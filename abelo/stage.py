"""One CML stage sized from swing, delay and load on the gm/ID tables, with its start-up and headroom checks."""

import copy
import math
from dataclasses import dataclass, field

import numpy as np
from scipy.optimize import brentq

from . import kit
from .gmid import WIDTH_UM
from .kit import SizingError

DEVICE = "nfet_01v8"
STAGES = 8
STARTUP_GAIN = 1 / math.cos(math.pi / STAGES)
MARGIN_GAIN = 1.5
VDD = 1.8
VDD_RANGE = (1.62, 1.98)
SIZING_POINT = ("tt", 27)
ITERATIONS = 100
TOLERANCE = 1e-4
REACH = 0.9                 # largest share of the node that the stage's own devices may make up
PAIR_BIAS = (0.9, 0.7)      # vds and vsb of a pair at balance, before its source is solved
STEER_SPAN = 1.5            # differential input of the steering curve, in swings either side
STEER_POINTS = 61
RING_STEP = 0.05            # time step of the normalised ring, in R C
RING_SPAN = 100.0
SETTLED = 0.01              # largest change of the ring's amplitude over its measured window
PAIR_DRAIN_SHARE = kit.SHARED_DRAIN_SHARE   # pair fingers drawn two about each drain (layout/stage.py)
# Tail and mirror fingers are drawn twice the swept width, which halves the devices of an extracted
# ring. At L 1 um the current density of a 4 um finger is within a percent or two of a 2 um one.
TAIL_FINGER_UM = 2 * WIDTH_UM


def switching_gmid(swing):
    """Least pair gm/ID that a differential input of the swing steers fully, from V* = 2 / (gm/ID) and full steering at sqrt(2) V*."""
    return 2 * math.sqrt(2) / swing


@dataclass
class Target:
    swing_v: float                  # single-ended peak-to-peak, also the differential peak at the next input
    delay_s: float
    load_f: float                   # on each output, beside the next stage's input
    pair_l: float = 0.15
    pair_gmid: float = 10.0
    tail_l: float = 1.0
    tail_gmid: float = 8.0
    name: str = "stage"

    def check(self):
        for label, value in (("swing", self.swing_v), ("delay", self.delay_s), ("load", self.load_f)):
            if value is None or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise SizingError(f"{self.name}: {label} is missing or not a number")
        if self.load_f < 0:
            raise SizingError(f"{self.name}: load of {self.load_f * 1e15:g} fF is negative")
        if self.swing_v <= 0 or self.delay_s <= 0:
            raise SizingError(f"{self.name}: swing and delay must be positive")
        least = switching_gmid(self.swing_v)
        if self.pair_gmid < least:
            raise SizingError(f"{self.name}: a {self.swing_v:.3f} V swing can't fully steer a pair at gm/ID {self.pair_gmid:g}; "
                              f"it needs {least:.1f} or more")


@dataclass
class Point:
    """Operating point of the pair and the tail at balance, at one corner, temperature and supply."""
    corner: str
    temp: int
    vdd: float
    pair: dict
    tail: dict
    source_v: float
    gain: float
    tail_vstar: float = 0.0


@dataclass
class Sizes:
    target: Target
    load_ohm: float
    tail_a: float
    swing_v: float
    pair_fingers: float
    tail_fingers: int
    load: dict
    point: Point = None
    kappa: float = 0.0
    amplitude: float = 0.0
    node_f: float = 0.0
    parts_f: dict = field(default_factory=dict)
    delay_s: float = 0.0
    iterations: int = 0

    def as_dict(self):
        """Device sizes in the layout of build/sizes/lo_core.json."""
        return {
            "pair": {"w_finger": WIDTH_UM, "fingers": self.pair_fingers, "l": self.target.pair_l},
            "load": self.load,
            "tail": {"w_finger": TAIL_FINGER_UM, "fingers": self.tail_fingers, "l": self.target.tail_l},
        }

    def predicted(self):
        return {
            "delay_s": self.delay_s,
            "gain": self.point.gain,
            "swing_v": self.amplitude * self.tail_a * self.load_ohm,
            "load_ohm": self.load_ohm,
            "tail_a": self.tail_a,
            "pair_gmid": self.point.pair["gmid"],
            "delay_over_rc": self.kappa,
            "node_f": self.node_f,
            "node_parts_f": dict(self.parts_f),
        }


# OPERATING POINT AT BALANCE

def pair_point(table, target, density, vdd, swing):
    """Pair at balance: gate and drain at vdd - swing/2, source where the pair's VGS puts it."""
    common = vdd - swing / 2
    source = common - PAIR_BIAS[0]
    for _ in range(50):
        found = table.lookup(target.pair_l, common - source, body_bias(table, target.pair_l, source), "id", density)
        moved = common - found["vgs"]
        if abs(moved - source) < 1e-5:
            return found, moved
        source = moved
    raise SizingError(f"{target.name}: the pair's source does not settle at {table.corner}, {table.temp} C")


def operating_point(table, target, sizes, vdd):
    width = sizes.pair_fingers * WIDTH_UM
    pair, source = pair_point(table, target, sizes.tail_a / 2 / width, vdd, sizes.swing_v)
    tail_density = sizes.tail_a / (sizes.tail_fingers * TAIL_FINGER_UM)
    # below the table's least VDS the tail is out of saturation anyway, and the headroom check says so
    tail = table.lookup(target.tail_l, max(source, table.grid("vds", target.tail_l)[0]), 0.0, "id", tail_density)
    gain = pair["gm"] * width * sizes.load_ohm / (1 + pair["gds"] * width * sizes.load_ohm)
    return Point(table.corner, table.temp, vdd, pair, tail, source, gain, 2 / tail["gmid"])


# LARGE SIGNAL

def body_bias(table, length, source):
    """The source voltage as a body bias, held inside the swept range (the pair's source can pass
    1.2 V at ff and 1.98 V, where the body effect barely moves any more)."""
    body = table.grid("vsb", length)
    return min(max(source, body[0]), body[-1])


def steering(table, target, sizes, point, vdd=VDD):
    """The pair's large-signal transfer: the share (I_a - I_b) / I of the tail current against the
    differential input in swings, with side a's VGS and the common source along it. The drains stay
    at their balance level."""
    width = sizes.pair_fingers * WIDTH_UM
    common = vdd - sizes.swing_v / 2
    vds = common - point.source_v
    inputs = np.linspace(-STEER_SPAN, STEER_SPAN, STEER_POINTS)
    share, vgs_a, sources = [], [], []
    for x in inputs:
        half = x * sizes.swing_v / 2

        def currents(source):
            vsb = body_bias(table, target.pair_l, source)
            return width * table.at_vgs(target.pair_l, vds, vsb, [common + half - source, common - half - source], ("id",))["id"]

        # the sum exceeds the tail at the balance source (the curve is convex) and vanishes once a side is cut off
        source = brentq(lambda value: currents(value).sum() - sizes.tail_a, point.source_v - 0.05, common + abs(half), xtol=1e-7)
        side_a, side_b = currents(source)
        share.append((side_a - side_b) / (side_a + side_b))
        vgs_a.append(common + half - source)
        sources.append(source)
    return inputs, np.array(share), np.array(vgs_a), np.array(sources)


def ring_response(inputs, share, stages=STAGES, step=RING_STEP, span=RING_SPAN):
    """Stage delay over R C and output amplitude over I R of a ring of first-order stages with the
    given steering, from its normalised equations dv/dt = share(v_before) - v solved by Runge-Kutta."""
    delay, amplitude, _ = ring_wave(inputs, share, stages, step, span)
    return delay, amplitude


def ring_wave(inputs, share, stages=STAGES, step=RING_STEP, span=RING_SPAN):
    """ring_response with the first stage's output over its last whole cycle, from a rising zero
    crossing, as (time over R C, output over I R)."""
    phases = np.arange(stages)
    state = 0.5 * np.cos(np.pi * phases / stages)   # the wave the ring settles into

    def slope(values):
        before = np.concatenate(([-values[-1]], values[:-1]))
        return np.interp(before, inputs, share) - values

    count = int(span / step)
    first = np.empty(count + 1)
    first[0] = state[0]
    for index in range(count):
        k1 = slope(state)
        k2 = slope(state + step / 2 * k1)
        k3 = slope(state + step / 2 * k2)
        k4 = slope(state + step * k3)
        state = state + step / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
        first[index + 1] = state[0]
    time = np.arange(count + 1) * step
    kept = time >= span / 2
    time, first = time[kept], first[kept]
    rising = np.nonzero((first[:-1] < 0) & (first[1:] >= 0))[0]
    amplitude = float(np.max(np.abs(first)))
    if len(rising) < 3 or amplitude < 0.05:
        raise SizingError("the normalised ring does not oscillate with this steering")
    # A ring below start-up still swings for a while as it dies out, so the amplitude must hold
    earlier = float(np.max(np.abs(first[: len(first) // 2])))
    later = float(np.max(np.abs(first[len(first) // 2:])))
    if abs(later - earlier) > SETTLED * earlier:
        raise SizingError(f"the normalised ring has not settled: its amplitude moves from {earlier:.3f} to {later:.3f} of I R")
    crossings = time[rising] - first[rising] * step / (first[rising + 1] - first[rising])
    period = (crossings[-1] - crossings[0]) / (len(crossings) - 1)
    cycle = (time >= crossings[-2]) & (time <= crossings[-1])
    return period / (2 * stages), amplitude, (time[cycle] - crossings[-2], first[cycle])


def large_signal_cgs(vgs, cgs, gate_swing):
    """Charge through the intrinsic and overlap Cgs over a gate swing, per volt of that swing. The
    common source follows the higher gate, so VGS moves less than the gate does."""
    return float(np.trapezoid(cgs, vgs)) / gate_swing


def own_drain(pair):
    """Drain capacitance of the pair per um, with the junction that the shared drains leave."""
    return pair["cdd"] - (1 - PAIR_DRAIN_SHARE) * pair["cjd"]


def node_capacitance(target, pair, pair_fingers, load, cgs=None):
    """Capacitance on one output: the external load, the own drain with its Cgd seen twice (the gate
    moves the other way first), the next pair's gate with Cgs taken over the swing and Cgd once (its
    drain moves after this node has crossed), and the output end of the load resistor."""
    width = pair_fingers * WIDTH_UM
    parts = {
        "load": target.load_f,
        "own_drain": width * (own_drain(pair) + pair["cgd"]),
        "next_gate": width * (pair["cgg"] - pair["cgs"] + (pair["cgs"] if cgs is None else cgs)),
        "resistor": kit.xhigh_po_end_capacitance(load["w"], load["l"]),
    }
    return sum(parts.values()), parts


def evaluate(table, sizes, vdd=VDD):
    """Figures of a stage at one table point: operating point, steering, delay over R C, node and delay."""
    target = sizes.target
    sizes.point = operating_point(table, target, sizes, vdd)
    inputs, share, vgs_a, sources = steering(table, target, sizes, sizes.point, vdd)
    sizes.kappa, sizes.amplitude = ring_response(inputs, share)
    swept = np.abs(inputs) <= sizes.amplitude + 1e-9
    vds = vdd - sizes.swing_v / 2 - sizes.point.source_v
    cgs = [float(table.at_vgs(target.pair_l, vds, body_bias(table, target.pair_l, source), [vgs], ("cgs",))["cgs"][0])
           for vgs, source in zip(vgs_a[swept], sources[swept])]
    cgs_large = large_signal_cgs(vgs_a[swept], cgs, sizes.amplitude * sizes.swing_v)
    sizes.node_f, sizes.parts_f = node_capacitance(target, sizes.point.pair, sizes.pair_fingers, sizes.load, cgs_large)
    sizes.delay_s = sizes.kappa * sizes.load_ohm * sizes.node_f
    return sizes.predicted()


# SIZING

def choose_load(ohms, name="stage"):
    """The res_xhigh_po of least parasitic capacitance that meets the matching budget and the half-length rule."""
    choices = []
    for device, width in kit.RESISTOR_WIDTHS.items():
        try:
            length = kit.xhigh_po_length(width, ohms)
            kit.check_load(width, length)
        except SizingError:
            continue
        choices.append((kit.xhigh_po_end_capacitance(width, length), device, width, length))
    if not choices:
        raise SizingError(f"{name}: no res_xhigh_po gives {ohms:.0f} Ohm with an area of at least {kit.MIN_LOAD_AREA_UM2} um2 "
                          f"and a half length of at least {kit.MIN_HALF_LENGTH_UM} um")
    _, device, width, length = min(choices)
    return {"device": device, "w": width, "l": round(length, 3)}


def tail_count(table, target, tail_a):
    unit = table.lookup(target.tail_l, 0.8, 0.0, "gmid", target.tail_gmid)["id"] * TAIL_FINGER_UM
    return max(1, round(tail_a / unit))


def solve(table, target, pair_fingers=None, tail_fingers=None, start=None):
    """R, tail current and pair width that give the delay on the stage's own load, at the table's point.
    Without pair_fingers the pair width is continuous at the target gm/ID; with it the width is fixed."""
    at_target = table.lookup(target.pair_l, *PAIR_BIAS, "gmid", target.pair_gmid)
    # Each farad on the node asks for current, and so for pair width, that brings this share of a farad
    # back. It is taken at the fastest delay over R C (ln 2, hard switching), so a refusal here is sure.
    self_load = target.swing_v * math.log(2) * (own_drain(at_target) + 2 * at_target["cgd"] + at_target["cgg"]) / (2 * at_target["id"] * target.delay_s)
    beyond = (f"{target.name}: a delay of {target.delay_s * 1e12:.1f} ps is beyond the reach of {DEVICE} at "
              f"L {target.pair_l} um and gm/ID {target.pair_gmid:g}")
    if self_load >= REACH:
        raise SizingError(f"{beyond}: the pair's own capacitance would be {100 * self_load:.0f} percent of what its current can drive")
    node, kappa = start or (max(target.load_f, 1e-15), math.log(2))
    for iteration in range(1, ITERATIONS + 1):
        ohms = target.delay_s / (kappa * node)
        tail_a = target.swing_v / ohms
        fingers = tail_a / 2 / at_target["id"] / WIDTH_UM if pair_fingers is None else pair_fingers
        tails = tail_fingers or tail_count(table, target, tail_a)
        trial = Sizes(target, ohms, tail_a, target.swing_v, fingers, tails, choose_load(ohms, target.name))
        evaluate(table, trial)
        if abs(trial.delay_s - target.delay_s) <= TOLERANCE * target.delay_s:
            trial.iterations = iteration
            return trial
        if trial.node_f > node / (1 - REACH) or trial.node_f > 1e-9:
            break
        node, kappa = trial.node_f, trial.kappa
    raise SizingError(f"{beyond}: the node capacitance did not settle in {ITERATIONS} iterations")


def size(tables, target, point=SIZING_POINT, pair_fingers=None):
    """Size one stage at the sizing point of the tables, then give its figures with the drawn sizes.
    pair_fingers fixes the pair's fingers a side, which are otherwise rounded from the continuous width."""
    target.check()
    table = tables.get(DEVICE, *point)

    # CONTINUOUS SOLUTION, THEN WHOLE FINGERS
    continuous = solve(table, target)
    pair_fingers = pair_fingers or max(2, 2 * round(continuous.pair_fingers / 2))
    fixed = solve(table, target, pair_fingers, tail_count(table, target, continuous.tail_a),
                  start=(continuous.node_f, continuous.kappa))

    # DRAWN SIZES: the resistor on its grid, and the tail current that gives the swing with it
    load = choose_load(fixed.load_ohm, target.name)
    ohms = kit.xhigh_po_ohms(load["w"], load["l"])
    sizes = Sizes(target, ohms, target.swing_v / ohms, target.swing_v, pair_fingers, fixed.tail_fingers, load,
                  iterations=continuous.iterations + fixed.iterations)
    evaluate(table, sizes)
    return sizes


def at_point(table, sizes, vdd=VDD):
    """Figures of drawn sizes at another table point, leaving the sizes as they were."""
    return evaluate(table, copy.copy(sizes), vdd)


# CHECKS OVER CORNERS

def corners(tables, sizes):
    """The operating point at every corner and temperature of the tables, at both supply extremes."""
    return [operating_point(tables.get(DEVICE, corner, temp), sizes.target, sizes, vdd)
            for corner, temp in tables.points(DEVICE) for vdd in VDD_RANGE]


def oscillates(gain, stages=STAGES):
    """Start-up of an N-stage ring: the loop gain at the frequency where each stage turns pi/N."""
    return gain * math.cos(math.pi / stages) >= 1


def least_gain(points):
    """The point of lowest gain (the first of equals)."""
    if not points:
        raise SizingError("no operating points to check")
    return min(points, key=lambda point: point.gain)


def check_startup(points, stages=STAGES, margin=MARGIN_GAIN):
    worst = least_gain(points)
    where = f"{worst.corner}, {worst.temp} C, {worst.vdd} V"
    if not oscillates(worst.gain, stages):
        raise SizingError(f"the ring would not start at {where}: gm R cos(pi/{stages}) is "
                          f"{worst.gain * math.cos(math.pi / stages):.3f}, below 1 (gm R {worst.gain:.3f})")
    if worst.gain < margin:
        raise SizingError(f"gm R is {worst.gain:.3f} at {where}, below the design margin of {margin}")
    return worst


def least_headroom(points):
    """The point where the tail has the least voltage beyond its saturation voltage (the first of equals)."""
    if not points:
        raise SizingError("no operating points to check")
    return min(points, key=lambda point: point.source_v - point.tail_vstar)


def check_headroom(points, swing):
    low = [point for point in points if point.vdd == min(VDD_RANGE)]
    worst = least_headroom(low)
    if worst.source_v < worst.tail_vstar:
        raise SizingError(f"a {swing:.3f} V swing is beyond the headroom at {worst.vdd} V: at {worst.corner}, {worst.temp} C "
                          f"the tail has {worst.source_v:.3f} V across it and needs {worst.tail_vstar:.3f} V")
    return worst
