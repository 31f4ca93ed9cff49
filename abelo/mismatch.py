"""Mismatch of the ring's phase steps and code phases at tt, from the kit's coefficients and a normalised two-sided ring."""

import argparse
import copy
import json
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import bias, gmid, kit, phase, ring, stage, trim
from .kit import SizingError

POINT = ring.SpecPoint("tt", "tt", "nominal", "nominal", 27.0, stage.VDD)
STAGES = stage.STAGES
STEP = stage.RING_STEP      # in R C
SETTLE = 150.0              # in R C, about 12 periods
WINDOW = 150.0
PROBE = 0.01                # each source moved by this much either way at one stage
SAMPLES = 200_000
SEED = 1
CODE_LIMIT_DEG = 2.0
SELECTOR_RESIDUAL_DEG = 0.5
YIELD_TARGET = 0.99
SOURCES = ("load", "tail", "trim", "load_sides", "pair")


@dataclass
class Source:
    sigma: float
    unit: str
    about: str
    instance: str


# SIZES

def load(path):
    """The sizes JSON that abelo size wrote."""
    path = Path(path)
    try:
        return json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise SizingError(f"{path}: {error}") from None


def _number(sizes, *keys):
    value = sizes
    try:
        for key in keys:
            value = value[key]
        number = float(value)
    except (KeyError, IndexError, TypeError, ValueError):
        raise SizingError(f"sizes: {'.'.join(map(str, keys))} is missing or not a number") from None
    if not math.isfinite(number):
        raise SizingError(f"sizes: {'.'.join(map(str, keys))} is not finite")
    return number


def _numbers(sizes, *keys):
    value = sizes
    try:
        for key in keys:
            value = value[key]
        return tuple(float(item) for item in value)
    except (KeyError, TypeError, ValueError):
        raise SizingError(f"sizes: {'.'.join(map(str, keys))} is missing or not a list of numbers") from None


def drawn_from(sizes):
    """The ring stage, lo_bias, trim switch and node floor of a sizes JSON, as the ring model reads them."""
    try:
        device = str(sizes["stage"]["load"]["device"])
    except (KeyError, TypeError):
        raise SizingError("sizes: stage.load.device is missing") from None
    load_size = {"device": device, "w": _number(sizes, "stage", "load", "w"), "l": _number(sizes, "stage", "load", "l")}
    target = stage.Target(swing_v=_number(sizes, "target", "swing_v"), delay_s=_number(sizes, "target", "delay_s"),
                          load_f=_number(sizes, "target", "load_f"), pair_l=_number(sizes, "stage", "pair", "l"),
                          pair_gmid=_number(sizes, "target", "pair_gmid"), tail_l=_number(sizes, "stage", "tail", "l"),
                          tail_gmid=_number(sizes, "target", "tail_gmid"), name="ring stage")
    if not isinstance(sizes.get("bias"), dict):
        raise SizingError("sizes: bias is missing")
    drawn = ring.Drawn(target, load_size, int(_number(sizes, "stage", "pair", "fingers")),
                       int(_number(sizes, "stage", "tail", "fingers")), _number(sizes, "predicted", "tail_a"),
                       _number(sizes, "predicted", "load_ohm"), sizes["bias"], _number(sizes, "trim", "switch", "w_finger"))
    floor = ring.Floor(_number(sizes, "wiring", "node_fF") * 1e-15, _number(sizes, "selector_wiring", "input_fF") * 1e-15,
                       _number(sizes, "selector", "stage1", "pair", "w_finger") * _number(sizes, "selector", "stage1", "pair", "fingers"),
                       _number(sizes, "selector", "stage1", "gmid"),
                       tuple(part * 1e-15 for part in _numbers(sizes, "wiring", "fringe_fF")),
                       tuple(part * 1e-15 for part in _numbers(sizes, "wiring", "bottom_fF")),
                       _number(sizes, "selector", "stage1", "neutraliser", "w_finger") * _number(sizes, "selector", "stage1", "neutraliser", "fingers"))
    return drawn, floor


# TRIM CODE

def code_frequencies(fmax_hz, fmin_hz, codes):
    """Frequency of every code, with 1/f linear in the code from fmax at code 0 to fmin at the last."""
    last = codes - 1
    return [1 / (1 / fmax_hz + code / last * (1 / fmin_hz - 1 / fmax_hz)) for code in range(codes)]


def units_on(code, weights):
    return sum(weight for bit, weight in enumerate(weights) if code >> bit & 1)


# SOURCES

