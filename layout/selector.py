import itertools
import math
from dataclasses import dataclass, replace

from layout.bias import Resistor
from layout.draw import GRID, RING_LI, RING_M1, RING_TAP, RING_WIDTH, VIA, VIA2, VIA3, VIA_EXTRA, Drawing, length, snap
from layout.stage import BUS, CLEAR, KIT, NFET

PFET = KIT + "pfet_01v8"

LEVEL = 0.42        # metal2 track pitch above and below a row of fingers, past a via2 landing
FIRST = 0.25        # diffusion edge to the first track below it
NODE_FIRST = 0.4    # diffusion edge of the tails and switches to the tail track, clear of their gates' poly ends
NODE_WIDTH = 0.14   # metal2 of a summing node's track between its vias
PN_SPACE = 1.0      # a ring phase's p track to its n track, and the n track to the static tracks above it
DIFF_GAP = 0.3      # diffusion to diffusion between fingers
LINE = 0.7          # metal3 and metal4 lines that carry vias, centre to centre
LINE_WIDTH = 0.3    # metal3 and metal4 lines
RING_CLEAR = 0.3    # via landing centre to the guard ring's metal1, less half the landing
STRAP = 0.4         # metal1 from a dummy down to the ring
STEP_OUT = 0.43     # a contact that leaves past the gate steps this far out from the finger's centre
COVER = 30          # percent of a contact under metal1 where one contact leaves up and the other down
WELL = 0.2          # nwell past the n+ ring
WELL_SPACE = 0.8    # nwell to the p+ rings
RES_SPACE = 0.48    # resistor marker to marker, side by side
GROUP_GAP = 1.2     # extra space between the sections of a row
TAIL_PITCH = 1.9    # tail fingers of L 1 um
ROW_GAP = 0.5       # gate track of a row to the first track of the row above


@dataclass(frozen=True)
class Fet:
    """An nf=1 transistor as Magic's generator draws it with one gate contact, above the diffusion
    (side 1) or below it (side -1), about its origin. The diffusion is shifted away from the contact."""
    w: float
    l: float
    kind: str = "nfet"
    side: int = 1
    cover: tuple = ()   # where the left and right contacts leave, "up" or "down", when they leave both ways

    @property
    def generator(self):
        return NFET if self.kind == "nfet" else PFET

    @property
    def half_diff(self):
        return self.l / 2 + 0.29

    @property
    def strip(self):
        """Source and drain contact centres, either side of the gate."""
        return self.l / 2 + 0.145

    @property
    def shift(self):
        return 0.155 if self.kind == "nfet" else 0.18

    @property
    def pad_gap(self):
        """Diffusion edge to the centre of the gate contact."""
        return 0.275 if self.kind == "nfet" else 0.32

    def origin(self, edge):
        """Origin y when the diffusion edge away from the contact lies at edge."""
        return snap(edge + self.side * (self.w / 2 + self.shift))

    def pad(self, edge):
        return snap(edge + self.side * (self.w + self.pad_gap))

    def far(self, edge):
        """The diffusion edge next to the contact."""
        return snap(edge + self.side * self.w)

    @property
    def magic_box(self):
        if self.kind == "nfet":
            x, y = self.half_diff, self.w / 2 + 0.285
            return (-x, -y, x, y)
        x, low, high = self.l / 2 + 0.47, self.w / 2 + 0.49, self.w / 2 + 0.32
        return (-x, -low, x, high) if self.side > 0 else (-x, -high, x, low)

    @property
    def key(self):
        return "_".join([self.kind, f"{self.w:g}", f"{self.l:g}", "top" if self.side > 0 else "bottom", *self.cover])

    def parameters(self):
        parameters = dict(w=self.w, l=self.l, nf=1, m=1, guard=0, topc=int(self.side > 0), botc=int(self.side < 0))
        # the generator calls an nf=1 finger's left contact its drain; "+" keeps the vias at the bottom
        for name, way in zip(("viadrn", "viasrc"), self.cover):
            if way:
                parameters[name] = f"{'+' if way == 'down' else '-'}{COVER}"
        return parameters


def pitch(a, b):
    """Least centre to centre distance of two fingers side by side."""
    return snap(max(a.half_diff + DIFF_GAP + b.half_diff, a.strip + b.strip + VIA + 0.14))


@dataclass
class Slot:
    """One finger of a row: its nets at the gate and at the left and right contacts. A dummy has all
    three on vss."""
    fet: Fet
    x: float
    gate: str = "vss"
    left: str = "vss"
    right: str = "vss"
    role: str = "dummy"

    @property
    def dummy(self):
        return self.role == "dummy"


class Row:
    """Fingers that share the diffusion edge away from their contacts (edge), their contacts on side,
    and metal2 tracks: gates connect to tracks on the contact side, sources and drains to tracks on
    the other side or, on vss, to the guard ring's metal1 at ring_y."""

    def __init__(self, slots, edge, side, levels, ring_y, strap="vss", name="finger", widths=None, up=()):
        self.slots, self.edge, self.side, self.levels, self.ring_y = slots, edge, side, levels, ring_y
        self.strap, self.name, self.widths, self.up = strap, name, widths or {}, set(up)

    def fet(self, slot):
        """The slot's finger, with metal1 on only the ends of its contacts that leave in opposite ways."""
        ways = ["up" if net in self.up else "down" for net in (slot.left, slot.right)]
        if slot.dummy or len(set(ways)) == 1:
            return slot.fet
        return replace(slot.fet, cover=tuple(ways))

    def fets(self):
        return {self.fet(slot) for slot in self.slots}

    def contacts(self):
        """(net, x) of every source and drain contact."""
        for slot in self.slots:
            if not slot.dummy:
                yield slot.left, snap(slot.x - slot.fet.strip)
                yield slot.right, snap(slot.x + slot.fet.strip)

    def draw(self, cell, ends=None, tracks=True):
        """Fingers, their contacts and gates down or up to their tracks, and every track from its first to
        its last via, or to the x values given for it in ends. Returns {net: [x of its vias]}."""
        side, edge = self.side, self.edge
        vias = {}
        for index, slot in enumerate(self.slots):
            fet, x = self.fet(slot), slot.x
            cell.place(fet.key, f"{self.name}_{index}", x, fet.origin(edge), fet.magic_box)
            pad = fet.pad(edge)
            if slot.dummy:
                # metal1 over the finger ties its gate, source and drain, and on to the ring or the strap's track
                top = pad + side * 0.115
                cell.rect("m1", x - fet.strip - 0.115, edge, x + fet.strip + 0.115, top)
                if self.strap in self.levels:
                    y = self.levels[self.strap]
                    cell.rect("m1", x - STRAP / 2, y, x + STRAP / 2, edge)
                    cell.via1(x, y)
                    vias.setdefault(self.strap, []).append(x)
                else:
                    cell.rect("m1", x - STRAP / 2, self.ring_y, x + STRAP / 2, edge)
                continue
            for net, strip, out in ((slot.left, x - fet.strip, -1), (slot.right, x + fet.strip, 1)):
                if net == self.strap and self.strap not in self.levels:
                    cell.rect("m1", strip - 0.115, self.ring_y, strip + 0.115, edge)
                    continue
                y = self.levels[net]
                if net in self.up:
                    # out under the diffusion's far edge, then up past the gate contact
                    far, reach = fet.far(edge), snap(x + out * STEP_OUT)
                    cell.rect("m1", min(strip, reach) - 0.115, far - side * 0.23, max(strip, reach) + 0.115, far)
                    cell.rect("m1", reach - 0.115, far - side * 0.23, reach + 0.115, y)
                    strip = reach
                else:
                    # into the finger far enough to meet its contact's metal1
                    cell.rect("m1", strip - 0.115, y, strip + 0.115, edge + side * min(0.2, fet.w / 2))
                cell.via1(strip, y)
                vias.setdefault(net, []).append(strip)
            y = self.levels[slot.gate]
            if (y - pad) * side < -1e-9:
                raise ValueError(f"{cell.cell}: the {slot.gate} track at {y} um is behind a gate contact at {pad} um")
            if abs(y - pad) < 1e-9:
                cell.via1(x, pad, metal1="horizontal")
            else:
                cell.rect("m1", x - 0.145, pad, x + 0.145, y)
                cell.via1(x, y)
            vias.setdefault(slot.gate, []).append(x)
        for net, xs in vias.items() if tracks else ():
            xs = xs + list((ends or {}).get(net, ()))
            cell.wire("m2", [(min(xs), self.levels[net]), (max(xs), self.levels[net])], self.widths.get(net, BUS))
        return vias


# NETS of the sign pairs' fingers: gate, drain, source; pair a keeps the sign, pair b crosses its drains
SIGN_NETS = {"Aa": ("inp", "outn", "common_a"), "Ba": ("inn", "outp", "common_a"),
             "Ab": ("inp", "outp", "common_b"), "Bb": ("inn", "outn", "common_b")}

# NETS of a stage 1 pair's fingers: gate, drain, source
FINGER_NETS = {"A": ("inp", "outn", "common"), "B": ("inn", "outp", "common"),
               "NA": ("inp", "outp", "vdd"), "NB": ("inn", "outn", "vdd")}
TURNED = {"A": "NA", "NA": "A", "B": "NB", "NB": "B"}  # same gate, drain on the other summing node
BUS_LINES = 18      # p0 to p7 and n0 to n7 with a dummy line at each end
SELECT_LINES = 12   # over each outer tail: eight selects of its bank and four of the dummy bank

