"""Figures of the ring bench from the waveforms that its deck writes into the run folder."""

import os
import sys
from pathlib import Path

import numpy as np

from . import phase

SETTLE_S = 20e-9


def read(path, stages):
    """Columns time, d0..d(N-1) with a header line, as ngspice's wrdata writes them with one scale."""
    path = Path(path)
    if not path.is_file():
        raise phase.ReadingError(f"{path} is missing: the deck wrote no waveforms")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    wanted = ["time"] + [f"d{k}" for k in range(stages)]
    if names != wanted:
        raise phase.ReadingError(f"{path}: columns {names}, expected {wanted}")
    try:
        table = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise phase.ReadingError(f"{path}: {error}") from None
    if table.ndim != 2 or table.shape[1] != len(wanted):
        raise phase.ReadingError(f"{path}: rows of unequal length")
    return table[:, 0], [table[:, k + 1] for k in range(stages)]


def figures(time, outputs, settle=SETTLE_S):
    kept = time >= settle
    if kept.sum() < 100:
        raise phase.ReadingError(f"the run ends before {settle * 1e9:g} ns of settling and a measured window")
    time, outputs = time[kept], [value[kept] for value in outputs]
    cycle, phases = phase.ring_phases(time, outputs)
    swing = np.mean([(value.max() - value.min()) / 2 for value in outputs])
    return {
        "freq_mhz": 1e-6 / cycle,
        "step_err_deg": phase.step_error(phases),
        "code_err_deg": phase.code_error(phases),
        "amp_mv": 1e3 * swing,
    }


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        time, outputs = read(folder / "ring.dat", 8)
        found = figures(time, outputs)
    except phase.ReadingError as error:
        print(f"ring_post: {error}", file=sys.stderr)
        return 1
    print(f"fmax_mhz = {found['freq_mhz']:.4f}")
    print(f"step_err_deg = {found['step_err_deg']:.4f}")
    print(f"code_err_deg = {found['code_err_deg']:.4f}")
    print(f"amp_mv = {found['amp_mv']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
