from bisect import bisect_left
from pathlib import Path

from layout.gds import GdsError, Library

TAP, PSDM, DIFF, POLY = (65, 44), (94, 20), (65, 20), (66, 20)


class GuardRingError(Exception):
    pass


def inside(point, polygon):
    x, y = point
    crossings = False
    for (x1, y1), (x2, y2) in zip(polygon, polygon[1:] + polygon[:1]):
        if (y1 > y) != (y2 > y) and x < x1 + (y - y1) * (x2 - x1) / (y2 - y1):
            crossings = not crossings
    return crossings


def box(points):
    xs, ys = zip(*points)
    if len(points) == 4 and len(set(xs)) == 2 and len(set(ys)) == 2:
        return min(xs), min(ys), max(xs), max(ys)
    return None


class Grid:
    """The plane cut at every edge of the tap and implant shapes, so that each cell is wholly in or out."""

    def __init__(self, shapes):
        xs = {x for _, points, _ in shapes for x, _ in points}
        ys = {y for _, points, _ in shapes for _, y in points}
        self.xs = sorted(xs | {min(xs) - 1, max(xs) + 1})
        self.ys = sorted(ys | {min(ys) - 1, max(ys) + 1})
        self.columns, self.rows = len(self.xs) - 1, len(self.ys) - 1

    def cover(self, polygons):
        covered = set()
        for points in polygons:
            found = box(points)
            if found:
                x1, y1, x2, y2 = found
                covered.update((i, j) for i in range(bisect_left(self.xs, x1), bisect_left(self.xs, x2))
                               for j in range(bisect_left(self.ys, y1), bisect_left(self.ys, y2)))
                continue
            xs, ys = zip(*points)
            for i in range(bisect_left(self.xs, min(xs)), bisect_left(self.xs, max(xs))):
                for j in range(bisect_left(self.ys, min(ys)), bisect_left(self.ys, max(ys))):
                    if inside(self.centre(i, j), points):
                        covered.add((i, j))
        return covered

    def centre(self, i, j):
        return (self.xs[i] + self.xs[i + 1]) / 2, (self.ys[j] + self.ys[j + 1]) / 2

    def cell(self, point):
        x, y = point
        i, j = bisect_left(self.xs, x) - 1, bisect_left(self.ys, y) - 1
        return i, j

    def neighbours(self, i, j):
        for a, b in ((i + 1, j), (i - 1, j), (i, j + 1), (i, j - 1)):
            if 0 <= a < self.columns and 0 <= b < self.rows:
                yield a, b

    def components(self, cells):
        left, found = set(cells), []
        while left:
            seed = left.pop()
            part, stack = {seed}, [seed]
            while stack:
                for other in self.neighbours(*stack.pop()):
                    if other in left:
                        left.remove(other)
                        part.add(other)
                        stack.append(other)
            found.append(part)
        return found

    def enclosed(self, wall):
        """Cells that the wall cuts off from the edge of the grid."""
        outside = {(0, 0)}
        stack = [(0, 0)]
        while stack:
            for other in self.neighbours(*stack.pop()):
                if other not in outside and other not in wall:
                    outside.add(other)
                    stack.append(other)
        return {(i, j) for i in range(self.columns) for j in range(self.rows)} - outside - wall


def gates(shapes):
    """Centres of poly over diffusion, with the top-level reference each came from."""
    poly = [(box(points), ref) for layer, points, ref in shapes if layer == POLY]
    diff = [(box(points), ref) for layer, points, ref in shapes if layer == DIFF]
    if any(found is None for found, _ in poly + diff):
        raise GuardRingError("a poly or diffusion shape is not a rectangle")
    found = set()
    for (px1, py1, px2, py2), ref in poly:
        for (dx1, dy1, dx2, dy2), _ in diff:
            x1, y1, x2, y2 = max(px1, dx1), max(py1, dy1), min(px2, dx2), min(py2, dy2)
            if x1 < x2 and y1 < y2:
                found.add(((x1 + x2) / 2, (y1 + y2) / 2, ref))
    return found


def check(cell_name, children=(), gds=None):
    """Every transistor gate of the cell inside a closed p+ tap ring, and each instance of a child inside one of its own."""
    path = Path(gds or f"build/gds/{cell_name}.gds")
    prefix = f"guard ring check: {cell_name}"
    try:
        library = Library(path)
        shapes = list(library.flat(cell_name, [TAP, PSDM, DIFF, POLY]))
        found = gates(shapes)
    except (OSError, GdsError, GuardRingError) as error:
        raise GuardRingError(f"{prefix}: cannot read {path}: {error}") from error
    if not found:
        raise GuardRingError(f"{prefix}: no transistor gates in {path}")

    groups = {cell_name: found}
    for index, ref in enumerate(library.cells[cell_name]["refs"]):
        if ref["sname"] in children:
            (x, y), dbu = ref["xy"][0], library.dbu_um
            groups[f"{ref['sname']} at ({x * dbu:g}, {y * dbu:g})"] = {gate for gate in found if gate[2] == index}
    if children and len(groups) == 1:
        raise GuardRingError(f"{prefix}: no instance of {', '.join(sorted(children))}")

    tap_shapes = [shape for shape in shapes if shape[0] in (TAP, PSDM)]
    failures = []
    if tap_shapes:
        grid = Grid(tap_shapes)
        tap = grid.cover(points for layer, points, _ in tap_shapes if layer == TAP)
        implant = grid.cover(points for layer, points, _ in tap_shapes if layer == PSDM)
        holes = [grid.enclosed(loop) for loop in grid.components(tap & implant)]
        cells = {gate: grid.cell(gate[:2]) for gate in found}
    else:
        holes, cells = [], {}
    for name, group in groups.items():
        rings = [hole for hole in holes if all(cells[gate] in hole for gate in group)]
        if name != cell_name:
            rings = [hole for hole in rings if not any(cells[gate] in hole for gate in found - group)]
        if not rings:
            failures.append(f"{name} ({len(group)} gates)")
    if failures:
        raise GuardRingError(f"{prefix}: no closed p+ tap ring around " + "; ".join(failures))
    return len(groups)
