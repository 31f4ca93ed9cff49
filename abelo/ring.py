"""Trimmed ring: fmax, fmin and span at every point of the trim rows, and the ring sizes of least current that cover 500 MHz."""

import concurrent.futures
import dataclasses
import itertools
import math
import multiprocessing
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import bias, kit, stage, trim
from .kit import SizingError

DEVICE = stage.DEVICE
LIMITS = "signoff/lo_core.limits.toml"
ROWS = {"fmax": "trim_fmax", "fmin": "trim_fmin", "span": "trim_span"}
CORNER_NAMES = {"high": "high", "low": "low", None: "nominal"}
# The model's delays run long (the extracted ring of commit 324b04d, on the ring bench of commit a8dad09,
# read fmax 1 to 9, the span -2 to 8 and fmin 6 to 10 percent above it at the 20 points, and 2.8, 1.0
# and 8.9 percent above it where each binds), and that is all the margin fmax and the span get: a 5 percent
# margin on top left no ring that also holds fmin. fmin gets no such cover from the model, so it keeps
# 15 percent against the model's low reading and a wiring that moves with every layout.
FREQUENCY_MARGIN = 0.0
FMIN_MARGIN = 0.15
# The eight tails hang on one ibias node, which settles with their gate capacitance over the mirror's
# gm. At gm/ID 8 that took about 10 ns in the extracted ring, and the ring bench's windows did not hold.
TAIL_GMID = 6.0
SEARCH_STEPS = 8
SEARCH_TOLERANCE = 0.01
SWITCH_ROUNDS = 6
PAIR_FINGERS = (2, 4, 6, 8, 10, 12)   # a side, tried in turn until start-up holds everywhere
WAVE_HARMONICS = 25


@dataclass(frozen=True)
class SpecPoint:
    corner: str
    process: str
    res: str
    cap: str
    temp: float
    vdd: float

    def __str__(self):
        return f"{self.corner}, {self.temp:g} C, {self.vdd:g} V"


@dataclass
class Bounds:
    fmax_hz: float
    fmin_hz: float
    span_hz: float


@dataclass
class Floor:
    """What loads each ring node beside the stages: the extracted wiring of ring_vco and of phase_sel's
    input (as the running ring sees it), the selector's stage 1 gates (a side of each pair and of its
    neutraliser, in um), and the extracted fringe from the node to its trim branches' bottom plates."""
    wiring_f: float
    selector_wire_f: float
    selector_w: float
    selector_gmid: float
    fringe_f: tuple = ()
    bottom_f: tuple = ()
    neutral_w: float = 0.0


# SPECIFICATION

