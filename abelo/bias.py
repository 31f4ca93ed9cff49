"""lo_bias: sizes from the ring's tail current, the currents of every copy at every point, and the headroom of the stack."""

import math
from dataclasses import dataclass

from . import kit
from .gmid import WIDTH_UM
from .kit import SizingError

NFET = "nfet_01v8"
PFET = "pfet_01v8_lvt"
VREF_V = 1.2
VREF_TOLERANCE = 0.02
HEADROOM_POINT = ("ss_hi", -40.0, 1.62)
SIZING_POINT = ("tt", 27, 1.8)
MIRROR_L = 1.0

# Pass device and copies, in fingers of one width. The ring's copy carries twice the reference.
PASS_FINGERS = 2
RING_COPY = 2
SELECTOR_COPY = 1
PASS_GMID = 8.0
# The OTA's pfet loads run at the pass device's current density, so its output sits where the pass
# gate needs it and the systematic offset stays small.
OTA_TAIL_A = 10e-6
PAIR_FINGERS = 2
PAIR_GMID = 15.0
LOAD_FINGERS = 2
TAIL_GMID = 10.0
# Compensation: the unity-gain frequency at tt from the pair's gm and the Miller capacitor, and the
# series resistor against the pass device's 1/gm
UGF_HZ = 10e6
ZERO_FACTOR = 1.2
COMP_UNIT_UM = 10.0
RREF_DEVICE = "res_xhigh_po_1p41"
RREF_SEGMENTS = 4
TAIL_RES_DEVICE = "res_xhigh_po_0p35"
COMP_RES_DEVICE = "res_xhigh_po_0p35"
ROUNDS = 50


@dataclass
class Headroom:
    """One device's voltage across it against the V* = 2 / (gm/ID) that saturation needs, at one point."""
    device: str
    point: str
    vds: float
    vstar: float

    @property
    def margin(self):
        return self.vds - self.vstar

    def __str__(self):
        return f"{self.device} has {self.vds:.3f} V across it at {self.point} and needs {self.vstar:.3f} V"


def least(headrooms):
    """The entry of least margin (the first of equals)."""
    if not headrooms:
        raise SizingError("no headroom to judge")
    return min(headrooms, key=lambda entry: entry.margin)


def check_headroom(headrooms):
    worst = least(headrooms)
    if worst.margin < 0:
        raise SizingError(f"lo_bias is out of saturation: the {worst}")
    return worst


# DEVICE LOOKUPS

def _table_vds(table, length, vds):
    """A VDS inside the table: below its least VDS the device is near the edge of saturation anyway,
    and the headroom entry compares the true VDS."""
    grid = table.grid("vds", length)
    return min(max(vds, grid[0]), grid[-1])


def diode(table, size, current, vsb=0.0):
    """A diode-connected device at a current: its lookup at VDS = VGS."""
    density = current / (size["fingers"] * size["w_finger"])
    vds = 0.8
    for _ in range(ROUNDS):
        found = table.lookup(size["l"], _table_vds(table, size["l"], vds), vsb, "id", density)
        if abs(found["vgs"] - vds) < 1e-5:
            return found
        vds = found["vgs"]
    raise SizingError(f"the diode at {current * 1e6:.1f} uA does not settle at {table.corner}, {table.temp} C")


def copy_ratio(table, pass_size, vsg, vsd_pass, vsd_copy):
    """Current of one copy finger over one pass finger at the same VSG, from the table's drain curves."""
    length = pass_size["l"]
    pair = [table.at_vgs(length, _table_vds(table, length, vsd), 0.0, [vsg], ("id",))["id"][0] for vsd in (vsd_pass, vsd_copy)]
    return pair[1] / pair[0]


def resistor_ohms(size, res="nominal", factor=1.0):
    return size.get("segments", 1) * kit.xhigh_po_ohms(size["w"], size["l"], res, factor)


# ONE POINT

