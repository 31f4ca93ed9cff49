"""phase_sel: the selector chain's periodic peak at every corner, the feedthrough pull of stage 1, and the sizes of least current that hold the amplitude window."""

import cmath
import itertools
import math
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.signal import lfilter

from . import bias, kit, ring, stage, trim
from .kit import SizingError

DEVICE = "nfet_01v8"
PAIR_L = 0.15
TAIL_L = 1.0
PHASES = 8
LIMITS = "signoff/lo_core.limits.toml"
WINDOW_ROW = "sel_amp_window"

# The design window sits 6 mV inside each end of the specification's 378 to 424 mV, for what the
# model leaves out (the resistor heads, the mirrors' channel-length modulation, the layout).
WINDOW_V = (0.384, 0.418)
PULL_DEG = 0.5
STEER_MARGIN = 0.2          # stage 1 and 2 pairs steer fully at their least input over 1 + this
SWITCH_DROP_V = 0.03        # largest drop across a conducting tail switch at its least gate drive
SWITCH_SOURCE_V = 0.35

# Tails are fingers of the mirror input's own width, so their current comes in units of a quarter of ibias_sel
MIRROR_FINGERS = 4
PAIR_FINGERS = 2            # a side, drawn about the centre with a dummy at each end
MIN_WIDTH_UM = 0.42
MIRROR_GMID = 12.0
LOGIC = {"nfet": {"w_finger": 0.42, "fingers": 1, "l": 0.15}, "pfet": {"w_finger": 0.84, "fingers": 1, "l": 0.15}}


# SEARCH
STAGE1_UNITS = range(2, 17)
STAGE2_UNITS = range(4, 41)
STAGE1_SWINGS = tuple(round(0.30 + 0.05 * k, 2) for k in range(9))
POINTS = 1000               # samples a period
SPREAD_REJECT = 1.03
STEER_SPAN = 1.0            # steering curve, in V of differential input either side
STEER_POINTS = 81
DENSITY_STEP = 0.005        # relative
VOLTAGE_STEP = 0.005
_CURVES = {}


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    res: str
    cap: str
    temp: float
    vdd: float
    cload: float

    def __str__(self):
        return f"{self.name}, {self.temp:g} C, {self.vdd:g} V"


@dataclass
class Drive:
    """The ring's differential output at the selector's inputs at one corner: its peak, its shape over
    one period (normalised to a peak of one, from a rising zero crossing) and its common mode."""
    amplitude_v: float
    shape: np.ndarray
    common_v: float
    freq_hz: float = 500e6


@dataclass
class Figures:
    corner: Corner
    stage1_amp_v: float
    stage1_delay_s: float
    stage2_amp_v: float
    stage2_delay_s: float
    pull_deg: float
    pulls_deg: list
    tau1_s: float
    tau2_s: float
    node1_f: float
    node2_f: float
    stage1_a: float
    stage2_a: float
    load_on_off_f: float
    headroom: dict = field(default_factory=dict)

    @property
    def amp_mv(self):
        return 1e3 * self.stage2_amp_v


# SPECIFICATION

