"""Lengths of the ring bench: each run's readings against a run twice as long with half the largest time step."""

import argparse
import os
import re
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import ngspice, phase, ring_post

CODES = (ring_post.FAST, ring_post.SLOW)
LENGTHS = tuple(f"{name}{code}" for code in CODES for name in ("settle", "window", "maxstep"))
STEP_LIMIT_DEG = 0.05
FREQ_LIMIT = 1e-3           # bench's own bound, so that a coarse step can't bias fmax and fmin
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class ConvergenceError(RuntimeError):
    """A run folder or deck that the check can't use."""


def seconds(word):
    """A time as ngspice writes it, 12n or 1.2e-08."""
    match = re.fullmatch(rf"({ngspice.NUMBER})([fpnum]?)", word.strip().lower())
    if not match:
        raise ConvergenceError(f"can't read the length {word!r}")
    return float(match[1]) * SCALE.get(match[2], 1.0)


def lengths(deck):
    """{name: seconds} of the deck's LENGTHS lines, each of which must appear exactly once."""
    found = {}
    for name in LENGTHS:
        values = re.findall(rf"(?m)^let {name} = (\S+)\s*$", deck)
        if len(values) != 1:
            raise ConvergenceError(f"the deck sets {name} {len(values)} times, expected once")
        found[name] = seconds(values[0])
    return found


def check_grid(chosen):
    # The deck stops a third of a largest step past the window, which keeps the time points clear
    # of the stop time only when settling and window add up to a whole number of largest steps.
    for code in CODES:
        count = (chosen[f"settle{code}"] + chosen[f"window{code}"]) / chosen[f"maxstep{code}"]
        if abs(count - round(count)) > 1e-6:
            raise ConvergenceError(f"settling and window of code {code} are {count:.3f} largest steps, not a whole number")


def with_lengths(deck, chosen):
    for name, value in chosen.items():
        deck = re.sub(rf"(?m)^let {name} = \S+\s*$", f"let {name} = {value:.6g}", deck)
    return deck


def doubled(chosen):
    return {name: value / 2 if name.startswith("maxstep") else 2 * value for name, value in chosen.items()}


def spiceinit(folder):
    """signoff's .spiceinit of a run folder, from the spice folder of that run's output."""
    for parent in Path(folder).resolve().parents:
        if (parent / "spice/.spiceinit").is_file():
            lines = [line for line in (parent / "spice/.spiceinit").read_text().split("\n") if line.strip()]
            if "set num_threads=1" not in lines:
                raise ConvergenceError(f"{parent / 'spice/.spiceinit'} does not hold ngspice to one thread")
            return lines
    raise ConvergenceError(f"no spice/.spiceinit above {folder}: not a signoff run folder")


def prepare(source, folder, chosen):
    """A copy of a signoff run folder with other lengths."""
    source, folder = Path(source), Path(folder)
    if not (source / "run.sp").is_file() or not (source / "cells.spice").is_file():
        raise ConvergenceError(f"{source} holds no run.sp and cells.spice of a signoff run")
    check_grid(chosen)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    deck = (source / "run.sp").read_text()
    lengths(deck)
    (folder / "run.sp").write_text(with_lengths(deck, chosen))
    shutil.copy(source / "cells.spice", folder / "cells.spice")
    return folder / "run.sp"


def simulate(source, folder, chosen):
    """Both codes of one run on one thread, with its wall time."""
    deck = prepare(source, folder, chosen)
    start = time.monotonic()
    try:
        ngspice.run(deck, folder, ["idd_ma"], init=spiceinit(source))
    except ngspice.SimulationError as error:
        raise ConvergenceError(f"{folder}: {error}") from None
    return time.monotonic() - start, ring_post.codes(folder)


