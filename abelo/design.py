"""Sizes of the LO core for one frequency: the ring stage from the stage model, and the parts that follow it."""

import math

from . import kit, stage, trim
from .gmid import WIDTH_UM
from .kit import SizingError

SWING_V = 0.4
# The plan's 40 fF node floor with the trim off, less the next gates, own drains and resistor end
# (about 10 fF) that the stage model now computes itself. The ring model of the trim bank replaces it.
RING_LOAD_F = 30e-15
SELECTOR_PAIR_A = 50e-6
SELECTOR_GMID = 10.0
BENCH_VBIAS = 3.3
BENCH_RES_DEVICE = "res_xhigh_po_0p35"
# The phase bus of lo_core on every ring node, a stand-in until lo_core is extracted
BUS_F = 15e-15


def ring_target(freq_hz):
    if freq_hz is None or not math.isfinite(freq_hz) or freq_hz <= 0:
        raise SizingError(f"frequency {freq_hz} Hz must be positive")
    return stage.Target(swing_v=SWING_V, delay_s=1 / (2 * stage.STAGES * freq_hz), load_f=RING_LOAD_F, name="ring stage")


def size(tables, freq_hz):
    target = ring_target(freq_hz)
    sizes = stage.size(tables, target)
    points = stage.corners(tables, sizes)
    headroom = stage.check_headroom(points, target.swing_v)
    startup = stage.check_startup(points)
    table = tables.get(stage.DEVICE, *stage.SIZING_POINT)
    predicted = sizes.predicted()

    # SELECTOR STAGE 1 PAIR, as the load that the ring bench puts on each ring output
    selector = table.lookup(0.15, *stage.PAIR_BIAS, "gmid", SELECTOR_GMID)
    selector_w = kit.grid_up(SELECTOR_PAIR_A / 2 / selector["id"])

    # BENCH BIAS: ibias through a res_xhigh_po from an ideal voltage, so it follows the resistor corner
    unit_a = sizes.tail_a / sizes.tail_fingers
    mirror = table.lookup(target.tail_l, 0.8, 0.0, "id", unit_a / WIDTH_UM)
    bench_width = kit.RESISTOR_WIDTHS[BENCH_RES_DEVICE]
    bench_ohms = (BENCH_VBIAS - mirror["vgs"]) / unit_a

    fmax = 1 / (2 * stage.STAGES * predicted["delay_s"])
    return {
        "generator": "abelo size, gm/ID stage model",
        "freq_hz": freq_hz,
        "stages": stage.STAGES,
        "stage": sizes.as_dict(),
        "ring": {"mirror": {"w_finger": WIDTH_UM, "fingers": 1, "l": target.tail_l}},
        "trim": {"unit": {"w": trim.UNIT_UM, "l": trim.UNIT_UM}, "weights": list(trim.WEIGHTS),
                 "switch": {"w_finger": 1.3, "l": trim.SWITCH_L}},
        "selector": {"stage1_pair": {"w_finger": selector_w, "fingers": 1, "l": 0.15}},
        "bench": {
            "ibias_a": unit_a,
            "bus_f": BUS_F,
            "vbias": BENCH_VBIAS,
            "rbias": {"device": BENCH_RES_DEVICE, "w": bench_width,
                      "l": round(kit.xhigh_po_length(bench_width, bench_ohms), 3)},
        },
        "target": {"swing_v": target.swing_v, "delay_s": target.delay_s, "load_f": target.load_f,
                   "pair_gmid": target.pair_gmid, "tail_gmid": target.tail_gmid},
        "predicted": {
            **{name: value for name, value in predicted.items() if name != "node_parts_f"},
            "node_parts_f": predicted["node_parts_f"],
            "fmax_hz": fmax,
            "ring_current_a": sizes.tail_a * stage.STAGES,
            "startup": {"least_gain": startup.gain, "gain_cos": startup.gain * math.cos(math.pi / stage.STAGES),
                        "at": f"{startup.corner}, {startup.temp} C, {startup.vdd} V"},
            "headroom": {"tail_v": headroom.source_v, "tail_vstar": headroom.tail_vstar,
                         "at": f"{headroom.corner}, {headroom.temp} C, {headroom.vdd} V"},
        },
        "corners": [{"corner": point.corner, "temp": point.temp, "vdd": point.vdd, "gain": round(point.gain, 4),
                     "pair_gmid": round(point.pair["gmid"], 3), "tail_v": round(point.source_v, 4)}
                    for point in points],
    }