def spec(path=LIMITS):
    """The points of the trim rows (every corner at each of their temperatures and supplies) and their bounds in Hz."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SizingError(f"{path}: {error}") from None
    rows = {row.get("name"): row for row in data.get("spec", [])}
    missing = [name for name in ROWS.values() if name not in rows]
    if missing or not data.get("corner"):
        raise SizingError(f"{path}: no {', '.join(missing) or 'corners'}")
    first = rows[ROWS["fmax"]]
    if any(rows[name].get("at") != first.get("at") for name in ROWS.values()):
        raise SizingError(f"{path}: the trim rows are not held at the same points")
    at = first.get("at", {})
    temps = at.get("temp")
    vdds = at.get("vdd")
    points = []
    for corner in data["corner"]:
        try:
            res, cap = CORNER_NAMES[corner.get("res")], CORNER_NAMES[corner.get("cap")]
        except KeyError:
            raise SizingError(f"{path}: corner {corner.get('name')} has an unknown resistor or capacitor corner") from None
        for temp, vdd in itertools.product(_listed(temps, corner["temp"]), _listed(vdds, corner["vdd"])):
            points.append(SpecPoint(corner["name"], corner["process"], res, cap, float(temp), float(vdd)))
    try:
        bounds = Bounds(float(first["min"]) * 1e6, float(rows[ROWS["fmin"]]["max"]) * 1e6, float(rows[ROWS["span"]]["min"]) * 1e6)
    except (KeyError, TypeError, ValueError):
        raise SizingError(f"{path}: a trim row has no bound") from None
    return points, bounds


def _listed(values, default):
    if values is None:
        return [default]
    return values if isinstance(values, list) else [values]


# SELECTOR WIRE

def line_weights(shape, steps=stage.STAGES, harmonics=WAVE_HARMONICS):
    """How much of a capacitor from a ring line to another line k phase steps away (k = 1 to steps, a
    step 180 / steps degrees) the line's own stage charges, against one to a still net, which comes
    first with a weight of 1. The weight is 1 less the correlation of the two lines' slopes over a
    cycle of the ring's wave (one period of samples), so 1 - cos k step for a sinusoid. The ring's
    edges are steeper than a sinusoid's, and a neighbour 22.5 degrees away weighs about 0.2 to 0.3 in
    place of 0.08."""
    shape = np.asarray(shape, dtype=float)
    spectrum = np.fft.rfft(shape)[1:harmonics + 1] if shape.ndim == 1 and len(shape) > 2 * harmonics else np.array([])
    order = np.arange(1, len(spectrum) + 1)
    power = order ** 2 * np.abs(spectrum) ** 2
    if not len(power) or not np.all(np.isfinite(power)) or power.sum() <= 0:
        raise SizingError(f"no ring wave to weigh the selector's lines by (needs over {2 * harmonics} samples of a moving wave)")
    return [1.0] + [float(np.sum(power * (1 - np.cos(order * np.pi * k / steps))) / power.sum()) for k in range(1, steps + 1)]


def selector_wire(inputs, weights):
    """The extracted wire of phase_sel on a ring node, the mean over the ring inputs of each one's
    capacitances by phase step (still nets first) times their weights. The period is the sum of the
    stage delays, so the frequency follows the mean load of the nodes."""
    if not inputs:
        raise SizingError("no ring inputs of phase_sel to take the wire of")
    if any(len(parts) != len(weights) for parts in inputs.values()):
        raise SizingError(f"each ring input needs {len(weights)} capacitances, one for each weight")
    return sum(sum(part * weight for part, weight in zip(parts, weights)) for parts in inputs.values()) / len(inputs)


# ONE POINT

def selector_input(table, floor, pair_l=0.15):
    """Gate capacitance of the selector's stage 1 on one ring output: one pair that conducts at its
    gm/ID, two held off by their tail switches and the three neutralisers, which stay off, taken at
    zero VGS."""
    on = table.lookup(pair_l, *stage.PAIR_BIAS, "gmid", floor.selector_gmid)
    off = float(table.at_vgs(pair_l, stage.PAIR_BIAS[0], stage.PAIR_BIAS[1], [0.0], ("cgg",))["cgg"][0])
    return floor.selector_w * (on["cgg"] + 2 * off) + 3 * floor.neutral_w * off


@dataclass
class Figures:
    point: SpecPoint
    heated: bool
    fmax_hz: float
    fmin_hz: float
    node_off_f: float
    switched_f: float
    gain: float
    tail_a: float
    load_ohm: float

    @property
    def span_hz(self):
        return self.fmax_hz - self.fmin_hz


def node_load(table, floor, switch_w, cap="nominal"):
    """What loads a node beside its stages with every branch off, and what turning every branch on
    adds: the whole switched capacitance in place of the off branches' series terms."""
    drains = [trim.drain_f_per_um(table, fingers) for fingers in trim.switch_fingers(switch_w)]
    off = trim.off_capacitance(switch_w, drains, cap, fringe=floor.fringe_f, bottom=floor.bottom_f)
    external = floor.wiring_f + floor.selector_wire_f + selector_input(table, floor) + off
    return external, trim.switched_capacitance(cap, fringe=floor.fringe_f) - off


def at_point(tables, drawn, floor, point, temperature=False):
    """fmax with every branch off and fmin with every branch on, at one point. With temperature, the
    load and bias resistors follow the documented coefficient of res_xhigh_po."""
    return solved(tables, drawn, floor, point, temperature)[0]