def corners(path=LIMITS):
    """The corners of the specification, at their own temperature and supply, with their cload."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SizingError(f"{path}: {error}") from None
    found = []
    for corner in data.get("corner", []):
        try:
            found.append(Corner(corner["name"], corner["process"], ring.CORNER_NAMES[corner.get("res")], ring.CORNER_NAMES[corner.get("cap")],
                                float(corner["temp"]), float(corner["vdd"]), float(corner["params"]["cload"])))
        except (KeyError, TypeError, ValueError):
            raise SizingError(f"{path}: corner {corner.get('name')} lacks a process, temperature, supply or cload, "
                              f"or has an unknown resistor or capacitor corner") from None
    if not found:
        raise SizingError(f"{path}: no corners")
    return found


# CODES

def select_word(code, phases=PHASES):
    """Select lines of a code: I takes ring index c (pair c mod 8, inverted by the sign stage from 8
    on), and Q leads it by 90 degrees, ring index c - 4 mod 16."""
    if not isinstance(code, int) or not 0 <= code < 2 * phases:
        raise SizingError(f"code {code} is not one of 0 to {2 * phases - 1}")
    quadrature = (code + 3 * phases // 2) % (2 * phases)
    return {"sel_i": [int(k == code % phases) for k in range(phases)], "sel_q": [int(k == quadrature % phases) for k in range(phases)],
            "sign_i": int(code >= phases), "sign_q": int(quadrature >= phases)}


# DEVICES

class PairCurves:
    """The swept curves of the pair's length in one table as one array on their common VGS grid, for
    quantities at many gate, drain and source voltages at once: linear in VGS (currents on a log
    scale) and bilinear in VDS and VSB, as Table.at_vgs."""

    NAMES = ("id", "gm", "cgg", "cgs", "cgd", "cdd")

    def __init__(self, table, length=PAIR_L):
        length = float(length)
        self.vsb = np.array(table.grid("vsb", length))
        # the drain voltages swept at every body bias (a table slice may hold others at one only)
        self.vds = np.array([drain for drain in table.grid("vds", length)
                             if all((length, float(drain), float(body)) in table.whole for body in self.vsb)])
        if len(self.vds) < 2:
            raise SizingError(f"{table.source}: too few drain voltages swept at every body bias at l {length}")
        curves = [[table.whole[(float(length), float(drain), float(body))] for body in self.vsb] for drain in self.vds]
        self.vgs = curves[0][0]["vgs"]
        if any(len(curve["vgs"]) != len(self.vgs) or not np.allclose(curve["vgs"], self.vgs) for row in curves for curve in row):
            raise SizingError(f"{table.source}: the curves of l {length} are not swept on one gate grid")
        self.values = {name: np.array([[curve["log_id"] if name == "id" else curve[name] for curve in row] for row in curves])
                       for name in self.NAMES}

    @staticmethod
    def _place(grid, values):
        values = np.clip(values, grid[0], grid[-1])
        upper = np.clip(np.searchsorted(grid, values), 1, len(grid) - 1)
        return upper - 1, (values - grid[upper - 1]) / (grid[upper] - grid[upper - 1])

    def quantity(self, name, vgs, vds, vsb):
        """A quantity per um at arrays of VGS, VDS and VSB. Below the sweep the values at its start stand in."""
        vgs, vds, vsb = np.broadcast_arrays(np.asarray(vgs, float), np.asarray(vds, float), np.asarray(vsb, float))
        i, di = self._place(self.vds, vds)
        j, dj = self._place(self.vsb, vsb)
        k, dk = self._place(self.vgs, vgs)
        table = self.values[name]
        total = np.zeros(vgs.shape)
        for a, wa in ((i, 1 - di), (i + 1, di)):
            for b, wb in ((j, 1 - dj), (j + 1, dj)):
                along = table[a, b, k] * (1 - dk) + table[a, b, k + 1] * dk
                total += wa * wb * along
        return np.exp(total) if name == "id" else total

    def currents(self, common_v, half, source, drain_v):
        half, source = np.broadcast_arrays(np.asarray(half, float), np.asarray(source, float))
        both = self.quantity("id", np.concatenate([common_v + half - source, common_v - half - source]),
                             np.concatenate([drain_v - source] * 2), np.concatenate([source] * 2))
        return both[:half.size].reshape(half.shape), both[half.size:].reshape(half.shape)


def curves_of(table):
    key = ("curves", table.device, table.corner, table.temp)
    if key not in _CURVES:
        _CURVES[key] = PairCurves(table)
    return _CURVES[key]


def solve_sources(curves, density, common_v, halves, drain_v, low, iterations=34):
    """Common source of a pair of unit width whose two sides carry density together, for each
    half-input, by bisection: the sum falls as the source rises."""
    low = np.full(halves.shape, low)
    high = common_v + np.abs(halves)
    for _ in range(iterations):
        middle = (low + high) / 2
        side_a, side_b = curves.currents(common_v, halves, middle, drain_v)
        above = side_a + side_b > density
        low = np.where(above, middle, low)
        high = np.where(above, high, middle)
    return (low + high) / 2


def kept(kind, table, width, tail_a, common_v, drain_v):
    """The key of a kept curve or balance: the share and the quantities per um depend on the width
    only through the current density, and move little within DENSITY_STEP and VOLTAGE_STEP."""
    density = math.exp(DENSITY_STEP * round(math.log(tail_a / width) / DENSITY_STEP))
    return (kind, table.device, table.corner, table.temp, density, VOLTAGE_STEP * round(common_v / VOLTAGE_STEP),
            VOLTAGE_STEP * round(drain_v / VOLTAGE_STEP))


def steering(table, width, tail_a, common_v, drain_v):
    """Share (I_a - I_b) / I of a pair's tail against its differential input in V, gates about
    common_v, drains at drain_v, with the source where the two sides carry the tail."""
    key = kept("steering", table, width, tail_a, common_v, drain_v)
    if key not in _CURVES:
        _CURVES[key] = _steering(table, *key[4:])
    return _CURVES[key]


def _steering(table, density, common_v, drain_v, span=STEER_SPAN, points=STEER_POINTS):
    curves = curves_of(table)
    width, tail_a = 1.0, density
    inputs = np.linspace(-span, span, points)
    centre = _balance(table, density, common_v, drain_v)[1]
    sources = solve_sources(curves, density, common_v, inputs / 2, drain_v, centre - 0.05)
    side_a, side_b = curves.currents(common_v, inputs / 2, sources, drain_v)
    return inputs, (side_a - side_b) / (side_a + side_b)


def balance(table, width, tail_a, common_v, drain_v):
    """The pair at balance: its quantities per um at half the tail per width, and its source voltage."""
    key = kept("balance", table, width, tail_a, common_v, drain_v)
    if key not in _CURVES:
        _CURVES[key] = _balance(table, *key[4:])
    return _CURVES[key]


def _balance(table, density, common_v, drain_v):
    curves = curves_of(table)
    # at balance each side's VGS is at most the sweep's top, which bounds the source from below
    source = float(solve_sources(curves, density, common_v, np.zeros(1), drain_v, common_v - table.top_vgs(PAIR_L))[0])
    vgs, vds, vsb = common_v - source, drain_v - source, source
    found = {name: float(curves.quantity(name, vgs, vds, vsb)) for name in ("id", "gm", "cgg", "cgs", "cgd", "cdd")}
    if found["id"] <= 0 or abs(2 * found["id"] - density) > 1e-3 * density:
        raise SizingError(f"a selector pair's source does not settle at {table.corner}, {table.temp} C")
    found["gmid"] = found["gm"] / found["id"]
    found["vgs"] = vgs
    return found, source


def idle(table, drain_v, source_v=0.4):
    """Quantities per um of a pair held off by its tail switch, at zero VGS."""
    curves = curves_of(table)
    return {name: float(curves.quantity(name, 0.0, drain_v - source_v, source_v)) for name in ("cgg", "cgd", "cgs", "cdd")}


def width(size):
    return size["fingers"] * size["w_finger"]


def ohms(size, res="nominal"):
    return kit.xhigh_po_ohms(size["w"], size["l"], res)


# CHAIN

def settle(drive_v, tau, period):
    """Periodic steady state of tau dv/dt = u - v over one period of u sampled evenly, exact for u
    linear between samples."""
    count = len(drive_v)
    step = period / count
    decay = math.exp(-step / tau)
    slope = 1 - (1 - decay) * tau / step
    following = np.roll(drive_v, -1)
    increments = (1 - decay) * drive_v + (following - drive_v) * slope
    reached = lfilter([1.0], [1.0, -decay], increments)
    path = np.concatenate(([0.0], reached[:-1]))
    start = reached[-1] / (1 - decay ** count)
    return path + start * decay ** np.arange(count)


def steady_peak(tau, period):
    """Peak over I R of a node that a square current drives, in the periodic steady state."""
    return math.tanh(period / (4 * tau))


def crossing_time(values, period, rising=True):
    """Time of the first zero crossing of one sampled period, rising or falling, by linear interpolation."""
    count = len(values)
    following = np.roll(values, -1)
    found = np.nonzero((values < 0) & (following >= 0) if rising else (values > 0) & (following <= 0))[0]
    if len(found) != 1:
        raise SizingError(f"a selector node crosses zero {len(found)} times a period in that sense, not once")
    index = int(found[0])
    share = values[index] / (values[index] - following[index])
    return (index + share) * period / count


def delay(before, after, period):
    """Delay from one waveform to the next, the mean over the rising and the falling crossing."""
    found = []
    for rising in (True, False):
        value = (crossing_time(after, period, rising) - crossing_time(before, period, rising)) % period
        found.append(value)
    return float(np.mean(found))


def fundamental(values):
    """Complex amplitude of the first harmonic of one sampled period, cosine reference."""
    return 2 * np.fft.rfft(values)[1] / len(values)


def pull(wanted, ring, conducting_f, idle_f, neutral_f, freq_hz, phases=PHASES):
    """Phase error in degrees of every code of one channel against code 0, from the feedthrough of the
    eight stage 1 pairs. wanted is the fundamental of the selected pair's current at phase 0 and ring
    that of the ring's differential voltage there; pair k lags by k / (2 phases) of a period. A pair's
    Cgd feeds its input into the output that its current pulls down, the neutraliser into the other."""
    omega = 2 * math.pi * freq_hz
    turn = [cmath.exp(-1j * math.pi * k / phases) for k in range(phases)]
    errors = []
    for code in range(2 * phases):
        selected = code % phases
        feed = sum(-1j * omega * ((conducting_f if k == selected else idle_f) - neutral_f) * ring * turn[k] for k in range(phases))
        errors.append(math.degrees(cmath.phase((wanted * turn[selected] + feed) / (wanted * turn[selected]))))
    return [error - errors[0] for error in errors]


def shifted(values, share):
    """One sampled period delayed by a share of the period, through its Fourier series."""
    harmonics = np.fft.rfftfreq(len(values), 1 / len(values))
    return np.fft.irfft(np.fft.rfft(values) * np.exp(-2j * np.pi * harmonics * share), len(values))


def crossing_pull(ring, steered, conducting_f, idle_f, neutral_f, period, chain, phases=PHASES):
    """Phase error in degrees of every code against code 0, read from the output's crossings as the
    lo bench reads them: each pair's feedthrough current (its Cgd less its neutraliser's, times the
    slope of its ring phase) joins the selected pair's steered current and goes through both stages.
    The phasor sum (pull) reads the fundamental, whose phase the limiting stages do not keep."""
    load1, tau1, swing2, inputs2, share2, tau2 = chain
    count = len(ring)
    step = period / count
    rings = [shifted(ring, k / (2 * phases)) for k in range(phases)]
    slopes = [(np.roll(value, -1) - np.roll(value, 1)) / (2 * step) for value in rings]
    currents = [shifted(steered, k / (2 * phases)) for k in range(phases)]
    delays = []
    for selected in range(phases):
        total = currents[selected] - sum(((conducting_f if k == selected else idle_f) - neutral_f) * slopes[k] for k in range(phases))
        first = settle(total * load1, tau1, period)
        second = settle(swing2 * np.interp(first, inputs2, share2), tau2, period)
        delays.append(delay(ring, second, period))
    errors = [-((360 * (value - delays[0]) / period - 360 * k / (2 * phases) + 180) % 360 - 180) for k, value in enumerate(delays)]
    return errors + errors


# ONE CORNER

def stage_currents(sizes, ibias_a):
    """Tail currents of each stage as the mirror's ratio of fingers gives them."""
    unit = ibias_a / sizes["mirror"]["fingers"]
    return sizes["stage1"]["tail"]["fingers"] * unit, sizes["stage2"]["tail"]["fingers"] * unit


