import math

GRID = 0.005
VIA = 0.26          # via1 tile, cut and its 0.055 surround
VIA_EXTRA = 0.03    # via1 surround in one direction on each metal
VIA2 = 0.28         # via2 tile
VIA3 = 0.32         # via3 tile
PAD = 0.5           # metal3 pad of a via stack, over the 0.24 um2 minimum area

# GUARD RING CROSS-SECTION, FROM THE OUTER EDGE
RING_WIDTH = 0.43
RING_TAP = (0.13, 0.30)
RING_LI = (0.05, 0.38)
RING_M1 = (0.07, 0.36)


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def text(value):
    return f"{snap(value):.3f}".rstrip("0").rstrip(".")


# A device cell that a child cell already holds is reused, so that Magic does not draw it twice.
PROLOGUE = """\
proc device_cell {generator args} {
    set parameters [magic::gencell_defaults $generator sky130 [dict create {*}$args]]
    set name ${generator}_[magic::get_gencell_hash $parameters]
    if {[cellname list exists $name] != 0} {
        return $name
    }
    return [magic::gencell_makecell sky130::$generator {*}$args]
}

proc expect_box {instance wanted} {
    select cell $instance
    set have [box values]
    foreach a $have b $wanted {
        if {abs($a - $b) > 0.0026} {
            error "$instance: device bounding box $have, the layout assumes $wanted"
        }
    }
    select clear
}
"""


class Drawing:
    """Magic Tcl for one cell, in microns."""

    def __init__(self, cell):
        self.cell = cell
        self.lines = []
        self.device_lines = []

    def tcl(self, line):
        self.lines.append(line)

    def box(self, x1, y1, x2, y2):
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        self.tcl(f"box values {text(x1)} {text(y1)} {text(x2)} {text(y2)}")

    def rect(self, layer, x1, y1, x2, y2):
        self.box(x1, y1, x2, y2)
        self.tcl(f"paint {layer}")

    def wire(self, layer, points, width):
        """A path of horizontal and vertical segments, squared off by half the width at each end."""
        half = width / 2
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            if x1 != x2 and y1 != y2:
                raise ValueError(f"{self.cell}: diagonal segment {x1},{y1} to {x2},{y2}")
            self.rect(layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)

    def via1(self, x, y, metal1="vertical", metal2="horizontal"):
        """A via1 cut at x, y with its extra surround along the named direction on each metal."""
        half = VIA / 2
        for layer, direction in (("m1", metal1), ("m2", metal2)):
            grow = half + VIA_EXTRA
            if direction == "vertical":
                self.rect(layer, x - half, y - grow, x + half, y + grow)
            else:
                self.rect(layer, x - grow, y - half, x + grow, y + half)
        self.rect("via1", x - half, y - half, x + half, y + half)

    def via2(self, x, y, metal2="horizontal", pad=PAD):
        """A via2 cut at x, y, with metal2 0.045 um longer along the named direction and a metal3 pad."""
        half = VIA2 / 2
        grow = half + 0.045
        if metal2 == "horizontal":
            self.rect("m2", x - grow, y - half, x + grow, y + half)
        else:
            self.rect("m2", x - half, y - grow, x + half, y + grow)
        self.rect("m3", x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)
        self.rect("via2", x - half, y - half, x + half, y + half)

    def via3(self, x, y):
        """A via3 cut at x, y on a metal3 pad, with metal4 just over the tile."""
        half = VIA3 / 2
        self.rect("m3", x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)
        self.rect("m4", x - half - 0.01, y - half - 0.01, x + half + 0.01, y + half + 0.01)
        self.rect("via3", x - half, y - half, x + half, y + half)

    def stack(self, x, y, low, high):
        """Vias from metal low up to metal high (1 to 4) at one point."""
        for metal in range(low, high):
            if metal == 1:
                self.via1(x, y)
                self.rect("m2", x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)
            elif metal == 2:
                self.via2(x, y)
            else:
                self.via3(x, y)

    def device(self, name, generator, **parameters):
        """Make a device cell with Magic's sky130 generator, keeping its name in a Tcl variable."""
        values = " ".join(f"{key} {value}" for key, value in parameters.items())
        self.device_lines.append(f"set device({name}) [device_cell {generator} {values}]")

    def place(self, device, instance, x, y, expect=None, orientation=None):
        """Place a device by its origin, and check its bounding box against the geometry assumed here
        (expect is the box after the turn)."""
        turn = f" {orientation}" if orientation else ""
        self.tcl(f"getcell $device({device}){turn} child 0 0 parent {text(x)} {text(y)}")
        self.tcl(f"identify {instance}")
        if expect is not None:
            box = " ".join(text(value) for value in (x + expect[0], y + expect[1], x + expect[2], y + expect[3]))
            self.tcl(f"expect_box {instance} {{{box}}}")

    def instance(self, cell, instance, x, y, orientation=None):
        turn = f" {orientation}" if orientation else ""
        self.tcl(f"getcell {cell}{turn} child 0 0 parent {text(x)} {text(y)}")
        self.tcl(f"identify {instance}")

    def label(self, name, layer, x1, y1, x2, y2, use="signal", index=None):
        self.box(x1, y1, x2, y2)
        self.tcl(f"label {name} FreeSans 0.2 0 0 0 c {layer}")
        if index is not None:
            self.tcl(f"port make {index}")
            self.tcl(f"port use {use}")
            self.tcl("port class inout")

    def guard_ring(self, x1, y1, x2, y2, tap="p"):
        """A tap ring whose outer edge is the given box, strapped on li and met1: p+ on vss, or n+ on
        vdd, which needs an nwell drawn round it."""
        diffusion, contact = {"p": ("psd", "psc"), "n": ("nsd", "nsc")}[tap]
        for layer, (inner, outer) in ((diffusion, (0, RING_WIDTH)), ("li", RING_LI), ("m1", RING_M1)):
            self.frame(layer, x1, y1, x2, y2, inner, outer)
        for layer in (contact, "mcon"):
            self.frame(layer, x1, y1, x2, y2, *RING_TAP)

    def frame(self, layer, x1, y1, x2, y2, inner, outer):
        """Four strips between inner and outer offsets from the box edge."""
        self.rect(layer, x1 + inner, y1 + inner, x2 - inner, y1 + outer)
        self.rect(layer, x1 + inner, y2 - outer, x2 - inner, y2 - inner)
        self.rect(layer, x1 + inner, y1 + inner, x1 + outer, y2 - inner)
        self.rect(layer, x2 - outer, y1 + inner, x2 - inner, y2 - inner)

    def script(self, root, children=()):
        """The whole Tcl: device cells, drawing, then .mag, GDS and LEF under root/build.
        Any Tcl error exits Magic with status 1. Children are read first, so that their devices are reused."""
        devices = "\n".join([f"load {child} -silent" for child in children] + self.device_lines)
        body = "\n".join(self.lines)
        build = f"{root}/build"
        return PROLOGUE + f"""
if {{[catch {{
cd {build}/mag
load {self.cell} -silent
cellname delete (UNNAMED)
{devices}
load {self.cell}
units microns
box values 0 0 0 0
{body}
select top cell
save {self.cell}
writeall force
gds write {build}/gds/{self.cell}.gds
lef write {build}/lef/{self.cell}.lef
}} message]}} {{
    puts stderr "layout error in {self.cell}: $message"
    exit 1
}}
quit -noprompt
"""


def length(points):
    return sum(math.hypot(x2 - x1, y2 - y1) for (x1, y1), (x2, y2) in zip(points, points[1:]))
