import itertools
import math
from dataclasses import dataclass

from layout.draw import RING_M1, RING_WIDTH, VIA, Drawing, snap
from layout.stage import BUS, CLEAR, KIT, NFET, Finger, Group

MIM = KIT + "cap_mim_m3_1"
USED_COLUMNS = 3
PITCH_X = 3.6       # unit pitch, so that metal3 stays 1.4 um off the next MIM (capm.11 asks 1.34)
PITCH_Y = 5.06      # the generator's own pitch along the bottom plate contact
NODE_WIDTH = 0.3    # metal4 of the top plates
TRACK_WIDTH = 0.2   # metal2 of the bottom plates under the array
DROP = 0.9          # via2 of a bottom plate, above the unit's origin
FINGER_SPACE = 0.27  # diffusion to diffusion between switches
SIDE_CLEAR = 0.35   # switch finger box to the guard ring, at the ends of the row
TRACK_SPAN = 0.9    # tracks of one column spread this far either side of its centre
BRIDGE = 0.5        # metal3 between the bottom plates of neighbouring units of one branch
TOP_MARGIN = 0.07   # array metal3 to the top edge


@dataclass
class Unit:
    """A cap_mim_m3_1 unit as Magic's generator draws it, turned by 270 degrees so that the bottom
    plate contact lies above the plates, about its origin."""
    w: float
    l: float

    @property
    def half_x(self):
        return self.l / 2 + 0.2

    @property
    def half_y(self):
        return (self.w + 1.86) / 2

    @property
    def cap_y(self):
        """Centre of the MIM and its top plate contact."""
        return 0.2 - 0.93

    @property
    def pad(self):
        """Half width and half height of the metal4 over the top plate contact."""
        return self.l / 2 - 0.195, self.w / 2 - 0.195

    @property
    def strip_y(self):
        """Centre of the bottom plate contact."""
        return self.cap_y + self.w / 2 + 1.4

    @property
    def magic_box(self):
        return (-self.half_x, -self.half_y, self.half_x, self.half_y)

    def parameters(self):
        return dict(w=self.w, l=self.l, nx=1, ny=1)


@dataclass
class Switch(Finger):
    """A branch switch of one or two fingers. Two fingers share the drain strip between their gates, and
    at a short gate Magic's generator alternates their poly contacts, bottom on the left, top on the right."""
    fingers: int = 1

    @property
    def pair(self):
        """The two-finger island as the stage's pair draws it."""
        return Group(self.w, self.l)

    @property
    def step(self):
        """Gate centre to the drain strip."""
        return self.pair.gate_offset if self.fingers == 2 else self.strip

    @property
    def half_diff(self):
        return self.pair.half_diff if self.fingers == 2 else super().half_diff

    @property
    def drain(self):
        return 0.0 if self.fingers == 2 else self.strip

    @property
    def sources(self):
        offset = self.pair.source_offset
        return [-offset, offset] if self.fingers == 2 else [-self.strip]

    @property
    def pads(self):
        """x of each gate contact and the side it is on."""
        return [(-self.step, -1), (self.step, 1)] if self.fingers == 2 else [(0.0, 1), (0.0, -1)]

    @property
    def port(self):
        """x of the bottom gate contact, where the trim line comes in."""
        return -self.step if self.fingers == 2 else 0.0

    @property
    def bridge(self):
        """Poly over the drain end that joins the left gate to the right gate's contact."""
        reach = self.step + self.l / 2
        return (-reach, self.w / 2 + 0.11, reach, self.w / 2 + 0.26)

    def parameters(self):
        return {**super().parameters(), "nf": self.fingers}