def tail_share(table, mirror, ibias_a, vds):
    """Current of a tail finger at its own VDS over the mirror input's, at the diode's VGS. The tails
    sit a pair's source less a switch drop above vss, far below the diode's VDS."""
    key = ("diode", table.device, table.corner, table.temp, round(ibias_a / width(mirror), 9))
    if key not in _CURVES:
        _CURVES[key] = bias.diode(table, mirror, ibias_a)["vgs"]
    vgs = _CURVES[key]
    grid = table.grid("vds", TAIL_L)
    found = [float(table.at_vgs(TAIL_L, min(max(value, grid[0]), grid[-1]), 0.0, [vgs], ("id",))["id"][0]) for value in (vds, vgs)]
    return found[0] / found[1]


@dataclass(frozen=True)
class Wire:
    """Extracted wiring on a summing node and on an output, as their differential signal sees it."""
    summing_f: float = 0.0
    output_f: float = 0.0


def evaluate(tables, sizes, corner, drive, ibias_a, wire=Wire()):
    """The chain at one corner: the selected stage 1 pair steered by the ring, its summing node,
    stage 2 steered by that node, and the output with cload, each in its periodic steady state.
    Without wire the nodes carry the devices alone, as the schematic does."""
    first, second = sizes["stage1"], sizes["stage2"]
    table = tables.get(DEVICE, corner.process, corner.temp)
    vdd = corner.vdd
    period = 1 / drive.freq_hz
    current1, current2 = stage_currents(sizes, ibias_a)
    r1, r2 = ohms(first["load"], corner.res), ohms(second["load"], corner.res)
    width1, width2, neutral = width(first["pair"]), width(second["pair"]), width(first["neutraliser"])
    summing_v = vdd - current1 * r1 / 2
    output_v = vdd - current2 * r2 / 2

    # OPERATING POINTS, with each tail's channel-length modulation against the mirror input
    on1, source1 = balance(table, width1, current1, drive.common_v, summing_v)
    on2, source2 = balance(table, width2, current2, summing_v, output_v)
    current1 *= tail_share(table, sizes["mirror"], ibias_a, source1 - SWITCH_DROP_V)
    current2 *= tail_share(table, sizes["mirror"], ibias_a, source2 - SWITCH_DROP_V)
    summing_v = vdd - current1 * r1 / 2
    output_v = vdd - current2 * r2 / 2
    on1, source1 = balance(table, width1, current1, drive.common_v, summing_v)
    on2, source2 = balance(table, width2, current2, summing_v, output_v)
    off1 = idle(table, summing_v)
    off2 = idle(table, output_v, source2)
    # the neutraliser's terminal on the summing node acts as its source, vdd as its drain
    blocked = idle(table, vdd, summing_v)

    # NODES, single-ended
    node1 = (PHASES * width1 * (on1["cdd"] + (PHASES - 1) * off1["cdd"]) / PHASES
             + PHASES * neutral * blocked["cgs"] + PHASES * neutral * (off1["cdd"] - off1["cgd"])
             + width2 * (on2["cgg"] + off2["cgg"])
             + kit.xhigh_po_end_capacitance(first["load"]["w"], first["load"]["l"]) + wire.summing_f)
    node2 = (corner.cload + width2 * (on2["cdd"] + off2["cdd"])
             + kit.xhigh_po_end_capacitance(second["load"]["w"], second["load"]["l"]) + wire.output_f)
    tau1, tau2 = r1 * node1, r2 * node2

    # CHAIN over one period
    ring = drive.amplitude_v * drive.shape
    inputs1, share1 = steering(table, width1, current1, drive.common_v, summing_v)
    drive1 = current1 * r1 * np.interp(ring, inputs1, share1)
    out1 = settle(drive1, tau1, period)
    inputs2, share2 = steering(table, width2, current2, summing_v, output_v)
    drive2 = current2 * r2 * np.interp(out1, inputs2, share2)
    out2 = settle(drive2, tau2, period)

    # FEEDTHROUGH PULL
    pulls = crossing_pull(ring, current1 * np.interp(ring, inputs1, share1), width1 * on1["cgd"], width1 * off1["cgd"],
                          neutral * blocked["cgs"], period, (r1, tau1, current2 * r2, inputs2, share2, tau2))

    # HEADROOM of each tail with its switch, at this corner's supply
    tail1 = table.lookup(TAIL_L, 0.4, 0.0, "id", current1 / width(first["tail"]))
    tail2 = table.lookup(TAIL_L, 0.4, 0.0, "id", current2 / width(second["tail"]))
    headroom = {"stage 1 tail": source1 - SWITCH_DROP_V - 2 / tail1["gmid"],
                "stage 2 tail": source2 - SWITCH_DROP_V - 2 / tail2["gmid"],
                "stage 1 pair": summing_v - current1 * r1 / 2 - source1 - 2 / on1["gmid"],
                "stage 2 pair": output_v - current2 * r2 / 2 - source2 - 2 / on2["gmid"]}
    load = width1 * (on1["cgg"] - off1["cgg"])
    return Figures(corner, float(np.ptp(out1) / 2), delay(ring, out1, period), float(np.ptp(out2) / 2), delay(out1, out2, period),
                   max(abs(value) for value in pulls), pulls, tau1, tau2, node1, node2, current1, current2, load, headroom)


