from pathlib import Path

import klayout.db as db

TAP, PSDM, NSDM, DIFF, POLY, NWELL = (65, 44), (94, 20), (93, 44), (65, 20), (66, 20), (64, 20)

# the ring that each kind of gate needs: its implant and its name in messages
RINGS = {"nfet": (PSDM, "p+"), "pfet": (NSDM, "n+")}


class GuardRingError(Exception):
    pass


def shapes(layout, cell, layer):
    index = layout.find_layer(*layer)
    return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))


def gate_points(layout, cell, trans=None):
    """Centres of poly over diffusion, in the coordinates of the cell's parent when trans is given."""
    gates = shapes(layout, cell, POLY) & shapes(layout, cell, DIFF)
    if trans is not None:
        gates = gates.transformed(trans)
    return {polygon.bbox().center() for polygon in gates.each()}


def gate_kinds(layout, cell):
    """{centre: "pfet" or "nfet"} of every gate of the cell: a gate wholly in an nwell is a pfet."""
    gates = shapes(layout, cell, POLY) & shapes(layout, cell, DIFF)
    wells = shapes(layout, cell, NWELL)
    kinds = {polygon.bbox().center(): "nfet" for polygon in gates.not_inside(wells).each()}
    kinds.update({polygon.bbox().center(): "pfet" for polygon in gates.inside(wells).each()})
    return kinds


def holes(layout, cell, implant=PSDM):
    """The holes of every closed loop of tap under the given implant (p+ by default)."""
    rings = (shapes(layout, cell, TAP) & shapes(layout, cell, implant)).merged()
    found = []
    for polygon in rings.each():
        found += [db.Polygon(list(polygon.each_point_hole(n))) for n in range(polygon.holes())]
    return found


def check(cell_name, children=(), gds=None):
    """Every nfet gate of the cell inside a closed p+ tap ring and every pfet gate inside a closed n+
    tap ring, one ring of each kind round all the cell's gates of that kind, and the same round each
    instance of a child on its own. Returns the number of rings found."""
    path = Path(gds or f"build/gds/{cell_name}.gds")
    prefix = f"guard ring check: {cell_name}"
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise GuardRingError(f"{prefix}: cannot read {path}: {error}") from error
    top = layout.cell(cell_name)
    if top is None:
        raise GuardRingError(f"{prefix}: no cell {cell_name} in {path}")
    kinds = gate_kinds(layout, top)
    if not kinds:
        raise GuardRingError(f"{prefix}: no transistor gates in {path}")

    # GROUPS: the whole cell, and each placed child on its own
    groups = {cell_name: set(kinds)}
    for instance in top.each_inst():
        if instance.cell.name in children:
            if instance.is_regular_array():
                raise GuardRingError(f"{prefix}: {instance.cell.name} is placed as an array")
            where = instance.dcplx_trans.disp
            groups[f"{instance.cell.name} at ({where.x:g}, {where.y:g})"] = gate_points(layout, instance.cell, instance.cplx_trans)
    if children and len(groups) == 1:
        raise GuardRingError(f"{prefix}: no instance of {', '.join(sorted(children))}")

    # RINGS of each kind round each group's gates of that kind, and round no other gate
    found = 0
    failures = {kind: [] for kind in RINGS}
    for kind, (implant, _) in RINGS.items():
        loops = holes(layout, top, implant)
        for name, group in groups.items():
            members = {gate for gate in group if kinds.get(gate) == kind}
            if not members:
                continue
            others = set(kinds) - group
            if any(all(hole.inside(gate) for gate in members) and not any(hole.inside(gate) for gate in others) for hole in loops):
                found += 1
            else:
                failures[kind].append(f"{name} ({len(members)} gates)")
    missing = [f"no closed {RINGS[kind][1]} tap ring around " + "; ".join(names) for kind, names in failures.items() if names]
    if missing:
        raise GuardRingError(f"{prefix}: " + ", and ".join(missing))
    return found
