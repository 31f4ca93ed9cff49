"""Figures of one mismatch sample of the ring, read at the trim code that its deck found nearest 500 MHz."""

import os
import sys
from pathlib import Path

from . import ngspice, phase, ring_post, trim
from .kit import SizingError

TARGET_MHZ = 500.0
WAVEFORMS = "ring_mc.dat"
LOG = "run.log"             # the deck's output in a signoff run folder
SEARCH = ("freq0_mhz", "freq15_mhz", "search_code")

# Stage 0 takes n7 on inp and p7 on inn, so its delay is the step from -d7 to d0, the last of
# phase.steps. The step from d7 to -d0 (index 7) reads the same, because -dk is dk moved by 180 degrees.
CROSSED = 15


class SearchError(ValueError):
    """Code search readings that give no code, or a deck code that disagrees with them."""


def search(folder):
    """The deck's two frequencies and its code, from its log."""
    path = Path(folder) / LOG
    if not path.is_file():
        raise SearchError(f"{path} is missing: no code search to check")
    try:
        found = ngspice.parse(path.read_text(errors="replace"), list(SEARCH))
    except ngspice.SimulationError as error:
        raise SearchError(f"{path}: {error}") from None
    code = found["search_code"]
    if code != int(code) or not 0 <= code <= ring_post.SLOW:
        raise SearchError(f"{path}: search_code {code:g} is not a trim code")
    return found["freq0_mhz"], found["freq15_mhz"], int(code)


def figures(folder):
    """step_deg, code_err_deg, freq_mhz, amp_mv and code of one run, with the deck's code held against trim.nearest_code."""
    fast_mhz, slow_mhz, code = search(folder)
    try:
        expected = trim.nearest_code(fast_mhz, slow_mhz, TARGET_MHZ, ring_post.SLOW)
    except SizingError as error:
        raise SearchError(f"{error} MHz") from None
    if code != expected:
        raise SearchError(f"the deck chose code {code}, but {fast_mhz:.4f} and {slow_mhz:.4f} MHz give code {expected}")

    path = Path(folder) / WAVEFORMS
    time, outputs = ring_post.read(path)
    try:
        found = ring_post.figures(time, outputs)
    except phase.ReadingError as error:
        raise phase.ReadingError(f"{path}: {error}") from None
    return {
        "step_deg": found["steps_deg"][CROSSED],
        "code_err_deg": found["code_err_deg"],
        "freq_mhz": found["freq_mhz"],
        "amp_mv": found["amp_mv"],
        "code": code,
    }


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        found = figures(folder)
    except (SearchError, phase.ReadingError) as error:
        print(f"ring_mc_post: {error}", file=sys.stderr)
        return 1
    for name in ("step_deg", "code_err_deg", "freq_mhz", "amp_mv"):
        print(f"{name} = {found[name]:.4f}")
    print(f"code = {found['code']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