def solved(tables, drawn, floor, point, temperature=False):
    """at_point with the stage as the model solved it there."""
    table = tables.get(DEVICE, point.process, point.temp)
    factor = kit.xhigh_po_temperature(point.temp) if temperature else 1.0
    load = drawn.load
    ohms = kit.xhigh_po_ohms(load["w"], load["l"], point.res, factor)
    tail = drawn.tail_fingers * bias.ring_current(tables, drawn.bias, point.process, point.temp, point.res, point.vdd, factor)

    external, switched = node_load(table, floor, drawn.switch_w, point.cap)
    target = dataclasses.replace(drawn.target, load_f=external)
    sizes = stage.Sizes(target, ohms, tail, tail * ohms, drawn.pair_fingers, drawn.tail_fingers, load)
    stage.evaluate(table, sizes, point.vdd)
    cycles = 2 * stage.STAGES * sizes.kappa * ohms
    return Figures(point, temperature, 1 / (cycles * sizes.node_f), 1 / (cycles * (sizes.node_f + switched)),
                   sizes.node_f, switched, sizes.point.gain, tail, ohms), sizes


# THE WHOLE TRIM RANGE

@dataclass
class Drawn:
    """Drawn sizes of a ring stage with its lo_bias and trim switch, as at_point reads them."""
    target: stage.Target
    load: dict
    pair_fingers: int
    tail_fingers: int
    tail_a: float
    load_ohm: float
    bias: dict
    switch_w: float


def slowest(figures):
    """The point of lowest fmax (the first of equals)."""
    return min(figures, key=lambda found: found.fmax_hz)


def fastest(figures):
    """The point of highest fmax (the first of equals)."""
    return max(figures, key=lambda found: found.fmax_hz)


def worst(figures, bounds):
    """Lowest fmax, highest fmin, narrowest span and least gain, with where each falls."""
    if not figures:
        raise SizingError("no points to judge the trim on")
    return {
        "fmax": min(figures, key=lambda found: found.fmax_hz),
        "fmin": max(figures, key=lambda found: found.fmin_hz),
        "span": min(figures, key=lambda found: found.span_hz),
        "gain": min(figures, key=lambda found: found.gain),
    }


def shortfall(figures, bounds, margin=FREQUENCY_MARGIN, fmin_margin=FMIN_MARGIN, span=True):
    """The bounds that the figures miss once the margins are taken off, as messages (empty when all
    hold). Without span the width of the range is left out."""
    found = worst(figures, bounds)
    misses = []
    if found["fmax"].fmax_hz < bounds.fmax_hz * (1 + margin):
        misses.append(f"fmax {found['fmax'].fmax_hz / 1e6:.0f} MHz at {where(found['fmax'])}")
    if span and found["span"].span_hz < bounds.span_hz * (1 + margin):
        misses.append(f"span {found['span'].span_hz / 1e6:.0f} MHz at {where(found['span'])}")
    if found["fmin"].fmin_hz > bounds.fmin_hz * (1 - fmin_margin):
        misses.append(f"fmin {found['fmin'].fmin_hz / 1e6:.0f} MHz at {where(found['fmin'])}")
    if found["gain"].gain < stage.MARGIN_GAIN:
        misses.append(f"gm R {found['gain'].gain:.2f} at {where(found['gain'])}")
    return misses


def where(item):
    return f"{item.point} with the resistor coefficient" if item.heated else str(item.point)


def inequality(figures):
    """The spread of fmax, the limit that the trim inequality puts on it, and the margin."""
    fast, slow = fastest(figures), slowest(figures)
    spread = fast.fmax_hz / slow.fmax_hz
    limit = trim.spread_limit(fast.node_off_f, fast.switched_f, slow.node_off_f, slow.switched_f)
    return {"spread": spread, "limit": limit, "margin": trim.inequality_margin(spread, limit),
            "fastest": str(fast.point), "slowest": str(slow.point)}


def inequality_miss(found):
    """The trim inequality's verdict in words, or None where it holds."""
    if found["margin"] >= 0:
        return None
    return (f"fmax spreads {found['spread']:.3f} times from {found['slowest']} to {found['fastest']}, past the trim "
            f"inequality's limit of {found['limit']:.3f}")


# SIZING