def compare(short, long):
    """Differences of the 16 steps, the step error and the frequency at each code."""
    return {
        code: {
            "steps_deg": max(abs(a - b) for a, b in zip(short[code]["steps_deg"], long[code]["steps_deg"])),
            "step_err_deg": abs(short[code]["step_err_deg"] - long[code]["step_err_deg"]),
            "freq": abs(short[code]["freq_mhz"] / long[code]["freq_mhz"] - 1),
        }
        for code in CODES
    }


def converged(worst):
    """Steps and step error within STEP_LIMIT_DEG of the doubled run, and the frequency within FREQ_LIMIT."""
    return max(worst["steps_deg"], worst["step_err_deg"]) <= STEP_LIMIT_DEG and worst["freq"] <= FREQ_LIMIT


def describe(chosen, code):
    return (f"{chosen[f'settle{code}'] * 1e9:g} ns settling, {chosen[f'window{code}'] * 1e9:g} ns window, "
            f"{chosen[f'maxstep{code}'] * 1e12:g} ps largest step")


def check(sources, out, override=None, jobs=None):
    """Each folder's deck at its lengths and doubled; a report line by line and the worst differences."""
    plans = []
    for source in sources:
        chosen = lengths((Path(source) / "run.sp").read_text()) | (override or {})
        point = Path(source).name
        plans += [(point, "chosen", source, Path(out) / point / "chosen", chosen),
                  (point, "doubled", source, Path(out) / point / "doubled", doubled(chosen))]

    with ThreadPoolExecutor(max_workers=jobs or min(4, len(os.sched_getaffinity(0)))) as pool:
        done = list(pool.map(lambda plan: simulate(*plan[2:]), plans))
    results = {plan[:2]: (plan[4], *result) for plan, result in zip(plans, done)}

    lines, worst = [], {"steps_deg": 0.0, "step_err_deg": 0.0, "freq": 0.0}
    for point in dict.fromkeys(plan[0] for plan in plans):
        (chosen, short_s, short), (longer, long_s, long) = results[point, "chosen"], results[point, "doubled"]
        lines.append(f"{point}: {short_s:.1f} s on one thread, doubled {long_s:.1f} s")
        for code, difference in compare(short, long).items():
            worst = {name: max(worst[name], difference[name]) for name in worst}
            lines.append(
                f"  code {code}: {describe(chosen, code)}; fmax/fmin {short[code]['freq_mhz']:.3f} MHz, doubled "
                f"{long[code]['freq_mhz']:.3f} MHz ({100 * difference['freq']:.3f} %); step_err {short[code]['step_err_deg']:.4f}, "
                f"doubled {long[code]['step_err_deg']:.4f} deg; largest step difference {difference['steps_deg']:.4f} deg")
    return lines, worst


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m abelo.convergence",
                                     description="Rerun ring bench run folders of signoff at their lengths and at twice them.")
    parser.add_argument("folders", nargs="+", help="run folders of the ring bench from signoff sim or signoff run")
    parser.add_argument("--out", default="build/convergence/runs")
    parser.add_argument("--jobs", type=int, default=None, help="ngspice runs at once (default: 4 or the core count)")
    for name in LENGTHS:
        parser.add_argument(f"--{name}", type=seconds, default=None, help="in place of the deck's, e.g. 20n")
    args = parser.parse_args(argv)
    override = {name: getattr(args, name) for name in LENGTHS if getattr(args, name) is not None}

    try:
        lines, worst = check(args.folders, args.out, override, args.jobs)
    except (ConvergenceError, ngspice.SimulationError, phase.ReadingError) as error:
        print(f"convergence: {error}", file=sys.stderr)
        return 1

    print("\n".join(lines))
    passed = converged(worst)
    print(f"convergence: largest step difference {max(worst['steps_deg'], worst['step_err_deg']):.4f} deg "
          f"(at most {STEP_LIMIT_DEG}), largest frequency difference {100 * worst['freq']:.3f} % "
          f"(at most {100 * FREQ_LIMIT:g}): {'pass' if passed else 'FAIL'}")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
