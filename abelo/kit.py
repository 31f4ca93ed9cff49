"""SKY130 device facts that the sizing uses, taken from the kit's ngspice model expressions."""

import math

# XHIGH_PO RESISTOR
# Body and head terms of the kit's res_xhigh_po model at the nominal corner.
SHEET_OHMS = 2000.0
LENGTH_LOSS_UM = 0.0592
WIDTH_LOSS_UM = 0.056
HEAD_OHM_UM = 188.2
HEAD_LENGTH_UM = 2.08          # the model's parasitic capacitance runs over l + 2.08 um
POLY_CAP_F_PER_UM2 = 1.06e-16  # cap_p2ps, half of it at each end

RESISTOR_WIDTHS = {
    "res_xhigh_po_0p35": 0.35,
    "res_xhigh_po_0p69": 0.69,
    "res_xhigh_po_1p41": 1.41,
    "res_xhigh_po_2p85": 2.85,
    "res_xhigh_po_5p73": 5.73,
}

# Matching budget and the half-length fault of the load resistor
MIN_LOAD_AREA_UM2 = 1.8
MIN_HALF_LENGTH_UM = 0.5

# Rules of the layout grid
GRID_UM = 0.01
MIN_RESISTOR_LENGTH_UM = 0.5


class SizingError(ValueError):
    """A request that the kit or the limits can't meet."""


def grid_up(value):
    """Round a length in um up to the layout grid."""
    return math.ceil(round(value / GRID_UM, 6)) * GRID_UM


def _effective_width(width):
    return width - WIDTH_LOSS_UM - 0.0672 * max(0.69 - width, 0.0)


def xhigh_po_ohms(width, length):
    """Nominal resistance of one res_xhigh_po of drawn width and length in um, heads included."""
    if width <= 0 or length <= LENGTH_LOSS_UM:
        raise SizingError(f"res_xhigh_po of {width} x {length} um has no body")
    effective = _effective_width(width)
    head = HEAD_OHM_UM / (width - WIDTH_LOSS_UM + 1.41 - 0.0672 * max(0.69 - width, 0.0))
    return SHEET_OHMS * (length - LENGTH_LOSS_UM) / effective + 2 * head


def xhigh_po_end_capacitance(width, length):
    """Parasitic capacitance to the substrate at one end of a res_xhigh_po, as the kit's model places it."""
    return 0.5 * POLY_CAP_F_PER_UM2 * (width - WIDTH_LOSS_UM) * (length + HEAD_LENGTH_UM)


def xhigh_po_length(width, ohms):
    """Drawn length in um that gives a nominal resistance, rounded up to the grid."""
    head = xhigh_po_ohms(width, 1.0) - SHEET_OHMS * (1.0 - LENGTH_LOSS_UM) / _effective_width(width)
    body = ohms - head
    if body <= 0:
        raise SizingError(f"{ohms:.0f} Ohm is below the two heads of a {width} um res_xhigh_po ({head:.0f} Ohm)")
    return grid_up(body * _effective_width(width) / SHEET_OHMS + LENGTH_LOSS_UM)


def check_load(width, length):
    """Refuse a load resistor that misses the matching budget or can't be drawn at half length."""
    area = width * length
    if area < MIN_LOAD_AREA_UM2 - 1e-9:
        raise SizingError(f"load resistor {width} x {length} um has {area:.3f} um2, below the matching budget of {MIN_LOAD_AREA_UM2} um2")
    if length / 2 < MIN_HALF_LENGTH_UM - 1e-9:
        raise SizingError(f"load resistor length {length} um has a half length of {length / 2:.3f} um, below {MIN_HALF_LENGTH_UM} um")
