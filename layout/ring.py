from layout.draw import RING_M1, RING_WIDTH, Drawing, length, snap
from layout.stage import BUS, CLEAR, NFET, PIN_INNER, PIN_OUTER, PIN_WIDTH, Finger
from layout.trim import PITCH_X

GAP = 2.0           # least gap between columns and across the fold; every link is as long as the gap
MARGIN = 1.2        # trim lines to the outer ring, above and below
LINK_TOLERANCE = 0.05  # um, between any two links once the crossing's jog is taken off the closing one
STUB_WIDTH = 0.3    # metal3 and metal4 of the trim stubs
CHANNEL = 0.5       # stage edge to the shield, with the stubs either side
SPREAD = 1.5        # p and n stubs either side of the shield
TURN = 0.4          # stage top edge to the stub turns
RISE = 0.6          # stub turns up to the slices' node ports
LINE_PITCH = 0.7    # trim lines
SPINE_CLEAR = 2.0   # gap to the ibias spine, so that the last stub of the bottom row keeps clear of it
TIE = 0.8           # shield tie to the stage rings, above the p stub's metal3
SLICE_ORIENTATIONS = {(True, "n"): "v", (True, "p"): 180, (False, "n"): "h", (False, "p"): None}


class Ring:
    """Two rows of four stages. The top row runs left to right, the bottom row is turned by 180 degrees
    and runs back, so stage 3 drives stage 4 and stage 7 drives stage 0 straight across the fold.

    Each stage has its two trim slices side by side on its far side from the fold, their node ports
    facing it. Positions named in the stage's frame are in stage cell coordinates, extended past the cell."""

    def __init__(self, sizes, stage, bank):
        self.stage, self.bank = stage, bank
        self.count = sizes["stages"]
        if self.count % 2:
            raise ValueError(f"ring_vco: {self.count} stages do not fold into two rows")
        self.columns = self.count // 2
        self.bits = len(sizes["trim"]["weights"])
        mirror = sizes["ring"]["mirror"]
        if mirror["fingers"] != 1:
            raise ValueError("ring_vco: the mirror is drawn as one finger")
        self.mirror = Finger(mirror["w_finger"], mirror["l"])

        # two slices a column, their outer dummy units one array pitch from the next slice's
        self.space = snap(PITCH_X - 2 * bank.unit.half_x)
        self.gap = snap(max(GAP, 2 * (bank.width + self.space) - stage.width))
        self.pitch = snap(stage.width + self.gap)
        self.frame()

        # the p slice of a row's last stage reaches past it
        end = self.x_reach + 1.0
        self.x_mirror = snap(RING_WIDTH + CLEAR + self.mirror.bbox[2])
        self.x_ibias = snap(self.x_mirror + self.mirror.bbox[2] + CLEAR)
        self.x0 = snap(max(self.x_ibias + self.gap + SPINE_CLEAR, RING_WIDTH + end - stage.width))
        self.x_vdd = snap(self.x0 + (self.columns - 1) * self.pitch + end)
        self.x_trim = [snap(self.x_vdd + 1.0 + bit * LINE_PITCH) for bit in range(self.bits)]
        self.width = snap(self.x_trim[-1] + 1.0 + RING_WIDTH)
        self.y_bottom = snap(RING_WIDTH + MARGIN + self.top - stage.height)
        self.y_top = snap(self.y_bottom + stage.height + self.gap)
        self.height = snap(self.y_top + self.top + MARGIN + RING_WIDTH)
        self.y_mirror = snap(self.y_bottom + stage.height + self.gap / 2)

    def frame(self):
        """Stubs, slices and trim lines in the stage's frame. Both stubs rise beside the stage and turn
        away from each other under the slices, n to the left and p to the right. The p slice stands one
        step further out than the n slice, because outp sits one step further from the fold, so both
        stubs are equally long."""
        stage, bank = self.stage, self.bank
        w, h = stage.width, stage.height
        pins = stage.pins()
        self.y_n, self.y_p = pins["outn"][1], pins["outp"][1]
        step = snap(self.y_p - self.y_n)
        self.y_tie = snap(self.y_p + TIE)

        # CHANNEL beside the stage output, n on its inner side, p on its outer side
        self.centre = snap(w + CHANNEL)
        self.x_n, self.x_p = snap(self.centre - SPREAD), snap(self.centre + SPREAD)
        self.x_p_via = snap(w - 0.1)
        self.x_n_via = snap(self.x_n - (self.x_p - self.x_p_via))
        drains, _ = stage.terminals()
        if not min(drains["A"]) + 0.2 <= self.x_n_via <= w - stage.x_cross - 0.2:
            raise ValueError(f"ring_vco: the n stub's via at {self.x_n_via} um is off the outn bus")

        # SLICES: n unturned, p turned over left to right, both ports on their edge nearest the channel
        self.y_turn = snap(h + TURN)
        self.y_tier = snap(self.y_turn + RISE)
        inner = (self.space - step) / 2
        self.x_slice_n = snap(self.centre - inner - bank.width)
        self.x_slice_p = snap(self.centre + inner + step)
        x_port = bank.node_port()[0]
        self.n_port = snap(self.x_slice_n + x_port)
        self.p_port = snap(self.x_slice_p + bank.width - x_port)
        if self.n_port > self.x_n - STUB_WIDTH or self.p_port < self.x_p + STUB_WIDTH:
            raise ValueError("ring_vco: a slice's node port lies over the channel")
        self.x_reach = snap(self.x_slice_p + bank.width)
        edge = snap(self.y_tier + bank.height)
        self.y_lines = [snap(edge + LINE_PITCH * (bit + 1)) for bit in range(self.bits)]
        self.top = snap(edge + LINE_PITCH * (self.bits + 1))

    def slot(self, k):
        """Column, and whether the stage sits in the top row."""
        if k < self.columns:
            return k, True
        return self.count - 1 - k, False

    def point(self, k, x, y):
        """A point of stage k's frame in ring coordinates."""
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
            middle = snap(low + self.gap / 2)
            return [([(x_from, low), (x_from, middle), (x_to, middle), (x_to, high)], "m2")]
        dip, rise = snap(low + 0.45), snap(high - 0.45)
        return [([(x_from, low), (x_from, dip)], "m2"),
                ([(x_from, dip), (x_to, dip), (x_to, rise)], "m1"),
                ([(x_to, rise), (x_to, high)], "m2")]

    def stubs(self):
        """The trim stub of each ring node, from the stage output to its slice's node port, in the
        stage's frame: {"n": [(points, layer), ...], "p": ...}."""
        return {
            "n": [([(self.x_n_via, self.y_n), (self.x_n, self.y_n)], "m3"),
                  ([(self.x_n, self.y_n), (self.x_n, self.y_turn), (self.n_port, self.y_turn),
                    (self.n_port, self.y_tier)], "m4")],
            "p": [([(self.x_p_via, self.y_p), (self.x_p, self.y_p)], "m3"),
                  ([(self.x_p, self.y_p), (self.x_p, self.y_turn), (self.p_port, self.y_turn),
                    (self.p_port, self.y_tier)], "m4")],
        }

    def shield(self):
        """The vss shield between the two stubs of a node, up the channel to their turns."""
        return [(self.centre, self.y_tie), (self.centre, self.y_turn)]

    def slices(self, k):
        """Instance name, origin and orientation of stage k's two slices."""
        top = self.slot(k)[1]
        y = self.y_tier + self.bank.height
        return [(f"trim_n{k}", self.point(k, self.x_slice_n, y), SLICE_ORIENTATIONS[top, "n"]),
                (f"trim_p{k}", self.point(k, self.x_slice_p + self.bank.width, y), SLICE_ORIENTATIONS[top, "p"])]

    def trim_ports(self):
        """x of each slice's trim ports in the stage's frame, {net: {bit: x}}, on the slices' far edge."""
        ports = self.bank.trim_ports()
        return {"n": {bit: snap(self.x_slice_n + x) for bit, x in ports.items()},
                "p": {bit: snap(self.x_slice_p + self.bank.width - x) for bit, x in ports.items()}}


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


