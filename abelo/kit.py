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

# Corners of the body sheet resistance and the head factor (parameters_res_*.spice)
RESISTOR_CORNERS = {"low": (1700.0, 0.875), "nominal": (SHEET_OHMS, 1.0), "high": (2300.0, 1.125)}

# The body model's tc1 and tc2 (models_resistors.spice), with tc1 at the nominal sheet resistance.
# ngspice drops them on the kit's behavioural body, so they serve the study of the temperature only.
XHIGH_PO_TC = (-1.47e-3 - 5e-7 * SHEET_OHMS, 2.7e-6)
XHIGH_PO_TNOM = 25.0

# MIM CAPACITOR
# cap_mim_m3_1: C = ca (w + dw)(l + dw), with ca in F/um2 and the edge growth dw in um at each
# corner (parameters_cap_*.spice)
MIM_CORNERS = {"low": (1.78e-15, 0.055), "nominal": (2.0e-15, 0.15), "high": (2.23e-15, 0.245)}

# NFET DRAINS
# Magic's generator draws an end diffusion 0.29 um long and the diffusion between two gates 0.33 um,
# so a drain shared by two fingers has 0.33 / 0.58 of the junction of two end drains
END_DIFFUSION_UM = 0.29
SHARED_DIFFUSION_UM = 0.33
SHARED_DRAIN_SHARE = SHARED_DIFFUSION_UM / (2 * END_DIFFUSION_UM)

# MISMATCH
# Coefficients of the kit's Monte Carlo mismatch (models_global.spice), each over the square root of
# one instance's drawn size in um as the model expressions divide them. Every instance draws its own
# values, so a device drawn as several instances averages them.
XHIGH_PO_MISMATCH = 4.64e-2      # res_xhigh_po body, over sqrt(w l mult)
POLY_HEAD_MISMATCH = 6.3e-2      # both heads of one instance together, over sqrt(w mult)
NFET_VTH_MISMATCH_V = 3.356e-3   # nfet_01v8 threshold, over sqrt(l w mult)
MIM_MISMATCH = 4.7e-3            # cap_mim_m3_1 area term, over sqrt(wc lc mult) with the edge growth
# nfet_01v8 scales its threshold draw by (a / l + b)(a / w + b)(a / (w l) + b) in delvto
NFET_VTH_GEOMETRY = ((0.008 * 8, 0.992), (0.035 * 7, 0.965), (0.001 * 56, 0.999))

# Matching budget and the half-length fault of the load resistor
MIN_LOAD_AREA_UM2 = 1.8
MIN_HALF_LENGTH_UM = 0.5

# Rules of the layout grid
GRID_UM = 0.01
MIN_RESISTOR_LENGTH_UM = 0.5


class SizingError(ValueError):
    """A request that the kit or the limits can't meet."""


def _corner(table, corner, what):
    try:
        return table[corner]
    except KeyError:
        raise SizingError(f"no {what} corner {corner!r} (has {', '.join(table)})") from None


def mim_capacitance(width, length, corner="nominal"):
    """Capacitance in F of one cap_mim_m3_1 of drawn width and length in um, at a capacitor corner."""
    if width <= 0 or length <= 0:
        raise SizingError(f"cap_mim_m3_1 of {width} x {length} um has no area")
    area, edge = _corner(MIM_CORNERS, corner, "capacitor")
    return area * (width + edge) * (length + edge)


def grid_up(value):
    """Round a length in um up to the layout grid."""
    return math.ceil(round(value / GRID_UM, 6)) * GRID_UM


def _effective_width(width):
    return width - WIDTH_LOSS_UM - 0.0672 * max(0.69 - width, 0.0)


def xhigh_po_parts(width, length, corner="nominal", body_factor=1.0):
    """Body and both heads of one res_xhigh_po of drawn width and length in um, in Ohm."""
    if width <= 0 or length <= LENGTH_LOSS_UM:
        raise SizingError(f"res_xhigh_po of {width} x {length} um has no body")
    sheet, head_share = _corner(RESISTOR_CORNERS, corner, "resistor")
    effective = _effective_width(width)
    head = head_share * HEAD_OHM_UM / (width - WIDTH_LOSS_UM + 1.41 - 0.0672 * max(0.69 - width, 0.0))
    return body_factor * sheet * (length - LENGTH_LOSS_UM) / effective, 2 * head


def xhigh_po_ohms(width, length, corner="nominal", body_factor=1.0):
    """Resistance of one res_xhigh_po of drawn width and length in um, heads included, at a resistor
    corner. body_factor scales the body alone (the documented temperature coefficient)."""
    return sum(xhigh_po_parts(width, length, corner, body_factor))


def xhigh_po_mismatch(width, length, corner="nominal"):
    """Relative sigma of one res_xhigh_po instance's resistance, from its body and its heads."""
    body, heads = xhigh_po_parts(width, length, corner)
    body_sigma = body * XHIGH_PO_MISMATCH / math.sqrt(width * length)
    head_sigma = heads * POLY_HEAD_MISMATCH / math.sqrt(width)
    return math.hypot(body_sigma, head_sigma) / (body + heads)


def nfet_vth_mismatch(width, length):
    """Threshold sigma in V of one nfet_01v8 instance of total width and length in um."""
    if width <= 0 or length <= 0:
        raise SizingError(f"nfet_01v8 of {width} x {length} um has no channel")
    geometry = 1.0
    for (slope, floor), size in zip(NFET_VTH_GEOMETRY, (length, width, width * length)):
        geometry *= slope / size + floor
    return NFET_VTH_MISMATCH_V / math.sqrt(width * length) * geometry


def mim_mismatch(width, length, corner="nominal"):
    """Relative sigma of one cap_mim_m3_1 instance's capacitance."""
    if width <= 0 or length <= 0:
        raise SizingError(f"cap_mim_m3_1 of {width} x {length} um has no area")
    _, edge = _corner(MIM_CORNERS, corner, "capacitor")
    return MIM_MISMATCH / math.sqrt((width + edge) * (length + edge))


def xhigh_po_temperature(temp):
    """The body's documented temperature factor against 25 C, which the kit's ngspice model leaves out."""
    rise = temp - XHIGH_PO_TNOM
    return 1 + XHIGH_PO_TC[0] * rise + XHIGH_PO_TC[1] * rise ** 2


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
