from layout.draw import RING_M1, RING_WIDTH, Drawing, length, snap
from layout.stage import BUS, CLEAR, NFET, PIN_INNER, PIN_OUTER, PIN_WIDTH, Finger

GAP = 2.0           # between columns, across the fold and out to the spines, so that every link is this long
MARGIN = 1.2        # stage rings to the outer ring, above and below
LINK_TOLERANCE = 0.05  # um, between any two links once the crossing's jog is taken off the closing one


class Ring:
    """Two rows of four stages. The top row runs left to right, the bottom row is turned by 180 degrees
    and runs back, so stage 3 drives stage 4 and stage 7 drives stage 0 straight across the fold."""

    def __init__(self, sizes, stage):
        self.stage = stage
        self.count = sizes["stages"]
        if self.count % 2:
            raise ValueError(f"ring_vco: {self.count} stages do not fold into two rows")
        self.columns = self.count // 2
        mirror = sizes["ring"]["mirror"]
        if mirror["fingers"] != 1:
            raise ValueError("ring_vco: the mirror is drawn as one finger")
        self.mirror = Finger(mirror["w_finger"], mirror["l"])

        self.x_mirror = snap(RING_WIDTH + CLEAR + self.mirror.bbox[2])
        self.x_ibias = snap(self.x_mirror + self.mirror.bbox[2] + CLEAR)
        self.x0 = snap(self.x_ibias + GAP)
        self.pitch = snap(stage.width + GAP)
        self.y_bottom = snap(RING_WIDTH + MARGIN)
        self.y_top = snap(self.y_bottom + stage.height + GAP)
        self.x_vdd = snap(self.x0 + self.columns * self.pitch)
        self.width = snap(self.x_vdd + 1.0 + RING_WIDTH)
        self.height = snap(self.y_top + stage.height + MARGIN + RING_WIDTH)
        self.y_mirror = snap(self.y_bottom + stage.height + GAP / 2)

    def slot(self, k):
        """Column, and whether the stage sits in the top row."""
        if k < self.columns:
            return k, True
        return self.count - 1 - k, False

    def point(self, k, x, y):
        """A point of stage k's cell in ring coordinates."""
        column, top = self.slot(k)
        left = self.x0 + column * self.pitch
        if top:
            return snap(left + x), snap(self.y_top + y)
        return snap(left + self.stage.width - x), snap(self.y_bottom + self.stage.height - y)

    def links(self):
        """The wires of each link from stage k, as {k: {"p": [(points, layer), ...], "n": ...}},
        and the jog that the crossing adds to each link (zero but for the closing one)."""
        stage, pins = self.stage, self.stage.pins()
        routes = {}
        for k in range(self.count):
            after = (k + 1) % self.count
            crossed = after == 0
            wires = {}
            for net, out_pin, in_pin in (("p", "outp", "inn" if crossed else "inp"),
                                         ("n", "outn", "inp" if crossed else "inn")):
                start = self.point(k, *pins[out_pin])
                end = self.point(after, *pins[in_pin])
                if self.slot(k)[1] == self.slot(after)[1]:
                    # along a row: from the output edge to the next input edge at the pin height
                    x_from = self.point(k, stage.width, 0)[0]
                    x_to = self.point(after, 0, 0)[0]
                    wires[net] = [([(x_from, start[1]), (x_to, end[1])], "m2")]
                elif not crossed:
                    wires[net] = [([(start[0], self.point(k, 0, 0)[1]), (end[0], self.point(after, 0, 0)[1])], "m2")]
                else:
                    wires[net] = self.crossing(net, start[0], end[0])
            routes[k] = wires
        jogs = {k: abs(PIN_OUTER - PIN_INNER) if k == self.count - 1 else 0.0 for k in routes}
        return routes, jogs

    def crossing(self, net, x_from, x_to):
        """The crossed link of the closing: p keeps to metal2, n dips to metal1 where it passes under p."""
        low = snap(self.y_bottom + self.stage.height)
        high = self.y_top
        if net == "p":
            middle = snap(low + GAP / 2)
            return [([(x_from, low), (x_from, middle), (x_to, middle), (x_to, high)], "m2")]
        dip, rise = snap(low + 0.45), snap(high - 0.45)
        return [([(x_from, low), (x_from, dip)], "m2"),
                ([(x_from, dip), (x_to, dip), (x_to, rise)], "m1"),
                ([(x_to, rise), (x_to, high)], "m2")]


def link_lengths(routes):
    return {k: {net: sum(length(points) for points, _ in pieces) for net, pieces in wires.items()}
            for k, wires in routes.items()}


def check_links(routes, jogs):
    """Every wire of every link, less its crossing's jog, within LINK_TOLERANCE of every other."""
    lengths = link_lengths(routes)
    plain = [value - jogs[k] for k, wires in lengths.items() for value in wires.values()]
    spread = max(plain) - min(plain)
    if spread > LINK_TOLERANCE:
        table = ", ".join(f"{k}: p {w['p']:.3f} n {w['n']:.3f}" for k, w in lengths.items())
        raise ValueError(f"ring_vco: link lengths differ by {spread:.3f} um, over {LINK_TOLERANCE} um ({table})")
    return lengths


