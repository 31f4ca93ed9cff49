import math
from dataclasses import dataclass

from layout.draw import RING_M1, RING_WIDTH, VIA, Drawing, snap

KIT = "sky130_fd_pr__"
NFET = KIT + "nfet_01v8"

CLEAR = 0.6         # device to the inner edge of the guard ring
PIN_WIDTH = 0.2     # ring node wiring: pin arms and links
BUS = 0.26          # buses that carry via1 cuts
PIN_INNER = 0.9     # inn and outn arms, from the side edge
PIN_OUTER = 1.6     # inp and outp arms, from the side edge
CROSS = 0.6         # inner pin's metal1 dip reaches this far past the outer arm
ISLAND_GAP = 0.37   # diffusion to diffusion in the pair row
DIP = 0.45          # outp arm's metal1 dip, either side of the outn line


@dataclass
class Finger:
    """An nf=1 nfet as Magic's generator draws it (both gate contacts, no guard ring), about its origin."""
    w: float
    l: float

    @property
    def half_diff(self):
        return self.l / 2 + 0.29

    @property
    def strip(self):
        return self.l / 2 + 0.145

    @property
    def gate(self):
        return self.w / 2 + 0.275

    @property
    def bbox(self):
        x, y = self.half_diff + 0.125, self.gate + 0.185
        return (-x, -y, x, y)

    @property
    def magic_box(self):
        """What Magic reports as the instance's box: diffusion and gate poly, no implants."""
        x, y = self.half_diff, self.gate + 0.165
        return (-x, -y, x, y)

    def parameters(self):
        return dict(w=self.w, l=self.l, nf=1, m=1, guard=0, topc=1, botc=1)


@dataclass
class Group(Finger):
    """Two pair fingers on one island, source gate drain gate source, as Magic's generator draws nf=2,
    about its origin. At L 0.15 the generator contacts the left gate at the bottom only and the right
    gate at the top only. The generator calls the shared middle diffusion the source and the outer two
    the drain, so that its source via coverage sets our drain's metal1 and the other way round.
    Unturned, the drain's metal1 covers only the top of the finger, the sources' only the middle."""
    track: float = 0.7      # drain via above the middle

    @property
    def gate_offset(self):
        return self.l / 2 + 0.165

    @property
    def source_offset(self):
        return self.l + 0.33

    @property
    def half_diff(self):
        return self.l + 0.475

    def parameters(self):
        # coverage in percent of the contact (w less 0.12): the drain's reaches 0.2 below its track,
        # the sources' stops 0.35 short of either output track
        contact = self.w - 0.12
        drain = math.ceil(100 * (contact / 2 - self.track + 0.2) / contact)
        source = math.floor(100 * 2 * (self.track - 0.35) / contact)
        return dict(w=self.w, l=self.l, nf=2, m=1, guard=0, topc=1, botc=1, viasrc=f"-{drain}", viadrn=source)


def group_roles(groups):
    """B A A B ... over the two-finger groups of both sides. B (outp) takes the outer groups, which
    lengthens its bus by about as much as the outn load's riser is longer. With an odd count a side
    the last two are B A, and the centroids stand a group pitch over the count apart."""
    return ["B" if index % 4 in (0, 3) else "A" for index in range(2 * groups)]


@dataclass
class Load:
    """A res_xhigh_po as Magic's generator draws it (no guard ring), about its origin."""
    device: str
    w: float
    l: float

    @property
    def drawn(self):
        return self.l - 0.16

    @property
    def pad(self):
        """Lower and upper offset of each end's metal1 pad from the origin."""
        return (self.drawn / 2 + 0.025, self.drawn / 2 + 2.13)

    @property
    def half_width(self):
        return self.w / 2 - 0.05

    @property
    def bbox(self):
        x, y = self.w / 2 + 0.2, self.drawn / 2 + 2.36
        return (-x, -y, x, y)

    @property
    def magic_box(self):
        x, y = self.w / 2, self.drawn / 2 + 2.16
        return (-x, -y, x, y)

    def parameters(self):
        return dict(w=self.w, l=self.l, m=1, nx=1, guard=0)


