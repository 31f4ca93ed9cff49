"""Loop gain and start-up of lo_bias at one corner, the bias bench of signoff, with the full-break and run-length checks."""

import argparse
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import ngspice
from .bias import VREF_V
from .gmid import TableError, kit_library

CELL = "lo_bias"
NET = "rtop"
BREAK = "rtop_break"
DRIVE = "rtop_drive"
NFET = "sky130_fd_pr__nfet_01v8"
LOADS = Path("build/netlist/bias_bench.spice")
INIT = ngspice.INIT + ["set numdgt=10"]

# AC SWEEP
# Voltage injection departs from the full break once the pair's gate capacitance is no longer small
# against rtop. At tt (make loopcheck at b5196af) the two differ by 0.4 dB at 30 MHz and 30 dB at
# 1 GHz, where |T| is back at -7 dB, and a sweep to 10 GHz read |T| above 1 again near 4 GHz. The
# sweep therefore stops at 1 GHz.
START_HZ = 1.0
STOP_HZ = 1e9
DECADE_POINTS = 50
POSITIVE_DEG = 10.0                 # largest phase of T at the first point
BIG_HENRY = 1e9
BIG_FARAD = 1.0

# START-UP
# Twice the length moved start_us by under 1 ps and the final currents by under 1e-11, and half the
# largest step moved start_us by 0.01 ns at most, at every point of the bias rows on the schematic
# (make biaslengths at b5196af).
RAMP_S = 100e-9
STOP_S = 3e-6
STEP_S = 1e-9
BAND = 0.01
FINAL_SHARE = 0.1                   # end of the run that the final values average
DRAIN_V = 0.5

# CHECKS
AGREE_DEG = 2.0
AGREE_SHARE = 0.05
LENGTH_START_S = 2e-9
LENGTH_SHARE = 5e-4


class BenchError(ValueError):
    """A netlist, waveform or run that gives no trustworthy figure."""


# NETLIST REWRITE

def logical_lines(text):
    """The lines of a netlist with their + continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.lstrip().startswith("+") and lines:
            lines[-1] = lines[-1].rstrip() + " " + line.lstrip()[1:].strip()
        else:
            lines.append(line)
    return lines


def nodes_of(line):
    """Nodes and model of an element line: the words after its name and before its first parameter,
    the last of them being the model or subcircuit."""
    words = []
    for word in line.split()[1:]:
        if "=" in word:
            break
        words.append(word)
    if not words:
        raise BenchError(f"an element line without nodes: {line.strip()}")
    return words[:-1], words[-1]


def break_loop(text, inserted, cell=CELL, net=NET, broken=BREAK):
    """A copy of the netlist in which every nfet of the cell with its gate on net has it on broken
    instead, with the inserted lines at the end of the cell. Returns the text and the moved devices."""
    lines = logical_lines(text)
    opening = re.compile(rf"^\s*\.subckt\s+{re.escape(cell)}(\s|$)", re.IGNORECASE)
    starts = [index for index, line in enumerate(lines) if opening.match(line)]
    if len(starts) != 1:
        raise BenchError(f"{len(starts)} definitions of subcircuit {cell} in the netlist, expected one")
    start = starts[0]
    end = next((index for index in range(start + 1, len(lines)) if re.match(r"^\s*\.ends\b", lines[index], re.IGNORECASE)), None)
    if end is None:
        raise BenchError(f"subcircuit {cell} has no .ends")

    nets, names, moved = set(lines[start].lower().split()[2:]), set(), []
    for index in range(start + 1, end):
        line = lines[index]
        if not line.strip() or line.lstrip()[0] in "*.$":
            continue
        nodes, model = nodes_of(line)
        names.add(line.split()[0].lower())
        nets.update(node.lower() for node in nodes)
        if line.lstrip()[0] in "xX" and model.lower() == NFET:
            if len(nodes) != 4:
                raise BenchError(f"an nfet without four terminals: {line.strip()}")
            if nodes[1].lower() == net:
                lines[index] = re.sub(r"^(\s*\S+\s+\S+\s+)\S+", rf"\g<1>{broken}", line)
                moved.append(line.split()[0])
    if net not in nets:
        raise BenchError(f"no net {net} in subcircuit {cell}")
    if broken in nets:
        raise BenchError(f"subcircuit {cell} already has a net {broken}")
    if taken := sorted(names & {line.split()[0].lower() for line in inserted}):
        raise BenchError(f"subcircuit {cell} already has an element {', '.join(taken)}")
    if not moved:
        raise BenchError(f"no {NFET} of {cell} has its gate on {net}")
    return "\n".join(lines[:end] + inserted + lines[end:]) + "\n", moved


def voltage_injection(text):
    """The loop opened at the OTA input's gate by a 0 V source carrying AC 1."""
    return break_loop(text, [f"vloop {BREAK} {NET} dc 0 ac 1"])