def at_point(nfet, pfet, sizes, res, vdd, vref=VREF_V, factor=1.0, point=""):
    """Currents and node voltages of lo_bias at one corner, temperature and supply. The OTA's offset
    is left out: the loop holds rtop at vref."""
    rref = resistor_ohms(sizes["rref"], res, factor)
    reference = vref / rref
    passing = sizes["pass"]
    density = reference / (passing["fingers"] * passing["w_finger"])
    vsd_pass = vdd - vref
    found = pfet.lookup(passing["l"], _table_vds(pfet, passing["l"], vsd_pass), 0.0, "id", density)
    vsg = found["vgs"]

    copies = {}
    for name, size, mirror in (("ring", sizes["copy_ring"], sizes["ring_mirror"]), ("selector", sizes["copy_sel"], sizes["selector_mirror"])):
        current = reference * size["fingers"] / passing["fingers"]
        for _ in range(ROUNDS):
            gate = diode(nfet, mirror, current)["vgs"]
            moved = reference * size["fingers"] / passing["fingers"] * copy_ratio(pfet, passing, vsg, vsd_pass, vdd - gate)
            if abs(moved - current) < 1e-6 * current:
                break
            current = moved
        else:
            raise SizingError(f"the {name} copy does not settle at {point}")
        copies[name] = {"a": moved, "vgs": gate, "vsd": vdd - gate}

    # OTA tail from the resistor off vdd
    tail_res = resistor_ohms(sizes["tail_res"], res, factor)
    tail = OTA_TAIL_A
    for _ in range(ROUNDS):
        bias = diode(nfet, sizes["tail_bias"], tail)
        moved = (vdd - bias["vgs"]) / tail_res
        if moved <= 0:
            raise SizingError(f"the OTA tail resistor has no current at {point}")
        if abs(moved - tail) < 1e-6 * tail:
            break
        tail = moved
    else:
        raise SizingError(f"the OTA tail current does not settle at {point}")
    tail_size = sizes["tail"]
    tail_found = nfet.lookup(tail_size["l"], 0.4, 0.0, "id", tail / (tail_size["fingers"] * tail_size["w_finger"]))

    # OTA pair at half the tail, its source where its VGS puts it
    pair_size, load_size = sizes["pair"], sizes["load"]
    half = tail / 2
    source = vref - 0.8
    for _ in range(ROUNDS):
        pair = nfet.lookup(pair_size["l"], _table_vds(nfet, pair_size["l"], 0.4), min(max(source, 0.0), 1.2), "id",
                           half / (pair_size["fingers"] * pair_size["w_finger"]))
        moved = vref - pair["vgs"]
        if abs(moved - source) < 1e-5:
            break
        source = moved
    else:
        raise SizingError(f"the OTA pair's source does not settle at {point}")
    load = diode(pfet, load_size, half)

    gate_v, mirror_v = vdd - vsg, vdd - load["vgs"]
    headroom = [
        Headroom("pass device", point, vsd_pass, 2 / found["gmid"]),
        Headroom("ring copy", point, copies["ring"]["vsd"], 2 / found["gmid"]),
        Headroom("selector copy", point, copies["selector"]["vsd"], 2 / found["gmid"]),
        Headroom("OTA tail", point, source, 2 / tail_found["gmid"]),
        Headroom("OTA input on vref", point, gate_v - source, 2 / pair["gmid"]),
        Headroom("OTA input on rtop", point, mirror_v - source, 2 / pair["gmid"]),
        Headroom("OTA load on the output", point, vsg, 2 / load["gmid"]),
    ]
    return {
        "point": point, "vref_v": vref, "rref_ohm": rref, "reference_a": reference,
        "ring_a": copies["ring"]["a"], "selector_a": copies["selector"]["a"], "ota_a": tail,
        "supply_a": reference + copies["ring"]["a"] + copies["selector"]["a"] + 2 * tail,
        "own_a": reference + 2 * tail,
        "gate_v": gate_v, "mirror_v": mirror_v, "tail_v": source, "ring_gate_v": copies["ring"]["vgs"],
        "pass_gmid": found["gmid"], "pass_gm": found["gmid"] * reference, "pair_gm": pair["gmid"] * half,
        "headroom": headroom,
    }


def ring_current(tables, sizes, process, temp, res, vdd, factor=1.0):
    """ibias_ring at one point of the ring's rows, as the ring model asks for it."""
    return at_point(tables.get(NFET, process, temp), tables.get(PFET, process, temp), sizes, res, vdd,
                    factor=factor, point=f"{process}, {temp:g} C, {vdd:g} V")["ring_a"]


# SIZING

def _finger(total, fingers):
    return kit.grid_up(total / fingers)


