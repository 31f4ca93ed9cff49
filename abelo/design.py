"""Sizes of the LO core for one frequency: the ring stage from the stage model, and the parts that follow it."""

import dataclasses
import math

import numpy as np

from . import bias, kit, mismatch, ring, selector, stage, trim, wiring
from .kit import SizingError

SWING_V = 0.4
# The first stand-in for the selector's stage 1 input, until the selector is sized on the ring
SELECTOR_PAIR_A = 50e-6
SELECTOR_GMID = 10.0
SELECTOR_ROUNDS = 6
WIRE_SETTLED_F = 0.05e-15   # the selector's wire on a node moves by less between two rounds
WIRING = "runs/ring_vco.wiring.json"
SELECTOR_WIRING = "runs/phase_sel.wiring.json"


def ring_mirror(target):
    """The ring's tail mirror input, one finger of a tail."""
    return {"w_finger": stage.TAIL_FINGER_UM, "fingers": 1, "l": target.tail_l}


def bias_for(tables, vref):
    """lo_bias sized for a ring stage: the stage's tail current over its fingers into the ring's mirror
    input, and its reference into the selector's."""
    table = tables.get(stage.DEVICE, *stage.SIZING_POINT)

    def sized(sizes):
        ring_a = sizes.tail_a / sizes.tail_fingers
        mirror = selector.mirror_size(table, ring_a / bias.RING_COPY * bias.SELECTOR_COPY)
        return bias.size(tables, ring_a, ring_mirror(sizes.target), mirror, vref=vref)
    return sized


def currents_at_tt(sizes, bias_found, chosen, currents):
    """Each part's supply current at tt and the block's, as the models predict them."""
    picked = selector.predicted(chosen, currents)
    parts = {"ring_a": sizes.tail_a * stage.STAGES, "bias_a": bias_found["tt"]["supply_a"],
             "selector_stage1_a": picked["stage1_a"], "selector_stage2_a": picked["stage2_a"]}
    return parts | {"total_a": sum(parts.values())}


def selector_wire(path):
    """The heaviest summing node and output of the committed extracted phase_sel."""
    committed = wiring.load_selector(path)
    return selector.Wire(max(committed["summing_fF"].values()) * 1e-15, max(committed["output_fF"].values()) * 1e-15), committed


def settled(before, after, tolerance=WIRE_SETTLED_F):
    """Whether a round left the floor as it was, but for the selector's wire moving by less than the tolerance."""
    return (dataclasses.replace(before, selector_wire_f=after.selector_wire_f) == after
            and abs(after.selector_wire_f - before.selector_wire_f) < tolerance)


def size_selector(tables, drawn, floor, corners, freq_hz, wire):
    """The selector sized on the ring's drive and lo_bias's ibias_sel at every corner."""
    drives = {corner.name: selector.ring_drive(tables, drawn, floor, corner, freq_hz) for corner in corners}
    currents = {corner.name: bias.at_point(tables.get(bias.NFET, corner.process, corner.temp), tables.get(bias.PFET, corner.process, corner.temp),
                                           drawn.bias, corner.res, corner.vdd, point=str(corner))["selector_a"] for corner in corners}
    return selector.size(tables, drives, currents, corners, drawn.bias["selector_mirror"], wire), currents


def selector_width(table):
    """Width of a selector stage 1 device at its current and gm/ID, the load that the ring bench puts on each output."""
    selector = table.lookup(0.15, *stage.PAIR_BIAS, "gmid", SELECTOR_GMID)
    return kit.grid_up(SELECTOR_PAIR_A / 2 / selector["id"])


def point_figures(found):
    return [{"corner": item.point.corner, "temp": item.point.temp, "vdd": item.point.vdd,
             "fmax_mhz": round(item.fmax_hz / 1e6, 2), "fmin_mhz": round(item.fmin_hz / 1e6, 2),
             "span_mhz": round(item.span_hz / 1e6, 2), "gain": round(item.gain, 4),
             "node_f": item.node_off_f, "tail_a": item.tail_a} for item in found]


def worst_figures(found, bounds):
    picked = ring.worst(found, bounds)
    return {"fmax_mhz": picked["fmax"].fmax_hz / 1e6, "fmax_at": str(picked["fmax"].point),
            "fmin_mhz": picked["fmin"].fmin_hz / 1e6, "fmin_at": str(picked["fmin"].point),
            "span_mhz": picked["span"].span_hz / 1e6, "span_at": str(picked["span"].point),
            "least_gain": picked["gain"].gain, "gain_at": str(picked["gain"].point)}