def drawn_for(tables, swing, delay, load_f, bias_for, switch_w, pair_fingers):
    sizes = stage.size(tables, stage.Target(swing_v=swing, delay_s=delay, load_f=load_f, tail_gmid=TAIL_GMID, name="ring stage"),
                       pair_fingers=pair_fingers)
    return Drawn(sizes.target, sizes.load, sizes.pair_fingers, sizes.tail_fingers, sizes.tail_a, sizes.load_ohm,
                 bias_for(sizes), switch_w), sizes


_TABLES = None


def _at_case(job):
    drawn, floor, point, heated = job
    return at_point(_TABLES, drawn, floor, point, heated)


def figures(tables, drawn, floor, points, pool=None, heated=False):
    """Every point as the kit models the resistors, or with their documented temperature coefficient."""
    jobs = [(drawn, floor, point, heated) for point in points]
    if pool is None:
        return [at_point(tables, drawn, floor, point, heated) for point in points]
    return list(pool.map(_at_case, jobs))


def workers(tables, jobs):
    """A pool of forked workers that share the tables, or None for one process."""
    global _TABLES
    if jobs <= 1:
        return None
    _TABLES = tables
    return concurrent.futures.ProcessPoolExecutor(max_workers=jobs, mp_context=multiprocessing.get_context("fork"))


def headroom_ratio(found, bounds, margin=FREQUENCY_MARGIN, span=True):
    """How far the slowest fmax and the narrowest span lie above their bounds with the margin, as a
    ratio: below 1 the ring needs more current, and the delay scales nearly with it."""
    picked = worst(found, bounds)
    ratios = [picked["fmax"].fmax_hz / (bounds.fmax_hz * (1 + margin))]
    if span:
        ratios.append(picked["span"].span_hz / (bounds.span_hz * (1 + margin)))
    return min(ratios)


def search(tables, swing, floor, points, bounds, bias_for, switch_w, pair_fingers, margin=FREQUENCY_MARGIN, start=None, pool=None,
           span=True):
    """The longest stage delay at the sizing point (so the least ring current) whose ring meets fmax and,
    with span, the span at every point. Frequencies scale nearly as the inverse of the delay, so each step
    scales the delay by the ratio that the last one fell short or ran over, until it lands within
    SEARCH_TOLERANCE above."""
    load_f = node_load(tables.get(DEVICE, *stage.SIZING_POINT), floor, switch_w)[0]
    delay = start or 1 / (2 * stage.STAGES * 2 * bounds.fmax_hz)
    best = None
    for _ in range(SEARCH_STEPS):
        drawn, sizes = drawn_for(tables, swing, delay, load_f, bias_for, switch_w, pair_fingers)
        found = figures(tables, drawn, floor, points, pool)
        ratio = headroom_ratio(found, bounds, margin, span)
        if ratio >= 1 and (best is None or delay > best[0]):
            best = (delay, (drawn, sizes), found)
        if 1 <= ratio <= 1 + SEARCH_TOLERANCE:
            break
        # the last step undershoots a little, so that whole fingers and the resistor grid land above
        delay *= ratio if ratio < 1 else 1 + (ratio - 1) * 0.9
    if best is None:
        raise SizingError(f"the ring misses fmax or span after {SEARCH_STEPS} steps (last ratio {ratio:.3f})")
    return best


def switch_need(tables, found):
    """The widest switch finger that any point asks for, with its Ron and fmax at that point."""
    needs = []
    for item in found:
        point = item.point
        ohm_um = trim.switch_ohm_um(tables.get(DEVICE, point.process, point.temp), point.vdd)
        needs.append((trim.switch_finger(ohm_um, item.fmax_hz, point.cap), ohm_um, item))
    return max(needs, key=lambda need: need[0])


