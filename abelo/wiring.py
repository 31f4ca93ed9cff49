"""Extracted wiring of ring_vco and phase_sel: read from signoff's report and extracted netlists, committed with its run, and compared with a new run."""

import json
import math
import re
from pathlib import Path

from . import files
from .kit import SizingError

CELL = "ring_vco"
SELECTOR = "phase_sel"
SELECTOR_PAIRS = {"summing": (("si_p", "si_n"), ("sq_p", "sq_n")), "output": (("lo_ip", "lo_in"), ("lo_qp", "lo_qn"))}
TOLERANCE = 0.10
NODES = tuple(f"{side}{k}" for side in "pn" for k in range(8))
PHASE_DEG = {f"{side}{k}": 22.5 * k + (180.0 if side == "n" else 0.0) for side in "pn" for k in range(8)}   # in the running ring
CAPACITOR = re.compile(r"^C\S*\s+(\S+)\s+(\S+)\s+(\S+)\s*$")
BOTTOM = re.compile(r"^x?trim_([pn]\d+)_bottom(\d+)$")   # a branch's bottom plate, as the extracted netlist names it


class WiringError(SizingError):
    """A wiring figure that is missing, garbled or out of step with the layout."""


def report_figure(report, cell=CELL):
    """CELL.wiring_fF of signoff's report.json."""
    path = Path(report)
    try:
        figures = json.loads(path.read_text())["figures"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise WiringError(f"{path}: no figures to read ({error})") from None
    value = figures.get(f"{cell}.wiring_fF")
    if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise WiringError(f"{path}: no {cell}.wiring_fF figure (is pex run?)")
    return float(value)


def capacitors(path):
    """(net, net, fF) of every capacitor line of an extracted netlist; device lines are passed over."""
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line[:1] in ("C", "c"):
            continue
        match = CAPACITOR.match(line)
        if not match:
            raise WiringError(f"{path}:{number}: unreadable capacitor line {line!r}")
        try:
            value = float(match[3]) * 1e15
        except ValueError:
            raise WiringError(f"{path}:{number}: capacitance {match[3]!r} is not a number") from None
        yield match[1], match[2], value


def node_wiring(netlist, nodes=NODES):
    """The extracted capacitors of each ring node, in fF, as {net: (floor, fringe, bottoms)}. floor is
    the sum on the net but for the capacitors to the bottom plates of its own trim branches (the MIM's
    fringe, which switches with them). bottoms holds, for each branch, the rest of the capacitance of its
    bottom plate, which is in series with the MIM while the switch is off. Device lines are passed over."""
    path = Path(netlist)
    if not path.is_file():
        raise WiringError(f"{path} is missing: no extracted netlist")
    floor, fringe = dict.fromkeys(nodes, 0.0), {net: {} for net in nodes}
    bottoms = {net: {} for net in nodes}
    found = 0
    for first, second, value in capacitors(path):
        found += 1
        for net, other in ((first, second), (second, first)):
            plate = BOTTOM.match(other)
            if net in floor:
                if plate and plate[1] == net:
                    fringe[net][int(plate[2])] = fringe[net].get(int(plate[2]), 0.0) + value
                else:
                    floor[net] += value
            # between two bottom plates of one slice both follow the node while their switches are off
            own, beside = BOTTOM.match(net), BOTTOM.match(other)
            if own and own[1] in bottoms and other != own[1] and not (beside and beside[1] == own[1]):
                bottoms[own[1]][int(own[2])] = bottoms[own[1]].get(int(own[2]), 0.0) + value
    if not found:
        raise WiringError(f"{path}: no extracted capacitors")
    empty = [net for net, value in floor.items() if value <= 0]
    if empty:
        raise WiringError(f"{path}: no wiring on {', '.join(empty)}")
    branches = 1 + max([-1] + [k for table in (fringe, bottoms) for value in table.values() for k in value])
    return {net: (floor[net], [fringe[net].get(k, 0.0) for k in range(branches)],
                  [bottoms[net].get(k, 0.0) for k in range(branches)]) for net in nodes}


def record(report, netlist, run, out):
    """Write the committed wiring file from one signoff run."""
    if not str(run).strip():
        raise WiringError("the wiring file must name the run that measured it")
    data = {
        "generator": "abelo wiring record, from signoff's report.json and extracted netlist",
        "cell": CELL,
        "run": run,
        "wiring_fF": round(report_figure(report), 3),
    }
    nodes = node_wiring(netlist)
    data["node_fF"] = {net: round(value[0], 3) for net, value in nodes.items()}
    data["fringe_fF"] = {net: [round(part, 3) for part in value[1]] for net, value in nodes.items()}
    data["bottom_fF"] = {net: [round(part, 3) for part in value[2]] for net, value in nodes.items()}
    files.write_text(out, json.dumps(data, indent=2) + "\n")
    return data


def differential_wiring(netlist, pairs):
    """The extracted capacitance of each net of a differential pair, in fF, as the pair's differential
    signal sees it: its capacitors to every other net, and the one to its partner twice, because the
    partner moves the other way."""
    path = Path(netlist)
    if not path.is_file():
        raise WiringError(f"{path} is missing: no extracted netlist")
    partner = {net: other for pair in pairs for net, other in (pair, pair[::-1])}
    found = dict.fromkeys(partner, 0.0)
    lines = 0
    for first, second, value in capacitors(path):
        lines += 1
        for net, other in ((first, second), (second, first)):
            if net in found:
                found[net] += 2 * value if partner[net] == other else value
    if not lines:
        raise WiringError(f"{path}: no extracted capacitors")
    empty = [net for net, value in found.items() if value <= 0]
    if empty:
        raise WiringError(f"{path}: no wiring on {', '.join(empty)}")
    return found


def input_wiring(netlist, nodes=NODES):
    """The extracted capacitance of each ring input of phase_sel, in fF, by how far the other net's
    phase lies: [to nets that are no ring line, to lines 22.5 degrees away, 45, ..., 180]."""
    path = Path(netlist)
    if not path.is_file():
        raise WiringError(f"{path} is missing: no extracted netlist")
    steps = len(nodes) // 2
    found = {net: [0.0] * (steps + 1) for net in nodes}
    lines = 0
    for first, second, value in capacitors(path):
        lines += 1
        for net, other in ((first, second), (second, first)):
            if net not in found:
                continue
            apart = 0
            if other in PHASE_DEG:
                apart = round(abs(PHASE_DEG[other] - PHASE_DEG[net]) / (180 / steps))
                apart = min(apart, 2 * steps - apart)
            found[net][apart] += value
    if not lines:
        raise WiringError(f"{path}: no extracted capacitors")
    empty = [net for net, parts in found.items() if sum(parts) <= 0]
    if empty:
        raise WiringError(f"{path}: no wiring on {', '.join(empty)}")
    return found


def record_selector(report, netlist, run, out):
    """Write the committed wiring file of phase_sel from one signoff run."""
    if not str(run).strip():
        raise WiringError("the wiring file must name the run that measured it")
    data = {
        "generator": "abelo wiring record --cell phase_sel, from signoff's report.json and extracted netlist",
        "cell": SELECTOR,
        "run": run,
        "wiring_fF": round(report_figure(report, SELECTOR), 3),
    }
    for kind, pairs in SELECTOR_PAIRS.items():
        data[f"{kind}_fF"] = {net: round(value, 3) for net, value in differential_wiring(netlist, pairs).items()}
    data["input_fF"] = {net: [round(part, 3) for part in parts] for net, parts in input_wiring(netlist).items()}
    files.write_text(out, json.dumps(data, indent=2) + "\n")
    return data


def load_selector(path):
    """The committed wiring of phase_sel: the run, the cell's total, each summing and output net's
    differential capacitance and each ring input's capacitances by phase step, in fF."""
    path = Path(path)
    try:
        data = json.loads(path.read_text())
        found = {"run": str(data["run"]), "wiring_fF": float(data["wiring_fF"])}
        for kind, pairs in SELECTOR_PAIRS.items():
            found[f"{kind}_fF"] = {net: float(data[f"{kind}_fF"][net]) for pair in pairs for net in pair}
        found["input_fF"] = {net: [float(part) for part in data["input_fF"][net]] for net in NODES}
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise WiringError(f"{path}: no committed wiring to read ({error})") from None
    values = [found["wiring_fF"]] + [value for kind in SELECTOR_PAIRS for value in found[f"{kind}_fF"].values()]
    if not all(math.isfinite(value) and value > 0 for value in values):
        raise WiringError(f"{path}: a wiring figure is not a positive number")
    steps = len(NODES) // 2 + 1
    parts = [part for value in found["input_fF"].values() for part in value]
    if any(len(value) != steps for value in found["input_fF"].values()) or not all(math.isfinite(part) and part >= 0 for part in parts):
        raise WiringError(f"{path}: a ring input needs {steps} capacitances, none negative")
    return found


def load(path):
    """The committed wiring: the run, the cell's total and each ring node's share, in fF."""
    path = Path(path)
    try:
        data = json.loads(path.read_text())
        total, nodes, run = float(data["wiring_fF"]), {net: float(data["node_fF"][net]) for net in NODES}, str(data["run"])
        fringes = {net: [float(part) for part in data.get("fringe_fF", {}).get(net, [])] for net in NODES}
        bottoms = {net: [float(part) for part in data.get("bottom_fF", {}).get(net, [])] for net in NODES}
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise WiringError(f"{path}: no committed wiring to read ({error})") from None
    if not all(math.isfinite(value) and value > 0 for value in [total, *nodes.values()]):
        raise WiringError(f"{path}: a wiring figure is not a positive number")
    parts = [part for table in (fringes, bottoms) for value in table.values() for part in value]
    if not all(math.isfinite(part) and part >= 0 for part in parts):
        raise WiringError(f"{path}: a branch figure is negative or not a number")
    return {"run": run, "wiring_fF": total, "node_fF": nodes, "fringe_fF": fringes, "bottom_fF": bottoms}


def compare(committed, report, tolerance=TOLERANCE, cell=CELL):
    """The committed total against the one just extracted; a difference past the tolerance fails."""
    before = (load_selector if cell == SELECTOR else load)(committed)["wiring_fF"]
    now = report_figure(report, cell)
    change = now / before - 1
    if abs(change) > tolerance:
        raise WiringError(f"{cell}.wiring_fF is {now:.2f} fF against {before:.2f} fF committed in {committed} "
                          f"({100 * change:+.1f} percent, past {100 * tolerance:.0f}): record the new run and size again")
    return before, now, change


def compare_inputs(committed, netlist, tolerance=TOLERANCE):
    """The mean extracted capacitance of phase_sel's ring inputs, which sizes the ring, committed against
    the one just extracted; a difference past the tolerance fails."""
    def mean(inputs):
        return sum(map(sum, inputs.values())) / len(inputs)
    before, now = mean(load_selector(committed)["input_fF"]), mean(input_wiring(netlist))
    change = now / before - 1
    if abs(change) > tolerance:
        raise WiringError(f"phase_sel's ring inputs carry {now:.2f} fF each against {before:.2f} fF committed in {committed} "
                          f"({100 * change:+.1f} percent, past {100 * tolerance:.0f}): record the new run and size again")
    return before, now, change
