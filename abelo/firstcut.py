"""First-cut operating point of the ring, from the frequency law and the planned swing and load."""

import math

from . import kit
from .kit import SizingError

STAGES = 8
K_FIT = 1.34                  # frequency law fitted to two simulated rings
SWING_V = 0.4                 # single-ended peak-to-peak
LOAD_OHMS = 2400.0
LOAD_DEVICE = "res_xhigh_po_1p41"
NODE_FLOOR_F = 40e-15         # trim off, routed estimate
GM_ID_PAIR = 10.0
PAIR_DENSITY_A_PER_UM = 26e-6  # nfet_01v8, L 0.15 um, gm/ID 10, VDS 1.6 V, tt, 27 C
PAIR_FINGERS = 2
TAIL_L_UM = 1.0
TAIL_UNIT_W_UM = 2.5           # nfet_01v8, L 1 um, about 21 uA at VGS 0.85 V, tt, 27 C
TAIL_UNITS = 8
SELECTOR_PAIR_A = 50e-6
BENCH_VBIAS = 3.3
BENCH_VGS = 0.85
BENCH_RES_DEVICE = "res_xhigh_po_0p35"


def frequency(load_ohms, node_f, stages=STAGES, k=K_FIT):
    """Ring frequency from the fitted law f = K tan(pi/N) / (2 pi R C)."""
    return k * math.tan(math.pi / stages) / (2 * math.pi * load_ohms * node_f)


def size(freq_hz, load_ohms=LOAD_OHMS, swing_v=SWING_V, node_f=NODE_FLOOR_F):
    if not freq_hz or freq_hz <= 0:
        raise SizingError(f"frequency {freq_hz} Hz must be positive")
    if load_ohms <= 0 or swing_v <= 0 or node_f <= 0:
        raise SizingError("load, swing and node floor must be positive")

    # LOAD AND TAIL
    width = kit.RESISTOR_WIDTHS[LOAD_DEVICE]
    length = kit.xhigh_po_length(width, load_ohms)
    kit.check_load(width, length)
    ohms = kit.xhigh_po_ohms(width, length)
    tail_a = swing_v / load_ohms

    # PAIR
    pair_w = tail_a / 2 / PAIR_DENSITY_A_PER_UM
    finger = kit.grid_up(pair_w / PAIR_FINGERS)
    gain = GM_ID_PAIR * tail_a / 2 * load_ohms

    # FREQUENCY
    fmax = frequency(load_ohms, node_f)
    if fmax < freq_hz:
        raise SizingError(f"fmax {fmax / 1e6:.0f} MHz with a {node_f * 1e15:.0f} fF node floor is below {freq_hz / 1e6:.0f} MHz")

    # BENCH BIAS
    unit_a = tail_a / TAIL_UNITS
    bench_width = kit.RESISTOR_WIDTHS[BENCH_RES_DEVICE]
    bench_ohms = (BENCH_VBIAS - BENCH_VGS) / unit_a

    return {
        "generator": "abelo size, first cut",
        "freq_hz": freq_hz,
        "stages": STAGES,
        "stage": {
            "pair": {"w_finger": finger, "fingers": PAIR_FINGERS, "l": 0.15},
            "load": {"device": LOAD_DEVICE, "w": width, "l": round(length, 3)},
            "tail": {"w_finger": TAIL_UNIT_W_UM, "fingers": TAIL_UNITS, "l": TAIL_L_UM},
        },
        "ring": {
            "mirror": {"w_finger": TAIL_UNIT_W_UM, "fingers": 1, "l": TAIL_L_UM},
        },
        "selector": {
            "stage1_pair": {"w_finger": kit.grid_up(SELECTOR_PAIR_A / 2 / PAIR_DENSITY_A_PER_UM), "fingers": 1, "l": 0.15},
        },
        "bench": {
            "ibias_a": unit_a,
            "vbias": BENCH_VBIAS,
            "rbias": {"device": BENCH_RES_DEVICE, "w": bench_width, "l": round(kit.xhigh_po_length(bench_width, bench_ohms), 3)},
        },
        "predicted": {
            "load_ohm": round(ohms, 1),
            "tail_a": tail_a,
            "swing_v": tail_a * ohms,
            "gm_r": gain,
            "startup_gm_r_cos": gain * math.cos(math.pi / STAGES),
            "node_floor_f": node_f,
            "fmax_hz": fmax,
            "stage_delay_s": 1 / (2 * STAGES * freq_hz),
            "ring_current_a": tail_a * STAGES,
        },
    }