def draw(sizes, stage, cells):
    """Place the stage cells named in cells, one a stage in ring order, which all have the footprint of stage."""
    ring = Ring(sizes, stage)
    if len(cells) != ring.count:
        raise ValueError(f"ring_vco: {len(cells)} stage cells for {ring.count} stages")
    cell = Drawing("ring_vco")
    mirror = ring.mirror

    # STAGES
    for k, name in enumerate(cells):
        x, y = ring.point(k, 0, 0)
        cell.instance(name, f"stage{k}", x, y, None if ring.slot(k)[1] else 180)

    # GUARD RING and its straps to every stage's own ring
    cell.guard_ring(0, 0, ring.width, ring.height)
    for k in range(ring.count):
        column, top = ring.slot(k)
        left = ring.x0 + column * ring.pitch
        for x in (left + stage.width / 4, left + 3 * stage.width / 4):
            if top:
                cell.rect("m1", x - 0.5, ring.y_top + stage.height - RING_M1[1], x + 0.5, ring.height - RING_M1[0])
            else:
                cell.rect("m1", x - 0.5, RING_M1[0], x + 0.5, ring.y_bottom + RING_M1[1])

    # LINKS
    routes, jogs = ring.links()
    lengths = check_links(routes, jogs)
    for k, wires in routes.items():
        for net, pieces in wires.items():
            for index, (points, layer) in enumerate(pieces):
                cell.wire(layer, points, PIN_WIDTH)
                if index:
                    cell.via1(*points[0], metal1="horizontal")

    # RAILS: neighbours joined across the gaps, vdd to a spine on the right, nbias to one on the left
    for row in (range(ring.columns), range(ring.columns, ring.count)):
        row = list(row)
        for k, after in zip(row, row[1:]):
            for y in (stage.y_vdd, stage.y_nbias):
                a, b = ring.point(k, stage.width, y), ring.point(after, 0, y)
                cell.wire("m2", [a, b], BUS)
    right, left = ring.columns - 1, ring.count - 1
    ends = {"vdd": (ring.point(right, stage.width, stage.y_vdd), ring.point(right + 1, 0, stage.y_vdd), ring.x_vdd),
            "nbias": (ring.point(0, 0, stage.y_nbias), ring.point(left, stage.width, stage.y_nbias), ring.x_ibias)}
    spines = {}
    for name, (a, b, x_spine) in ends.items():
        cell.wire("m2", [a, (x_spine, a[1])], BUS)
        cell.wire("m2", [b, (x_spine, b[1])], BUS)
        cell.wire("m2", [(x_spine, a[1]), (x_spine, b[1])], BUS)
        spines[name] = (x_spine, min(a[1], b[1]), max(a[1], b[1]))

    # MIRROR: diode-connected on ibias, source to the outer ring
    xm, ym = ring.x_mirror, ring.y_mirror
    cell.device("mirror", NFET, **mirror.parameters())
    cell.place("mirror", "mirror", xm, ym, mirror.magic_box)
    drain, source = xm + mirror.strip, xm - mirror.strip
    for side in (1, -1):
        pad = ym + side * mirror.gate
        cell.rect("m1", xm, pad - 0.115, drain + 0.115, pad + 0.115)
        cell.rect("m1", drain - 0.115, min(pad, ym), drain + 0.115, max(pad, ym))
    cell.via1(drain, ym)
    cell.wire("m2", [(drain, ym), (ring.x_ibias, ym)], BUS)
    cell.rect("m1", RING_M1[0], ym - 0.3, source + 0.115, ym + 0.3)

    # PORTS
    arm = PIN_WIDTH / 2
    for k, wires in routes.items():
        for index, net in enumerate(("p", "n")):
            points, layer = wires[net][0]
            (x1, y1), (x2, y2) = points[0], points[1]
            if y1 == y2:
                box = (min(x1, x2) + 0.5, y1 - arm, min(x1, x2) + 1.0, y1 + arm)
            else:
                box = (x1 - arm, min(y1, y2) + 0.05, x1 + arm, min(y1, y2) + 0.4)
            cell.label(f"{net}{k}", "m2", *box, index=1 + index * ring.count + k)
    x, low, high = spines["nbias"]
    cell.label("ibias", "m2", x - BUS / 2, (low + high) / 2 - 0.5, x + BUS / 2, (low + high) / 2 + 0.5,
               index=2 * ring.count + 1)
    x, low, high = spines["vdd"]
    cell.label("vdd", "m2", x - BUS / 2, (low + high) / 2 - 0.5, x + BUS / 2, (low + high) / 2 + 0.5,
               use="power", index=2 * ring.count + 2)
    cell.label("vss", "m1", RING_M1[0], ring.height / 2 - 0.5, RING_M1[1], ring.height / 2 + 0.5,
               use="ground", index=2 * ring.count + 3)
    return ring, cell, lengths