def pattern(weights, columns=USED_COLUMNS):
    """Branch of every used unit, {(row, column): branch}. The LSB sits at the centre, and the
    pairs mirrored about it go to the branches in order of weight, nearest pairs first."""
    total = sum(weights)
    rows, left = divmod(total, columns)
    if left or rows % 2 == 0:
        raise ValueError(f"trim_bank: {total} units do not fill an odd number of rows of {columns}")
    if weights[0] != 1 or any(weight % 2 for weight in weights[1:]):
        raise ValueError(f"trim_bank: weights {weights} do not pair about one centre unit")
    centre = (rows // 2, columns // 2)
    pairs = []
    for row, column in itertools.product(range(rows), range(columns)):
        twin = (rows - 1 - row, columns - 1 - column)
        if (row, column) < twin:
            pairs.append(((row, column), twin))
    pairs.sort(key=lambda pair: (math.hypot((pair[0][0] - centre[0]) * PITCH_Y, (pair[0][1] - centre[1]) * PITCH_X), pair))
    grid = {centre: 0}
    queue = iter(pairs)
    for branch, weight in enumerate(weights[1:], start=1):
        for _ in range(weight // 2):
            first, second = next(queue)
            grid[first] = grid[second] = branch
    return grid


class Bank:
    """Placement of one trim slice. Cell coordinates have the switches along y = 0 and the node port
    on the top edge. A ring of dummy units, with both plates on vss, stands round the used array."""

    def __init__(self, sizes):
        trim = sizes["trim"]
        self.unit = Unit(trim["unit"]["w"], trim["unit"]["l"])
        self.weights = list(trim["weights"])
        # one device a branch, as wide as its weight in sized fingers, so that the extracted ring stays small
        switch = trim["switch"]
        if "fingers" not in switch:
            raise ValueError("trim_bank: the sizes give no trim.switch.fingers (switch fingers of each branch)")
        fingers = list(switch["fingers"])
        if len(fingers) != len(self.weights) or any(count not in (1, 2) for count in fingers):
            raise ValueError(f"trim_bank: trim.switch.fingers {fingers} is not 1 or 2 for each of {len(self.weights)} branches")
        self.switches = [Switch(snap(weight * switch["w_finger"] / count), switch["l"], count)
                         for weight, count in zip(self.weights, fingers)]
        used = pattern(self.weights)
        self.rows = max(row for row, _ in used) + 3
        self.columns = USED_COLUMNS + 2
        self.branch = {(row + 1, column + 1): branch for (row, column), branch in used.items()}
        self.place()

    def net(self, row, column):
        return self.branch.get((row, column), "vss")

    def place(self):
        unit, switches = self.unit, self.switches
        smallest = min(switches, key=lambda finger: finger.w)
        tallest = max(switches, key=lambda finger: finger.w)

        # WIDTH: the array, with the switch ring as wide
        self.width = snap((self.columns - 1) * PITCH_X + 2 * unit.half_x)
        self.ring_x = (0.0, self.width)
        self.x = [snap(self.width / 2 + (column - (self.columns - 1) / 2) * PITCH_X) for column in range(self.columns)]

        # SWITCH ROW inside the guard ring. The fingers share their top edge, so that the drains of
        # the narrow ones sit as close to the array as the widest one's and the tracks stay short.
        self.y_finger = snap(RING_WIDTH + CLEAR + tallest.bbox[3])
        self.y_centre = [snap(self.y_finger + tallest.gate - switch.gate) for switch in switches]
        # drain and source buses as far apart as the narrowest finger allows, the drain one next to the array
        self.offset = snap(smallest.w / 2 - 0.16)
        if self.offset < 0.2 or smallest.gate - self.offset < BUS + 0.14:
            raise ValueError(f"trim_bank: switch finger width {smallest.w} leaves no room for three buses")
        middle = snap(self.y_finger + tallest.gate - smallest.gate)
        self.y_drain, self.y_source = snap(middle + self.offset), snap(middle - self.offset)
        self.ring_height = snap(self.y_finger + tallest.bbox[3] + CLEAR + RING_WIDTH)

        self.y = [snap(self.ring_height + 0.2 + unit.half_y + index * PITCH_Y) for index in range(self.rows)]
        self.height = snap(self.y[-1] + unit.half_y + TOP_MARGIN)
        self.x_node = snap(self.x[self.columns // 2] + PITCH_X / 2)

        # TRACKS: {(column, net): highest row}. The dummy rows join the dummy columns on metal4, so
        # vss has tracks in the dummy columns only and none runs beside a bottom plate track.
        self.tracks = {(column, "vss"): self.rows - 1 for column in (0, self.columns - 1)}
        for branch in range(len(self.weights)):
            self.tracks.update(self.branch_tracks(branch))
        self.offsets = {}
        for column in range(self.columns):
            nets = sorted((net for key, net in self.tracks if key == column), key=str)
            for index, net in enumerate(nets):
                share = (index / (len(nets) - 1) - 0.5) * 2 if len(nets) > 1 else 0.0
                self.offsets[column, net] = snap(share * TRACK_SPAN)
        self.order, self.finger_x, self.switch_column = self.switch_places()

        # BUSES of branches with more than one track, in the row gap under the lowest track's top
        self.y_bus = {}
        for branch in range(len(self.weights)):
            tops = [row for (_, net), row in self.tracks.items() if net == branch]
            if len(tops) > 1:
                self.y_bus[branch] = snap(self.y[min(tops)] - PITCH_Y / 2)

    def bridges(self):
        """Neighbouring units of one branch, whose bottom plates join on metal3 across the gap."""
        pairs = []
        for (row, column), branch in sorted(self.branch.items()):
            for after in ((row + 1, column), (row, column + 1)):
                if self.branch.get(after) == branch:
                    pairs.append(((row, column), after))
        return pairs

    def branch_tracks(self, branch):
        """The shortest set of tracks, each down a column from one unit of the branch, that reaches
        every group of units joined by bridges."""
        units = [place for place, owner in self.branch.items() if owner == branch]
        group = {place: index for index, place in enumerate(units)}
        for first, second in self.bridges():
            if first in group and second in group and group[first] != group[second]:
                old, new = group[second], group[first]
                group = {place: new if owner == old else owner for place, owner in group.items()}
        groups = set(group.values())
        best = None
        for count in range(1, len(units) + 1):
            for choice in itertools.combinations(units, count):
                columns = [column for _, column in choice]
                if len(set(columns)) < count:
                    continue
                reached = {group[row, column] for row, column in units
                           for top, track in choice if column == track and row <= top}
                cost = sum(row for row, _ in choice)
                if reached == groups and (best is None or cost < best[0]):
                    best = cost, choice
        return {(column, branch): row for row, column in best[1]}

    def track_x(self, column, net):
        return snap(self.x[column] + self.offsets[column, net])

    def switch_places(self):
        """Switches left to right, the x of each and the column of the track it stands under. Every
        drain sits right under one of its branch's tracks, so the track comes straight down to it and
        needs no bus. Of the choices that keep the switches apart, the one with the widest spacing."""
        switches = self.switches
        choices = [[(column, snap(self.track_x(column, net) - switches[net].drain)) for column, net in self.tracks if net == branch]
                   for branch in range(len(self.weights))]
        best = None
        for choice in itertools.product(*choices):
            boxes = sorted((x - switches[branch].half_diff, x + switches[branch].half_diff) for branch, (_, x) in enumerate(choice))
            inside = RING_WIDTH + SIDE_CLEAR + 0.125
            if boxes[0][0] < inside - 1e-9 or boxes[-1][1] > self.width - inside + 1e-9:
                continue
            space = min(after[0] - before[1] for before, after in zip(boxes, boxes[1:]))
            if space >= FINGER_SPACE - 1e-9 and (best is None or space > best[0] + 1e-9):
                best = space, choice
        if best is None:
            raise ValueError("trim_bank: no switch fits under a track of its branch")
        choice = best[1]
        order = sorted(range(len(self.weights)), key=lambda branch: choice[branch][1])
        return order, {branch: choice[branch][1] for branch in order}, {branch: choice[branch][0] for branch in order}

    def riser(self, branch):
        return snap(self.finger_x[branch] + self.switches[branch].drain)

    # PORTS in cell coordinates, for the ring
    def trim_ports(self):
        """x of each trim port on the bottom edge, by branch."""
        return {branch: snap(self.finger_x[branch] + self.switches[branch].port) for branch in self.order}

    def node_port(self):
        return self.x_node, self.height


def draw(sizes, name="trim_bank"):
    bank = Bank(sizes)
    cell = Drawing(name)
    unit = bank.unit
    h = bank.height
    left, right = bank.ring_x

    # DEVICES
    cell.device("unit", MIM, **unit.parameters())
    for branch, switch in enumerate(bank.switches):
        cell.device(f"switch{branch}", NFET, **switch.parameters())

    # GUARD RING around the switches, which is also the cell's own substrate tap on vss
    cell.guard_ring(left, 0, right, bank.ring_height)

    # UNITS: bottom plates drop to the metal2 track of their net, dummies join their two plates
    pad_y = unit.pad[1]
    for row, column in itertools.product(range(bank.rows), range(bank.columns)):
        x, y = bank.x[column], bank.y[row]
        net = bank.net(row, column)
        cell.place("unit", f"unit_{row}_{column}", x, y, unit.magic_box, orientation=270)
        if row <= bank.tracks.get((column, net), -1):
            cell.via2(bank.track_x(column, net), y + DROP, metal2="vertical")
        if net == "vss":
            cell.rect("m4", x - NODE_WIDTH / 2, y + unit.cap_y + pad_y - 0.05, x + NODE_WIDTH / 2, y + unit.strip_y)

    # BRIDGES between the bottom plates of neighbouring units of one branch
    reach = unit.half_x, unit.half_y
    for (row, column), (row_after, column_after) in bank.bridges():
        x, y = bank.x[column], bank.y[row]
        if row_after == row:
            cell.rect("m3", x + reach[0] - 0.01, y + DROP - BRIDGE / 2, bank.x[column_after] - reach[0] + 0.01, y + DROP + BRIDGE / 2)
        else:
            cell.rect("m3", x - BRIDGE / 2, y + reach[1] - 0.01, x + BRIDGE / 2, bank.y[row_after] - reach[1] + 0.01)

    # DUMMY ROWS on metal4 through the top plates, open where the spine leaves
    gap = bank.x_node - PITCH_X / 2, bank.x_node + PITCH_X / 2
    for row in (0, bank.rows - 1):
        y = bank.y[row] + unit.cap_y
        if row:
            cell.wire("m4", [(bank.x[0], y), (gap[0], y)], NODE_WIDTH)
            cell.wire("m4", [(gap[1], y), (bank.x[-1], y)], NODE_WIDTH)
        else:
            cell.wire("m4", [(bank.x[0], y), (bank.x[-1], y)], NODE_WIDTH)

    # TOP PLATES: a metal4 line through each used row, joined by one spine out of the top edge
    used_rows = sorted({row for row, _ in bank.branch})
    first, last = bank.x[1], bank.x[bank.columns - 2]
    for row in used_rows:
        y = bank.y[row] + unit.cap_y
        cell.wire("m4", [(first, y), (last, y)], NODE_WIDTH)
    cell.wire("m4", [(bank.x_node, bank.y[used_rows[0]] + unit.cap_y), (bank.x_node, h)], NODE_WIDTH)

    # TRACKS down to the switch drains or the buses, and the vss tracks on to the guard ring
    ring_centre = sum(RING_M1) / 2
    y_drain, y_source = bank.y_drain, bank.y_source
    for (column, net), row in bank.tracks.items():
        x = bank.track_x(column, net)
        if net == "vss":
            bottom = bank.ring_height - ring_centre
        elif bank.switch_column[net] == column:
            bottom = y_drain
        else:
            bottom = bank.y_bus[net]
        cell.wire("m2", [(x, bottom), (x, bank.y[row] + DROP)], TRACK_WIDTH)
        if net == "vss" or bottom == bank.y_bus.get(net):
            cell.via1(x, bottom)
    for branch, y in bank.y_bus.items():
        xs = [bank.track_x(column, net) for column, net in bank.tracks if net == branch]
        cell.via1(bank.riser(branch), y)
        cell.wire("m1", [(min(xs), y), (max(xs), y)], VIA)

    # SWITCHES: one finger has its source left and drain right, two have the drain between them;
    # the bottom gate pad goes down to the trim port
    ports = bank.trim_ports()
    for branch in bank.order:
        switch, x = bank.switches[branch], bank.finger_x[branch]
        y = bank.y_centre[branch]
        y_gate = y - switch.gate
        cell.place(f"switch{branch}", f"switch{branch}", x, y, switch.magic_box)
        for source in switch.sources:
            cell.via1(x + source, y_source)
        cell.via1(x + switch.drain, y_drain)
        # the generator's gate pads alone are under the metal1 minimum area
        for offset, side in switch.pads:
            pad = y + side * switch.gate
            cell.rect("m1", x + offset - 0.18, pad - 0.13, x + offset + 0.18, pad + 0.13)
        if switch.fingers == 2:
            x1, y1, x2, y2 = switch.bridge
            cell.rect("poly", x + x1, y + y1, x + x2, y + y2)
        cell.via1(ports[branch], y_gate, metal1="horizontal")
        cell.wire("m2", [(ports[branch], 0), (ports[branch], y_gate)], BUS)
    cell.wire("m2", [(left + ring_centre, y_source), (right - ring_centre, y_source)], BUS)
    cell.via1(left + ring_centre, y_source)
    cell.via1(right - ring_centre, y_source)

    # PORTS
    cell.label("node", "m4", bank.x_node - NODE_WIDTH / 2, h - 0.5, bank.x_node + NODE_WIDTH / 2, h, index=1)
    for branch, x in bank.trim_ports().items():
        cell.label(f"trim{branch}", "m2", x - BUS / 2, 0, x + BUS / 2, 0.3, index=2 + branch)
    cell.label("vss", "m1", left + RING_M1[0], bank.ring_height / 2 - 0.3, left + RING_M1[1], bank.ring_height / 2 + 0.3,
               use="ground", index=2 + len(bank.weights))
    return bank, cell