# SHARED DIFFUSION of a pair's fingers
CONTACT = 0.17      # licon and mcon
CONTACT_GAP = 0.06  # licon to gate, and diffusion past a licon
HEAD_OVER = 0.08    # poly and li past a gate's licon
ENDCAP = 0.13       # poly past the diffusion
POLY_SPACE = 0.21
RISER = 0.14        # metal1 from a source or drain, which passes between two gate vias
M1_SPACE = 0.14
SUMMING_SPACE = LEVEL  # the outer summing drains' vias to the inner summing track
# The stem of the far tree passes under the near one on metal3, which makes it the heavier, and the sign
# block's inn side is the heavier, so the n tree stands near the sign block.
NEAR, FAR = "n", "p"
INNER_GAP = 0.25    # a pair's diffusion to its inner summing track, which leaves no metal1 notch between via and licon


def shared_pitch(fet, between=True):
    """Gate to gate on a shared diffusion: a licon between two gates and two gate contacts side by side,
    and where sources leave past the gates (between), a source's metal1 between two gate vias with a
    grid step to spare either side."""
    head = max(fet.l, CONTACT) + 2 * HEAD_OVER
    metal = VIA + 2 * M1_SPACE + RISER + 2 * GRID if between else VIA + M1_SPACE
    return snap(max(fet.l + 2 * CONTACT_GAP + CONTACT, head + POLY_SPACE, metal))


def reach(step):
    """An end gate's centre to the end of its diffusion, whose licon stands half a pitch out."""
    return snap(step / 2 + CONTACT / 2 + CONTACT_GAP)


def ends(role, side, nets=None):
    """The nets left and right of a finger whose drain is on the side given (+1 right)."""
    _, drain, source = (nets or FINGER_NETS)[role]
    return (source, drain) if side > 0 else (drain, source)


def orientations(roles, nets):
    """Drain sides for fingers in a row, each turned to share its left net with its neighbour's right
    one where it can; both ways where it cannot."""
    found = [[]]
    for index, role in enumerate(roles):
        grown = []
        for sides in found:
            previous = ends(roles[index - 1], sides[-1], nets)[1] if sides else None
            options = [side for side in (1, -1) if ends(role, side, nets)[0] == previous]
            grown += [sides + [side] for side in options or (1, -1)]
        found = grown
    return found