def size(tables, ring_a, ring_mirror, selector_mirror=None, vref=VREF_V):
    """Sizes of lo_bias that give ring_a into the ring's mirror input at tt and the reference current
    into the selector's, whose mirror input is the ring's until the selector is sized."""
    if vref is None or not math.isfinite(vref) or vref <= 0:
        raise SizingError(f"vref of {vref} V must be positive")
    if ring_a is None or not math.isfinite(ring_a) or ring_a <= 0:
        raise SizingError(f"a ring bias of {ring_a} A must be positive")
    corner, temp, vdd = SIZING_POINT
    nfet, pfet = tables.get(NFET, corner, temp), tables.get(PFET, corner, temp)
    reference = ring_a / RING_COPY

    # PASS DEVICE AND COPIES at the pass device's gm/ID
    passing = pfet.lookup(MIRROR_L, _table_vds(pfet, MIRROR_L, vdd - vref), 0.0, "gmid", PASS_GMID)
    width = _finger(reference / passing["id"], PASS_FINGERS)
    pass_size = {"w_finger": width, "fingers": PASS_FINGERS, "l": MIRROR_L}
    copy_ring = {"w_finger": width, "fingers": PASS_FINGERS * RING_COPY, "l": MIRROR_L}
    copy_sel = {"w_finger": width, "fingers": PASS_FINGERS * SELECTOR_COPY, "l": MIRROR_L}
    selector_mirror = selector_mirror or ring_mirror

    # OTA
    pair = nfet.lookup(MIRROR_L, 0.4, 0.4, "gmid", PAIR_GMID)
    pair_size = {"w_finger": _finger(OTA_TAIL_A / 2 / pair["id"], PAIR_FINGERS), "fingers": PAIR_FINGERS, "l": MIRROR_L}
    load_size = {"w_finger": _finger(OTA_TAIL_A / 2 / passing["id"], LOAD_FINGERS), "fingers": LOAD_FINGERS, "l": MIRROR_L}
    tail = nfet.lookup(MIRROR_L, 0.4, 0.0, "gmid", TAIL_GMID)
    tail_size = {"w_finger": _finger(OTA_TAIL_A / tail["id"], 1), "fingers": 1, "l": MIRROR_L}
    tail_bias = diode(nfet, tail_size, OTA_TAIL_A)
    tail_width = kit.RESISTOR_WIDTHS[TAIL_RES_DEVICE]
    tail_res = {"device": TAIL_RES_DEVICE, "w": tail_width,
                "l": kit.xhigh_po_length(tail_width, (vdd - tail_bias["vgs"]) / OTA_TAIL_A)}

    # REFERENCE RESISTOR, set so the ring's copy gives ring_a at tt with its own VSD
    rref_width = kit.RESISTOR_WIDTHS[RREF_DEVICE]
    sizes = {"vref_v": vref, "pass": pass_size, "copy_ring": copy_ring, "copy_sel": copy_sel, "pair": pair_size,
             "load": load_size, "tail": tail_size, "tail_bias": dict(tail_size), "tail_res": tail_res,
             "ring_mirror": ring_mirror, "selector_mirror": selector_mirror}
    ohms, lengths = vref / reference, set()
    for _ in range(ROUNDS):
        length = kit.xhigh_po_length(rref_width, ohms / RREF_SEGMENTS)
        if length in lengths:
            break
        lengths.add(length)
        sizes["rref"] = {"device": RREF_DEVICE, "w": rref_width, "segments": RREF_SEGMENTS, "l": length}
        found = at_point(nfet, pfet, sizes, "nominal", vdd, vref, point="tt")
        ohms *= found["ring_a"] / ring_a
    else:
        raise SizingError("the reference resistor does not settle")

    # COMPENSATION
    unit = kit.mim_capacitance(COMP_UNIT_UM, COMP_UNIT_UM)
    units = max(1, math.ceil(found["pair_gm"] / (2 * math.pi * UGF_HZ) / unit))
    comp_width = kit.RESISTOR_WIDTHS[COMP_RES_DEVICE]
    sizes["comp_cap"] = {"w": COMP_UNIT_UM, "l": COMP_UNIT_UM, "units": units}
    sizes["comp_res"] = {"device": COMP_RES_DEVICE, "w": comp_width,
                         "l": max(kit.MIN_RESISTOR_LENGTH_UM, kit.xhigh_po_length(comp_width, ZERO_FACTOR / found["pass_gm"]))}
    return sizes


def predict(tables, sizes, points, vref=VREF_V):
    """Currents at every point, the headroom of the stack at every point with vref at both ends of its
    tolerance, and the loop's unity-gain frequency at tt."""
    low, high = vref * (1 - VREF_TOLERANCE), vref * (1 + VREF_TOLERANCE)
    found, headroom = [], []
    for point in points:
        nfet, pfet = tables.get(NFET, point.process, point.temp), tables.get(PFET, point.process, point.temp)
        where = str(point)
        found.append(at_point(nfet, pfet, sizes, point.res, point.vdd, vref, point=where))
        for edge in (low, high):
            headroom += at_point(nfet, pfet, sizes, point.res, point.vdd, edge, point=f"{where}, vref {edge:.3f} V")["headroom"]
    worst = check_headroom(headroom)
    corner, temp, vdd = HEADROOM_POINT
    named = [entry for entry in headroom if entry.point.startswith(f"{corner}, {temp:g} C, {vdd:g} V")]
    corner, temp, vdd = SIZING_POINT
    typical = at_point(tables.get(NFET, corner, temp), tables.get(PFET, corner, temp), sizes, "nominal", vdd, vref, point="tt")
    capacitance = sizes["comp_cap"]["units"] * kit.mim_capacitance(sizes["comp_cap"]["w"], sizes["comp_cap"]["l"])
    return {
        "tt": _figures(typical),
        "points": [_figures(item) for item in found],
        "headroom": {"least": _entry(worst), "at_headroom_corner": [_entry(entry) for entry in named]},
        "ugf_hz": typical["pair_gm"] / (2 * math.pi * capacitance),
        "lhp_zero_hz": 1 / (2 * math.pi * capacitance * (resistor_ohms(sizes["comp_res"]) - 1 / typical["pass_gm"])),
        "comp_f": capacitance,
    }


def _figures(found):
    return {name: found[name] for name in ("point", "rref_ohm", "reference_a", "ring_a", "selector_a", "ota_a", "supply_a",
                                           "own_a", "gate_v", "mirror_v", "tail_v", "ring_gate_v")}


def _entry(entry):
    return {"device": entry.device, "at": entry.point, "vds": entry.vds, "vstar": entry.vstar, "margin": entry.margin}