def size(tables, swing, floor, bias_for, limits=LIMITS, freq_hz=None, margin=FREQUENCY_MARGIN, jobs=1):
    """Ring stage, lo_bias and trim switch of least ring current that cover the trim rows with the
    start-up margin, as the kit models the resistors. Where the trim inequality leaves no such ring, the
    ring of least current that still reaches 500 MHz at every point (fmax above it, fmin below it) is
    taken, and the span that it misses is reported. The same ring is then judged with the documented
    temperature coefficient of res_xhigh_po, and what it misses there is reported too. Another LO
    frequency scales the rows' bounds, which the specification sets for 500 MHz."""
    points, bounds = spec(limits)
    if freq_hz is not None:
        scale = freq_hz / bounds.fmax_hz
        bounds = Bounds(bounds.fmax_hz * scale, bounds.fmin_hz * scale, bounds.span_hz * scale)
    pool = workers(tables, jobs)
    try:
        try:
            return _size(tables, swing, floor, bias_for, points, bounds, margin, pool, span=True)
        except SizingError as error:
            whole = str(error)
        found = _size(tables, swing, floor, bias_for, points, bounds, margin, pool, span=False)
        found["span_refused"] = whole
        return found
    finally:
        if pool is not None:
            pool.shutdown()


def _size(tables, swing, floor, bias_for, points, bounds, margin, pool, span):
    # FIRST GUESS of the switch: the highest on resistance at twice the fmax bound
    ohm_um = max(trim.switch_ohm_um(tables.get(DEVICE, corner, temp), min(stage.VDD_RANGE)) for corner, temp in tables.points(DEVICE))
    switch_w = trim.drawn_finger(trim.switch_finger(ohm_um, 2 * bounds.fmax_hz, "high"))

    # PAIR FINGERS for the start-up margin, with the first switch. Each finger more costs current, so
    # the first count that holds gm R is the one of least current.
    tried, delay = [], None
    for pair_fingers in PAIR_FINGERS:
        try:
            delay, (drawn, sizes), found = search(tables, swing, floor, points, bounds, bias_for, switch_w, pair_fingers,
                                                  margin, delay, pool, span)
        except SizingError as error:
            tried.append(f"with {pair_fingers} pair fingers: {error}")
            continue
        least = worst(found, bounds)["gain"]
        if least.gain >= stage.MARGIN_GAIN:
            break
        tried.append(f"gm R {least.gain:.2f} at {where(least)} with {pair_fingers} pair fingers")
    else:
        raise SizingError("no pair keeps the start-up margin: " + "; ".join(tried))

    # SWITCH AND RING together. A width that was tried and asked for more is not taken again, so a
    # round between two grid steps ends on the wider one.
    widths = {switch_w}
    for _ in range(SWITCH_ROUNDS):
        need = switch_need(tables, found)
        wanted = trim.drawn_finger(need[0])
        if wanted == switch_w or (wanted < switch_w and wanted in widths):
            break
        widths.add(wanted)
        switch_w = wanted
        delay, (drawn, sizes), found = search(tables, swing, floor, points, bounds, bias_for, switch_w, pair_fingers,
                                              margin, delay, pool, span)
    else:
        raise SizingError(f"the trim switch does not settle in {SWITCH_ROUNDS} rounds")

    misses = shortfall(found, bounds, margin, span=span)
    if misses:
        bound = inequality_miss(inequality(found))
        raise SizingError("no ring size covers the trim rows: " + ", ".join(misses) + (f"; {bound}" if bound else ""))

    # THE SAME RING with the documented resistor coefficient, which sign-off can't see
    warm = figures(tables, drawn, floor, points, pool, heated=True)
    _, ohm_um, at = need
    ron = ohm_um / (switch_w * max(trim.WEIGHTS))
    return {
        "drawn": drawn, "sizes": sizes, "figures": found, "heated": warm, "bounds": bounds, "tried": tried,
        "span_misses": [miss for miss in shortfall(found, bounds, 0.0, 0.0) if miss.startswith("span")],
        "heated_misses": shortfall(warm, bounds, 0.0, 0.0),
        "switch": {"w_finger": switch_w, "ron_ohm": ron, "at": str(at.point), "fmax_hz": at.fmax_hz,
                   "ron_c_rad": ron * max(trim.WEIGHTS) * trim.unit_capacitance(at.point.cap) * 2 * math.pi * at.fmax_hz,
                   "msb_f": max(trim.WEIGHTS) * trim.unit_capacitance(at.point.cap)},
        "inequality": inequality(found), "inequality_heated": inequality(warm),
    }
