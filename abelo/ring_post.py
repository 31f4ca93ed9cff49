"""Figures of the ring bench from the waveforms that its deck writes into the run folder, one file a trim code."""

import os
import sys
from pathlib import Path

import numpy as np

from . import ngspice, phase

STAGES = 8
FAST, SLOW = 0, 15          # every trim bit low, every bit high


def read(path, stages=STAGES):
    """Columns time, d0..d(N-1) with a header line, as ngspice's wrdata writes them with one scale."""
    try:
        table = ngspice.read_wrdata(path, ["time"] + [f"d{k}" for k in range(stages)])
    except ngspice.SimulationError as error:
        raise phase.ReadingError(str(error)) from None
    return table[:, 0], [table[:, k + 1] for k in range(stages)]


def figures(time, outputs):
    """Frequency, steps and amplitude of one code. The deck saves only the measured window, so all of it is read."""
    cycle, phases = phase.ring_phases(time, outputs)
    return {
        "freq_mhz": 1e-6 / cycle,
        "steps_deg": phase.steps(phases),
        "step_err_deg": phase.step_error(phases),
        "code_err_deg": phase.code_error(phases),
        "amp_mv": 1e3 * float(np.mean([phase.amplitude(time, value) for value in outputs])),
    }


def codes(folder):
    """Figures of both codes of one run, by code."""
    found = {}
    for code in (FAST, SLOW):
        path = Path(folder) / f"ring{code}.dat"
        time, outputs = read(path)
        try:
            found[code] = figures(time, outputs)
        except phase.ReadingError as error:
            raise phase.ReadingError(f"{path}: {error}") from None
    return found


def combined(found):
    fast, slow = found[FAST], found[SLOW]
    return {
        "fmax_mhz": fast["freq_mhz"],
        "fmin_mhz": slow["freq_mhz"],
        "span_mhz": fast["freq_mhz"] - slow["freq_mhz"],
        "step_err_deg": max(fast["step_err_deg"], slow["step_err_deg"]),
        "code_err_deg": max(fast["code_err_deg"], slow["code_err_deg"]),
        "amp_mv": min(fast["amp_mv"], slow["amp_mv"]),
    }


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        found = combined(codes(folder))
    except phase.ReadingError as error:
        print(f"ring_post: {error}", file=sys.stderr)
        return 1
    for name in ("fmax_mhz", "fmin_mhz", "span_mhz", "step_err_deg", "code_err_deg"):
        print(f"{name} = {found[name]:.4f}")
    print(f"amp_mv = {found['amp_mv']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
