"""ngspice in batch, one thread a run, in a run folder of its own, with strict reading of its printed figures."""

import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")
TROUBLE = re.compile(r"(?im)^\s*(error\b|fatal\b|.*\bfailed!|.*timestep too small|.*simulation\(s\) aborted|.*unable to open)")
INIT = ["set num_threads=1", "set ngbehavior=hsa", "set ng_nomodcheck"]
MINUTES = 30


class SimulationError(RuntimeError):
    """A run that gave no trustworthy figure."""


def parse(text, names):
    """{name: float} for every wanted name, from lines 'name = number'. A missing, failed or garbled figure raises."""
    if trouble := TROUBLE.search(text):
        raise SimulationError(f"ngspice reported: {trouble[0].strip()}")
    found = {}
    for line in text.split("\n"):
        match = FIGURE.match(line)
        if not match or match[1].lower() not in names:
            continue
        if not re.fullmatch(NUMBER, match[2]):
            raise SimulationError(f"garbled figure: {line.strip()}")
        found[match[1].lower()] = float(match[2])
    if missing := [name for name in names if name not in found]:
        raise SimulationError(f"no figure printed for {', '.join(missing)}")
    return found


def run(deck, folder, names, minutes=MINUTES, init=INIT):
    """Run a deck in the folder and return its figures by name. init holds the lines of the folder's .spiceinit."""
    deck, folder = Path(deck), Path(folder)
    if not deck.is_file():
        raise SimulationError(f"deck {deck} is missing")
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")
    try:
        done = subprocess.run(["ngspice", "-b", str(deck.resolve())], cwd=folder, capture_output=True, text=True, timeout=60 * minutes)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{deck} ran over {minutes} minutes") from None
    text = done.stdout + done.stderr
    (folder / "ngspice.log").write_text(text)
    if done.returncode != 0:
        raise SimulationError(f"ngspice exited with {done.returncode} on {deck}; see {folder / 'ngspice.log'}")
    return parse(text, [name.lower() for name in names])


def read_wrdata(path, names):
    """Columns of a wrdata file with one scale and the given header, as floats, with the scale increasing."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path} is missing: the deck wrote no output")
    lines = [line for line in path.read_text().split("\n") if line.strip()]
    if not lines or lines[0].split() != names:
        raise SimulationError(f"{path}: header columns {lines[0].split() if lines else []}, expected {names}")
    rows = [line.split() for line in lines[1:]]
    if len(rows) < 3:
        raise SimulationError(f"{path}: {len(rows)} rows, fewer than three")
    if (ragged := next((index for index, row in enumerate(rows) if len(row) != len(names)), None)) is not None:
        raise SimulationError(f"{path}: rows of unequal length, row {ragged + 1} has {len(rows[ragged])} columns, not {len(names)}")
    try:
        table = np.array([[float(word) for word in row] for row in rows])
    except ValueError as error:
        raise SimulationError(f"{path}: {error}") from None
    if not np.all(np.isfinite(table)):
        raise SimulationError(f"{path}: a value that is not a number")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise SimulationError(f"{path}: {names[0]} does not increase")
    return table
