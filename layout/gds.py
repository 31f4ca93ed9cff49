import struct
from pathlib import Path

# RECORD TYPES
BGNSTR, STRNAME, ENDSTR = 0x05, 0x06, 0x07
BOUNDARY, PATH, SREF, AREF, TEXT, BOX = 0x08, 0x09, 0x0A, 0x0B, 0x0C, 0x2D
LAYER, DATATYPE, XY, ENDEL, SNAME, COLROW = 0x0D, 0x0E, 0x10, 0x11, 0x12, 0x13
STRANS, MAG, ANGLE, UNITS = 0x1A, 0x1B, 0x1C, 0x03


class GdsError(Exception):
    pass


def real8(data):
    """GDSII excess-64 base-16 real."""
    (word,) = struct.unpack(">Q", data)
    sign = -1 if word >> 63 else 1
    exponent = (word >> 56) & 0x7F
    mantissa = word & ((1 << 56) - 1)
    return sign * mantissa / (1 << 56) * 16.0 ** (exponent - 64)


def records(blob):
    offset = 0
    while offset + 4 <= len(blob):
        size, kind, _ = struct.unpack(">HBB", blob[offset:offset + 4])
        if size < 4:
            raise GdsError(f"bad record length {size} at byte {offset}")
        yield kind, blob[offset + 4:offset + size]
        offset += size


class Library:
    """Boundaries and references of every structure of a GDSII file, coordinates in database units."""

    def __init__(self, path):
        self.cells = {}
        self.dbu_um = None
        cell = element = None
        for kind, data in records(Path(path).read_bytes()):
            if kind == UNITS:
                self.dbu_um = real8(data[8:16]) * 1e6
            elif kind == BGNSTR:
                cell = {"shapes": [], "refs": []}
            elif kind == STRNAME:
                self.cells[data.rstrip(b"\0").decode()] = cell
            elif kind in (BOUNDARY, BOX, SREF, AREF, PATH, TEXT):
                element = {"kind": kind, "strans": 0, "mag": 1.0, "angle": 0.0}
            elif element is None:
                continue
            elif kind in (LAYER, DATATYPE, STRANS):
                element[kind] = struct.unpack(">h" if kind != STRANS else ">H", data[:2])[0]
            elif kind == XY:
                values = struct.unpack(f">{len(data) // 4}i", data)
                element["xy"] = list(zip(values[::2], values[1::2]))
            elif kind == SNAME:
                element["sname"] = data.rstrip(b"\0").decode()
            elif kind == COLROW:
                element["colrow"] = struct.unpack(">hh", data[:4])
            elif kind == MAG:
                element["mag"] = real8(data)
            elif kind == ANGLE:
                element["angle"] = real8(data)
            elif kind == ENDEL:
                if element["kind"] in (BOUNDARY, BOX):
                    cell["shapes"].append(((element[LAYER], element.get(DATATYPE, 0)), element["xy"][:-1]))
                elif element["kind"] in (SREF, AREF):
                    cell["refs"].append(element)
                element = None
        if self.dbu_um is None:
            raise GdsError(f"{path} has no UNITS record")

    def flat(self, name, layers, transform=None):
        """Yield (layer, points, top-level reference index) for every shape on the layers under the cell."""
        yield from self._flat(name, set(layers), transform or Transform(), None)

    def _flat(self, name, layers, transform, reference):
        cell = self.cells.get(name)
        if cell is None:
            raise GdsError(f"no structure {name}")
        for layer, points in cell["shapes"]:
            if layer in layers:
                yield layer, [transform.apply(point) for point in points], reference
        for index, ref in enumerate(cell["refs"]):
            for placed in Transform.of(ref):
                yield from self._flat(ref["sname"], layers, transform.then(placed),
                                      index if reference is None else reference)


class Transform:
    """Reflection about x, then rotation by a multiple of 90 degrees, then a shift."""

    def __init__(self, reflect=False, quarter=0, dx=0, dy=0):
        self.reflect, self.quarter, self.dx, self.dy = reflect, quarter % 4, dx, dy

    @staticmethod
    def of(ref):
        if ref["mag"] != 1.0 or ref["angle"] % 90:
            raise GdsError(f"reference to {ref['sname']} is scaled or turned off the right angles")
        reflect, quarter = bool(ref["strans"] & 0x8000), round(ref["angle"] / 90)
        if ref["kind"] == SREF:
            return [Transform(reflect, quarter, *ref["xy"][0])]
        (x0, y0), (xc, yc), (xr, yr) = ref["xy"]
        columns, rows = ref["colrow"]
        return [Transform(reflect, quarter, x0 + i * (xc - x0) // columns + j * (xr - x0) // rows,
                          y0 + i * (yc - y0) // columns + j * (yr - y0) // rows)
                for i in range(columns) for j in range(rows)]

    def apply(self, point):
        x, y = point
        if self.reflect:
            y = -y
        for _ in range(self.quarter):
            x, y = -y, x
        return x + self.dx, y + self.dy

    def then(self, inner):
        """The transform that applies inner first and self after."""
        dx, dy = self.apply((inner.dx, inner.dy))
        reflect = self.reflect != inner.reflect
        quarter = (-inner.quarter if self.reflect else inner.quarter) + self.quarter
        return Transform(reflect, quarter, dx, dy)
