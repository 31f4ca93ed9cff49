import math
from dataclasses import dataclass

from layout.draw import RING_LI, RING_M1, RING_WIDTH, Drawing, snap
from layout.stage import BUS, CLEAR, KIT, NFET, Finger, Load

PFET = KIT + "pfet_01v8_lvt"
MIM = KIT + "cap_mim_m3_1"

PITCH = 1.9         # finger pitch of every transistor row, so that the rows line up
WELL = 0.2          # nwell past the n+ ring
WELL_SPACE = 0.8    # nwell to the p+ rings
ROW_GAP = 0.6       # load row to the mirror row
RISER = 0.3         # metal3 between the rows
TRACK_SPREAD = 1.0  # mirror row tracks, in steps from its centre
RES_SPACE = 0.48    # resistor marker to marker, side by side
RES_END = 0.6       # resistor marker to marker, end to end
MIM_GAP = 1.2       # metal3 between units, so that it stays 1.4 um off the next unit's capm
CAPM_CLEAR = 1.5    # capm to the metal3 under the top plate strap
STRAP = 0.5         # metal4 of the top plates
STUB = 1.0          # metal4 from a top plate to the strap, and between rows
BRIDGE = 0.5        # metal3 between bottom plates
STRAP_DROP = 1.0    # top plate strap below the top of the rings
PAD_HALF = 0.25     # half the metal3 pad of a via stack
IMPLANT = 0.125     # p+ implant past the tap of a ring, which sets the cell's bottom and right edges


@dataclass
class PFinger(Finger):
    """An nf=1 pfet_01v8_lvt as Magic's generator draws it (both gate contacts, no guard ring), about
    its origin. The generator draws its own nwell, which Magic counts in the instance's box."""

    @property
    def gate(self):
        return self.w / 2 + 0.32

    @property
    def magic_box(self):
        x, y = self.l / 2 + 0.47, self.w / 2 + 0.5
        return (-x, -y, x, y)


class Resistor(Load):
    """A res_xhigh_po as Load draws it; the marker of the narrow ones is at least 1.27 um wide."""

    @property
    def bbox(self):
        x, y = max(self.w / 2 + 0.2, 0.635), self.drawn / 2 + 2.36
        return (-x, -y, x, y)

    @property
    def pad_centre(self):
        return sum(self.pad) / 2


@dataclass
class Plate:
    """A cap_mim_m3_1 unit as Magic's generator draws it, unturned, about its origin: the bottom plate
    contact on the right, and the top plate's metal4 and the capm centred 0.73 um left of the origin."""
    w: float
    l: float

    @property
    def half_x(self):
        return self.w / 2 + 0.93

    @property
    def half_y(self):
        return self.l / 2 + 0.2

    @property
    def top_x(self):
        return -0.73

    @property
    def top_half(self):
        return self.w / 2 - 0.195, self.l / 2 - 0.195

    @property
    def strip_half_y(self):
        """Half height of the bottom plate contact's metal4."""
        return self.l / 2 + 0.14

    @property
    def magic_box(self):
        return (-self.half_x, -self.half_y, self.half_x, self.half_y)

    def parameters(self):
        return dict(w=self.w, l=self.l, nx=1, ny=1)


