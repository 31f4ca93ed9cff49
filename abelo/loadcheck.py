"""Capacitance of every ring input of phase_sel at each select state, at 500 MHz, the selector's load bench of signoff."""

import os
import re
import sys
import tomllib
from pathlib import Path

from . import ngspice, selector
from .bias_bench import logical_lines
from .kit import SizingError

CELL = "phase_sel"
PHASES = 8
CODES = 16
INPUTS = tuple(f"p{k}" for k in range(PHASES)) + tuple(f"n{k}" for k in range(PHASES))
STATES = tuple(range(CODES)) + (None,)      # None: every select low
OUTPUTS = ("lo_ip", "lo_in", "lo_qp", "lo_qn")
FREQ_HZ = 500e6
DRIVE_V = 0.5                               # AC amplitude on each output of the driven stage
BELOW_VDD = 0.2                             # ring output common mode under vdd
IBIAS_A = 25e-6
BANKS = {"i": "I pair", "q": "Q pair", "d": "dummy pair"}

CONFIG = Path("signoff/lo_core.toml")
ROW = "sel_load_spread"
INIT = ngspice.INIT + ["set numdgt=10"]


class LoadError(ValueError):
    """A run, output or configuration that gives no trustworthy reading."""


# SELECT STATES

def tag(state):
    return "z" if state is None else f"c{state}"


def label(state):
    return "all-zero" if state is None else f"code {state}"


def selects(state):
    """Levels of sel_i0..7, sel_q0..7, sign_i and sign_q, as {port: high}, from the code table."""
    levels = {f"sel_{bank}{k}": False for bank in "iq" for k in range(PHASES)} | {"sign_i": False, "sign_q": False}
    if state is None:
        return levels
    try:
        word = selector.select_word(state)
    except SizingError as error:
        raise LoadError(str(error)) from None
    for bank in "iq":
        levels.update({f"sel_{bank}{k}": bool(level) for k, level in enumerate(word[f"sel_{bank}"])})
        levels[f"sign_{bank}"] = bool(word[f"sign_{bank}"])
    return levels


def bank(state, phase):
    """Which stage 1 pair on ring phase phase conducts in the state: i, q or d."""
    levels = selects(state)
    if levels[f"sel_i{phase}"]:
        return "i"
    if levels[f"sel_q{phase}"]:
        return "q"
    return "d"


def ports():
    return list(INPUTS) + list(selects(None)) + ["ibias"] + list(OUTPUTS) + ["vdd", "vss"]


def cell_ports(text, cell=CELL):
    """Ports of the cell in the order of its .subckt line, which must hold exactly the planned ones.
    The deck wires them by name because an extracted netlist may order them otherwise."""
    opening = re.compile(rf"^\s*\.subckt\s+{re.escape(cell)}(\s|$)", re.IGNORECASE)
    lines = [line for line in logical_lines(text) if opening.match(line)]
    if len(lines) != 1:
        raise LoadError(f"{len(lines)} definitions of subcircuit {cell} in the netlist, expected one")
    found = [word.lower() for word in lines[0].split()[2:] if "=" not in word]
    if sorted(found) != sorted(ports()):
        missing, extra = sorted(set(ports()) - set(found)), sorted(set(found) - set(ports()))
        raise LoadError(f"subcircuit {cell} has ports {' '.join(found)}: missing {', '.join(missing) or 'none'}, "
                        f"unplanned {', '.join(extra) or 'none'}")
    return found


# DECK
# One copy of the cell, whose select lines follow vdd through gains of 0 or 1 that the control
# section sets state by state. Seventeen copies in one circuit took ngspice 5 minutes at tt, 4 of
# them for a deck with a single AC run. Each run's plot is destroyed once printed, because with
# every plot kept ngspice slowed to 1.9 s a state by the last one.
# The two outputs of a stage are driven together in anti-phase, as the ring drives them, so the
# conducting pair's common source is an AC ground and its whole gate capacitance is seen. Driven
# one output at a time, that source follows the gate and only about half of it shows.

def vector(state, name):
    return f"c_{tag(state)}_{name}"