def chain(counts, nets=None, keys=("outp", "outn")):
    """Fingers on shared diffusion, left to right, as (role, drain side). The left half is a walk over
    the drain and source nets in which each finger joins its own two, and the right half is its mirror
    image, so every device is common-centroid. An odd count leaves a finger at the centre. Of the walks
    with fewest breaks in the diffusion, the one with sources at its ends and then the nets of keys
    nearest the centre, in their order, is taken: drains, or gates where keys name gates."""
    nets = nets or FINGER_NETS
    half = [role for role in counts for _ in range(counts[role] // 2)]
    middle = [role for role in counts if counts[role] % 2]
    if not half and not middle:
        raise ValueError("phase_sel: a pair without fingers")
    best = None
    for left in sorted(set(itertools.permutations(half))):
        for centre in sorted(set(itertools.permutations(middle))):
            roles = list(left + centre)
            for sides in orientations(roles, nets):
                fingers = list(zip(roles, sides))
                fingers += [(role, -side) for role, side in reversed(fingers[:len(left)])]
                score = chain_score(fingers, nets, keys)
                if best is None or score < best[0]:
                    best = (score, fingers)
    return best[1]


def chain_score(fingers, nets, keys):
    """Breaks in the diffusion, drains at its ends, then how far the nets of keys stand from the centre,
    in fingers."""
    sides = [ends(role, side, nets) for role, side in fingers]
    breaks = sum(1 for (_, right), (left, _) in zip(sides, sides[1:]) if right != left)
    centre = (len(fingers) - 1) / 2
    span = {key: 0.0 for key in keys}
    drains = {drain for _, drain, _ in nets.values()}
    for index, ((left, right), (role, _)) in enumerate(zip(sides, fingers)):
        for net, position in ((left, index - 0.5), (right, index + 0.5), (nets[role][0], index)):
            if net in span:
                span[net] = max(span[net], abs(position - centre))
    outside = sum(net in drains for net in (sides[0][0], sides[-1][1]))
    return (breaks, outside) + tuple(span[key] for key in keys)


def mirror_slot(slot, axis):
    return Slot(slot.fet, snap(2 * axis - slot.x), slot.gate, slot.right, slot.left, slot.role)


def shared(slot):
    return slot.role in FINGER_NETS or slot.role in SIGN_NETS


def runs(slots, step):
    """Runs of pair fingers on one diffusion among slots, left to right."""
    found = []
    for previous, slot in zip([None] + list(slots), slots):
        if not shared(slot):
            continue
        if previous is not None and shared(previous) and previous.right == slot.left and abs(slot.x - previous.x - step) < 1e-6:
            found[-1].append(slot)
        else:
            found.append([slot])
    return found


def spacing(a, b, step):
    """Centre to centre of two neighbouring fingers: one pitch on the same diffusion, a diffusion gap
    where the shared diffusion breaks or meets a finger of its own. A finger of its own may step its
    contact's metal1 out towards the shared diffusion's last via."""
    if shared(a) and shared(b):
        return step if a.right == b.left else snap(2 * reach(step) + DIFF_GAP)
    if shared(a) or shared(b):
        strip, other = (a, b) if shared(a) else (b, a)
        metal = step / 2 + VIA + M1_SPACE + STEP_OUT
        return snap(max(reach(step) + DIFF_GAP + other.fet.half_diff, metal))
    return pitch(a.fet, b.fet)


class Group:
    """One ring phase's three stage 1 pairs in one row inside one p+ ring. Left to right: the I tail
    and switch, the I pair, half the dummy tail, the dummy pair with its switch at the centre, the
    other half of the dummy tail, the Q pair, switch and tail. Each pair's fingers share one diffusion
    between two dummy fingers. The right half mirrors the left about the dummy switch, so the I and Q
    pairs and their trees are mirror images; with an odd dummy tail the right half leaves its outer
    place empty. A turned group has every pair's drains on the other summing node, behind the same
    gates. Cell coordinates have the ring's outer corner at the origin."""

    def __init__(self, sizes, turned=False):
        first = sizes["selector"]["stage1"]
        self.pair = Fet(first["pair"]["w_finger"], first["pair"]["l"])
        self.neutral = Fet(first["neutraliser"]["w_finger"], first["neutraliser"]["l"])
        self.switch = Fet(first["switch"]["w_finger"], first["switch"]["l"])
        self.tail = Fet(first["tail"]["w_finger"], first["tail"]["l"])
        counts = {"A": first["pair"]["fingers"], "B": first["pair"]["fingers"],
                  "NA": first["neutraliser"]["fingers"], "NB": first["neutraliser"]["fingers"]}
        self.switches = first["switch"]["fingers"]
        self.tails = first["tail"]["fingers"]
        if counts["NA"] and (self.neutral.w, self.neutral.l) != (self.pair.w, self.pair.l):
            raise ValueError("phase_sel: a neutraliser shares its pair's diffusion, so it needs the pair's finger width and length")
        if self.tails < 2:
            raise ValueError(f"phase_sel: {self.tails} stage 1 tail finger cannot stand either side of the dummy pair")
        if turned and counts["NA"] != counts["A"]:
            raise ValueError("phase_sel: a turned group needs as many neutraliser fingers as pair fingers")
        self.turned = turned
        fingers = chain(counts)
        self.chain = [(TURNED[role], side) for role, side in fingers] if turned else fingers
        self.roles = [role for role, _ in self.chain]
        self.step = shared_pitch(self.pair)
        self.place()

    def cc(self, bank, fingers):
        """Slots of a bank's pair and neutraliser fingers, as (role, drain side)."""
        slots = []
        for role, side in fingers:
            gate, drain, source = FINGER_NETS[role]
            if bank == "d" and drain != "common":
                drain = "vdd_d"
            drain, source = (f"{net}_{bank}" if net in ("outp", "outn", "common") else net for net in (drain, source))
            left, right = (source, drain) if side > 0 else (drain, source)
            slots.append(Slot(self.pair, 0, gate, left, right, role))
        return slots

    def left_half(self, bus_gap, outer):
        """Slots from the I tail to the dummy pair's left half, placed from the ring, by section. outer
        widens the I tail's place for its select lines, bus_gap the dummy pair's place for the phase bus."""
        pair, switch, tail = self.pair, self.switch, self.tail
        half = len(self.chain) // 2
        sections = [
            [Slot(tail, 0, "ibias_i", "vss", "tail_i", "T") for _ in range(self.tails)],
            [Slot(switch, 0, "sel_i", "tail_i", "common_i", "S") for _ in range(self.switches)]
            + [Slot(pair, 0)] + self.cc("i", self.chain) + [Slot(pair, 0)],
            [Slot(tail, 0, "ibias_d", "vss", "tail_d", "TD") for _ in range((self.tails + 1) // 2)],
            [Slot(pair, 0)] + self.cc("d", self.chain[:half]),
        ]
        gaps = [GROUP_GAP, GROUP_GAP, GROUP_GAP + bus_gap]
        slots, x, previous = [], snap(RING_WIDTH + CLEAR + outer + tail.half_diff), None
        for index, section in enumerate(sections):
            for slot in section:
                if previous is not None:
                    x = snap(x + spacing(previous, slot, self.step) + (gaps[index - 1] if slot is section[0] else 0))
                slot.x = x
                slots.append(slot)
                previous = slot
        return sections, slots

    def centre(self, sections):
        """The axis: the middle of the dummy switches after the dummy pair's left half."""
        last, switch = sections[3][-1], self.switch
        return snap(last.x + spacing(last, Slot(switch, 0, role="S"), self.step) + (self.switches - 1) * pitch(switch, switch) / 2)

    def place(self):
        pair, switch, tail = self.pair, self.switch, self.tail
        half = len(self.chain) // 2

        # WIDTHS: the I tail carries its bank's selects and half the dummy selects on metal3, the dummy
        # pair the phase bus on metal4 with a line pitch to spare either side
        span = (self.tails - 1) * TAIL_PITCH + 2 * tail.half_diff
        outer = snap(max(0.0, (SELECT_LINES - 1) * LINE + LINE_WIDTH + LINE - span))
        sections, slots = self.left_half(0.0, outer)
        room = 2 * (self.centre(sections) - sections[2][-1].x - tail.half_diff)
        bus = (BUS_LINES - 1) * LINE + LINE_WIDTH + 2 * LINE
        sections, slots = self.left_half(snap(max(0.0, bus - room) / 2), outer)
        self.axis = axis = self.centre(sections)

        # CENTRE: the dummy switches about the axis, then the right half mirrored
        step = pitch(switch, switch)
        centre = [Slot(switch, snap(axis + (index - (self.switches - 1) / 2) * step), "sel_d", "common_d", "tail_d", "S")
                  for index in range(self.switches)]
        right = []
        for section in reversed(sections):
            mirrored_section = [mirror_slot(slot, axis) for slot in reversed(section)]
            for slot in mirrored_section:
                slot.gate = {"ibias_i": "ibias_q", "sel_i": "sel_q", "ibias_d": "ibias_e"}.get(slot.gate, slot.gate)
                slot.left, slot.right = (net[:-2] + "_q" if net.endswith("_i") else net for net in (slot.left, slot.right))
            right.append(mirrored_section)
        # the dummy pair's right half keeps its own fingers, from the switch out, and an odd dummy tail
        # leaves its outer place empty
        own = self.cc("d", self.chain[half:])
        x = centre[-1].x
        previous = centre[-1]
        for slot in own:
            x = snap(x + spacing(previous, slot, self.step))
            slot.x, previous = x, slot
        end = right[0][-1]
        right[0] = own + [Slot(pair, snap(x + spacing(previous, end, self.step)))]
        if self.tails % 2:
            right[1].pop()
        self.slots = slots + centre + [slot for section in right for slot in section]
        self.sections = {"ti": sections[0], "pi": sections[1], "tdl": sections[2], "dummy": sections[3]}
        self.width = snap(2 * axis)

        # LEVELS: below the pairs the outer summing track, then the inner one; the tails and switches
        # stand a space over the tail track. Above: the p gates, the n gates a space higher, the common
        # sources and the tail bias a space higher again, vdd and the dummy select. The sources leave
        # upwards, so no summing track has a source beside it
        self.b_outer = snap(RING_M1[1] + RING_CLEAR + VIA / 2)
        self.b_inner = snap(self.b_outer + SUMMING_SPACE)
        self.edge = snap(self.b_outer + NODE_FIRST)
        self.pair_edge = snap(self.b_inner + INNER_GAP)
        self.t1 = self.pair.pad(self.pair_edge)
        self.t2 = snap(self.t1 + PN_SPACE)
        # the I and Q switches take their selects out sideways on their gate contacts' level, the dummy
        # switch over the tail bias and vdd
        self.t_switch = switch.pad(self.edge)
        self.t3 = snap(max(tail.pad(self.edge), self.t2 + PN_SPACE, self.t_switch + LEVEL))
        self.t_vdd = snap(self.t3 + LEVEL)
        self.t_sel = snap(self.t_vdd + LEVEL)
        self.t_bias = self.t3
        self.height = snap(self.t_sel + VIA / 2 + RING_CLEAR + RING_M1[1])
        self.pitch = snap(self.height - RING_WIDTH)
        inner, outer = ("outn", "outp") if self.turned else ("outp", "outn")
        self.outer = outer
        self.levels = {"vdd": self.t_vdd, "vdd_d": self.t_vdd, "inp": self.t1, "inn": self.t2, "sel_i": self.t_switch,
                       "sel_q": self.t_switch, "sel_d": self.t_sel}
        for bank in ("i", "q", "d"):
            self.levels.update({f"{inner}_{bank}": self.b_inner, f"{outer}_{bank}": self.b_outer,
                                f"tail_{bank}": self.b_outer, f"common_{bank}": self.t3})
        for name in ("ibias_i", "ibias_q", "ibias_d", "ibias_e"):
            self.levels[name] = self.t_bias

        # TREES over the I pair: the leaves on the inner drains that stand furthest apart, at least two lines
        # apart, the near tree stepping towards the sign block a level at a time and the other away from
        # it. A turned group's inner drains stand where the plain group's do, so every row's leaves line up
        plain = ("outn_i",) if self.turned else ("outp_i",)
        inner_x = sorted(x for net, x in self.regions(self.sections["pi"]) if net in plain)
        first, last = inner_x[0], max(inner_x[-1], inner_x[0] + 2 * LINE)
        self.tree_x = {NEAR: [snap(first - step * LINE) for step in range(3)],
                       FAR: [snap(last + step * LINE) for step in range(3)]}
        tails_d = self.sections["tdl"]
        self.x_bias_d = snap((tails_d[0].x + tails_d[-1].x) / 2)
        self.bus_x = [snap(axis + (index - (BUS_LINES - 1) / 2) * LINE) for index in range(BUS_LINES)]

        # SELECT LINES over the I tail, which a narrow tail widens: the I selects and half the dummy selects
        tails_i = self.sections["ti"]
        middle = (RING_WIDTH + CLEAR + tails_i[-1].x + tail.half_diff) / 2
        self.select_x = [snap(middle + (index - (SELECT_LINES - 1) / 2) * LINE) for index in range(SELECT_LINES)]

    def mirror(self, x):
        return snap(2 * self.axis - x)

    def strips(self):
        """Runs of pair fingers on one diffusion, left to right."""
        return runs(self.slots, self.step)

    def regions(self, slots):
        """(net, x) of each licon of the pair fingers among slots, once where two fingers share it."""
        found = []
        for run in (run for run in self.strips() if run[0] in slots):
            half = self.step / 2
            found.append((run[0].left, snap(run[0].x - half)))
            found += [(slot.right, snap(slot.x + half)) for slot in run]
        return found

    def outer_x(self):
        """x of the I pair's drains on the outer summing node, whose track the selector draws on the ring
        strip that the group shares with the group it faces."""
        return [x for net, x in self.regions(self.sections["pi"]) if net == f"{self.outer}_i"]

    def ends(self):
        """Track ends past the fingers: exits through the ring and the trees' leaves."""
        w = self.width
        p, n = self.tree_x["p"][0], self.tree_x["n"][0]
        return {"vdd": [0, w], "ibias_i": [0], "ibias_q": [w], "sel_i": [0], "sel_q": [w], "sel_d": [0, w],
                "ibias_d": [self.x_bias_d], "ibias_e": [self.mirror(self.x_bias_d)],
                "outp_i": [p], "outn_i": [n], "outp_q": [self.mirror(p)], "outn_q": [self.mirror(n)]}


def track_net(net):
    """The metal2 track a net's vias land on: the dummy pair's drains share vdd's."""
    return "vdd" if net == "vdd_d" else net


def draw_strip(cell, run, edge, levels, step, heads=False):
    """Fingers on one diffusion whose edge away from their gate contacts is edge: each gate's contact
    beyond the other edge and on to its track, each licon's metal1 up or down to its net's track. With
    heads, each gate's poly runs on to its own track and has its contact there, so that no gate's
    contact stands beside or under another net's. Returns {net: [x of its vias]}."""
    fet = run[0].fet
    side, near, nearest = fet.side, fet.far(edge), fet.pad(edge)
    low, high = sorted((edge, near))
    end = reach(step)
    cell.rect("ndiff", run[0].x - end, low, run[-1].x + end, high)
    vias = {}

    # GATES: poly from its end cap to a contact head, the head's licon, li, mcon and metal1
    head = max(fet.l, CONTACT) / 2 + HEAD_OVER
    for slot in run:
        x, y = slot.x, levels[slot.gate]
        pad = y if heads else nearest
        cell.rect("poly", x - fet.l / 2, edge - side * ENDCAP, x + fet.l / 2, pad)
        cell.rect("poly", x - head, pad - CONTACT / 2 - HEAD_OVER, x + head, pad + CONTACT / 2 + HEAD_OVER)
        cell.rect("pc", x - CONTACT / 2, pad - CONTACT / 2, x + CONTACT / 2, pad + CONTACT / 2)
        cell.rect("li", x - CONTACT / 2 - HEAD_OVER, pad - CONTACT / 2, x + CONTACT / 2 + HEAD_OVER, pad + CONTACT / 2)
        cell.rect("mcon", x - CONTACT / 2, pad - CONTACT / 2, x + CONTACT / 2, pad + CONTACT / 2)
        cell.rect("m1", x - CONTACT / 2 - 0.03, pad - CONTACT / 2 - 0.06, x + CONTACT / 2 + 0.03, pad + CONTACT / 2 + 0.06)
        if (y - pad) * side < -1e-9:
            raise ValueError(f"{cell.cell}: the {slot.gate} track at {y} um is behind a gate contact at {pad} um")
        if abs(y - pad) > 1e-9:
            cell.rect("m1", x - RISER / 2, min(y, pad), x + RISER / 2, max(y, pad))
        cell.via1(x, y)
        vias.setdefault(slot.gate, []).append(x)

    # LICONS on the diffusion, each with its metal1 up or down to its track
    middle = snap((low + high) / 2)
    nets = [(run[0].left, snap(run[0].x - step / 2))] + [(slot.right, snap(slot.x + step / 2)) for slot in run]
    for net, x in nets:
        cell.rect("ndc", x - CONTACT / 2, low + HEAD_OVER, x + CONTACT / 2, high - HEAD_OVER)
        cell.rect("li", x - CONTACT / 2, low, x + CONTACT / 2, high)
        cell.rect("mcon", x - CONTACT / 2, middle - CONTACT / 2, x + CONTACT / 2, middle + CONTACT / 2)
        cell.rect("m1", x - CONTACT / 2 - 0.03, middle - CONTACT / 2 - 0.06, x + CONTACT / 2 + 0.03, middle + CONTACT / 2 + 0.06)
        y = levels[net]
        cell.rect("m1", x - RISER / 2, min(y, middle), x + RISER / 2, max(y, middle))
        cell.via1(x, y)
        vias.setdefault(track_net(net), []).append(x)
    return vias


def draw_group(group, name="sel_group"):
    cell = Drawing(name)
    widths = {f"{net}_{bank}": NODE_WIDTH for net in ("outp", "outn") for bank in ("i", "q")}
    up = ["vdd", "common_i", "common_d", "common_q"]
    others = [slot for slot in group.slots if not shared(slot) and not slot.dummy]
    rows = [Row(others, group.edge, 1, group.levels, RING_M1[0], name="group", up=up),
            Row([slot for slot in group.slots if slot.dummy], group.pair_edge, 1, group.levels, RING_M1[0], name="dummy")]
    for fet in set().union(*(row.fets() for row in rows)):
        cell.device(fet.key, fet.generator, **fet.parameters())

    # GUARD RING: rows stack on their shared strip, which carries the contacts of the row above only,
    # because Magic refuses contacts that overlap between cells
    w, h = group.width, group.height
    for layer, (inner, outer) in (("psd", (0, RING_WIDTH)), ("li", RING_LI), ("m1", RING_M1)):
        cell.frame(layer, 0, 0, w, h, inner, outer)
    low, high = RING_TAP
    for layer in ("psc", "mcon"):
        cell.rect(layer, low, low, w - low, high)
        for x in (low, w - high):
            cell.rect(layer, x, low, x + high - low, group.pitch - low)

    # FINGERS, then every track from its first via to its last or to its ends, but the outer summing
    # node's, which runs on the ring strip between two groups
    vias = {}
    for row in rows:
        for net, xs in row.draw(cell, tracks=False).items():
            vias.setdefault(net, []).extend(xs)
    for run in group.strips():
        for net, xs in draw_strip(cell, run, group.pair_edge, group.levels, group.step).items():
            vias.setdefault(net, []).extend(xs)
    for net, xs in vias.items():
        if net in (f"{group.outer}_i", f"{group.outer}_q"):
            continue
        xs = xs + group.ends().get(net, [])
        y = group.levels[net]
        cell.wire("m2", [(min(xs), y), (max(xs), y)], widths.get(net, BUS))
    return cell



RESISTORS = ("dummy2", "load2_p", "load2_n", "dummy2", "dummy1", "load1_p", "load1_n", "dummy1")
RISER_SPACE = 0.8   # metal3 risers, centre to centre where their via pads may meet


class Sign:
    """One channel's stage 2: the two sign pairs, interleaved on one diffusion whose gates face down,
    beside the array's edge of the block, with their switches further in, the tails in rows above, and
    below them, in a p+ ring of their own, the stage 1 loads under the pairs and the stage 2 loads.
    Cell coordinates are those of the I channel, whose array side is on the right; the Q channel's block
    is its mirror image."""

    def __init__(self, sizes):
        selector = sizes["selector"]
        first, second = selector["stage1"], selector["stage2"]
        self.pair = Fet(second["pair"]["w_finger"], second["pair"]["l"], side=-1)
        self.switch = Fet(second["switch"]["w_finger"], second["switch"]["l"], side=-1)
        self.tail = Fet(second["tail"]["w_finger"], second["tail"]["l"])
        self.pair_fingers, self.switches, self.tails = (second[name]["fingers"] for name in ("pair", "switch", "tail"))
        self.loads = {"load1": Resistor(first["load"]["device"], first["load"]["w"], first["load"]["l"]),
                      "load2": Resistor(second["load"]["device"], second["load"]["w"], second["load"]["l"])}
        self.loads["dummy1"], self.loads["dummy2"] = self.loads["load1"], self.loads["load2"]
        self.step = shared_pitch(self.pair, between=False)
        self.place()

    def resistor(self, name):
        return self.loads[name.split("_")[0]]

    def place(self):
        pair, switch, tail = self.pair, self.switch, self.tail

        # RESISTOR ROW, its signal pads level at the top
        names = RESISTORS
        halves = [self.resistor(name).bbox[2] for name in names]
        self.res_x = []
        x = snap(RING_WIDTH + CLEAR + 2 * LINE + halves[0])
        for index, half in enumerate(halves):
            if index:
                x = snap(x + halves[index - 1] + RES_SPACE + half)
            self.res_x.append(x)
        inner = snap(self.res_x[-1] + halves[-1])

        # PAIR ROW: switch a, switch b, then both pairs on one diffusion between two dummies, so that
        # the summing nodes' gates end near the array's edge of the block
        counts = {role: self.pair_fingers for role in SIGN_NETS}
        fingers = chain(counts, SIGN_NETS, keys=("inn", "inp"))
        slots = [Slot(switch, 0, "keep", "tail_a", "common_a", "S") for _ in range(self.switches)]
        slots += [Slot(switch, 0, "sign", "common_b", "tail_b", "S") for _ in range(self.switches)]
        slots.append(Slot(pair, 0))
        for role, side in fingers:
            gate, drain, source = SIGN_NETS[role]
            slots.append(Slot(pair, 0, gate, *((source, drain) if side > 0 else (drain, source)), role))
        slots.append(Slot(pair, 0))
        x = 0.0
        for before, slot in zip([None] + slots, slots):
            x = x if before is None else snap(x + spacing(before, slot, self.step))
            slot.x = x
        shift = snap(max(inner - slots[-1].x - pair.half_diff, RING_WIDTH + CLEAR + 3 * LINE + switch.strip + switch.half_diff))
        for slot in slots:
            slot.x = snap(slot.x + shift)
        self.pair_slots = slots
        first_x, last_x = slots[0].x, slots[-1].x
        self.x_tail_a = snap(first_x - switch.strip)
        self.x_tail_b = snap(slots[2 * self.switches - 1].x + switch.strip)
        self.x_bias = snap(self.x_tail_a - RISER_SPACE)
        self.width = snap(max(last_x + pair.half_diff, inner) + CLEAR + RING_WIDTH)

        # TAIL ROWS over the whole block: pair a's tails from the left, pair b's from the right
        left_x = snap(RING_WIDTH + CLEAR + 2 * LINE + tail.half_diff)
        right_x = snap(self.width - RING_WIDTH - CLEAR - tail.half_diff)
        per_row = max(1, math.floor((right_x - left_x) / TAIL_PITCH) + 1)
        self.tail_rows = []
        for section in ("a", "b"):
            left = self.tails
            while left:
                count = min(per_row, left)
                start = left_x if section == "a" else snap(right_x - (count - 1) * TAIL_PITCH)
                self.tail_rows.append([Slot(tail, snap(start + index * TAIL_PITCH), "ibias", "vss", f"tail_{section}", "T")
                                       for index in range(count)])
                left -= count
        self.rows_a = sum(1 for row in self.tail_rows if row[0].right == "tail_a")

        # VERTICAL: vdd track, resistors, the shared ring strip, the select track, the summing nodes' tracks
        # with a shield between them, the pairs and their tracks, the tail rows
        self.y_vdd = snap(RING_M1[1] + RING_CLEAR + VIA / 2)
        reach_up = max(self.resistor(name).bbox[3] + self.resistor(name).pad_centre for name in names)
        self.y_pads = snap(max(RING_WIDTH + CLEAR, self.y_vdd + 0.3) + reach_up)
        self.res_y = [snap(self.y_pads - self.resistor(name).pad_centre) for name in names]
        top = max(y + self.resistor(name).bbox[3] for name, y in zip(names, self.res_y))
        self.res_top = snap(top + CLEAR + RING_WIDTH)
        bottom = snap(self.res_top - RING_WIDTH)
        # the select tracks run out to the left from the switches and the summing nodes' tracks out to
        # the right from the pairs, so they share levels
        self.t_sign = snap(bottom + RING_M1[1] + RING_CLEAR + VIA / 2)
        self.t_sel = snap(self.t_sign + LEVEL)
        self.t2 = self.t_sign
        self.t1 = snap(self.t2 + PN_SPACE)
        self.shield = snap((self.t1 + self.t2) / 2)
        # the pairs' gate contacts sit on the inp track and the switches' on theirs, so a tall switch
        # lengthens no gate's metal1; the output tracks run over the switches' contacts
        self.edge = snap(self.t_sel + switch.w + switch.pad_gap)
        self.pair_edge = snap(self.t1 + pair.w + pair.pad_gap)
        self.u = [snap(self.pair_edge + FIRST + index * LEVEL) for index in range(5)]
        self.tail_levels = []
        # the first tail row's tracks clear the switches' contacts, whose metal1 runs to their far edge
        y = snap(max(self.u[-1] + ROW_GAP, self.edge + M1_SPACE + VIA / 2 + VIA_EXTRA))
        for _ in self.tail_rows:
            vss, drain = y, snap(y + LEVEL)
            edge = snap(drain + FIRST)
            bias = tail.pad(edge)
            self.tail_levels.append({"vss": vss, "drain": drain, "edge": edge, "ibias": bias})
            y = snap(bias + ROW_GAP)
        self.n_bottom = bottom
        self.height = snap(self.tail_levels[-1]["ibias"] + VIA / 2 + RING_CLEAR + RING_M1[1])
        self.ring_centre = sum(RING_M1) / 2

        # RISERS on metal3
        self.x_vdd = snap(RING_WIDTH + CLEAR + LINE / 2)
        pads = dict(zip(names, self.res_x))
        levels = self.pair_levels()
        self.risers = {
            "vdd": (self.x_vdd, self.y_vdd, self.height),
            "ibias": (self.x_bias, self.tail_levels[0]["ibias"], self.height),
            "tail_a": (self.x_tail_a, levels["tail_a"], self.tail_levels[self.rows_a - 1]["drain"]),
            "tail_b": (self.x_tail_b, levels["tail_b"], self.tail_levels[-1]["drain"]),
            "load1_p": (pads["load1_p"], self.y_pads, self.t1),
            "load1_n": (pads["load1_n"], self.y_pads, self.t2),
            "load2_p": (pads["load2_p"], self.y_pads, levels["outp"]),
            "load2_n": (pads["load2_n"], self.y_pads, levels["outn"]),
        }
        check_risers(self.risers, "sel_sign")

    def pair_levels(self):
        return {"inp": self.t1, "inn": self.t2, "keep": self.t_sel, "sign": self.t_sign, "outp": self.u[0],
                "common_a": self.u[1], "common_b": self.u[2], "outn": self.u[3], "tail_a": self.u[4], "tail_b": self.u[4]}


def check_risers(risers, cell):
    """Metal3 risers that share some height must stand a via pad's reach apart."""
    items = sorted(risers.items())
    for index, (name, (x, low, high)) in enumerate(items):
        for other, (x2, low2, high2) in items[index + 1:]:
            if min(high, high2) > max(low, low2) - RISER_SPACE and abs(x - x2) < RISER_SPACE - 1e-9:
                raise ValueError(f"{cell}: metal3 risers {name} and {other} stand {abs(x - x2):.3f} um apart")


def draw_sign(sign, name="sel_sign"):
    cell = Drawing(name)
    for fet in (sign.pair, sign.switch, sign.tail):
        cell.device(fet.key, fet.generator, **fet.parameters())
    for key in ("load1", "load2"):
        load = sign.loads[key]
        cell.device(key, KIT + load.device, **load.parameters())
    w = sign.width
    centre = sign.ring_centre

    # GUARD RINGS: p+ round the resistors and round the transistors, sharing a strip
    cell.guard_ring(0, 0, w, sign.res_top)
    cell.guard_ring(0, sign.n_bottom, w, sign.height)

    # RESISTORS: signal pads at the top, vdd at the bottom; the dummies shorted along their bodies to the ring
    for index, (name, x, y) in enumerate(zip(RESISTORS, sign.res_x, sign.res_y)):
        load = sign.resistor(name)
        cell.place(name.split("_")[0].replace("dummy", "load"), f"res_{index}", x, y, load.magic_box)
        low, high = snap(y - load.pad_centre), snap(y + load.pad_centre)
        if name.startswith("dummy"):
            cell.rect("m1", x - load.half_width, low, x + load.half_width, high)
            rail = centre if index < len(RESISTORS) / 2 else w - centre
            cell.rect("m1", min(x, rail), y - 0.2, max(x, rail), y + 0.2)
            continue
        cell.via1(x, low)
        cell.wire("m2", [(x, low), (x, sign.y_vdd)], BUS)
        cell.stack(x, high, 1, 3)
    actives = [x for name, x in zip(RESISTORS, sign.res_x) if not name.startswith("dummy")]
    cell.wire("m2", [(sign.x_vdd, sign.y_vdd), (max(actives), sign.y_vdd)], BUS)

    # PAIR ROW, gates facing the loads: the switches and the pairs on edges of their own, then the tracks
    ends = {"inp": [w], "inn": [w], "keep": [0], "sign": [0], "outp": [0], "outn": [0],
            "tail_a": [sign.risers["tail_a"][0]], "tail_b": [sign.risers["tail_b"][0]]}
    for net in ("inp", "inn", "outp", "outn"):
        ends[net].append(sign.risers[{"inp": "load1_p", "inn": "load1_n", "outp": "load2_p", "outn": "load2_n"}[net]][0])
    levels = sign.pair_levels()
    vias = {}
    switches = [slot for slot in sign.pair_slots if slot.role == "S"]
    dummies = [slot for slot in sign.pair_slots if slot.dummy]
    for slots, edge, name in ((switches, sign.edge, "switch"), (dummies, sign.pair_edge, "pair")):
        row = Row(slots, edge, -1, levels, sign.n_bottom + RING_M1[0], name=name)
        for net, xs in row.draw(cell, tracks=False).items():
            vias.setdefault(net, []).extend(xs)
    for run in runs(sign.pair_slots, sign.step):
        for net, xs in draw_strip(cell, run, sign.pair_edge, levels, sign.step, heads=True).items():
            vias.setdefault(net, []).extend(xs)
    # as wide as a via2 landing, which leaves no notch between a gate's via and the load's
    widths = {"inp": VIA2, "inn": VIA2}
    for net, xs in vias.items():
        xs = xs + ends.get(net, [])
        cell.wire("m2", [(min(xs), levels[net]), (max(xs), levels[net])], widths.get(net, BUS))

    # SHIELD on vss between the two summing nodes' tracks, from the pairs to the ring
    start = min(vias["inp"] + vias["inn"]) - LEVEL
    cell.wire("m2", [(start, sign.shield), (w - centre, sign.shield)], NODE_WIDTH)
    cell.via1(w - centre, sign.shield)

    # TAIL ROWS, sources on a vss track to the ring's sides
    for index, (slots, levels) in enumerate(zip(sign.tail_rows, sign.tail_levels)):
        net = slots[0].right
        row_levels = {"vss": levels["vss"], net: levels["drain"], "ibias": levels["ibias"]}
        ends = {"vss": [centre, w - centre], "ibias": [sign.x_bias], net: [sign.risers[net][0]]}
        Row(slots, levels["edge"], 1, row_levels, 0, name=f"tail{index}").draw(cell, ends)
        cell.via1(centre, levels["vss"])
        cell.via1(w - centre, levels["vss"])

    # RISERS on metal3
    for name, (x, low, high) in sign.risers.items():
        cell.wire("m3", [(x, low), (x, high)], LINE_WIDTH)
        for y in (low, high):
            if y < sign.height - 1e-9 and not (name.startswith("load") and y == low):
                cell.via2(x, y)
    for index, levels in enumerate(sign.tail_levels):
        cell.via2(sign.x_bias, levels["ibias"])
        net = sign.tail_rows[index][0].right
        if levels["drain"] != sign.risers[net][2]:
            cell.via2(sign.risers[net][0], levels["drain"])
    return cell


PIN_STEP = 0.8      # output riser beside a gate's last column, and the next gate beyond it
INPUT_STEP = 1.2    # the two input columns of a NOR


class Logic:
    """The eight NOR gates that drive the dummy bank's switches, the two inverters of the sign pairs and
    the mirror input on ibias. The nfets stand in a row in a p+ ring, the pfets above them in an n+ ring
    in one nwell. Each gate input is a metal2 column from the nfet's contact up to the pfet's, and each
    output a metal3 riser from the nfets' drain track up to the pfets'. Cell coordinates have the
    nwell's lower left corner at the origin."""

    def __init__(self, sizes, phases=8):
        selector = sizes["selector"]
        logic, mirror = selector["logic"], selector["mirror"]
        for name, size in (("nfet", logic["nfet"]), ("pfet", logic["pfet"])):
            if size["fingers"] != 1:
                raise ValueError(f"phase_sel: the logic {name} is drawn as one finger, not {size['fingers']}")
        self.nfet = Fet(logic["nfet"]["w_finger"], logic["nfet"]["l"])
        self.pfet = Fet(logic["pfet"]["w_finger"], logic["pfet"]["l"], "pfet", -1)
        self.mirror = Fet(mirror["w_finger"], mirror["l"])
        self.mirrors = mirror["fingers"]
        self.phases = phases
        self.place()

    def place(self):
        nfet, pfet, mirror = self.nfet, self.pfet, self.mirror
        x = snap(WELL + RING_WIDTH + CLEAR + PIN_STEP + mirror.half_diff)

        # MIRROR on the left, its riser beyond its last drain
        self.mirror_x = [snap(x + index * TAIL_PITCH) for index in range(self.mirrors)]
        self.x_bias = snap(self.mirror_x[-1] + mirror.strip + PIN_STEP)
        self.x_vdd = snap(self.mirror_x[0] - mirror.half_diff - PIN_STEP / 2)

        # GATES: a NOR a phase, then the two inverters; inputs and the output riser of each
        self.gates = []
        x = snap(self.x_bias + PIN_STEP)
        for k in range(self.phases):
            self.gates.append({"name": f"nor{k}", "inputs": [x, snap(x + INPUT_STEP)], "output": snap(x + INPUT_STEP + PIN_STEP)})
            x = snap(x + INPUT_STEP + 2 * PIN_STEP)
        for bank in ("i", "q"):
            self.gates.append({"name": f"inv_{bank}", "inputs": [x], "output": snap(x + PIN_STEP)})
            x = snap(x + 2 * PIN_STEP)
        last = x - PIN_STEP
        self.ring_x = (WELL, snap(last + CLEAR + RING_WIDTH))
        self.width = snap(self.ring_x[1] + WELL)

        # NFET ROW: drains on d1, sources to the ring, gates up
        self.d1 = snap(RING_M1[1] + RING_CLEAR + VIA / 2)
        self.edge_n = snap(self.d1 + FIRST)
        self.pad_n = nfet.pad(self.edge_n)
        self.pad_m = mirror.pad(self.edge_n)
        self.p_top = snap(max(self.pad_n, self.pad_m) + VIA / 2 + RING_CLEAR + RING_M1[1])

        # PFET ROW in the nwell: gates down, drains and the series node up, sources to the ring's top
        self.n_bottom = snap(self.p_top + WELL_SPACE + WELL)
        self.pad_p = snap(self.n_bottom + RING_WIDTH + 0.45)
        self.edge_p = snap(self.pad_p - pfet.side * (pfet.w + pfet.pad_gap))
        self.u1 = snap(self.edge_p + FIRST)
        self.u2 = snap(self.u1 + LEVEL)
        self.n_top = snap(self.u2 + VIA / 2 + RING_CLEAR + RING_M1[1])
        self.height = snap(self.n_top + WELL)
        self.y_pin = snap((self.p_top + self.n_bottom) / 2)

    def rows(self):
        """Slots of the nfet row and of the pfet row."""
        nfet, pfet = self.nfet, self.pfet
        nfets = [Slot(self.mirror, x, "ibias", "vss", "ibias_d", "M") for x in self.mirror_x]
        pfets = []
        for gate in self.gates:
            net = gate["name"]
            if net.startswith("nor"):
                a, b = gate["inputs"]
                nfets += [Slot(nfet, a, f"{net}_a", "vss", f"{net}_y", "N"), Slot(nfet, b, f"{net}_b", f"{net}_y", "vss", "N")]
                pfets += [Slot(pfet, a, f"{net}_a", "vdd", f"{net}_s", "P"), Slot(pfet, b, f"{net}_b", f"{net}_s", f"{net}_y", "P")]
            else:
                (a,) = gate["inputs"]
                nfets.append(Slot(nfet, a, f"{net}_a", f"{net}_y", "vss", "N"))
                pfets.append(Slot(pfet, a, f"{net}_a", "vdd", f"{net}_y", "P"))
        return nfets, pfets


def draw_logic(logic, name="sel_logic"):
    cell = Drawing(name)
    for fet in (logic.nfet, logic.pfet, logic.mirror):
        cell.device(fet.key, fet.generator, **fet.parameters())
    x0, x1 = logic.ring_x
    centre = sum(RING_M1) / 2

    # GUARD RINGS: p+ round the nfets, n+ round the pfets in their nwell
    cell.guard_ring(x0, 0, x1, logic.p_top)
    cell.guard_ring(x0, logic.n_bottom, x1, logic.n_top, tap="n")
    cell.rect("nwell", 0, logic.n_bottom - WELL, logic.width, logic.height)

    # ROWS
    nfets, pfets = logic.rows()
    levels_n = {"ibias": logic.pad_m, "ibias_d": logic.d1}
    levels_p = {}
    ends = {"ibias_d": [logic.x_bias], "ibias": [logic.x_bias]}
    for gate in logic.gates:
        net = gate["name"]
        for suffix, x in zip("ab", gate["inputs"]):
            levels_n[f"{net}_{suffix}"] = logic.pad_n
            levels_p[f"{net}_{suffix}"] = logic.pad_p
        levels_n[f"{net}_y"] = logic.d1
        levels_p[f"{net}_y"] = logic.u2
        levels_p[f"{net}_s"] = logic.u1
        ends[f"{net}_y"] = [gate["output"]]
    Row(nfets, logic.edge_n, 1, levels_n, RING_M1[0], name="nfet").draw(cell, ends)
    Row(pfets, logic.edge_p, -1, levels_p, logic.n_top - RING_M1[0], strap="vdd", name="pfet").draw(cell, ends)

    # INPUT COLUMNS from each nfet's gate up to its pfet's, OUTPUT RISERS from d1 up to u2
    for gate in logic.gates:
        for x in gate["inputs"]:
            cell.wire("m2", [(x, logic.pad_n), (x, logic.pad_p)], BUS)
        x = gate["output"]
        cell.via2(x, logic.d1)
        cell.via2(x, logic.u2)
        cell.wire("m3", [(x, logic.d1), (x, logic.u2)], LINE_WIDTH)

    # MIRROR: its drains and gates joined on the bias riser; vdd from the n+ ring down to a riser
    cell.via2(logic.x_bias, logic.d1)
    cell.via2(logic.x_bias, logic.pad_m)
    cell.wire("m3", [(logic.x_bias, logic.d1), (logic.x_bias, logic.pad_m)], LINE_WIDTH)
    y_ring = logic.n_bottom + centre
    cell.stack(logic.x_vdd, y_ring, 1, 3)
    return cell


MARGIN = 1.2        # outer ring to the blocks inside it
BAND_GAP = 1.0      # blocks to the first band row, and the last band row to the logic
STEM_JOG = 1.5      # the summing stems part this far above and below their roots
LINK = VIA3 + 0.02  # metal4 between the two leaves of a pair of rows, as wide as their via3 pads, so no notch is left
DROP_CLEAR = 0.35   # sign block edge to the first stem drop
PHASES = 8


class Mirrored:
    """A Drawing seen through the selector's axis, for the Q channel's half of the routing."""

    def __init__(self, cell, axis):
        self.cell, self.axis = cell, axis

    def x(self, value):
        return snap(2 * self.axis - value)

    def rect(self, layer, x1, y1, x2, y2):
        self.cell.rect(layer, self.x(x1), y1, self.x(x2), y2)

    def wire(self, layer, points, width):
        self.cell.wire(layer, [(self.x(x), y) for x, y in points], width)

    def via1(self, x, y, **options):
        self.cell.via1(self.x(x), y, **options)

    def via2(self, x, y, **options):
        self.cell.via2(self.x(x), y, **options)

    def via3(self, x, y):
        self.cell.via3(self.x(x), y)

    def stack(self, x, y, low, high):
        self.cell.stack(self.x(x), y, low, high)

    def label(self, name, layer, x1, y1, x2, y2, **options):
        self.cell.label(name, layer, self.x(x1), y1, self.x(x2), y2, **options)


def via3_on_lines(cell, x, y):
    """A via3 between a vertical metal3 line and a metal4 line, with pads no wider than its tile needs;
    the metal3 reaches 0.03 um further along its line."""
    half = VIA3 / 2 + 0.01
    cell.rect("m3", x - half, y - half - 0.03, x + half, y + half + 0.03)
    cell.rect("m4", x - half, y - half, x + half, y + half)
    cell.rect("via3", x - VIA3 / 2, y - VIA3 / 2, x + VIA3 / 2, y + VIA3 / 2)


def tree_levels(leaves):
    """The segments of a balanced binary tree over leaves, bottom to top: [(level, low, high)], and
    its root. Each level joins neighbouring nodes of the level below at their midpoint."""
    segments, nodes, level = [], list(leaves), 0
    while len(nodes) > 1:
        if len(nodes) % 2:
            raise ValueError(f"phase_sel: {len(leaves)} pairs do not gather in a balanced binary tree")
        segments += [(level, low, high) for low, high in zip(nodes[::2], nodes[1::2])]
        nodes = [snap((low + high) / 2) for low, high in zip(nodes[::2], nodes[1::2])]
        level += 1
    return segments, nodes[0]


class Selector:
    """Placement of phase_sel: the eight phase groups stacked over the phase bus, the I channel's sign
    block on the left and the Q channel's, mirrored, on the right, level with the summing trees' roots,
    the band of select and supply rows above them and the logic over the band, all inside one p+ ring.
    The groups stand in pairs, the lower one upside down, so that the summing tracks of a pair face each
    other across their shared ring strip, and every other pair is turned. Everything of the Q channel is
    the mirror image of the I channel's about the dummy switches' axis."""

    def __init__(self, sizes):
        self.group, self.sign, self.logic = Group(sizes), Sign(sizes), Logic(sizes, PHASES)
        first = sizes["selector"]["stage1"]
        turnable = first["neutraliser"]["fingers"] == first["pair"]["fingers"]
        self.turned_group = Group(sizes, turned=True) if turnable else None
        self.place()

    def place(self):
        group, sign, logic = self.group, self.sign, self.logic

        # COLUMNS left to right: sign and keep lines, sign block, stem drops, bias and vdd trunks, array
        self.x_sign_line = snap(RING_WIDTH + MARGIN + LINE / 2)
        self.x_keep = snap(self.x_sign_line + LINE)
        self.x_sign = snap(self.x_keep + LINE)
        edge = snap(self.x_sign + sign.width)
        self.x_drop = {"p": snap(edge + DROP_CLEAR), "n": snap(edge + DROP_CLEAR + RISER_SPACE)}
        self.x_bias = snap(self.x_drop["n"] + RISER_SPACE)
        self.x_vdd = snap(self.x_bias + LINE)
        self.x_array = snap(self.x_vdd + LINE)
        self.axis = snap(self.x_array + group.axis)
        self.width = snap(2 * self.axis)

        # ROWS: the bias track under the array, then the groups in pairs, the lower one of each upside down
        # and every other pair turned; the sign blocks level with the trees' roots
        self.upside_down = [k % 2 == 0 for k in range(PHASES)]
        self.turned = [self.turned_group is not None and k // 2 % 2 == 1 for k in range(PHASES)]
        self.y_under = snap(RING_WIDTH + MARGIN)
        y_array = snap(self.y_under + LINE)
        root = y_array + PHASES / 2 * group.pitch + RING_WIDTH / 2
        lowest = snap(RING_WIDTH + MARGIN)
        middle = (sign.t1 + sign.t2) / 2
        if root - middle < lowest:
            y_array = snap(y_array + lowest - (root - middle))
        self.y_rows = [snap(y_array + k * group.pitch) for k in range(PHASES)]
        self.nodes = [snap(self.y_rows[k + 1] + RING_WIDTH / 2) for k in range(0, PHASES, 2)]
        self.segments, self.root = tree_levels(self.nodes)
        self.y_sign = snap(self.root - middle)
        top = max(self.y_rows[-1] + group.height, self.y_sign + sign.height)

        # BAND: selects of each phase, dummy selects, the sign lines, then ibias and vdd
        names = [f"a{k}" for k in range(PHASES)] + [f"d{k}" for k in range(PHASES)] + ["sign_i", "keep_i", "sign_q", "keep_q", "ibias", "vdd"]
        self.band = {name: snap(top + BAND_GAP + index * LINE) for index, name in enumerate(names)}
        self.y_logic = snap(max(self.band.values()) + BAND_GAP)
        self.x_logic = snap(self.axis - logic.width / 2)
        self.height = snap(self.y_logic + logic.height + WELL_SPACE + RING_WIDTH)

        # STEMS: the p stem turns up and the n stem down beside the trees before they run to their drops,
        # and the shorter one turns out further, so both carry the same wire
        # the roots stand level, so the far stem passes under the near tree on metal3 and turns a line further out
        self.x_turn = {net: snap(self.x_array + min(group.tree_x[NEAR]) - step * LINE) for step, net in ((1, NEAR), (2, FAR))}
        dx = {net: self.x_array + group.tree_x[net][2] - self.x_drop[net] for net in ("p", "n")}
        dy = {"p": self.y_sign + sign.t1 - self.root, "n": self.root - self.y_sign - sign.t2}
        wire = max(dx[net] + 2 * STEM_JOG - dy[net] for net in dx)
        self.jog = {net: snap((wire - dx[net] + dy[net]) / 2) for net in dx}
        self.check()

    def row_group(self, k):
        return self.turned_group if self.turned[k] else self.group

    def level(self, k, y):
        """A level of row k's group in the cell's coordinates."""
        return snap(self.y_rows[k] + (self.group.height - y if self.upside_down[k] else y))

    def outer(self, net, pair):
        """Whether a summing node's drains in a pair of rows stand on the outer places of their pairs."""
        return self.row_group(2 * pair).outer == f"out{net}"

    def leaves(self, net):
        """Where a summing node meets its tree in each pair of rows: [(low, high)], the leaves on the two
        rows' inner tracks, or the one on the outer track between them twice."""
        found = []
        for pair, node in enumerate(self.nodes):
            if self.outer(net, pair):
                found.append((node, node))
            else:
                level = self.group.b_inner
                found.append((self.level(2 * pair, level), self.level(2 * pair + 1, level)))
        return found

    def outer_tracks(self, net):
        """Metal2 of the summing node's outer tracks, in the pairs of rows where its drains stand outside:
        [points], a link from each drain of the lower group to the one above it and a track between the
        links on the ring strip."""
        group = self.group
        xs = [self.x_array + x for x in group.outer_x()]
        leaf = self.x_array + group.tree_x[net][0]
        paths = []
        for pair, node in enumerate(self.nodes):
            if not self.outer(net, pair):
                continue
            low, high = self.level(2 * pair, group.b_outer), self.level(2 * pair + 1, group.b_outer)
            paths += [[(x, low), (x, high)] for x in xs]
            paths.append([(min(xs + [leaf]), node), (max(xs + [leaf]), node)])
        return paths

    def check(self):
        """The logic's risers keep clear of the select lines that come up beside it."""
        group, logic = self.group, self.logic
        low = self.x_array + max(group.select_x) + RISER_SPACE
        high = 2 * self.axis - low
        pins = [self.x_logic + x for gate in logic.gates for x in gate["inputs"] + [gate["output"]]]
        pins += [self.x_logic + logic.x_bias, self.x_logic + logic.x_vdd]
        if min(pins) < low or max(pins) > high:
            raise ValueError("phase_sel: the logic's risers reach over the select lines")

    def tree(self, net):
        """A summing tree's metal4 from the leaves to the root: [(layer, width, points)]. A link joins the
        two leaves on the inner tracks of a pair of rows across their ring strip, and each level above joins
        two nodes of the level below at their midpoint, a line further out."""
        xs = [self.x_array + x for x in self.group.tree_x[net]]
        paths = [("m4", LINK, [(xs[0], low), (xs[0], high)]) for low, high in self.leaves(net) if high > low]
        for level, low, high in self.segments:
            x, below = xs[level + 1], xs[level]
            paths.append(("m4", LINE_WIDTH, [(x, low), (x, high)]))
            paths += [("m4", LINE_WIDTH, [(below, y), (x, y)]) for y in (low, high)]
        return paths

    def stem(self, net):
        """The stem from a tree's root to its drop onto the sign block: [(layer, points)]."""
        group, sign = self.group, self.sign
        x_root = self.x_array + group.tree_x[net][2]
        side = 1 if net == "p" else -1
        y_stem = snap(self.root + side * self.jog[net])
        target = self.y_sign + (sign.t1 if net == "p" else sign.t2)
        x_drop = self.x_drop[net]
        turn = self.x_turn[net]
        pieces = [("m3" if net == FAR else "m4", [(x_root, self.root), (turn, self.root)])]
        pieces.append(("m4", [(turn, self.root), (turn, y_stem), (x_drop, y_stem), (x_drop, target)]))
        return pieces

    def stem_lengths(self):
        return {net: sum(length(points) for _, points in self.stem(net)) for net in ("p", "n")}

    def tree_lengths(self):
        """Wire of each tree, its links and jogs, and the path from every pair of rows' link to the root."""
        found = {}
        for net in ("p", "n"):
            paths = self.tree(net)
            xs = self.group.tree_x[net]
            wire = sum(length(points) for _, _, points in paths)
            path = sum((high - low) / 2 for level, low, high in self.segments[:1] + self.segments[-1:]) + abs(xs[-1] - xs[0])
            found[net] = (snap(wire), snap(path))
        return found

    def bus_lengths(self):
        """Met4 of every phase bus line, and the met2 track it drops to in its row."""
        group = self.group
        gates = [slot.x for slot in group.slots if slot.gate in ("inp", "inn")]
        return snap(self.y_rows[-1] + group.height - RING_WIDTH), snap(max(gates) - min(gates))


CHILDREN = ("sel_group", "sel_group_turned", "sel_sign", "sel_logic")


def draw(sizes, name="phase_sel"):
    """The placement and the Drawings of the block cells and of the top cell, in build order."""
    selector, top = draw_selector(sizes, name)
    blocks = [draw_group(selector.group, CHILDREN[0])]
    if selector.turned_group is not None:
        blocks.append(draw_group(selector.turned_group, CHILDREN[1]))
    blocks += [draw_sign(selector.sign, CHILDREN[2]), draw_logic(selector.logic, CHILDREN[3])]
    return selector, blocks + [top]


def draw_selector(sizes, name="phase_sel"):
    selector = Selector(sizes)
    group, sign, logic = selector.group, selector.sign, selector.logic
    cell = Drawing(name)
    w, h = selector.width, selector.height
    centre = sum(RING_M1) / 2
    sides = (cell, Mirrored(cell, selector.axis))

    # BLOCKS
    for k, y in enumerate(selector.y_rows):
        child = CHILDREN[1] if selector.turned[k] else CHILDREN[0]
        if selector.upside_down[k]:
            cell.instance(child, f"group{k}", selector.x_array, snap(y + group.height), "v")
        else:
            cell.instance(child, f"group{k}", selector.x_array, y)
    cell.instance("sel_sign", "sign_i", selector.x_sign, selector.y_sign)
    cell.instance("sel_sign", "sign_q", snap(w - selector.x_sign), selector.y_sign, "h")
    cell.instance("sel_logic", "logic", selector.x_logic, selector.y_logic)

    # GUARD RING, and vss from the array, the sign blocks and the logic out to it
    cell.guard_ring(0, 0, w, h)
    y0 = selector.y_rows[0]
    for x in (group.select_x[0], group.sections["pi"][0].x, group.width - group.select_x[0], group.width - group.sections["pi"][0].x):
        cell.rect("m1", selector.x_array + x - 0.5, RING_M1[0], selector.x_array + x + 0.5, y0 + RING_M1[1])
    for side in sides:
        side.rect("m1", RING_M1[0], selector.y_sign + 1.0, selector.x_sign + centre, selector.y_sign + 1.6)
    y = selector.y_logic + 0.4
    cell.rect("m1", RING_M1[0], y, selector.x_logic + logic.ring_x[0] + centre, y + 0.5)
    cell.rect("m1", selector.x_logic + logic.ring_x[1] - centre, y, w - RING_M1[0], y + 0.5)

    # PHASE BUS: from the bottom edge up the dummy pair's column, each line down to its own row's track
    top = selector.y_rows[-1] + group.height - RING_WIDTH
    for index, x in enumerate(group.bus_x):
        x = selector.x_array + x
        cell.wire("m4", [(x, 0), (x, top)], LINE_WIDTH)
        if index in (0, BUS_LINES - 1):
            cell.stack(x, centre, 1, 4)
            continue
        k, level = (index - 1, group.t1) if index <= PHASES else (index - 1 - PHASES, group.t2)
        y = selector.level(k, level)
        cell.via2(x, y)
        cell.via3(x, y)

    # TREES over each bank's pair, leaves on the summing tracks
    for side in sides:
        for net in ("p", "n"):
            x_leaf = selector.x_array + group.tree_x[net][0]
            for y in sorted({y for leaves in selector.leaves(net) for y in leaves}):
                side.via2(x_leaf, y)
                side.via3(x_leaf, y)
            for points in selector.outer_tracks(net):
                side.wire("m2", points, NODE_WIDTH)
            for layer, width, points in selector.tree(net):
                side.wire(layer, points, width)
            for layer, points in selector.stem(net):
                side.wire(layer, points, LINE_WIDTH)
            if net == FAR:
                via3_on_lines(side, selector.x_array + group.tree_x[net][2], selector.root)
                via3_on_lines(side, selector.x_turn[net], selector.root)
            x_drop = selector.x_drop[net]
            target = selector.y_sign + (sign.t1 if net == "p" else sign.t2)
            side.wire("m2", [(selector.x_sign + sign.width, target), (x_drop, target)], VIA2)
            side.via2(x_drop, target)
            side.via3(x_drop, target)

    # SELECT LINES over the outer tails, each down to its own row's switch track
    selects = {"i": [("sel_i", k) for k in range(PHASES)] + [("sel_d", k) for k in range(PHASES // 2)],
               "q": [("sel_q", k) for k in range(PHASES)] + [("sel_d", k) for k in range(PHASES // 2, PHASES)]}
    select_x = {}
    for bank, side in zip("iq", sides):
        for (net, k), x in zip(selects[bank], group.select_x):
            x = selector.x_array + x
            y = selector.level(k, group.t_sel if net == "sel_d" else group.t_switch)
            top = selector.band[f"d{k}" if net == "sel_d" else f"a{k}"]
            side.wire("m3", [(x, y), (x, top)], LINE_WIDTH)
            side.via2(x, y, pad=0.33)
            via3_on_lines(side, x, top)
            select_x[net, k] = x if side is cell else side.x(x)

    # TRUNKS beside the array: every row's vdd and tail bias out to them, bias on down to the track under
    # the array, which also joins the dummy tails' bias lines
    vdd_low = min(selector.level(k, group.t_vdd) for k in range(PHASES))
    bias_high = max(selector.level(k, group.t_bias) for k in range(PHASES))
    for side in sides:
        bias_top, vdd_top = selector.band["ibias"], selector.band["vdd"]
        side.wire("m3", [(selector.x_bias, selector.y_under), (selector.x_bias, bias_top)], LINE_WIDTH)
        side.wire("m3", [(selector.x_vdd, vdd_low), (selector.x_vdd, vdd_top)], LINE_WIDTH)
        via3_on_lines(side, selector.x_bias, bias_top)
        via3_on_lines(side, selector.x_vdd, vdd_top)
        side.via2(selector.x_bias, selector.y_under, pad=0.33)
        for k in range(PHASES):
            y_bias, y_vdd = selector.level(k, group.t_bias), selector.level(k, group.t_vdd)
            side.wire("m2", [(selector.x_bias, y_bias), (selector.x_array, y_bias)], BUS)
            side.wire("m2", [(selector.x_vdd, y_vdd), (selector.x_array, y_vdd)], BUS)
            side.via2(selector.x_bias, y_bias, pad=0.33)
            side.via2(selector.x_vdd, y_vdd, pad=0.33)
        x = selector.x_array + group.x_bias_d
        side.wire("m3", [(x, selector.y_under), (x, bias_high)], LINE_WIDTH)
        side.via2(x, selector.y_under, pad=0.33)
        for k in range(PHASES):
            side.via2(x, selector.level(k, group.t_bias), pad=0.33)
    cell.wire("m2", [(selector.x_bias, selector.y_under), (w - selector.x_bias, selector.y_under)], BUS)

    # SIGN BLOCKS: the sign and keep stubs out to their lines, the block's bias and vdd risers up to the band
    y_switch, y_sign_line = selector.y_sign + sign.t_sel, selector.y_sign + sign.t_sign
    for bank, side in zip("iq", sides):
        side.wire("m2", [(selector.x_sign, y_sign_line), (selector.x_sign_line, y_sign_line)], BUS)
        side.via2(selector.x_sign_line, y_sign_line, pad=0.33)
        side.wire("m3", [(selector.x_sign_line, y_sign_line), (selector.x_sign_line, selector.band[f"sign_{bank}"])], LINE_WIDTH)
        via3_on_lines(side, selector.x_sign_line, selector.band[f"sign_{bank}"])
        side.wire("m2", [(selector.x_sign, y_switch), (selector.x_keep, y_switch)], BUS)
        side.via2(selector.x_keep, y_switch, pad=0.33)
        side.wire("m3", [(selector.x_keep, y_switch), (selector.x_keep, selector.band[f"keep_{bank}"])], LINE_WIDTH)
        via3_on_lines(side, selector.x_keep, selector.band[f"keep_{bank}"])
        for net in ("ibias", "vdd"):
            x = selector.x_sign + sign.risers[net][0]
            side.wire("m3", [(x, selector.y_sign + sign.height - 0.2), (x, selector.band[net])], LINE_WIDTH)
            via3_on_lines(side, x, selector.band[net])

    # BAND ROWS on metal4, and the logic's risers up from them
    left, right = snap(RING_WIDTH + MARGIN / 2), snap(w - RING_WIDTH - MARGIN / 2)
    pins = {}
    for gate in logic.gates:
        name = gate["name"]
        for suffix, x in zip("ab", gate["inputs"]):
            pins[f"{name}_{suffix}"] = (snap(selector.x_logic + x), selector.y_logic + logic.y_pin)
        pins[f"{name}_y"] = (snap(selector.x_logic + gate["output"]), selector.y_logic + logic.d1)
    pins["ibias"] = (snap(selector.x_logic + logic.x_bias), selector.y_logic + logic.d1)
    pins["vdd"] = (snap(selector.x_logic + logic.x_vdd), selector.y_logic + logic.n_bottom + centre)
    rows = []
    for k in range(PHASES):
        rows.append((f"a{k}", left, pins[f"nor{k}_a"][0], f"nor{k}_a"))
        rows.append((f"a{k}", pins[f"nor{k}_b"][0], right, f"nor{k}_b"))
        rows.append((f"d{k}", select_x["sel_d", k], pins[f"nor{k}_y"][0], f"nor{k}_y"))
    rows.append(("sign_i", left, pins["inv_i_a"][0], "inv_i_a"))
    rows.append(("keep_i", selector.x_keep, pins["inv_i_y"][0], "inv_i_y"))
    rows.append(("sign_q", pins["inv_q_a"][0], right, "inv_q_a"))
    rows.append(("keep_q", pins["inv_q_y"][0], w - selector.x_keep, "inv_q_y"))
    rows.append(("ibias", selector.x_sign + sign.risers["ibias"][0], w - selector.x_sign - sign.risers["ibias"][0], "ibias"))
    rows.append(("vdd", selector.x_sign + sign.risers["vdd"][0], w - selector.x_sign - sign.risers["vdd"][0], "vdd"))
    for row, x1, x2, pin in rows:
        y = selector.band[row]
        cell.wire("m4", [(min(x1, x2), y), (max(x1, x2), y)], LINE_WIDTH)
        x, y_pin = pins[pin]
        cell.wire("m3", [(x, y), (x, y_pin)], LINE_WIDTH)
        via3_on_lines(cell, x, y)
        if pin.endswith(("_a", "_b")):
            cell.via2(x, y_pin, pad=0.33)

    # PORTS
    index = 1
    for prefix, first in (("p", 1), ("n", 1 + PHASES)):
        for k in range(PHASES):
            x = selector.x_array + group.bus_x[first + k]
            cell.label(f"{prefix}{k}", "m4", x - 0.15, 0, x + 0.15, 0.5, index=index)
            index += 1
    for bank, x, edge in (("i", left, 1), ("q", right, -1)):
        for k in range(PHASES):
            y = selector.band[f"a{k}"]
            cell.label(f"sel_{bank}{k}", "m4", min(x, x + edge * 0.5), y - 0.15, max(x, x + edge * 0.5), y + 0.15, index=index)
            index += 1
    for bank, x, edge in (("i", left, 1), ("q", right, -1)):
        y = selector.band[f"sign_{bank}"]
        cell.label(f"sign_{bank}", "m4", min(x, x + edge * 0.5), y - 0.15, max(x, x + edge * 0.5), y + 0.15, index=index)
        index += 1
    y = selector.band["ibias"]
    cell.label("ibias", "m4", selector.axis - 0.25, y - 0.15, selector.axis + 0.25, y + 0.15, index=index)
    index += 1
    for bank, side in zip("iq", sides):
        for net, level in (("p", sign.pair_levels()["outp"]), ("n", sign.pair_levels()["outn"])):
            y = selector.y_sign + level
            side.wire("m2", [(selector.x_sign, y), (left, y)], BUS)
            side.label(f"lo_{bank}{net}", "m2", left, y - BUS / 2, left + 0.5, y + BUS / 2, index=index)
            index += 1
    y = selector.band["vdd"]
    cell.label("vdd", "m4", selector.axis - 0.25, y - 0.15, selector.axis + 0.25, y + 0.15, use="power", index=index)
    cell.label("vss", "m1", RING_M1[0], h / 2 - 0.5, RING_M1[1], h / 2 + 0.5, use="ground", index=index + 1)
    return selector, cell