def full_break(text):
    """The loop opened for AC alone: a large inductor holds the DC path and a large capacitor brings
    the drive to the gate."""
    return break_loop(text, [f"lbreak {NET} {BREAK} {BIG_HENRY:g}", f"cbreak {BREAK} {DRIVE} {BIG_FARAD:g}",
                             f"vdrive {DRIVE} 0 dc 0 ac 1"])


# DECKS

def circuit(title, header, netlist, loads, reference, rtop):
    return [
        f"* {title}",
        f".include {Path(header).resolve()}",
        f".include {Path(netlist).resolve()}",
        f".include {Path(loads).resolve()}",
        "",
        "vdd vdd 0 {vdd}",
        "vss vss 0 0",
        f"vref vref 0 {reference}",
        f"xbias vref ibias_ring ibias_sel vdd vss {CELL}",
        "",
        "* LOADS",
        "* Zero-volt sources carry the port currents.",
        "vring ibias_ring ring_in 0",
        "xring ring_in tails vss bias_ring_load",
        f"vtails tails 0 {DRAIN_V:g}",
        "vsel ibias_sel sel_in 0",
        "xsel sel_in vss bias_sel_load",
        "",
        "* Newton once settled at ss_hi, 125 C, 1.98 V with rtop at -120 V, an unphysical root of the",
        "* behavioural body of res_xhigh_po, and the loop then had no gain. The nodeset holds rtop where",
        "* the reference puts it.",
        f".nodeset v(xbias.{NET})={rtop:g}",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "set wr_nomsg",
    ]


def loop_deck(header, netlist, loads, out="loop.dat"):
    lines = circuit("lo_bias loop gain with the loop opened at the OTA input on rtop", header, netlist, loads, f"{VREF_V:g}", VREF_V)
    lines += [
        "op",
        f"let rtop_dc = v(xbias.{NET})",
        "print rtop_dc",
        f"ac dec {DECADE_POINTS} {START_HZ:g} {STOP_HZ:g}",
        f"let rtop = v(xbias.{NET})",
        f"let broken = v(xbias.{BREAK})",
        f"wrdata {out} rtop broken",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def start_deck(header, netlist, loads, stop=STOP_S, step=STEP_S, out="start.dat"):
    lines = circuit("lo_bias start-up on a vref ramp", header, netlist, loads, f"pwl(0 0 {RAMP_S:g} {VREF_V:g})", 0.0)
    lines += [
        f"tran {step / 2:g} {stop:g} 0 {step:g}",
        "let ring = i(vring)",
        "let sel = i(vsel)",
        "let supply = -i(vdd)",
        f"let rtop = v(xbias.{NET})",
        f"wrdata {out} ring sel supply rtop",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# READING

def read_table(path, names):
    try:
        return ngspice.read_wrdata(path, names)
    except ngspice.SimulationError as error:
        raise BenchError(str(error)) from None


def read_loop(path):
    """Frequency and loop gain T = -v(rtop) / v(break) from the AC output, which must span the whole sweep."""
    table = read_table(path, ["frequency", "rtop", "rtop", "broken", "broken"])
    freq = table[:, 0]
    if not (np.isclose(freq[0], START_HZ, rtol=1e-6) and np.isclose(freq[-1], STOP_HZ, rtol=1e-6)):
        raise BenchError(f"{path}: the sweep runs from {freq[0]:g} to {freq[-1]:g} Hz, not {START_HZ:g} to {STOP_HZ:g}")
    rtop, broken = table[:, 1] + 1j * table[:, 2], table[:, 3] + 1j * table[:, 4]
    if np.any(broken == 0):
        raise BenchError(f"{path}: the break net holds no signal")
    return freq, -rtop / broken


def margin(freq, gain):
    """Unity-gain frequency (where |T| last falls through 1) and phase margin in degrees, with the phase
    unwrapped from the low end, where T must be positive real."""
    freq, gain = np.asarray(freq, float), np.asarray(gain, complex)
    if freq.ndim != 1 or freq.shape != gain.shape or len(freq) < 3:
        raise BenchError("frequency and loop gain must be equal one-dimensional arrays of three points or more")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(gain))) or freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise BenchError("frequencies must be positive and increasing, and every value a number")
    magnitude = np.abs(gain)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if magnitude[0] <= 1:
        raise BenchError(f"|T| is {magnitude[0]:.3g} at {freq[0]:g} Hz: there is no loop gain to cross")
    if abs(phase[0]) > POSITIVE_DEG:
        raise BenchError(f"T has a phase of {phase[0]:.1f} degrees at {freq[0]:g} Hz, not positive real: the sign or the break is wrong")
    if magnitude[-1] >= 1:
        raise BenchError(f"|T| is still {magnitude[-1]:.3g} at {freq[-1]:g} Hz, the end of the sweep")
    last = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0][-1]
    low, high = np.log(magnitude[last]), np.log(magnitude[last + 1])
    share = low / (low - high)
    ugf = float(np.exp(np.log(freq[last]) + share * np.log(freq[last + 1] / freq[last])))
    return ugf, float(180.0 + phase[last] + share * (phase[last + 1] - phase[last]))