# RING DRIVE

def ring_drive(tables, drawn, floor, corner, freq_hz=500e6):
    """The ring's output at a corner, from the ring model: its peak and shape."""
    _, sizes = ring.solved(tables, drawn, floor, corner)
    table = tables.get(DEVICE, corner.process, corner.temp)
    inputs, share, _, _ = stage.steering(table, sizes.target, sizes, sizes.point, corner.vdd)
    _, amplitude, (time, value) = stage.ring_wave(inputs, share)
    grid = np.linspace(0, time[-1], POINTS, endpoint=False)
    shape = np.interp(grid, time, value) / amplitude
    return Drive(amplitude * sizes.tail_a * sizes.load_ohm, shape, corner.vdd - sizes.swing_v / 2, freq_hz)


# SIZING

@dataclass
class Candidate:
    """One choice of the search: tail units of each stage and the stage 1 swing."""
    stage1_units: int
    stage2_units: int
    stage1_swing_v: float
    unit_a: float

    @property
    def current_a(self):
        return (PHASES * self.stage1_units + 2 * self.stage2_units) * self.unit_a


def least_current(candidates):
    """The candidate of least selector current (the first of equals)."""
    if not candidates:
        raise SizingError("no selector candidate to choose from")
    return min(candidates, key=lambda candidate: candidate.current_a)