def sources(sizes, swing_v, tail_gmid, node_f, code):
    """Sigma of every source of one stage. Each drawn finger, unit and resistor is one kit instance with
    its own draw, as in the extracted ring."""
    pair = {key: _number(sizes, "stage", "pair", key) for key in ("w_finger", "fingers", "l")}
    tail = {key: _number(sizes, "stage", "tail", key) for key in ("w_finger", "fingers", "l")}
    unit = {key: _number(sizes, "trim", "unit", key) for key in ("w", "l")}
    load_sigma = kit.xhigh_po_mismatch(_number(sizes, "stage", "load", "w"), _number(sizes, "stage", "load", "l"))
    finger = kit.nfet_vth_mismatch(pair["w_finger"], pair["l"])
    tail_finger = kit.nfet_vth_mismatch(tail["w_finger"], tail["l"])
    unit_sigma = kit.mim_mismatch(unit["w"], unit["l"])
    units = units_on(code, [int(weight) for weight in _numbers(sizes, "trim", "weights")])
    node_sigma = unit_sigma * kit.mim_capacitance(unit["w"], unit["l"]) * math.sqrt(units)
    return {
        "load": Source(load_sigma / math.sqrt(2), "relative", "mean of the stage's two loads",
                       f"{100 * load_sigma:.3f} percent a load"),
        "tail": Source(tail_gmid * tail_finger / math.sqrt(tail["fingers"]), "relative",
                       f"tail current through the tail's threshold at gm/ID {tail_gmid:.2f}",
                       f"{1e3 * tail_finger:.3f} mV a tail finger, {tail['fingers']:g} fingers"),
        "trim": Source(node_sigma / math.sqrt(2) / node_f, "relative",
                       f"mean capacitance of the stage's two nodes through the {units} units on at code {code}",
                       f"{100 * unit_sigma:.3f} percent a unit"),
        "load_sides": Source(load_sigma / math.sqrt(2), "relative", "half the difference of the stage's two loads",
                             f"{100 * load_sigma:.3f} percent a load"),
        "pair": Source(math.sqrt(2) * finger / math.sqrt(pair["fingers"]) / swing_v, "swings",
                       "threshold of the pair's side a less side b, over the swing",
                       f"{1e3 * finger:.3f} mV a pair finger, {pair['fingers']:g} fingers a side"),
    }


# NORMALISED TWO-SIDED RING

def two_sided_ring(inputs, curves, load, capacitance, current, offset, step=STEP, settle=SETTLE, window=WINDOW):
    """Stage delays in degrees and half periods in R C of a batch of rings whose stages have a node of
    their own on each side, from dD/dt = (i (1 -+ share) / 2 - D / r) / c for the drop D of each side
    over the nominal I R. inputs is the uniform grid of the differential input in swings, curves
    (rings, stages, points) the steering share of each stage, load and capacitance (rings, 2, stages)
    the p and n sides against nominal, current and offset (rings, stages) the tail current against
    nominal and the input offset in swings. Delay k is d(k) after d(k-1), read on both edges as the
    benches read it, and delay 0 is the step across the crossed link."""
    inputs = np.asarray(inputs, float)
    curves = np.asarray(curves, float)
    rings, stages, points = curves.shape
    spacing = np.diff(inputs)
    if points != inputs.size or points < 2 or not np.allclose(spacing, spacing[0]) or spacing[0] <= 0:
        raise SizingError("the steering curves need one uniform, increasing input grid")
    start, spacing = inputs[0], spacing[0]

    def slope(state):
        output = state[:, 1] - state[:, 0]
        before = np.concatenate([-output[:, -1:], output[:, :-1]], axis=1) - offset
        place = np.clip((before - start) / spacing, 0.0, points - 1 - 1e-9)
        index = place.astype(int)[..., None]
        low = np.take_along_axis(curves, index, 2)[..., 0]
        high = np.take_along_axis(curves, index + 1, 2)[..., 0]
        share = low + (place - index[..., 0]) * (high - low)
        drive = np.stack([current * (1 - share) / 2, current * (1 + share) / 2], axis=1)
        return (drive - state / load) / capacitance

    wave = 0.5 * np.cos(np.pi * np.arange(stages) / stages)
    state = np.empty((rings, 2, stages))
    state[:, 0], state[:, 1] = (1 - wave) / 2, (1 + wave) / 2
    settling, count = int(round(settle / step)), int(round((settle + window) / step))
    outputs = np.empty((count - settling + 1, rings, stages))
    for index in range(count):
        if index >= settling:
            outputs[index - settling] = state[:, 1] - state[:, 0]
        k1 = slope(state)
        k2 = slope(state + step / 2 * k1)
        k3 = slope(state + step / 2 * k2)
        k4 = slope(state + step * k3)
        state = state + step / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
    outputs[-1] = state[:, 1] - state[:, 0]

    time = np.arange(outputs.shape[0]) * step
    delays, halves = np.empty((rings, stages)), np.empty(rings)
    for number in range(rings):
        try:
            cycle, phases = phase.ring_phases(time, [outputs[:, number, index] for index in range(stages)])
        except phase.ReadingError as error:
            raise SizingError(f"the normalised two-sided ring {number}: {error}") from None
        delays[number] = np.roll(phase.steps(phases)[:stages], 1)
        halves[number] = cycle / 2
    return delays, halves


