"""Extracted wiring of ring_vco: read from signoff's report and extracted netlist, committed with its run, and compared with a new run."""

import json
import math
import re
from pathlib import Path

from . import files
from .kit import SizingError

CELL = "ring_vco"
TOLERANCE = 0.10
NODES = tuple(f"{side}{k}" for side in "pn" for k in range(8))
CAPACITOR = re.compile(r"^C\S*\s+(\S+)\s+(\S+)\s+(\S+)\s*$")
BOTTOM = re.compile(r"_bottom\d+$")     # a trim branch's bottom plate net, as the extracted netlist names it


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


def node_wiring(netlist, nodes=NODES):
    """Sum of the extracted capacitors on each named net, in fF, as {net: (floor, branch)}. A capacitor
    to the bottom plate of a trim branch (the MIM's own fringe) switches with its branch, so it is kept
    apart from the floor. Device lines are passed over."""
    path = Path(netlist)
    if not path.is_file():
        raise WiringError(f"{path} is missing: no extracted netlist")
    floor, branch = dict.fromkeys(nodes, 0.0), dict.fromkeys(nodes, 0.0)
    found = 0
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
        found += 1
        for net, other in ((match[1], match[2]), (match[2], match[1])):
            if net in floor:
                (branch if BOTTOM.search(other) else floor)[net] += value
    if not found:
        raise WiringError(f"{path}: no extracted capacitors")
    empty = [net for net, value in floor.items() if value <= 0]
    if empty:
        raise WiringError(f"{path}: no wiring on {', '.join(empty)}")
    return {net: (floor[net], branch[net]) for net in nodes}


def record(report, netlist, run, out):
    """Write the committed wiring file from one signoff run."""
    data = {
        "generator": "abelo wiring record, from signoff's report.json and extracted netlist",
        "cell": CELL,
        "run": run,
        "wiring_fF": round(report_figure(report), 3),
    }
    nodes = node_wiring(netlist)
    data["node_fF"] = {net: round(value[0], 3) for net, value in nodes.items()}
    data["branch_fF"] = {net: round(value[1], 3) for net, value in nodes.items()}
    files.write_text(out, json.dumps(data, indent=2) + "\n")
    return data


def load(path):
    """The committed wiring: the run, the cell's total and each ring node's share, in fF."""
    path = Path(path)
    try:
        data = json.loads(path.read_text())
        total, nodes, run = float(data["wiring_fF"]), {net: float(data["node_fF"][net]) for net in NODES}, str(data["run"])
        branches = {net: float(data.get("branch_fF", {}).get(net, 0.0)) for net in NODES}
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise WiringError(f"{path}: no committed wiring to read ({error})") from None
    if not all(math.isfinite(value) and value > 0 for value in [total, *nodes.values()]):
        raise WiringError(f"{path}: a wiring figure is not a positive number")
    if not all(math.isfinite(value) and value >= 0 for value in branches.values()):
        raise WiringError(f"{path}: a branch figure is negative or not a number")
    return {"run": run, "wiring_fF": total, "node_fF": nodes, "branch_fF": branches}


def compare(committed, report, tolerance=TOLERANCE):
    """The committed total against the one just extracted; a difference past the tolerance fails."""
    before = load(committed)["wiring_fF"]
    now = report_figure(report)
    change = now / before - 1
    if abs(change) > tolerance:
        raise WiringError(f"{CELL}.wiring_fF is {now:.2f} fF against {before:.2f} fF committed in {committed} "
                          f"({100 * change:+.1f} percent, past {100 * tolerance:.0f}): record the new run and size again")
    return before, now, change
