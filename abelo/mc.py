"""Mean, sigma and worst of the ring_mc figures over every sample of a signoff run and over its first 40."""

import argparse
import csv
import math
import re
import sys
from pathlib import Path

from . import files, ngspice

ROW = "step_sigma"
BENCH = "ring_mc"
FIRST = 40                  # samples of the step_sigma row
NOMINAL = {"step_deg": 22.5, "code_err_deg": 0.0}
COLUMNS = ["row", "where", "value", "unit", "netlist"]


class MonteCarloError(RuntimeError):
    """A values file or run folder that gives no trustworthy statistic."""


def row_sigma(path):
    """signoff's sigma of the step_sigma row and the number of samples that it names, from spec/values.csv."""
    path = Path(path)
    if not path.is_file():
        raise MonteCarloError(f"{path} is missing: signoff wrote no values")
    with path.open(newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or rows[0] != COLUMNS:
        raise MonteCarloError(f"{path}: columns {rows[0] if rows else []}, expected {COLUMNS}")
    found = [row for row in rows[1:] if row and row[0] == ROW]
    if len(found) != 1:
        raise MonteCarloError(f"{path}: {len(found)} rows of {ROW}, expected one")
    row = found[0]
    if len(row) != len(COLUMNS):
        raise MonteCarloError(f"{path}: {ROW} row of {len(row)} fields, expected {len(COLUMNS)}")
    count = re.search(r"sigma of (\d+) samples", row[1])
    if not count or not re.fullmatch(ngspice.NUMBER, row[2]):
        raise MonteCarloError(f"{path}: can't read the {ROW} row {row}")
    return float(row[2]), int(count[1])


def samples(folder):
    """{sample: {figure: value}} of every tt sample folder of the bench, with the seed that its deck ran with."""
    folders = {}
    for path in (Path(folder) / "spec" / BENCH).glob("tt_sample_*"):
        number = re.fullmatch(r"tt_sample_(\d+)", path.name)
        if number:
            folders[int(number[1])] = path
    if not folders:
        raise MonteCarloError(f"{Path(folder) / 'spec' / BENCH} holds no sample folders")
    if sorted(folders) != list(range(1, len(folders) + 1)):
        raise MonteCarloError(f"sample folders {sorted(folders)} are not numbered 1 to {len(folders)}")

    found = {}
    for number, path in sorted(folders.items()):
        log = path / "post.log"
        if not log.is_file():
            raise MonteCarloError(f"{log} is missing: sample {number} gave no figures")
        try:
            figures = ngspice.parse(log.read_text(errors="replace"), [*NOMINAL, "code"])
        except ngspice.SimulationError as error:
            raise MonteCarloError(f"{log}: {error}") from None
        deck = path / "run.sp"
        seeds = re.findall(r"(?im)^\.option\s+seed\s*=\s*(\d+)\s*$", deck.read_text()) if deck.is_file() else []
        found[number] = figures | {"seed": int(seeds[0]) if len(seeds) == 1 else None}
    return found


def statistics(values, nominal):
    """Mean, sample sigma (n - 1) and the value farthest from nominal."""
    values = [float(value) for value in values]
    if len(values) < 2:
        raise MonteCarloError(f"{len(values)} samples give no sigma")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    worst = max(values, key=lambda value: abs(value - nominal))
    return {"mean": mean, "sigma": sigma, "worst": worst}


def report(folder):
    """Lines of the table, after signoff's sigma of the row is held against the samples' own."""
    signoff_sigma, count = row_sigma(Path(folder) / "spec" / "values.csv")
    found = samples(folder)
    if count != len(found):
        raise MonteCarloError(f"signoff's {ROW} is over {count} samples, but {len(found)} sample folders hold figures")
    first = min(FIRST, len(found))
    groups = {f"{len(found)}": sorted(found), f"1-{first}": sorted(found)[:first]}
    table = {(name, label): statistics([found[number][name] for number in numbers], nominal)
             for name, nominal in NOMINAL.items() for label, numbers in groups.items()}

    # post.log holds step_deg to four decimals, the figures that signoff's sigma is taken from
    own = table["step_deg", f"{len(found)}"]["sigma"]
    if not math.isclose(own, signoff_sigma, rel_tol=1e-6, abs_tol=1e-9):
        raise MonteCarloError(f"sigma of step_deg over the samples is {own:.6f} deg, but signoff's {ROW} is {signoff_sigma:.6f} deg")

    lines = [f"{'figure':14} {'samples':>8} {'mean':>10} {'sigma':>8} {'worst':>10}"]
    for (name, label), figures in table.items():
        lines.append(f"{name:14} {label:>8} {figures['mean']:10.4f} {figures['sigma']:8.4f} {figures['worst']:10.4f}")
    codes = [int(found[number]["code"]) for number in sorted(found)]
    lines.append("trim code (samples): " + ", ".join(f"{code} ({codes.count(code)})" for code in sorted(set(codes))))
    lines.append(f"signoff's {ROW}: {signoff_sigma:.4f} deg over {count} samples")
    if first == FIRST and all(found[number]["seed"] == number for number in range(1, FIRST + 1)):
        lines.append(f"samples 1 to {FIRST} ran with seeds 1 to {FIRST}, the seeds of the {FIRST} samples of the {ROW} row")
    return lines


RECORDED = ("sample", "seed", "code", "step_deg", "code_err_deg")


def record(folder, made_by, out):
    """The figures of every sample as CSV, after the line that names the run that made them."""
    if not made_by.strip():
        raise MonteCarloError("a recorded file must name the run that made it")
    found = samples(folder)
    rows = [f"# written by python -m abelo.mc --record from {folder}; run: {made_by}", ",".join(RECORDED)]
    for number, figures in sorted(found.items()):
        if figures["seed"] is None:
            raise MonteCarloError(f"sample {number}: its deck names no single seed")
        rows.append(f"{number},{figures['seed']},{int(figures['code'])},{figures['step_deg']:.4f},{figures['code_err_deg']:.4f}")
    files.write_text(out, "\n".join(rows) + "\n")
    return len(found)


def recorded(path):
    """{figure: [values by sample]} of a file that record wrote."""
    path = Path(path)
    if not path.is_file():
        raise MonteCarloError(f"{path} is missing")
    lines = path.read_text().split("\n")
    if not lines[0].startswith("# written by python -m abelo.mc --record") or "; run: " not in lines[0]:
        raise MonteCarloError(f"{path}: the first line does not name the run that made it")
    rows = list(csv.reader(line for line in lines[1:] if line.strip()))
    if not rows or rows[0] != list(RECORDED):
        raise MonteCarloError(f"{path}: columns {rows[0] if rows else []}, expected {list(RECORDED)}")
    found = {name: [] for name in RECORDED}
    for row in rows[1:]:
        if len(row) != len(RECORDED) or not all(re.fullmatch(ngspice.NUMBER, word) for word in row):
            raise MonteCarloError(f"{path}: can't read the row {row}")
        for name, word in zip(RECORDED, row):
            found[name].append(float(word))
    if found["sample"] != [float(number) for number in range(1, len(rows))]:
        raise MonteCarloError(f"{path}: samples are not numbered 1 to {len(rows) - 1}")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m abelo.mc", description="Statistics of the ring_mc samples of a signoff run folder.")
    parser.add_argument("folder", help="the --out folder of signoff sim or signoff run")
    parser.add_argument("--record", metavar="CSV", help="also write every sample's figures to this file")
    parser.add_argument("--run", default="", help="with --record: the run that made the figures, as the file will name it")
    args = parser.parse_args(argv)
    try:
        lines = report(args.folder)
        if args.record:
            lines.append(f"wrote {args.record}: {record(args.folder, args.run, args.record)} samples")
    except MonteCarloError as error:
        print(f"mc: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
