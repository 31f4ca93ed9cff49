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
    """Sum of the extracted capacitors on each named net, in fF. Device lines are passed over."""
    path = Path(netlist)
    if not path.is_file():
        raise WiringError(f"{path} is missing: no extracted netlist")
    totals = dict.fromkeys(nodes, 0.0)
    found = 0
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line[:1] in ("C", "c"):
            continue
        match = CAPACITOR.match(line)
        if not match:
            raise WiringError(f"{path}:{number}: unreadable capacitor line {line!r}")
        try:
            value = float(match[3])
        except ValueError:
            raise WiringError(f"{path}:{number}: capacitance {match[3]!r} is not a number") from None
        found += 1
        for net in (match[1], match[2]):
            if net in totals:
                totals[net] += value * 1e15
    if not found:
        raise WiringError(f"{path}: no extracted capacitors")
    empty = [net for net, value in totals.items() if value <= 0]
    if empty:
        raise WiringError(f"{path}: no wiring on {', '.join(empty)}")
    return totals


def record(report, netlist, run, out):
    """Write the committed wiring file from one signoff run."""
    data = {
        "generator": "abelo wiring record, from signoff's report.json and extracted netlist",
        "cell": CELL,
        "run": run,
        "wiring_fF": round(report_figure(report), 3),
        "node_fF": {net: round(value, 3) for net, value in node_wiring(netlist).items()},
    }
    files.write_text(out, json.dumps(data, indent=2) + "\n")
    return data


def load(path):
    """The committed wiring: the run, the cell's total and each ring node's share, in fF."""
    path = Path(path)
    try:
        data = json.loads(path.read_text())
        total, nodes, run = float(data["wiring_fF"]), {net: float(data["node_fF"][net]) for net in NODES}, str(data["run"])
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise WiringError(f"{path}: no committed wiring to read ({error})") from None
    if not all(math.isfinite(value) and value > 0 for value in [total, *nodes.values()]):
        raise WiringError(f"{path}: a wiring figure is not a positive number")
    return {"run": run, "wiring_fF": total, "node_fF": nodes}


def compare(committed, report, tolerance=TOLERANCE):
    """The committed total against the one just extracted; a difference past the tolerance fails."""
    before = load(committed)["wiring_fF"]
    now = report_figure(report)
    change = now / before - 1
    if abs(change) > tolerance:
        raise WiringError(f"{CELL}.wiring_fF is {now:.2f} fF against {before:.2f} fF committed in {committed} "
                          f"({100 * change:+.1f} percent, past {100 * tolerance:.0f}): record the new run and size again")
    return before, now, change
