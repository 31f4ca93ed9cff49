"""The stage model against ngspice: three targets, each on a three-stage chain at tt, ss and ff."""

import json
import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import gmid, ngspice, phase, stage
from .kit import SizingError

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches/chain.sp"
HDL_PYTHON = ROOT / ".venv-hdl21/bin/python"
CORNERS = ("tt", "ss", "ff")
TEMP = 27
BOUND = 0.15
FIGURES = ("delay_s", "gain", "swing_v")

TARGETS = (
    stage.Target(swing_v=0.4, delay_s=125e-12, load_f=30e-15, name="ring_500m"),
    stage.Target(swing_v=0.45, delay_s=62.5e-12, load_f=100e-15, name="fast_1g"),
    stage.Target(swing_v=0.35, delay_s=250e-12, load_f=20e-15, name="slow_250m"),
)


class ProofError(RuntimeError):
    """A chain run that gave no trustworthy figure."""


def error(predicted, measured):
    """Relative error of a prediction against the simulation."""
    if not measured:
        raise ProofError("a measured figure of zero can't carry a relative error")
    return abs(predicted - measured) / abs(measured)


def within(predicted, measured, bound=BOUND):
    return error(predicted, measured) <= bound


def stage_netlist(sizes, folder):
    """cml_stage from the project's generator, so the chain holds the netlist that the ring holds."""
    if not HDL_PYTHON.is_file():
        raise ProofError(f"{HDL_PYTHON} is missing: run 'make venv' first")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sizes.json").write_text(json.dumps({"stage": sizes.as_dict(), "stages": stage.STAGES}))
    done = subprocess.run([str(HDL_PYTHON), "-m", "generators.cml_stage", str(folder / "sizes.json"), str(folder / "cml_stage.spice")],
                          cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise ProofError(f"the cml_stage generator failed: {done.stderr.strip()}")


def params(sizes, corner, library):
    period = 2 * stage.STAGES * sizes.target.delay_s
    values = {
        "vdd": stage.VDD, "swing": sizes.swing_v, "load": sizes.target.load_f,
        "ibias": sizes.tail_a / sizes.tail_fingers, "tail_w": stage.TAIL_FINGER_UM, "tail_l": sizes.target.tail_l,
        "period": period, "edge": sizes.target.delay_s, "step": sizes.target.delay_s / 100,
    }
    lines = [f".lib {library} {corner}", f".temp {TEMP}"] + [f".param {name}={value:.6g}" for name, value in values.items()]
    return "\n".join(lines) + "\n"


def measure(folder, period):
    """Delay of the middle stage from the differential zero crossings, rising and falling, and its single-ended swing."""
    path = folder / "chain.dat"
    if not path.is_file():
        raise ProofError(f"{path} is missing: the deck wrote no waveforms")
    try:
        table = np.loadtxt(path, skiprows=1)
    except ValueError as problem:
        raise ProofError(f"{path}: {problem}") from None
    if table.ndim != 2 or table.shape[1] != 4:
        raise ProofError(f"{path}: expected columns time d1 d2 out")
    time, before, after, out = table.T
    kept = time >= time[-1] - 2 * period
    delays = []
    for rising in (True, False):
        inputs = phase.crossings(time[kept], before[kept], rising)
        outputs = phase.crossings(time[kept], after[kept], rising)
        for edge in outputs:
            earlier = inputs[inputs < edge]
            if len(earlier):
                delays.append(edge - earlier[-1])
    if len(delays) < 2:
        raise ProofError(f"{path}: the middle stage did not switch in the measured window")
    return float(np.mean(delays)), float(out[kept].max() - out[kept].min())


def run_one(sizes, corner, folder, library):
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    stage_netlist(sizes, folder)
    (folder / "params.spice").write_text(params(sizes, corner, library))
    shutil.copy(DECK, folder / "chain.sp")
    found = ngspice.run(folder / "chain.sp", folder, ["gain"])
    delay, swing = measure(folder, 2 * stage.STAGES * sizes.target.delay_s)
    return {"delay_s": delay, "gain": found["gain"], "swing_v": swing}


def prove(tables, out, targets=TARGETS, corners=CORNERS, jobs=None):
    """Predicted and simulated figures of every target at every corner, as rows."""
    library = gmid.kit_library()
    runs = []
    for target in targets:
        # only a stage that the tool would hand out: it passes the headroom and start-up checks
        sized = stage.size(tables, target)
        points = stage.corners(tables, sized)
        stage.check_headroom(points, target.swing_v)
        stage.check_startup(points)
        for corner in corners:
            predicted = stage.at_point(tables.get(stage.DEVICE, corner, TEMP), sized)
            runs.append((target.name, corner, sized, predicted))
    with ThreadPoolExecutor(max_workers=jobs or len(os.sched_getaffinity(0))) as pool:
        measured = list(pool.map(lambda run: run_one(run[2], run[1], Path(out) / f"{run[0]}_{run[1]}", library), runs))
    rows = []
    for (name, corner, _, predicted), simulated in zip(runs, measured):
        row = {"target": name, "corner": corner}
        for figure in FIGURES:
            row[figure] = (predicted[figure], simulated[figure], error(predicted[figure], simulated[figure]))
        rows.append(row)
    return rows


def table_text(rows):
    lines = ["| target | corner | delay ps (tool / ngspice / error) | gain | swing mV |", "|---|---|---|---|---|"]
    for row in rows:
        cells = []
        for figure, scale, digits in (("delay_s", 1e12, 1), ("gain", 1.0, 3), ("swing_v", 1e3, 1)):
            predicted, simulated, share = row[figure]
            cells.append(f"{predicted * scale:.{digits}f} / {simulated * scale:.{digits}f} / {100 * share:.1f} %")
        lines.append(f"| {row['target']} | {row['corner']} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def misses(rows, bound=BOUND):
    return [f"{row['target']} at {row['corner']}: {figure} off by {100 * row[figure][2]:.1f} %"
            for row in rows for figure in FIGURES if row[figure][2] > bound]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    tables_folder = argv[0] if argv else "build/tables"
    out = argv[1] if len(argv) > 1 else "build/accuracy"
    try:
        rows = prove(gmid.Tables(tables_folder), out)
    except (SizingError, ProofError, ngspice.SimulationError, phase.ReadingError) as problem:
        print(f"accuracy: {problem}", file=sys.stderr)
        return 1
    print(table_text(rows))
    failed = misses(rows)
    for line in failed:
        print(f"accuracy: {line}, past {100 * BOUND:.0f} %", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