def steering_curve(table, sizes, scale=1.0):
    """The stage's steering at the table's point, with its tail current scaled, on the nominal swing."""
    scaled = copy.copy(sizes)
    scaled.tail_a = sizes.tail_a * scale
    inputs, share, _, _ = stage.steering(table, sizes.target, scaled, sizes.point, POINT.vdd)
    return inputs, share


def stage_at_point(tables, drawn, point=POINT):
    """The drawn ring stage at a point of the tables, fed from lo_bias, as the ring model takes it."""
    table = tables.get(stage.DEVICE, point.process, int(point.temp))
    ohms = kit.xhigh_po_ohms(drawn.load["w"], drawn.load["l"], point.res)
    tail = drawn.tail_fingers * bias.ring_current(tables, drawn.bias, point.process, point.temp, point.res, point.vdd)
    sizes = stage.Sizes(drawn.target, ohms, tail, tail * ohms, drawn.pair_fingers, drawn.tail_fingers, drawn.load)
    stage.evaluate(table, sizes, point.vdd)
    return table, sizes


def probe(table, sizes, names=SOURCES, probe_size=PROBE, at=0):
    """Delay changes of every stage when one source of stage `at` moves by probe_size either way, as
    (first order per unit, second order at probe_size) for each source, and the nominal ring."""
    inputs, share = steering_curve(table, sizes)
    tails = {sign: steering_curve(table, sizes, 1 + sign * probe_size)[1] for sign in (1, -1)}
    cases = [(name, sign) for name in names for sign in (1, -1)]
    rings = 1 + len(cases)
    curves = np.tile(share, (rings, STAGES, 1))
    load_scale, capacitance = np.ones((rings, 2, STAGES)), np.ones((rings, 2, STAGES))
    current, offset = np.ones((rings, STAGES)), np.zeros((rings, STAGES))
    for row, (name, sign) in enumerate(cases, start=1):
        moved = sign * probe_size
        if name == "load":
            load_scale[row, :, at] *= 1 + moved
        elif name == "load_sides":
            load_scale[row, 0, at] *= 1 + moved
            load_scale[row, 1, at] *= 1 - moved
        elif name == "trim":
            capacitance[row, :, at] *= 1 + moved
        elif name == "tail":
            current[row, at] *= 1 + moved
            curves[row, at] = tails[sign]
        elif name == "pair":
            offset[row, at] = moved
        else:
            raise SizingError(f"unknown mismatch source {name}")
    delays, halves = two_sided_ring(inputs, curves, load_scale, capacitance, current, offset)
    found = {}
    for index, name in enumerate(names):
        above, below = delays[1 + 2 * index] - delays[0], delays[2 + 2 * index] - delays[0]
        found[name] = ((above - below) / (2 * probe_size), (above + below) / 2)
    return found, delays[0], halves[0]


def draw_rings(table, sizes, sigmas, count, seed=SEED, names=SOURCES):
    """Change of the step across the crossed link in count rings with every source of every stage drawn
    at once, and the draws (count, sources, stages) in sigmas. A drawn tail current takes its steering
    curve on the line through the curves of the two probes."""
    inputs, share = steering_curve(table, sizes)
    slope = (steering_curve(table, sizes, 1 + PROBE)[1] - steering_curve(table, sizes, 1 - PROBE)[1]) / (2 * PROBE)
    draws = np.random.default_rng(seed).standard_normal((count, len(names), STAGES))
    moved = {name: draws[:, index] * sigmas[name] for index, name in enumerate(names)}
    zero = np.zeros((count, STAGES))
    common, sides = 1 + moved.get("load", zero), moved.get("load_sides", zero)
    tail = moved.get("tail", zero)
    curves = np.concatenate([np.tile(share, (1, STAGES, 1)), share + tail[..., None] * slope])
    load_scale = np.concatenate([np.ones((1, 2, STAGES)), np.stack([common * (1 + sides), common * (1 - sides)], axis=1)])
    capacitance = np.concatenate([np.ones((1, 2, STAGES)), np.repeat((1 + moved.get("trim", zero))[:, None], 2, axis=1)])
    current = np.concatenate([np.ones((1, STAGES)), 1 + tail])
    offset = np.concatenate([np.zeros((1, STAGES)), moved.get("pair", zero)])
    delays, _ = two_sided_ring(inputs, curves, load_scale, capacitance, current, offset)
    return delays[1:, 0] - delays[0, 0], draws