def window_miss(found, window=WINDOW_V):
    """The corner whose amplitude lies furthest outside the window, with the part that sets it, in
    words, or None when every corner holds."""
    low, high = window
    worst, message = 0.0, None
    for item in found:
        amp = item.stage2_amp_v
        if low <= amp <= high:
            continue
        beyond = low - amp if amp < low else amp - high
        if beyond > worst:
            edge = f"below {1e3 * low:.0f} mV" if amp < low else f"above {1e3 * high:.0f} mV"
            part = ("the stage 1 summing node" if item.stage1_amp_v < item.stage2_amp_v else "the stage 2 output") if amp < low else "the stage 2 load"
            worst, message = beyond, (f"amp_mv {1e3 * amp:.1f} mV at {item.corner}, {edge}: set by {part} "
                                      f"(tau1 {1e12 * item.tau1_s:.0f} ps, tau2 {1e12 * item.tau2_s:.0f} ps)")
    return message


def check_window(found, window=WINDOW_V):
    message = window_miss(found, window)
    if message:
        raise SizingError(f"the selector misses its amplitude window: {message}")


def check_pull(found, limit=PULL_DEG):
    worst = max(found, key=lambda item: item.pull_deg)
    if worst.pull_deg >= limit:
        raise SizingError(f"the stage 1 feedthrough pulls a code by {worst.pull_deg:.2f} deg at {worst.corner}, "
                          f"past {limit} deg: the neutralisers miss the pairs' Cgd")
    return worst