def deck(header, netlist, cell=CELL, freq=FREQ_HZ):
    node = {name: name for name in ports()} | {"vss": "0"}
    order = cell_ports(Path(netlist).read_text(), cell)
    lines = [
        f"* {cell} ring input capacitance at {freq * 1e-6:g} MHz in every select state",
        f".include {Path(header).resolve()}",
        f".include {Path(netlist).resolve()}",
        "",
        f"xdut {' '.join(node[name] for name in order)} {cell}",
        "vdd vdd 0 {vdd}",
        f"iibias vdd ibias {IBIAS_A:g}",
    ]
    lines += [f"vp{phase} p{phase} 0 dc {{vdd-{BELOW_VDD:g}}} ac 0" for phase in range(PHASES)]
    lines += [f"vn{phase} n{phase} 0 dc {{vdd-{BELOW_VDD:g}}} ac 0 180" for phase in range(PHASES)]
    lines += [f"e{name} {name} 0 vdd 0 0" for name in selects(None)]
    lines += [f"c{name} {name} 0 {{cload}}" for name in OUTPUTS]

    lines += ["", ".control"]
    for state in STATES:
        lines += ["", f"* {label(state).upper()}"]
        lines += [f"alter e{name} gain={int(high)}" for name, high in selects(state).items()]
        for phase in range(PHASES):
            stage = (f"p{phase}", f"n{phase}")
            lines += [f"alter v{name} acmag={DRIVE_V:g}" for name in stage]
            lines += [f"ac lin 1 {freq:g} {freq:g}"]
            lines += [f"let {vector(state, name)} = -imag(i(v{name}) / v({name})) / (2 * pi * {freq:g}) * 1e15" for name in stage]
            lines += [f"print {vector(state, name)}" for name in stage]
            lines += [f"alter v{name} acmag=0" for name in stage]
            lines += ["destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# READING

def read(text):
    """{input: {state: fF}} from the printed output, with every reading present, a number and positive."""
    try:
        found = ngspice.parse(text, [vector(state, name) for name in INPUTS for state in STATES])
    except ngspice.SimulationError as error:
        raise LoadError(str(error)) from None
    caps = {name: {state: found[vector(state, name)] for state in STATES} for name in INPUTS}
    if bad := [f"{name} at {label(state)}" for name in INPUTS for state in STATES if not caps[name][state] > 0]:
        raise LoadError(f"no positive capacitance on {', '.join(bad)}")
    return caps


def spreads(caps):
    return {name: max(caps[name].values()) - min(caps[name].values()) for name in INPUTS}


def worst(spread):
    """The input with the largest spread, the first in INPUTS among equals."""
    name = max(INPUTS, key=lambda name: spread[name])
    return name, spread[name]


def bound(config=CONFIG, row=ROW):
    """The max of the spec row, in fF."""
    config = Path(config)
    try:
        rows = {entry.get("name"): entry for entry in tomllib.loads(config.read_text()).get("spec", [])}
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise LoadError(f"{config}: {error}") from None
    try:
        return float(rows[row]["max"])
    except (KeyError, TypeError, ValueError):
        raise LoadError(f"{config}: no spec row {row} with a max") from None


def past(spread, limit):
    return [name for name in INPUTS if spread[name] > limit]


def report(caps, limit):
    spread = spreads(caps)
    lines = []
    for name in INPUTS:
        low = min(STATES, key=lambda state: caps[name][state])
        high = max(STATES, key=lambda state: caps[name][state])
        lines.append(f"loadcheck: {name} {caps[name][low]:.4f} fF at {label(low)} ({BANKS[bank(low, int(name[1:]))]} conducting) "
                     f"to {caps[name][high]:.4f} fF at {label(high)} ({BANKS[bank(high, int(name[1:]))]} conducting)")
    lines += [f"{name}_spread_ff = {spread[name]:.4f}" for name in INPUTS]
    name, largest = worst(spread)
    lines += [f"spread_ff = {largest:.4f}", f"loadcheck: worst input {name}, {largest:.4f} fF"]
    if over := past(spread, limit):
        lines.append(f"loadcheck: spread past {limit:g} fF on {', '.join(over)}")
    return lines


# RUN

def measure(folder, header, netlist, cell=CELL):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "load.sp").write_text(deck(header, netlist, cell))
    ngspice.run(folder / "load.sp", folder, [], init=INIT)
    return read((folder / "ngspice.log").read_text())


def main():
    try:
        folder = os.environ.get("SIGNOFF_DIR")
        header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
        if not (folder and header and netlist):
            raise LoadError("SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set: the bench runs under signoff")
        limit = bound()
        print("\n".join(report(measure(folder, header, netlist), limit)))
        return 0
    except (LoadError, ngspice.SimulationError, OSError) as error:
        print(f"loadcheck: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