def linear_steps(patterns, draws, names=SOURCES):
    """The change of the crossed step that the first-order patterns give for draws (count, sources, stages)."""
    found = np.zeros(draws.shape[0])
    for index, name in enumerate(names):
        pattern = np.asarray(patterns[name], float)
        found += draws[:, index] @ pattern[(-np.arange(STAGES)) % STAGES]
    return found


# STEP AND CODE ERRORS

def step_sigmas(patterns):
    """Sigma in degrees of the step across the crossed link from each source, whose pattern gives the
    delay change of every stage for one sigma at stage 0. By rotation a source at stage m moves delay 0
    by pattern[-m], so the step's variance is the sum of the pattern's squares."""
    return {name: float(np.sqrt(np.sum(np.square(pattern)))) for name, pattern in patterns.items()}


def code_matrix(patterns, stages=STAGES):
    """Error of codes 1 to 2 stages - 1 against code 0, in degrees, for one sigma of each source at each
    stage (one column each). Code j < stages is d(j), so its error sums the delays of stages 1 to j; code
    stages is -d0, 180 degrees from code 0 exactly, and the codes after it repeat the first ones."""
    columns = []
    for pattern in patterns.values():
        pattern = np.asarray(pattern, float)
        if pattern.shape != (stages,):
            raise SizingError(f"a mismatch pattern needs {stages} delays, has {pattern.shape}")
        for at in range(stages):
            phases = np.cumsum(np.roll(pattern, at)[1:])
            columns.append(np.concatenate([phases, [0.0], phases]))
    return np.array(columns).T


def code_sigmas(matrix):
    return np.sqrt(np.sum(np.square(matrix), axis=1))


def worst_code(errors):
    """Largest absolute code error of each part (the last axis holds the codes)."""
    errors = np.asarray(errors, float)
    if errors.shape[-1] == 0:
        raise SizingError("no code errors to judge")
    return np.max(np.abs(errors), axis=-1)


def worst_errors(matrix, samples=SAMPLES, seed=SEED):
    """Worst code error of every part of a fixed-seed Gaussian draw of the stage sources."""
    draws = np.random.default_rng(seed).standard_normal((samples, matrix.shape[1]))
    return worst_code(draws @ matrix.T)


def part_yield(worst, limit=CODE_LIMIT_DEG - SELECTOR_RESIDUAL_DEG):
    worst = np.asarray(worst, float)
    if worst.size == 0:
        raise SizingError("no parts to judge")
    return float(np.mean(worst <= limit))


def meets(found, target=YIELD_TARGET):
    return found >= target


# PREDICTION