def check_headroom(found):
    least = min(((value, name, item.corner) for item in found for name, value in item.headroom.items()), key=lambda entry: entry[0])
    if least[0] < 0:
        raise SizingError(f"the selector's {least[1]} is {-1e3 * least[0]:.0f} mV short of saturation at {least[2]}")
    return least


def gmid_for(amplitude_v):
    """Least pair gm/ID that an input of this differential peak steers fully, with the margin."""
    return stage.switching_gmid(amplitude_v / (1 + STEER_MARGIN))


def pair_size(table, current_a, gmid):
    found = table.lookup(PAIR_L, *stage.PAIR_BIAS, "gmid", gmid)
    return {"w_finger": round(max(MIN_WIDTH_UM, kit.grid_up(current_a / 2 / found["id"] / PAIR_FINGERS)), 3), "fingers": PAIR_FINGERS, "l": PAIR_L}


def rounded_gmid(value, step=0.5):
    return math.ceil(value / step) * step


def switch_size(tables, current_a, points):
    """A tail switch that drops at most SWITCH_DROP_V at its least gate drive over the points. Its
    source sits near SWITCH_SOURCE_V on the tail, which the gate drive loses (the body effect is left out)."""
    ohm_um = max(trim.switch_ohm_um(tables.get(DEVICE, corner.process, corner.temp), corner.vdd - SWITCH_SOURCE_V) for corner in points)
    return {"w_finger": round(max(MIN_WIDTH_UM, kit.grid_up(current_a * ohm_um / SWITCH_DROP_V)), 3), "fingers": 1, "l": PAIR_L}


