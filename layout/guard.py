from pathlib import Path

import klayout.db as db

TAP, PSDM, DIFF, POLY = (65, 44), (94, 20), (65, 20), (66, 20)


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


def holes(layout, cell):
    """The holes of every closed loop of p+ tap."""
    rings = (shapes(layout, cell, TAP) & shapes(layout, cell, PSDM)).merged()
    found = []
    for polygon in rings.each():
        found += [db.Polygon(list(polygon.each_point_hole(n))) for n in range(polygon.holes())]
    return found


def check(cell_name, children=(), gds=None):
    """Every transistor gate of the cell inside a closed p+ tap ring, and each instance of a child inside one of its own."""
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
    found = gate_points(layout, top)
    if not found:
        raise GuardRingError(f"{prefix}: no transistor gates in {path}")

    # GROUPS: the whole cell, and each placed child on its own
    groups = {cell_name: found}
    for instance in top.each_inst():
        if instance.cell.name in children:
            if instance.is_regular_array():
                raise GuardRingError(f"{prefix}: {instance.cell.name} is placed as an array")
            where = instance.dcplx_trans.disp
            groups[f"{instance.cell.name} at ({where.x:g}, {where.y:g})"] = gate_points(layout, instance.cell, instance.cplx_trans)
    if children and len(groups) == 1:
        raise GuardRingError(f"{prefix}: no instance of {', '.join(sorted(children))}")

    loops = holes(layout, top)
    failures = []
    for name, group in groups.items():
        others = found - group
        if not any(all(hole.inside(gate) for gate in group) and not any(hole.inside(gate) for gate in others) for hole in loops):
            failures.append(f"{name} ({len(group)} gates)")
    if failures:
        raise GuardRingError(f"{prefix}: no closed p+ tap ring around " + "; ".join(failures))
    return len(groups)