def half_row(counts):
    """The left half of a mirrored row of fingers, {name: fingers} in order of preference. The device
    with most fingers takes every other place from the outer end, the others fill the places between,
    outside in. Mirroring the half puts every device's centroid at the row's centre."""
    for name, count in counts.items():
        if count < 2 or count % 2:
            raise ValueError(f"lo_bias: {count} fingers of {name} do not split into two mirrored halves")
    halves = {name: count // 2 for name, count in counts.items()}
    largest = max(halves, key=lambda name: halves[name])
    others = [name for name in halves if name != largest for _ in range(halves[name])]
    left, row = halves[largest], []
    while left or others:
        if left:
            row.append(largest)
            left -= 1
        if others:
            row.append(others.pop(0))
    return row


def mirrored(counts):
    half = half_row(counts)
    return half + half[::-1]


class Bias:
    """Placement of lo_bias. The nfets sit in a p+ ring at the bottom left, the pfets in an n+ ring
    above them, the resistors in a p+ ring on the right, and the Miller capacitor above them all."""

    def __init__(self, sizes):
        bias = sizes["bias"]
        mirror = [bias[name] for name in ("pass", "copy_ring", "copy_sel")]
        if len({(size["w_finger"], size["l"]) for size in mirror}) != 1:
            raise ValueError("lo_bias: the pass device and its copies do not share one finger size")
        if (bias["tail"]["w_finger"], bias["tail"]["l"]) != (bias["tail_bias"]["w_finger"], bias["tail_bias"]["l"]):
            raise ValueError("lo_bias: the OTA tail and its diode do not share one finger size")
        self.pair = Finger(bias["pair"]["w_finger"], bias["pair"]["l"])
        self.tail = Finger(bias["tail"]["w_finger"], bias["tail"]["l"])
        self.load = PFinger(bias["load"]["w_finger"], bias["load"]["l"])
        self.mirror = PFinger(mirror[0]["w_finger"], mirror[0]["l"])
        self.tail_res = Resistor(bias["tail_res"]["device"], bias["tail_res"]["w"], bias["tail_res"]["l"])
        self.comp_res = Resistor(bias["comp_res"]["device"], bias["comp_res"]["w"], bias["comp_res"]["l"])
        self.rref = Resistor(bias["rref"]["device"], bias["rref"]["w"], bias["rref"]["l"])
        self.segments = bias["rref"]["segments"]
        self.plate = Plate(bias["comp_cap"]["w"], bias["comp_cap"]["l"])
        self.units = bias["comp_cap"]["units"]

        # ROWS: A and B of the pair and loads are the rtop and vref sides; A, B and C of the mirror
        # row are the pass device and the ring's and selector's copies
        pair_roles = ["dummy"] + mirrored({"A": bias["pair"]["fingers"], "B": bias["pair"]["fingers"]}) + ["dummy"]
        tail_roles = ["dummy"] + ["T"] * bias["tail"]["fingers"] + ["D"] * bias["tail_bias"]["fingers"] + ["dummy"]
        self.nfet_roles = pair_roles + tail_roles
        self.nfet_fingers = [self.pair] * len(pair_roles) + [self.tail] * len(tail_roles)
        self.load_roles = ["dummy"] + mirrored({"A": bias["load"]["fingers"], "B": bias["load"]["fingers"]}) + ["dummy"]
        self.mirror_roles = ["dummy"] + mirrored({"A": bias["pass"]["fingers"], "B": bias["copy_ring"]["fingers"],
                                                  "C": bias["copy_sel"]["fingers"]}) + ["dummy"]
        self.place()

    def drain_sides(self, roles, count):
        """+1 where the drain is right of the gate. Each half of a mirrored group faces its centre."""
        sides, seen = [], 0
        for role in roles:
            if role not in ("A", "B", "C"):
                sides.append(-1 if role == "T" else 1)
                continue
            sides.append(1 if seen < count / 2 else -1)
            seen += 1
        return sides

    def place(self):
        pair, tail, load, mirror = self.pair, self.tail, self.load, self.mirror
        pair_count = sum(role in ("A", "B") for role in self.nfet_roles)
        self.nfet_sides = self.drain_sides(self.nfet_roles, pair_count)
        self.load_sides = self.drain_sides(self.load_roles, len(self.load_roles) - 2)
        self.mirror_sides = self.drain_sides(self.mirror_roles, len(self.mirror_roles) - 2)

        # COLUMNS shared by the three rows
        first = snap(WELL + RING_WIDTH + CLEAR + pair.bbox[2])
        places = max(len(self.nfet_roles), len(self.load_roles), len(self.mirror_roles))
        self.x = [snap(first + index * PITCH) for index in range(places)]
        self.ring_x = (WELL, snap(self.x[-1] + pair.bbox[2] + CLEAR + RING_WIDTH))

        # NFET ROW and its tracks: mirror above the centre, tail on it, gate below (vss in the tail group)
        half = max(pair.bbox[3], tail.bbox[3])
        self.y_n = snap(IMPLANT + RING_WIDTH + CLEAR + half)
        self.n_height = snap(self.y_n + half + CLEAR + RING_WIDTH)
        self.track = snap(min(0.55, pair.w / 2 - 0.16, tail.w / 2 - 0.16))
        if self.track < BUS + 0.14:
            raise ValueError(f"lo_bias: OTA finger widths {pair.w} and {tail.w} leave no room for three tracks")

        # PFET ROWS in one n+ ring: the loads, then the mirror row
        self.y_ring = snap(self.n_height + WELL_SPACE + WELL)
        self.y_l = snap(self.y_ring + RING_WIDTH + CLEAR + load.bbox[3])
        self.load_track = snap(min(0.45, load.w / 2 - 0.16))
        if self.load_track < (BUS + 0.14) / 2:
            raise ValueError(f"lo_bias: load finger width {load.w} leaves no room for two tracks")
        self.y_m = snap(self.y_l + load.bbox[3] + ROW_GAP + mirror.bbox[3])
        step = snap(min(TRACK_SPREAD, (mirror.w / 2 - 0.16) / 3))
        if step < BUS + 0.14:
            raise ValueError(f"lo_bias: mirror finger width {mirror.w} leaves no room for four tracks")
        self.mirror_tracks = {net: snap(self.y_m + k * step) for net, k in
                              (("ibias_sel", -3), ("ibias_ring", -1), ("rtop", 1), ("vdd", 3))}
        self.p_top = snap(self.y_m + mirror.bbox[3] + CLEAR + RING_WIDTH)

        # RISERS between the rows, over the first pair fingers
        active = [index for index, role in enumerate(self.nfet_roles) if role in ("A", "B")]
        self.x_mirror, self.x_rtop, self.x_gate = (self.x[index] for index in active[:3])

        # RESISTORS in a p+ ring right of the nwell: the tail resistor, then rref with a dummy at each end,
        # and the compensation resistor over the middle of rref
        self.res_x = snap(self.ring_x[1] + WELL + WELL_SPACE)
        tail_res, comp_res, rref = self.tail_res, self.comp_res, self.rref
        self.x_t = snap(self.res_x + RING_WIDTH + CLEAR + tail_res.bbox[2])
        self.y_t = snap(IMPLANT + RING_WIDTH + CLEAR + tail_res.bbox[3])
        pitch = snap(2 * rref.bbox[2] + RES_SPACE)
        start = snap(self.x_t + tail_res.bbox[2] + RES_SPACE + rref.bbox[2])
        self.x_r = [snap(start + index * pitch) for index in range(self.segments + 2)]
        self.y_r = snap(IMPLANT + RING_WIDTH + CLEAR + rref.bbox[3])
        self.x_c = snap((self.x_r[0] + self.x_r[-1]) / 2)
        self.y_c = snap(self.y_r + rref.bbox[3] + RES_END + comp_res.bbox[3])
        self.res_right = snap(self.x_r[-1] + rref.bbox[2] + CLEAR + RING_WIDTH)
        self.res_top = snap(max(self.y_t + tail_res.bbox[3], self.y_c + comp_res.bbox[3]) + CLEAR + RING_WIDTH)
        if not self.y_t - tail_res.pad[0] + 0.3 < self.y_r < self.y_t + tail_res.pad[0] - 0.3:
            raise ValueError("lo_bias: the first dummy of rref cannot be strapped to the ring across the tail resistor")
        self.y_gate = snap(self.y_c - comp_res.pad_centre)
        self.y_zero = snap(self.y_c + comp_res.pad_centre)

        # MILLER CAPACITOR over the rest, as many columns as the width below holds
        plate = self.plate
        below = snap(self.res_right + IMPLANT)
        self.pitch_x = snap(2 * plate.half_x + MIM_GAP)
        self.pitch_y = snap(2 * plate.half_y + MIM_GAP)
        self.columns = max(1, min(self.units, math.floor((below + MIM_GAP) / self.pitch_x)))
        self.rows = math.ceil(self.units / self.columns)
        span = (self.columns - 1) * self.pitch_x + 2 * plate.half_x
        self.width = snap(max(below, span))
        left = snap((self.width - span) / 2 + plate.half_x)
        # a narrower array moves over the compensation resistor, whose zero rises into a bottom plate
        nearest = min((left + column * self.pitch_x for column in range(self.columns)), key=lambda x: abs(x - self.x_c))
        if abs(nearest - self.x_c) >= plate.half_x - BRIDGE:
            left = min(max(left + self.x_c - nearest, plate.half_x), self.width - span + plate.half_x)
        self.plate_x = [snap(left + column * self.pitch_x) for column in range(self.columns)]
        self.y_strap = snap(max(max(self.p_top, self.res_top) - STRAP_DROP, self.y_zero + 1.0))
        bottom = snap(self.y_strap + PAD_HALF + CAPM_CLEAR + plate.l / 2)
        self.plate_y = [snap(bottom + row * self.pitch_y) for row in range(self.rows)]
        self.height = snap(self.plate_y[-1] + plate.half_y)
        self.grid = [(row, column) for row in range(self.rows) for column in range(self.columns)][:self.units]
        if not any(abs(x - self.x_c) < plate.half_x - BRIDGE for x in self.plate_x):
            raise ValueError("lo_bias: the compensation resistor is not under a unit of the Miller capacitor")

    def terminals(self, roles, sides, strip):
        """{role: {"drain": [x], "source": [x], "gate": [x]}} of the active fingers of a row."""
        found = {}
        for role, side, x in zip(roles, sides, self.x):
            if role == "dummy":
                continue
            entry = found.setdefault(role, {"drain": [], "source": [], "gate": []})
            entry["drain"].append(snap(x + side * strip))
            entry["source"].append(snap(x - side * strip))
            entry["gate"].append(x)
        return found


def draw(sizes, name="lo_bias"):
    bias = Bias(sizes)
    cell = Drawing(name)
    pair, tail, load, mirror = bias.pair, bias.tail, bias.load, bias.mirror
    x0, x1 = bias.ring_x
    ring_centre = sum(RING_M1) / 2
    left_rail, right_rail = x0 + ring_centre, x1 - ring_centre

    # DEVICES
    cell.device("pair", NFET, **pair.parameters())
    cell.device("tail", NFET, **tail.parameters())
    cell.device("load", PFET, **load.parameters())
    cell.device("mirror", PFET, **mirror.parameters())
    for resistor in ("tail_res", "comp_res", "rref"):
        device = getattr(bias, resistor)
        cell.device(resistor, KIT + device.device, **device.parameters())
    cell.device("plate", MIM, **bias.plate.parameters())

    # GUARD RINGS: p+ round the nfets and round the resistors, joined along the bottom
    cell.guard_ring(x0, IMPLANT, x1, bias.n_height)
    cell.guard_ring(bias.res_x, IMPLANT, bias.res_right, bias.res_top)
    for layer, (low, high) in (("psd", (0, RING_WIDTH)), ("li", RING_LI), ("m1", RING_M1)):
        cell.rect(layer, x1 - RING_WIDTH, IMPLANT + low, bias.res_x + RING_WIDTH, IMPLANT + high)

    # n+ ring round the pfets, in their nwell
    cell.guard_ring(x0, bias.y_ring, x1, bias.p_top, tap="n")
    cell.rect("nwell", x0 - WELL, bias.y_ring - WELL, x1 + WELL, bias.p_top + WELL)

    # NFET ROW
    y_n, track = bias.y_n, bias.track
    nfets = bias.terminals(bias.nfet_roles, bias.nfet_sides, pair.strip)
    names = ["tail" if finger is tail else "pair" for finger in bias.nfet_fingers]
    for x in place_row(cell, "nfet", names, bias.nfet_fingers, bias.nfet_roles, bias.x, y_n):
        cell.rect("m1", x - 0.2, IMPLANT + RING_M1[0], x + 0.2, y_n)
    a_gates, b_gates = nfets["A"]["gate"], nfets["B"]["gate"]
    for x in a_gates:
        cell.via1(x, y_n + pair.gate, metal1="horizontal")
    for x in b_gates:
        cell.via1(x, y_n - pair.gate, metal1="horizontal")
    cell.wire("m2", [(min(a_gates + [bias.x_rtop]), y_n + pair.gate), (max(a_gates + [bias.x_rtop]), y_n + pair.gate)], BUS)
    cell.wire("m2", [(BUS / 2, y_n - pair.gate), (max(b_gates), y_n - pair.gate)], BUS)

    # nfet tracks
    tail_xs = nfets["A"]["source"] + nfets["B"]["source"] + nfets["T"]["drain"]
    mirror_xs = nfets["A"]["drain"] + [bias.x_mirror]
    gate_xs = nfets["B"]["drain"] + [bias.x_gate]
    vss_xs = nfets["T"]["source"] + nfets["D"]["source"] + [right_rail]
    for xs, y, vias in ((tail_xs, y_n, tail_xs), (mirror_xs, y_n + track, nfets["A"]["drain"]),
                        (gate_xs, y_n - track, nfets["B"]["drain"]), (vss_xs, y_n - track, vss_xs)):
        cell.wire("m2", [(min(xs), y), (max(xs), y)], BUS)
        for x in vias:
            cell.via1(x, y)

    # OTA tail and its diode: one gate bar on nbias, the diode's drain up into it
    tail_gates = nfets["T"]["gate"] + nfets["D"]["gate"]
    y_nbias = snap(y_n + tail.gate)
    cell.rect("m1", min(tail_gates) - tail.strip - 0.115, y_nbias - 0.115, max(tail_gates) + tail.strip + 0.115, y_nbias + 0.115)
    for x in nfets["D"]["drain"]:
        cell.rect("m1", x - 0.115, y_n, x + 0.115, y_nbias)

    # LOAD ROW: one gate bar on mirror, the rtop side's drains down into it
    y_l = bias.y_l
    loads = bias.terminals(bias.load_roles, bias.load_sides, load.strip)
    load_dummies = place_row(cell, "load", ["load"] * len(bias.x), [load] * len(bias.x), bias.load_roles, bias.x, y_l)
    y_mirror_bar = snap(y_l - load.gate)
    load_gates = loads["A"]["gate"] + loads["B"]["gate"]
    cell.rect("m1", min(load_gates) - load.strip - 0.115, y_mirror_bar - 0.115,
              max(load_gates) + load.strip + 0.115, y_mirror_bar + 0.115)
    for x in loads["A"]["drain"]:
        cell.rect("m1", x - 0.115, y_mirror_bar, x + 0.115, y_l)
    y_load_vdd, y_load_gate = snap(y_l + bias.load_track), snap(y_l - bias.load_track)
    load_vdd = loads["A"]["source"] + loads["B"]["source"] + load_dummies
    cell.wire("m2", [(left_rail, y_load_vdd), (right_rail, y_load_vdd)], BUS)
    for x in load_vdd + [left_rail, right_rail]:
        cell.via1(x, y_load_vdd)
    gate_xs = loads["B"]["drain"] + [bias.x_gate]
    cell.wire("m2", [(min(gate_xs), y_load_gate), (max(gate_xs), y_load_gate)], BUS)
    for x in loads["B"]["drain"]:
        cell.via1(x, y_load_gate)

    # MIRROR ROW: the pass device and its copies, one gate bar on gate below them
    y_m = bias.y_m
    copies = bias.terminals(bias.mirror_roles, bias.mirror_sides, mirror.strip)
    mirror_dummies = place_row(cell, "mirror", ["mirror"] * len(bias.x), [mirror] * len(bias.x), bias.mirror_roles, bias.x, y_m)
    y_gate_bar = snap(y_m - mirror.gate)
    mirror_gates = [x for entry in copies.values() for x in entry["gate"]]
    cell.rect("m1", min(mirror_gates) - 0.48, y_gate_bar - 0.115, max(mirror_gates) + 0.48, y_gate_bar + 0.115)
    tracks = bias.mirror_tracks
    mirror_vdd = [x for entry in copies.values() for x in entry["source"]] + mirror_dummies
    routes = {
        "vdd": (mirror_vdd + [left_rail], [left_rail, bias.x_t], mirror_vdd + [left_rail, right_rail]),
        "rtop": (copies["A"]["drain"], [bias.x_rtop], copies["A"]["drain"]),
        "ibias_ring": (copies["B"]["drain"], [BUS / 2], copies["B"]["drain"]),
        "ibias_sel": (copies["C"]["drain"], [BUS / 2], copies["C"]["drain"]),
    }
    for net, (xs, ends, vias) in routes.items():
        cell.wire("m2", [(min(xs + ends), tracks[net]), (max(xs + ends), tracks[net])], BUS)
        for x in vias:
            cell.via1(x, tracks[net])

    # RISERS on metal3: mirror from the pair to the load bar, rtop from the pair's gates through the
    # pass device's drains to the capacitor's top plates, gate from the pair through the loads and
    # the mirror's gate bar to the compensation resistor
    cell.via2(bias.x_mirror, y_n + track)
    cell.wire("m3", [(bias.x_mirror, y_n + track), (bias.x_mirror, y_mirror_bar)], RISER)
    cell.stack(bias.x_mirror, y_mirror_bar, 1, 3)
    cell.via2(bias.x_rtop, y_n + pair.gate)
    cell.via2(bias.x_rtop, tracks["rtop"])
    cell.wire("m3", [(bias.x_rtop, y_n + pair.gate), (bias.x_rtop, bias.y_strap)], RISER)
    cell.via3(bias.x_rtop, bias.y_strap)
    cell.via2(bias.x_gate, y_n - track)
    cell.via2(bias.x_gate, y_load_gate)
    cell.stack(bias.x_gate, y_gate_bar, 1, 3)
    cell.wire("m3", [(bias.x_gate, y_n - track), (bias.x_gate, bias.y_gate), (bias.x_c, bias.y_gate)], RISER)

    # RESISTORS
    tail_res, comp_res, rref = bias.tail_res, bias.comp_res, bias.rref
    res_left, res_right = bias.res_x + ring_centre, bias.res_right - ring_centre
    cell.place("tail_res", "tail_res", bias.x_t, bias.y_t, tail_res.magic_box)
    top_pad, bottom_pad = snap(bias.y_t + tail_res.pad_centre), snap(bias.y_t - tail_res.pad_centre)
    cell.wire("m2", [(bias.x_t, tracks["vdd"]), (bias.x_t, top_pad)], BUS)
    cell.via1(bias.x_t, top_pad)
    x_nbias = nfets["D"]["gate"][-1]
    cell.via1(x_nbias, y_nbias, metal1="horizontal")
    cell.wire("m2", [(x_nbias, y_nbias), (bias.x_t, y_nbias), (bias.x_t, bottom_pad)], BUS)
    cell.via1(bias.x_t, bottom_pad)

    # rref in series, rtop on the first segment's top; the dummies are shorted along their bodies to the ring
    y_top, y_bottom = snap(bias.y_r + rref.pad_centre), snap(bias.y_r - rref.pad_centre)
    for index, x in enumerate(bias.x_r):
        cell.place("rref", f"rref_{index}", x, bias.y_r, rref.magic_box)
    half = rref.half_width
    for index in range(1, bias.segments + 1):
        y = y_bottom if index % 2 else y_top
        cell.rect("m1", bias.x_r[index] + half - 0.1, y - 0.5, bias.x_r[index + 1] - half + 0.1, y + 0.5)
        if index < bias.segments:
            middle = (bias.x_r[index] + bias.x_r[index + 1]) / 2
            cell.label(f"rref{index}", "m1", middle - 0.1, y - 0.1, middle + 0.1, y + 0.1)
    for x, rail in ((bias.x_r[0], res_left), (bias.x_r[-1], res_right)):
        cell.rect("m1", x - half, y_bottom, x + half, y_top)
        cell.rect("m1", min(x, rail), bias.y_r - 0.2, max(x, rail), bias.y_r + 0.2)
    x_first = bias.x_r[1]
    cell.stack(x_first, y_top, 1, 4)
    cell.wire("m4", [(x_first, y_top), (x_first, bias.y_strap)], STRAP)

    # compensation resistor: gate below, zero above and up into the capacitor's bottom plates
    cell.place("comp_res", "comp_res", bias.x_c, bias.y_c, comp_res.magic_box)
    cell.stack(bias.x_c, bias.y_gate, 1, 3)
    cell.stack(bias.x_c, bias.y_zero, 1, 3)
    plate = bias.plate
    cell.wire("m3", [(bias.x_c, bias.y_zero), (bias.x_c, bias.plate_y[0] - plate.half_y + 0.1)], BRIDGE)

    # MILLER CAPACITOR: bottom plates joined on metal3, top plates on metal4 and down to one strap
    for row, column in bias.grid:
        cell.place("plate", f"plate_{row}_{column}", bias.plate_x[column], bias.plate_y[row], plate.magic_box)
    filled = set(bias.grid)
    top_w, top_h = plate.top_half
    for row, column in bias.grid:
        x, y = bias.plate_x[column], bias.plate_y[row]
        if (row, column + 1) in filled:
            cell.rect("m3", x + plate.half_x - 0.01, y - BRIDGE / 2, bias.plate_x[column + 1] - plate.half_x + 0.01, y + BRIDGE / 2)
        if (row + 1, column) in filled:
            cell.rect("m3", x - BRIDGE / 2, y + plate.half_y - 0.01, x + BRIDGE / 2, bias.plate_y[row + 1] - plate.half_y + 0.01)
            cell.rect("m4", x + plate.top_x - STUB / 2, y + top_h - 0.01, x + plate.top_x + STUB / 2, bias.plate_y[row + 1] - top_h + 0.01)
    stubs = [bias.plate_x[column] + plate.top_x for row, column in bias.grid if row == 0]
    for x in stubs:
        cell.rect("m4", x - STUB / 2, bias.y_strap, x + STUB / 2, bias.plate_y[0] - top_h + 0.01)
    ends = stubs + [bias.x_rtop, x_first]
    cell.wire("m4", [(min(ends), bias.y_strap), (max(ends), bias.y_strap)], STRAP)

    # PORTS on the left edge, and labels of the inner nets
    arm = BUS / 2
    cell.label("vref", "m2", 0, y_n - pair.gate - arm, 0.3, y_n - pair.gate + arm, index=1)
    cell.label("ibias_ring", "m2", 0, tracks["ibias_ring"] - arm, 0.3, tracks["ibias_ring"] + arm, index=2)
    cell.label("ibias_sel", "m2", 0, tracks["ibias_sel"] - arm, 0.3, tracks["ibias_sel"] + arm, index=3)
    middle = (bias.y_ring + bias.p_top) / 2
    cell.label("vdd", "m1", x0 + RING_M1[0], middle - 0.5, x0 + RING_M1[1], middle + 0.5, use="power", index=4)
    cell.label("vss", "m1", x0 + RING_M1[0], bias.n_height / 2 - 0.3, x0 + RING_M1[1], bias.n_height / 2 + 0.3,
               use="ground", index=5)
    inner = {
        "rtop": ("m2", copies["A"]["drain"][0], tracks["rtop"]),
        "gate": ("m1", mirror_gates[0], y_gate_bar),
        "mirror": ("m1", load_gates[-1], y_mirror_bar),
        "tail": ("m2", min(tail_xs), y_n),
        "nbias": ("m1", tail_gates[0], y_nbias),
        "zero": ("m3", bias.x_c, bias.y_zero),
    }
    for net, (layer, x, y) in inner.items():
        cell.label(net, layer, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    return bias, cell


def place_row(cell, prefix, devices, fingers, roles, xs, y):
    """One row of fingers, metal1 over each dummy. Returns the dummies' x."""
    dummies = []
    for index, (device, finger, role, x) in enumerate(zip(devices, fingers, roles, xs)):
        cell.place(device, f"{prefix}_{index}", x, y, finger.magic_box)
        if role == "dummy":
            cover(cell, finger, x, y)
            dummies.append(x)
    return dummies


def cover(cell, finger, x, y):
    """Metal1 over a dummy finger, which ties its gate, source and drain together."""
    cell.rect("m1", x - finger.half_diff, y - finger.gate - 0.115, x + finger.half_diff, y + finger.gate + 0.115)