def predict(tables, sizes, freq_hz=None, samples=SAMPLES, seed=SEED):
    """The mismatch block of the sizes: trim code, every source's sigma and share, the step sigma, each
    code's sigma and the predicted yield of parts whose every code holds."""
    drawn, floor = drawn_from(sizes)
    freq_hz = _number(sizes, "freq_hz") if freq_hz is None else freq_hz
    weights = [int(weight) for weight in _numbers(sizes, "trim", "weights")]

    # CODE NEAREST THE FREQUENCY at tt
    figures = ring.at_point(tables, drawn, floor, POINT)
    codes = sum(weights) + 1
    try:
        code = trim.nearest_code(figures.fmax_hz / 1e6, figures.fmin_hz / 1e6, freq_hz / 1e6, codes - 1)
    except SizingError as error:
        raise SizingError(f"{error} MHz at {POINT}") from None
    code_hz = code_frequencies(figures.fmax_hz, figures.fmin_hz, codes)[code]
    node_f = figures.node_off_f + code / (codes - 1) * figures.switched_f

    # STAGE AT tt and its sensitivities
    table, nominal = stage_at_point(tables, drawn)
    found = sources(sizes, nominal.swing_v, nominal.point.tail["gmid"], node_f, code)
    probed, steps, half = probe(table, nominal)
    patterns = {name: probed[name][0] * found[name].sigma for name in SOURCES}
    second = {name: probed[name][1] * (found[name].sigma / PROBE) ** 2 for name in SOURCES}

    # STEP AND CODES
    parts = step_sigmas(patterns)
    step_sigma = math.sqrt(sum(value ** 2 for value in parts.values()))
    matrix = code_matrix(patterns)
    sigmas = code_sigmas(matrix)
    worst = worst_errors(matrix, samples, seed)
    limit = CODE_LIMIT_DEG - SELECTOR_RESIDUAL_DEG
    found_yield = part_yield(worst, limit)
    widest = int(np.argmax(sigmas))
    return {
        "point": str(POINT),
        "code": code, "code_freq_hz": code_hz, "fmax_hz": figures.fmax_hz, "fmin_hz": figures.fmin_hz,
        "node_f": node_f, "swing_v": nominal.swing_v, "delay_over_rc": float(half / STAGES),
        "nominal_steps_deg": [round(float(value), 4) for value in steps],
        "sources": {name: {"sigma": found[name].sigma, "unit": found[name].unit, "about": found[name].about,
                           "instance": found[name].instance,
                           "delay_deg_per_unit": [float(value) for value in probed[name][0]],
                           "delay_deg_per_sigma": [float(value) for value in patterns[name]],
                           "second_order_deg": float(np.max(np.abs(second[name]))),
                           "step_sigma_deg": parts[name],
                           "share": parts[name] ** 2 / step_sigma ** 2 if step_sigma > 0 else 0.0}
                    for name in SOURCES},
        "step_sigma_deg": step_sigma,
        "code_sigma_deg": {str(index + 1): float(value) for index, value in enumerate(sigmas)},
        "worst_code_sigma": {"code": widest + 1, "sigma_deg": float(sigmas[widest])},
        "worst_code_error": {"median_deg": float(np.median(worst)), "p90_deg": float(np.percentile(worst, 90))},
        "yield": found_yield, "yield_target": YIELD_TARGET, "yield_limit_deg": limit,
        "samples": samples, "seed": seed,
    }


def summary(block):
    shares = ", ".join(f"{name.replace('_', ' ')} {100 * item['share']:.1f}" for name, item in block["sources"].items())
    verdict = "meets" if meets(block["yield"], block["yield_target"]) else "short of"
    return (f"mismatch at tt, code {block['code']}: step sigma {block['step_sigma_deg']:.3f} deg ({shares} percent), "
            f"worst code sigma {block['worst_code_sigma']['sigma_deg']:.3f} deg at code {block['worst_code_sigma']['code']}, "
            f"{100 * block['yield']:.2f} percent of parts within {block['yield_limit_deg']:g} deg, "
            f"{verdict} {100 * block['yield_target']:g} percent")


def check(tables, sizes, block, count, seed=SEED):
    """The first-order prediction of the crossed step against rings with every source drawn at once:
    the drawn sigma, the predicted one and the rms of what the first order leaves out."""
    drawn, _ = drawn_from(sizes)
    table, nominal = stage_at_point(tables, drawn)
    sigmas = {name: item["sigma"] for name, item in block["sources"].items()}
    patterns = {name: item["delay_deg_per_sigma"] for name, item in block["sources"].items()}
    steps, draws = draw_rings(table, nominal, sigmas, count, seed)
    left = steps - linear_steps(patterns, draws)
    return {"rings": count, "seed": seed, "sigma_deg": float(np.std(steps, ddof=1)), "mean_deg": float(np.mean(steps)),
            "predicted_deg": float(np.std(linear_steps(patterns, draws), ddof=1)), "left_rms_deg": float(np.sqrt(np.mean(left ** 2)))}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m abelo.mismatch", description="the step and code mismatch of a sized ring")
    parser.add_argument("sizes", nargs="?", default="build/sizes/lo_core.json")
    parser.add_argument("--tables", default="build/tables")
    parser.add_argument("--rings", type=int, default=0, help="also draw this many normalised rings with every source at once")
    args = parser.parse_args(argv)
    try:
        tables = gmid.Tables(args.tables)
        sizes = load(args.sizes)
        block = predict(tables, sizes)
        print(f"abelo: {summary(block)}")
        if args.rings:
            found = check(tables, sizes, block, args.rings)
            print(f"abelo: {found['rings']} drawn rings (seed {found['seed']}): crossed step sigma {found['sigma_deg']:.4f} deg "
                  f"against {found['predicted_deg']:.4f} from the first order on the same draws, mean {found['mean_deg']:+.4f} deg, "
                  f"{found['left_rms_deg']:.4f} deg rms left out by the first order")
    except SizingError as error:
        print(f"abelo: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