class Stage:
    """Placement of one CML stage. Cell coordinates have the fold side at y = 0."""

    def __init__(self, sizes):
        stage = sizes["stage"]
        pair, tail, load = stage["pair"], stage["tail"], stage["load"]
        if pair["fingers"] % 2:
            raise ValueError(f"cml_stage: {pair['fingers']} pair fingers a side do not make two-finger groups")
        self.pair = Finger(pair["w_finger"], pair["l"])
        self.group = Group(pair["w_finger"], pair["l"])
        self.tail = Finger(tail["w_finger"], tail["l"])
        self.pair_fingers = pair["fingers"]
        self.tail_fingers = tail["fingers"]
        self.loads = {net: Load(load["device"], load["w"], load["l"]) for net in ("outp", "outn", "dummy")}
        self.place()

    def place(self):
        pair, tail, longest = self.pair, self.tail, self.loads["dummy"]

        # PAIR: dummy, then two-finger groups B A A B ..., then dummy
        group = self.group
        self.y_pair = snap(RING_WIDTH + CLEAR + group.bbox[3])
        self.track = snap(min(0.7, pair.w / 2 - VIA / 2 - 0.03))
        if self.track < BUS + 0.14:
            raise ValueError(f"cml_stage: pair finger width {pair.w} leaves no room for three buses")
        self.y_outer = snap(self.y_pair + self.track)
        self.y_inner = snap(self.y_pair - self.track)
        group.track = self.track
        self.x_cross = PIN_OUTER + CROSS
        self.pattern = ["dummy"] + group_roles(self.pair_fingers // 2) + ["dummy"]
        halves = [pair.half_diff if role == "dummy" else group.half_diff for role in self.pattern]
        x = snap(self.x_cross + VIA / 2 + 0.3 + halves[0])
        self.pair_x = [x]
        for before, after in zip(halves, halves[1:]):
            x = snap(x + before + ISLAND_GAP + after)
            self.pair_x.append(x)

        # LOADS: dummy, outp, outn, dummy, bottoms level just above the output buses
        self.x_tail_riser = snap(self.pair_x[-1] + pair.half_diff + 0.535)
        self.pad_bottom = snap(self.y_outer + 0.6)
        load_pitch = snap(longest.w + 0.4 + 0.48)
        first_load = snap(self.x_tail_riser + VIA / 2 + 0.3 + longest.half_width)
        self.load_x = [snap(first_load + index * load_pitch) for index in range(4)]
        self.load_order = ["dummy", "outp", "outn", "dummy"]
        self.load_y = [snap(self.pad_bottom + self.loads[net].pad[1]) for net in self.load_order]
        self.y_vdd = snap(self.load_y[0] + sum(longest.pad) / 2)
        loads_top = self.load_y[0] + longest.bbox[3]

        # TAIL ROW above the loads
        self.y_tail = snap(loads_top + 0.5 + tail.bbox[3])
        self.tail_offset = snap(tail.w / 4)
        if not 0.2 <= self.tail_offset <= tail.w / 2 - 0.16:
            raise ValueError(f"cml_stage: tail finger width {tail.w} leaves no room for two buses")
        self.y_nbias = snap(self.y_tail + tail.gate)
        self.y_riser_via = snap((self.y_vdd + self.y_tail - tail.gate) / 2)
        self.height = snap(self.y_tail + tail.bbox[3] + 0.35 + RING_WIDTH)
        tail_pitch = snap(2 * tail.half_diff + 0.42)
        tail_span = (self.tail_fingers - 1) * tail_pitch + 2 * tail.half_diff
        self.width = snap(max(self.load_x[-1] + longest.bbox[2] + CLEAR,
                              RING_WIDTH + 2 * CLEAR + tail_span) + RING_WIDTH)
        start = snap(self.width / 2 - (self.tail_fingers - 1) * tail_pitch / 2)
        self.tail_x = [snap(start + index * tail_pitch) for index in range(self.tail_fingers)]

    def terminals(self):
        """Drain x of the A and B groups, and source x of all of them."""
        drains, sources = {"A": [], "B": []}, []
        offset = self.group.source_offset
        for role, x in zip(self.pattern, self.pair_x):
            if role != "dummy":
                drains[role].append(x)
                sources += [snap(x - offset), snap(x + offset)]
        return drains, sources

    def gate_pads(self, role):
        """The pads that join the gate bus: A groups at the top, B groups at the bottom."""
        group, side = self.group, 1 if role == "A" else -1
        return [(snap(x + side * group.gate_offset), snap(self.y_pair + side * group.gate))
                for other, x in zip(self.pattern, self.pair_x) if other == role]

    # PINS in cell coordinates, for the ring's links
    def pins(self):
        w = self.width
        return {
            "inp": (PIN_OUTER, self.y_outer), "inn": (PIN_INNER, self.y_inner),
            "outp": (w - PIN_OUTER, self.y_outer), "outn": (w - PIN_INNER, self.y_inner),
        }


def draw(sizes, name="cml_stage"):
    stage = Stage(sizes)
    cell = Drawing(name)
    pair, group, tail = stage.pair, stage.group, stage.tail
    w, h = stage.width, stage.height
    pins = stage.pins()

    # DEVICES
    cell.device("pair", NFET, **group.parameters())
    cell.device("pair_dummy", NFET, **pair.parameters())
    cell.device("tail", NFET, **tail.parameters())
    for net, load in stage.loads.items():
        cell.device(net, KIT + load.device, **load.parameters())

    # GUARD RING, which is also the cell's own substrate tap on vss
    cell.guard_ring(0, 0, w, h)

    # PAIR FINGERS
    drains, sources = stage.terminals()
    for index, (role, x) in enumerate(zip(stage.pattern, stage.pair_x)):
        if role == "dummy":
            cell.place("pair_dummy", f"pair_{index}", x, stage.y_pair, pair.magic_box)
            top = stage.y_pair + pair.gate + 0.115
            cell.rect("m1", x - pair.half_diff, stage.y_pair - pair.gate - 0.115, x + pair.half_diff, top)
            cell.rect("m1", x - 0.2, RING_M1[0], x + 0.2, stage.y_pair)
            continue
        # A groups are turned over, so that their drain metal comes down to the outn track
        cell.place("pair", f"pair_{index}", x, stage.y_pair, group.magic_box, 180 if role == "A" else None)
        # the generator's gate pads alone are under the metal1 minimum area
        for side in (1, -1):
            pad_x, pad_y = x + side * group.gate_offset, stage.y_pair + side * group.gate
            cell.rect("m1", pad_x - 0.18, pad_y - 0.13, pad_x + 0.18, pad_y + 0.13)
        # poly from the far gate's end into the pad on the bus side, so that both gates are fed from it
        side = 1 if role == "A" else -1
        inner = stage.y_pair + side * (group.gate - 0.165)
        outer = stage.y_pair + side * (group.gate - 0.015)
        cell.rect("poly", x - side * (group.gate_offset + group.l / 2), inner, x + side * group.gate_offset, outer)
    for role in ("A", "B"):
        for pad in stage.gate_pads(role):
            cell.via1(*pad, metal1="horizontal")

    # PAIR BUSES: the tail between outp (B drains) and outn (A drains), which are in anti-phase
    y_tail_bus = stage.y_pair
    for x in sources:
        cell.via1(x, y_tail_bus)
    for x in drains["B"]:
        cell.via1(x, stage.y_outer)
    for x in drains["A"]:
        cell.via1(x, stage.y_inner)
    cell.wire("m2", [(min(sources), y_tail_bus), (stage.x_tail_riser, y_tail_bus)], BUS)

    # INPUTS: inp arm rises into the A gate bus, inn dips under it into the B gate bus
    a_gates = [x for x, _ in stage.gate_pads("A")]
    b_gates = [x for x, _ in stage.gate_pads("B")]
    x_inp, y_inp = pins["inp"]
    x_inn, y_inn = pins["inn"]
    gate_top, gate_bottom = stage.y_pair + group.gate, stage.y_pair - group.gate
    cell.wire("m2", [(0, y_inp), (x_inp, y_inp)], PIN_WIDTH)
    cell.wire("m2", [(x_inp, 0), (x_inp, gate_top)], PIN_WIDTH)
    cell.wire("m2", [(x_inp, gate_top), (max(a_gates), gate_top)], BUS)
    cell.wire("m2", [(0, y_inn), (x_inn, y_inn)], PIN_WIDTH)
    cell.wire("m2", [(x_inn, 0), (x_inn, y_inn)], PIN_WIDTH)
    cell.via1(x_inn, y_inn, metal1="horizontal")
    cell.wire("m1", [(x_inn, y_inn), (stage.x_cross, y_inn)], PIN_WIDTH)
    cell.via1(stage.x_cross, y_inn, metal1="horizontal")
    cell.wire("m2", [(stage.x_cross, y_inn), (stage.x_cross, gate_bottom)], PIN_WIDTH)
    cell.wire("m2", [(stage.x_cross, gate_bottom), (max(b_gates), gate_bottom)], BUS)

    # OUTPUTS: outn runs straight out, the outp arm dips under it, so that each ring node has one dip
    x_outp, y_outp = pins["outp"]
    x_outn, y_outn = pins["outn"]
    cell.wire("m2", [(min(drains["B"]), y_outp), (x_outp, y_outp)], BUS)
    cell.wire("m2", [(x_outp, y_outp), (w, y_outp)], PIN_WIDTH)
    above, below = y_outn + DIP, y_outn - DIP
    cell.wire("m2", [(x_outp, above), (x_outp, y_outp)], PIN_WIDTH)
    cell.via1(x_outp, above)
    cell.wire("m1", [(x_outp, below), (x_outp, above)], PIN_WIDTH)
    cell.via1(x_outp, below)
    cell.wire("m2", [(x_outp, 0), (x_outp, below)], PIN_WIDTH)
    cell.wire("m2", [(min(drains["A"]), y_outn), (x_outn, y_outn)], BUS)
    cell.wire("m2", [(x_outn, y_outn), (w, y_outn)], PIN_WIDTH)
    cell.wire("m2", [(x_outn, 0), (x_outn, y_outn)], PIN_WIDTH)

    # LOADS: the first dummy is strapped down to the ring across its body, the last one sideways
    for index, (net, x, y) in enumerate(zip(stage.load_order, stage.load_x, stage.load_y)):
        device = stage.loads[net]
        cell.place(net, f"load_{index}", x, y, device.magic_box)
        bottom = (y - device.pad[1], y - device.pad[0])
        top = (y + device.pad[0], y + device.pad[1])
        if net == "dummy" and index == 0:
            cell.rect("m1", x - 0.2, RING_M1[0], x + 0.2, (top[0] + top[1]) / 2)
        elif net == "dummy":
            for low, high in (bottom, top):
                cell.rect("m1", x + device.half_width - 0.1, low, w - RING_M1[0], high)
        else:
            bus_y = stage.y_outer if net == "outp" else stage.y_inner
            cell.via1(x, bus_y)
            cell.wire("m1", [(x, bus_y), (x, bottom[0] + 0.3)], BUS)
            cell.rect("m1", x - device.half_width, (top[0] + top[1]) / 2, x + device.half_width, stage.y_vdd)
            cell.via1(x, stage.y_vdd)

    # TAIL RISER from the pair's source bus to the tail drains
    cell.via1(stage.x_tail_riser, y_tail_bus)
    cell.wire("m1", [(stage.x_tail_riser, y_tail_bus), (stage.x_tail_riser, stage.y_riser_via)], PIN_WIDTH)
    cell.via1(stage.x_tail_riser, stage.y_riser_via)
    y_drain_bus = stage.y_tail - stage.tail_offset
    cell.wire("m2", [(stage.x_tail_riser, stage.y_riser_via), (stage.x_tail_riser, y_drain_bus)], PIN_WIDTH)

    # TAIL FINGERS: source left, drain right, gate pads up to nbias
    y_source_bus = stage.y_tail + stage.tail_offset
    for index, x in enumerate(stage.tail_x):
        cell.place("tail", f"tail_{index}", x, stage.y_tail, tail.magic_box)
        cell.via1(x - tail.strip, y_source_bus)
        cell.via1(x + tail.strip, y_drain_bus)
        cell.via1(x, stage.y_nbias, metal1="horizontal")
    drain_xs = [x + tail.strip for x in stage.tail_x] + [stage.x_tail_riser]
    cell.wire("m2", [(min(drain_xs), y_drain_bus), (max(drain_xs), y_drain_bus)], BUS)
    ring_centre = sum(RING_M1) / 2
    cell.wire("m2", [(ring_centre, y_source_bus), (w - ring_centre, y_source_bus)], BUS)
    cell.via1(ring_centre, y_source_bus)
    cell.via1(w - ring_centre, y_source_bus)

    # RAILS across the whole cell, so that neighbours join edge to edge
    cell.wire("m2", [(0, stage.y_vdd), (w, stage.y_vdd)], BUS)
    cell.wire("m2", [(0, stage.y_nbias), (w, stage.y_nbias)], BUS)

    # PORTS
    arm = PIN_WIDTH / 2
    cell.label("inp", "m2", 0, y_inp - arm, 0.3, y_inp + arm, index=1)
    cell.label("inn", "m2", 0, y_inn - arm, 0.3, y_inn + arm, index=2)
    cell.label("outp", "m2", w - 0.3, y_outp - arm, w, y_outp + arm, index=3)
    cell.label("outn", "m2", w - 0.3, y_outn - arm, w, y_outn + arm, index=4)
    cell.label("nbias", "m2", 0, stage.y_nbias - BUS / 2, 0.3, stage.y_nbias + BUS / 2, index=5)
    cell.label("vdd", "m2", 0, stage.y_vdd - BUS / 2, 0.3, stage.y_vdd + BUS / 2, use="power", index=6)
    cell.label("vss", "m1", RING_M1[0], h / 2 - 0.5, RING_M1[1], h / 2 + 0.5, use="ground", index=7)
    return stage, cell