def size(tables, freq_hz, wiring_path=WIRING, limits=ring.LIMITS, jobs=1, vref=bias.VREF_V, selector_wiring=SELECTOR_WIRING):
    if freq_hz is None or not math.isfinite(freq_hz) or freq_hz <= 0:
        raise SizingError(f"frequency {freq_hz} Hz must be positive")
    table = tables.get(stage.DEVICE, *stage.SIZING_POINT)
    selector_w = selector_width(table)
    committed = wiring.load(wiring_path)
    nodes = committed["node_fF"]
    heaviest = max(nodes, key=nodes.get)
    fringe, bottom = committed["fringe_fF"][heaviest], committed["bottom_fF"][heaviest]
    wire, committed_selector = selector_wire(selector_wiring)
    inputs = committed_selector["input_fF"]

    # the selector's lines first weighed as sinusoids, then by the ring's own wave
    weighed = (ring.line_weights(np.sin(2 * np.pi * np.arange(200) / 200)), "a sinusoid")
    floor = ring.Floor(nodes[heaviest] * 1e-15, ring.selector_wire(inputs, weighed[0]) * 1e-15, selector_w, SELECTOR_GMID,
                       tuple(part * 1e-15 for part in fringe), tuple(part * 1e-15 for part in bottom))

    # RING AND SELECTOR, in turn until the selector's stage 1 input and wire on the ring stop moving
    points_of_rows, _ = ring.spec(limits)
    corners = selector.corners(limits)
    for _ in range(SELECTOR_ROUNDS):
        found = ring.size(tables, SWING_V, floor, bias_for(tables, vref), limits, freq_hz, jobs=jobs)
        drawn, sizes = found["drawn"], found["sizes"]
        chosen, currents = size_selector(tables, drawn, floor, corners, freq_hz, wire)
        narrowest = ring.worst(found["figures"], found["bounds"])["span"].point
        weights = ring.line_weights(selector.ring_drive(tables, drawn, floor, narrowest, freq_hz).shape)
        first = chosen["sizes"]["stage1"]
        moved = dataclasses.replace(floor, selector_w=first["pair"]["w_finger"] * first["pair"]["fingers"], selector_gmid=first["gmid"],
                                    neutral_w=first["neutraliser"]["w_finger"] * first["neutraliser"]["fingers"],
                                    selector_wire_f=ring.selector_wire(inputs, weights) * 1e-15)
        if settled(floor, moved):
            break
        floor, weighed = moved, (weights, f"the ring's wave at {narrowest}")
    else:
        raise SizingError(f"the selector's stage 1 input and wire on the ring do not settle in {SELECTOR_ROUNDS} rounds")
    points = stage.corners(tables, sizes)
    headroom = stage.check_headroom(points, SWING_V)
    startup = stage.check_startup(points)
    predicted = sizes.predicted()
    switch = found["switch"]
    bias_found = bias.predict(tables, drawn.bias, points_of_rows, vref)

    block = {
        "generator": "abelo size, gm/ID stage model and ring model",
        "freq_hz": freq_hz,
        "stages": stage.STAGES,
        "stage": sizes.as_dict(),
        "ring": {"mirror": ring_mirror(sizes.target)},
        "bias": drawn.bias,
        "trim": {"unit": {"w": trim.UNIT_UM, "l": trim.UNIT_UM}, "weights": list(trim.WEIGHTS),
                 "switch": {"w_finger": switch["w_finger"], "l": trim.SWITCH_L,
                            "fingers": trim.switch_fingers(switch["w_finger"])}},
        "selector": chosen["sizes"],
        "target": {"swing_v": SWING_V, "delay_s": sizes.target.delay_s, "load_f": sizes.target.load_f,
                   "pair_gmid": sizes.target.pair_gmid, "tail_gmid": sizes.target.tail_gmid},
        "wiring": {"file": wiring_path, "run": committed["run"], "wiring_fF": committed["wiring_fF"],
                   "node": heaviest, "node_fF": nodes[heaviest], "fringe_fF": fringe, "bottom_fF": bottom},
        "selector_wiring": {"file": selector_wiring, "run": committed_selector["run"], "wiring_fF": committed_selector["wiring_fF"],
                            "summing_fF": wire.summing_f * 1e15, "output_fF": wire.output_f * 1e15,
                            "input_fF": floor.selector_wire_f * 1e15, "line_weights": weighed[0], "weighed_by": weighed[1]},
        "predicted": {
            **{name: value for name, value in predicted.items() if name != "node_parts_f"},
            "node_parts_f": predicted["node_parts_f"],
            "fmax_hz": 1 / (2 * stage.STAGES * predicted["delay_s"]),
            "ring_current_a": sizes.tail_a * stage.STAGES,
            "bias": bias_found,
            "selector": selector.predicted(chosen, currents),
            "lo_core": currents_at_tt(sizes, bias_found, chosen, currents),
            "startup": {"least_gain": startup.gain, "gain_cos": startup.gain * math.cos(math.pi / stage.STAGES),
                        "at": f"{startup.corner}, {startup.temp} C, {startup.vdd} V"},
            "headroom": {"tail_v": headroom.source_v, "tail_vstar": headroom.tail_vstar,
                         "at": f"{headroom.corner}, {headroom.temp} C, {headroom.vdd} V"},
            "trim": {
                "unit_f": {corner: kit.mim_capacitance(trim.UNIT_UM, trim.UNIT_UM, corner) for corner in kit.MIM_CORNERS},
                "switched_f": trim.switched_capacitance(),
                "ron_ohm": switch["ron_ohm"], "ron_c_rad": switch["ron_c_rad"],
                "ron_at": switch["at"], "switch_fmax_hz": switch["fmax_hz"],
                "worst": worst_figures(found["figures"], found["bounds"]),
                "worst_with_resistor_tc": worst_figures(found["heated"], found["bounds"]),
                "inequality": found["inequality"],
                "inequality_with_resistor_tc": found["inequality_heated"],
                "misses_with_resistor_tc": found["heated_misses"],
                "span_misses": found["span_misses"],
                "span_refused": found.get("span_refused"),
                "margin": ring.FREQUENCY_MARGIN, "fmin_margin": ring.FMIN_MARGIN,
            },
            "points": point_figures(found["figures"]),
            "points_with_resistor_tc": point_figures(found["heated"]),
        },
        "corners": [{"corner": point.corner, "temp": point.temp, "vdd": point.vdd, "gain": round(point.gain, 4),
                     "pair_gmid": round(point.pair["gmid"], 3), "tail_v": round(point.source_v, 4)}
                    for point in points],
    }
    block["mismatch"] = mismatch.predict(tables, block, freq_hz)
    return block