def read_start(path, stop=STOP_S):
    """Time, ring and selector currents, supply current and rtop of the start-up run, which must reach its stop."""
    table = read_table(path, ["time", "ring", "sel", "supply", "rtop"])
    if not np.isclose(table[-1, 0], stop, rtol=1e-6, atol=1e-12):
        raise BenchError(f"{path}: the run ends at {table[-1, 0]:g} s, not {stop:g} s")
    return table.T


def final(time, value, share=FINAL_SHARE):
    """Average over the last share of the run, weighted by time."""
    window = time >= time[-1] - share * (time[-1] - time[0])
    if np.count_nonzero(window) < 2:
        raise BenchError("fewer than two samples in the end of the run")
    part, values = time[window], value[window]
    return float(np.sum((values[1:] + values[:-1]) * np.diff(part)) / (2 * (part[-1] - part[0])))


def start_up(time, ring, rtop, vref=VREF_V, ramp_start=0.0, band=BAND):
    """Final ring current, whether rtop ended within band of vref, and the time from the ramp's start
    after which the ring current stays within band of its final value. A bias that did not start, or
    did not settle, gets the run's length."""
    time, ring, rtop = (np.asarray(item, float) for item in (time, ring, rtop))
    if time.ndim != 1 or not (time.shape == ring.shape == rtop.shape) or len(time) < 3:
        raise BenchError("time, current and rtop must be equal one-dimensional arrays of three points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(ring)) and np.all(np.isfinite(rtop))):
        raise BenchError("a start-up waveform holds a value that is not a number")
    if np.any(np.diff(time) <= 0):
        raise BenchError("time does not increase")
    length = time[-1] - ramp_start
    found = {"ring_a": final(time, ring), "rtop_v": final(time, rtop), "length_s": length}
    if abs(found["rtop_v"] - vref) > band * vref:
        return found | {"start_s": length, "note": f"rtop ends at {found['rtop_v']:.4f} V against vref {vref:g} V: "
                                                    f"the bias did not start, so start_us is the run's length"}
    edge = band * abs(found["ring_a"])
    outside = np.nonzero(np.abs(ring - found["ring_a"]) > edge)[0]
    if len(outside) == 0:
        return found | {"start_s": max(time[0] - ramp_start, 0.0), "note": ""}
    last = outside[-1]
    if last == len(time) - 1:
        return found | {"start_s": length, "note": "ibias_ring is outside 1 percent of its final value at the end of the run: "
                                                   "it did not settle, so start_us is the run's length"}
    target = found["ring_a"] + np.sign(ring[last] - found["ring_a"]) * edge
    share = (target - ring[last]) / (ring[last + 1] - ring[last])
    return found | {"start_s": float(time[last] + share * (time[last + 1] - time[last]) - ramp_start), "note": ""}


# RUNS

def run_loop(folder, header, netlist, loads, opened=voltage_injection):
    """Unity-gain frequency and phase margin of the loop opened by opened, in a folder of its own."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text, _ = opened(Path(netlist).read_text())
    (folder / "opened.spice").write_text(text)
    (folder / "loop.sp").write_text(loop_deck(header, folder / "opened.spice", loads))
    rtop = ngspice.run(folder / "loop.sp", folder, ["rtop_dc"], init=INIT)["rtop_dc"]
    if abs(rtop - VREF_V) > BAND * VREF_V:
        raise BenchError(f"the opened loop's operating point has rtop at {rtop:.4g} V against vref {VREF_V:g} V; see {folder / 'ngspice.log'}")
    return margin(*read_loop(folder / "loop.dat"))


def run_start(folder, header, netlist, loads, stop=STOP_S, step=STEP_S):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "start.sp").write_text(start_deck(header, netlist, loads, stop, step))
    ngspice.run(folder / "start.sp", folder, [], init=INIT)
    time, ring, selector, supply, rtop = read_start(folder / "start.dat", stop)
    found = start_up(time, ring, rtop)
    return found | {"sel_a": final(time, selector), "supply_a": final(time, supply)}


def figures(folder, header, netlist, loads):
    ugf, pm = run_loop(Path(folder) / "loop", header, netlist, loads)
    found = run_start(Path(folder) / "start", header, netlist, loads)
    return found | {"ugf_hz": ugf, "pm_deg": pm}


def report(found):
    lines = [f"pm_deg = {found['pm_deg']:.3f}", f"ugf_mhz = {found['ugf_hz'] * 1e-6:.4f}",
             f"start_us = {found['start_s'] * 1e6:.4f}", f"ibias_ring_ua = {found['ring_a'] * 1e6:.4f}",
             f"ibias_sel_ua = {found['sel_a'] * 1e6:.4f}", f"idd_ua = {found['supply_a'] * 1e6:.4f}",
             f"rtop_v = {found['rtop_v']:.5f}"]
    return ([f"bias_bench: {found['note']}"] if found["note"] else []) + lines


def kit_header(folder, corner="tt"):
    """Models of one corner at 27 C and 1.8 V, as signoff's header gives them. The kit library's
    section is written out with its includes made absolute, because ngspice read the same models
    through .lib in 6 s against 0.4 s."""
    library = kit_library()
    text = library.read_text().split("\n")
    try:
        start = text.index(f".lib {corner}")
        end = text.index(f".endl {corner}", start)
    except ValueError:
        raise BenchError(f"{library} has no section {corner}") from None
    lines = [re.sub(r"^\.include\s+(\S+)", lambda match: f".include {library.parent / match[1]}", line) for line in text[start + 1:end]]
    path = Path(folder) / "header.spice"
    path.write_text("\n".join([f"* {corner}"] + lines + [".temp 27", ".param vdd=1.8", ""]))
    return path


def check_loop(netlist, loads, folder, header=None):
    """Unity-gain frequency and phase margin of the loop opened by voltage injection and by the full break, at one point."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = header or kit_header(folder)
    injected = run_loop(folder / "injection", header, netlist, loads)
    opened = run_loop(folder / "break", header, netlist, loads, full_break)
    return injected, opened


def loop_agrees(injected, opened):
    (injected_ugf, injected_pm), (opened_ugf, opened_pm) = injected, opened
    return abs(injected_pm - opened_pm) <= AGREE_DEG and abs(injected_ugf / opened_ugf - 1) <= AGREE_SHARE


def check_lengths(folder, loads, out):
    """Start-up of one signoff run folder at the deck's length and step, at twice the length and at half the step."""
    folder, out = Path(folder), Path(out)
    header, netlist = folder / "header.spice", folder / "cells.spice"
    for path in (header, netlist):
        if not path.is_file():
            raise BenchError(f"{path} is missing: not a run folder of the bias bench")
    runs = {"deck": (STOP_S, STEP_S), "double_length": (2 * STOP_S, STEP_S), "half_step": (STOP_S, STEP_S / 2)}
    return {name: run_start(out / folder.name / name, header, netlist, loads, *lengths) for name, lengths in runs.items()}


def moves(deck, other):
    """Change of start_us in seconds and largest relative change of a final current between two runs."""
    currents = [abs(other[key] - deck[key]) / abs(deck[key]) if deck[key] else np.inf for key in ("ring_a", "sel_a", "supply_a")]
    return abs(other["start_s"] - deck["start_s"]), max(currents)


def lengths_hold(found):
    """Names of the runs that move start_us by more than LENGTH_START_S or a final current by more than
    LENGTH_SHARE, or in which the bias did not start or settle."""
    deck, moved = found["deck"], []
    for name in ("double_length", "half_step"):
        start, current = moves(deck, found[name])
        if deck["note"] or found[name]["note"] or start > LENGTH_START_S or current > LENGTH_SHARE:
            moved.append(name)
    return moved


# COMMAND LINE

def bench(loads):
    folder = os.environ.get("SIGNOFF_DIR")
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not (folder and header and netlist):
        raise BenchError("SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set: the bench runs under signoff")
    print("\n".join(report(figures(folder, header, netlist, loads))))
    return 0


def loopcheck(netlist, loads, out, header):
    injected, opened = check_loop(netlist, loads, out, header)
    for name, (ugf, pm) in (("voltage injection", injected), ("full break", opened)):
        print(f"bias_bench: {name}: unity gain {ugf * 1e-6:.4f} MHz, phase margin {pm:.3f} deg")
    if not loop_agrees(injected, opened):
        print(f"bias_bench: the readings differ by more than {AGREE_DEG:g} deg or {100 * AGREE_SHARE:g} percent", file=sys.stderr)
        return 1
    return 0


def lengths(folders, loads, out, jobs):
    if not folders:
        raise BenchError("no run folder to check")
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        found = list(pool.map(lambda folder: check_lengths(folder, loads, out), folders))
    failed = 0
    for folder, runs in zip(folders, found):
        moved = lengths_hold(runs)
        failed += bool(moved)
        deck = runs["deck"]
        words = [f"start {deck['start_s'] * 1e6:.4f} us, ibias_ring {deck['ring_a'] * 1e6:.4f} uA"]
        for name in ("double_length", "half_step"):
            start, current = moves(deck, runs[name])
            words.append(f"{name} moves start by {start * 1e9:.3f} ns and the currents by {current:.1e}")
        print(f"bias_bench: {Path(folder).name}: {'; '.join(words)}{'; moved: ' + ', '.join(moved) if moved else ''}")
    return 1 if failed else 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m abelo.bias_bench")
    parser.add_argument("--loads", type=Path, default=LOADS)
    commands = parser.add_subparsers(dest="command")
    check = commands.add_parser("loopcheck", help="voltage injection against the full break at tt")
    check.add_argument("netlist", type=Path)
    check.add_argument("--out", type=Path, default=Path("build/loopcheck"))
    check.add_argument("--header", type=Path)
    runs = commands.add_parser("lengths", help="start-up at the deck's lengths against twice the length and half the step")
    runs.add_argument("folders", type=Path, nargs="*")
    runs.add_argument("--out", type=Path, default=Path("build/bias_lengths"))
    runs.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    args = parser.parse_args(argv)
    try:
        if not args.loads.is_file():
            raise BenchError(f"{args.loads} is missing: run make netlists")
        if args.command == "loopcheck":
            return loopcheck(args.netlist, args.loads, args.out, args.header)
        if args.command == "lengths":
            return lengths(args.folders, args.loads, args.out, args.jobs)
        return bench(args.loads)
    except (BenchError, ngspice.SimulationError, TableError, OSError) as error:
        print(f"bias_bench: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