def mirror_size(table, reference_a):
    """The mirror input on ibias: MIRROR_FINGERS fingers at MIRROR_GMID."""
    found = table.lookup(TAIL_L, 0.4, 0.0, "gmid", MIRROR_GMID)
    return {"w_finger": kit.grid_up(reference_a / MIRROR_FINGERS / found["id"]), "fingers": MIRROR_FINGERS, "l": TAIL_L}


def load_size(target_ohm, name):
    """The res_xhigh_po_1p41 of the reference resistor's width, so the load follows Rref, of the given value."""
    device = bias.RREF_DEVICE
    width_um = kit.RESISTOR_WIDTHS[device]
    length = kit.xhigh_po_length(width_um, target_ohm)
    if length < kit.MIN_RESISTOR_LENGTH_UM:
        raise SizingError(f"the {name} load of {target_ohm:.0f} Ohm is shorter than {kit.MIN_RESISTOR_LENGTH_UM} um")
    return {"device": device, "w": width_um, "l": round(length, 3)}


def sizes_for(tables, candidate, mirror, gmid1, gmid2, stage2_swing_v, points):
    """Drawn sizes of one candidate at tt, with the stage 2 load for the given swing."""
    table = tables.get(DEVICE, "tt", 27)
    current1, current2 = candidate.stage1_units * candidate.unit_a, candidate.stage2_units * candidate.unit_a
    pair1, pair2 = pair_size(table, current1, gmid1), pair_size(table, current2, gmid2)
    tail = {"w_finger": mirror["w_finger"], "l": TAIL_L}
    return {
        "stage1": {"gmid": gmid1, "pair": pair1, "neutraliser": dict(pair1), "switch": switch_size(tables, current1, points),
                   "tail": {**tail, "fingers": candidate.stage1_units}, "load": load_size(candidate.stage1_swing_v / current1, "stage 1")},
        "stage2": {"gmid": gmid2, "pair": pair2, "switch": switch_size(tables, current2, points),
                   "tail": {**tail, "fingers": candidate.stage2_units}, "load": load_size(stage2_swing_v / current2, "stage 2")},
        "mirror": mirror,
        "logic": {name: dict(size) for name, size in LOGIC.items()},
    }


def neutralise(tables, sizes, points, currents):
    """Each neutraliser copies an idle pair's Cgd with a device of the pair's own fingers, with which it
    shares its diffusion in the layout. The ratio of the idle pair's Cgd to the neutraliser's at tt is
    kept in the sizes, and the pull that its departure from one leaves is judged at every corner."""
    corner = next(item for item in points if item.name == "tt")
    table = tables.get(DEVICE, corner.process, corner.temp)
    first = sizes["stage1"]
    current1, _ = stage_currents(sizes, currents[corner.name])
    summing_v = corner.vdd - current1 * ohms(first["load"], corner.res) / 2
    first["neutraliser"] = dict(first["pair"])
    first["cgd_over_neutraliser"] = round(idle(table, summing_v)["cgd"] / idle(table, corner.vdd, summing_v)["cgs"], 4)
    return sizes


def judge(tables, sizes, points, drives, currents, wire):
    return [evaluate(tables, sizes, corner, drives[corner.name], currents[corner.name], wire) for corner in points]