def check_stubs(stubs):
    """The p and n stubs of the same length on the same layers, so that every node carries the same trim wiring."""
    lengths = {net: {} for net in stubs}
    for net, pieces in stubs.items():
        for points, layer in pieces:
            lengths[net][layer] = lengths[net].get(layer, 0.0) + length(points)
    if lengths["p"].keys() != lengths["n"].keys():
        raise ValueError(f"ring_vco: trim stubs on different layers (p {sorted(lengths['p'])}, n {sorted(lengths['n'])})")
    for layer in lengths["p"]:
        if abs(lengths["p"][layer] - lengths["n"][layer]) > LINK_TOLERANCE:
            raise ValueError(f"ring_vco: trim stubs differ on {layer} (p {lengths['p'][layer]:.3f} um, "
                             f"n {lengths['n'][layer]:.3f} um)")
    return {net: sum(by_layer.values()) for net, by_layer in lengths.items()}


def draw(sizes, stage, bank, cells, slice_cell="trim_bank"):
    """Place the stage cells named in cells, one a stage in ring order, which all have the footprint of stage,
    and two slices of slice_cell, which has the footprint of bank, beside each."""
    ring = Ring(sizes, stage, bank)
    if len(cells) != ring.count:
        raise ValueError(f"ring_vco: {len(cells)} stage cells for {ring.count} stages")
    cell = Drawing("ring_vco")
    mirror = ring.mirror
    w, h = stage.width, stage.height

    # STAGES and their slices
    for k, name in enumerate(cells):
        x, y = ring.point(k, 0, 0)
        cell.instance(name, f"stage{k}", x, y, None if ring.slot(k)[1] else 180)
        for instance, (x, y), orientation in ring.slices(k):
            cell.instance(slice_cell, instance, x, y, orientation)

    # GUARD RING, and vss from every slice ring out to it and from every stage ring along the ties
    cell.guard_ring(0, 0, ring.width, ring.height)
    outer = ring.top + MARGIN + RING_WIDTH
    edge = ring.y_tier + bank.height
    for k in range(ring.count):
        for x_slice in (ring.x_slice_n, ring.x_slice_p):
            for offset in (bank.width / 4, 3 * bank.width / 4):
                x = x_slice + offset
                cell.rect("m1", *ring.point(k, x - 0.5, edge - RING_M1[1]), *ring.point(k, x + 0.5, outer - RING_M1[0]))
        # the shield's tie joins the stage's ring to the next one, or to the outer ring at a row's end
        end = w + ring.gap + RING_M1[1]
        cell.rect("m1", *ring.point(k, w - RING_M1[1], ring.y_tie - 0.15), *ring.point(k, end, ring.y_tie + 0.15))
        if k in (ring.columns - 1, ring.count - 1):
            x, y = ring.point(k, end, ring.y_tie)
            far = ring.width - RING_M1[0] if ring.slot(k)[1] else RING_M1[0]
            cell.rect("m1", x, y - 0.15, far, y + 0.15)

    # LINKS
    routes, jogs = ring.links()
    lengths = check_links(routes, jogs)
    for k, wires in routes.items():
        for net, pieces in wires.items():
            for index, (points, layer) in enumerate(pieces):
                cell.wire(layer, points, PIN_WIDTH)
                if index:
                    cell.via1(*points[0], metal1="horizontal")

    # TRIM STUBS: equal on every node, with a vss shield between the p and n of one node
    stubs = ring.stubs()
    stub_lengths = check_stubs(stubs)
    for k in range(ring.count):
        for net, pieces in stubs.items():
            (m3, _), (m4, _) = pieces
            cell.via2(*ring.point(k, *m3[0]))
            cell.wire("m3", [ring.point(k, *p) for p in m3], STUB_WIDTH)
            cell.via3(*ring.point(k, *m4[0]))
            cell.wire("m4", [ring.point(k, *p) for p in m4], STUB_WIDTH)
        cell.stack(*ring.point(k, ring.centre, ring.y_tie), 1, 4)
        cell.wire("m4", [ring.point(k, *p) for p in ring.shield()], STUB_WIDTH)

    # TRIM LINES along the slices' far edge, and spines past the vdd spine
    ports = ring.trim_ports()
    junctions = {bit: [] for bit in range(ring.bits)}
    for row in (range(ring.columns), range(ring.columns, ring.count)):
        for bit, y_line in enumerate(ring.y_lines):
            ends = []
            for k in row:
                for net in ("n", "p"):
                    x, y = ring.point(k, ports[net][bit], y_line)
                    cell.wire("m2", [ring.point(k, ports[net][bit], edge), (x, y)], BUS)
                    cell.via2(x, y, metal2="vertical", pad=0.33)
                    ends.append(x)
            spine = ring.x_trim[bit]
            cell.wire("m3", [(min(ends), y), (spine, y)], STUB_WIDTH)
            cell.via2(spine, y, metal2="vertical", pad=0.33)
            junctions[bit].append(y)
    for bit, ys in junctions.items():
        cell.wire("m2", [(ring.x_trim[bit], min(ys)), (ring.x_trim[bit], max(ys))], BUS)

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
    first = 2 * ring.count + 1
    middle = ring.height / 2
    for bit, x in enumerate(ring.x_trim):
        cell.label(f"trim{bit}", "m2", x - BUS / 2, middle - 0.5, x + BUS / 2, middle + 0.5, index=first + bit)
    first += ring.bits
    x, low, high = spines["nbias"]
    cell.label("ibias", "m2", x - BUS / 2, (low + high) / 2 - 0.5, x + BUS / 2, (low + high) / 2 + 0.5, index=first)
    x, low, high = spines["vdd"]
    cell.label("vdd", "m2", x - BUS / 2, (low + high) / 2 - 0.5, x + BUS / 2, (low + high) / 2 + 0.5,
               use="power", index=first + 1)
    cell.label("vss", "m1", RING_M1[0], middle - 0.5, RING_M1[1], middle + 0.5, use="ground", index=first + 2)
    return ring, cell, lengths, stub_lengths