def try_candidate(tables, candidate, mirror, points, drives, currents, wire=Wire(), window=WINDOW_V):
    """Sizes and figures of a candidate with its stage 2 load set to centre the window, or the reason it fails."""
    least_ring = min(drive.amplitude_v for drive in drives.values())
    gmid1 = rounded_gmid(gmid_for(least_ring))
    centre = math.sqrt(window[0] * window[1])
    swing2, gmid2 = centre, rounded_gmid(gmid_for(0.8 * candidate.stage1_swing_v))
    try:
        for _ in range(2):
            sizes = neutralise(tables, sizes_for(tables, candidate, mirror, gmid1, gmid2, swing2, points), points, currents)
            found = judge(tables, sizes, points, drives, currents, wire)
            amps = [item.stage2_amp_v for item in found]
            # centring the window can't mend a spread wider than the window, and the load barely moves it
            if max(amps) / min(amps) > SPREAD_REJECT * window[1] / window[0]:
                low, high = min(found, key=lambda item: item.stage2_amp_v), max(found, key=lambda item: item.stage2_amp_v)
                return sizes, found, (f"amp_mv spreads from {low.amp_mv:.1f} mV at {low.corner} to {high.amp_mv:.1f} mV at {high.corner}, "
                                      f"wider than the window")
            swing2 *= centre / math.sqrt(min(amps) * max(amps))
            gmid2 = rounded_gmid(gmid_for(min(item.stage1_amp_v for item in found)))
        sizes = neutralise(tables, sizes_for(tables, candidate, mirror, gmid1, gmid2, swing2, points), points, currents)
        found = judge(tables, sizes, points, drives, currents, wire)
    except (SizingError, ValueError) as error:
        return None, None, str(error)
    miss = window_miss(found, window)
    if miss:
        return sizes, found, miss
    try:
        check_pull(found)
        check_headroom(found)
    except SizingError as error:
        return sizes, found, str(error)
    return sizes, found, None


def size(tables, drives, currents, points, mirror, wire=Wire(), window=WINDOW_V, most_a=None):
    """Sizes of least selector current at tt that hold the amplitude window, the pull and the headroom
    at every corner. drives and currents hold the ring's drive and ibias_sel at each corner, by name,
    and mirror is the mirror input that lo_bias was sized for. With most_a, a selector that needs more
    current is refused."""
    unit = currents["tt"] / mirror["fingers"]
    candidates = [Candidate(first, second, swing, unit)
                  for first, second, swing in itertools.product(STAGE1_UNITS, STAGE2_UNITS, STAGE1_SWINGS)]
    candidates.sort(key=lambda candidate: (candidate.current_a, candidate.stage1_swing_v))
    closest = None
    tried = 0
    for candidate in candidates:
        if most_a is not None and candidate.current_a > most_a:
            break
        tried += 1
        sizes, found, reason = try_candidate(tables, candidate, mirror, points, drives, currents, wire, window)
        if reason is None:
            return {"sizes": sizes, "figures": found, "candidate": candidate, "tried": tried}
        if found is not None:
            closest = (candidate, reason)
    limit = f" within {most_a * 1e3:.3f} mA" if most_a is not None else ""
    detail = f"; the last tried, {closest[0].current_a * 1e3:.3f} mA, misses with {closest[1]}" if closest else ""
    raise SizingError(f"no selector{limit} holds the amplitude window, the pull and the headroom at every corner{detail}")


def predicted(chosen, currents):
    """The figures of the chosen selector for the sizes JSON."""
    candidate = chosen["candidate"]
    typical = next(item for item in chosen["figures"] if item.corner.name == "tt")
    return {
        "ibias_sel_a": currents["tt"],
        "stage1_a": PHASES * typical.stage1_a, "stage2_a": 2 * typical.stage2_a, "current_a": PHASES * typical.stage1_a + 2 * typical.stage2_a,
        "stage1_swing_v": candidate.stage1_swing_v, "candidates_tried": chosen["tried"],
        "window_v": list(WINDOW_V), "pull_limit_deg": PULL_DEG,
        "corners": [{"corner": item.corner.name, "temp": item.corner.temp, "vdd": item.corner.vdd,
                     "amp_mv": round(item.amp_mv, 2), "stage1_amp_mv": round(1e3 * item.stage1_amp_v, 2),
                     "stage1_delay_ps": round(1e12 * item.stage1_delay_s, 2), "stage2_delay_ps": round(1e12 * item.stage2_delay_s, 2),
                     "pull_deg": round(item.pull_deg, 4), "tau1_ps": round(1e12 * item.tau1_s, 1), "tau2_ps": round(1e12 * item.tau2_s, 1),
                     "node1_f": item.node1_f, "node2_f": item.node2_f, "stage1_a": item.stage1_a, "stage2_a": item.stage2_a,
                     "load_on_off_f": item.load_on_off_f,
                     "headroom_mv": {name: round(1e3 * value, 1) for name, value in item.headroom.items()}}
                    for item in chosen["figures"]],
    }
