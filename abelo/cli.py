"""Command line of abelo."""

import argparse
import json
import os
import sys
import time

from . import design, files, gmid, stage
from .kit import SizingError
from .ngspice import SimulationError

TABLES = "build/tables"


def write_json(path, data):
    files.write_text(path, json.dumps(data, indent=2, sort_keys=True) + "\n")


def tables(args):
    start = time.monotonic()
    written = gmid.sweep(args.out, jobs=args.jobs)
    print(f"abelo: {len(written)} tables in {args.out}, {time.monotonic() - start:.1f} s on {args.jobs or os.cpu_count()} workers")


def table_slice(args):
    written = gmid.slice_tables(args.source, args.out, f"abelo slice {args.source} {args.out}")
    print(f"abelo: {len(written)} table slices in {args.out}")


def size_stage(args):
    start = time.monotonic()
    loaded = gmid.Tables(args.tables)
    target = stage.Target(swing_v=args.swing, delay_s=args.delay, load_f=args.load, pair_gmid=args.gmid)
    sizes = stage.size(loaded, target)
    points = stage.corners(loaded, sizes)
    stage.check_headroom(points, target.swing_v)
    worst = stage.check_startup(points)
    predicted = sizes.predicted()
    write_json(args.out, {"generator": "abelo size, one stage", "stage": sizes.as_dict(), "predicted": predicted})
    print(f"abelo: wrote {args.out}: R {predicted['load_ohm']:.0f} Ohm, tail {predicted['tail_a'] * 1e6:.1f} uA, "
          f"{sizes.pair_fingers} pair fingers, delay {predicted['delay_s'] * 1e12:.1f} ps, gm R {predicted['gain']:.2f} "
          f"(least {worst.gain:.2f} at {worst.corner}, {worst.temp} C), in {time.monotonic() - start:.2f} s")


def size_block(args):
    start = time.monotonic()
    sizes = design.size(gmid.Tables(args.tables), args.freq)
    write_json(args.out, sizes)
    predicted = sizes["predicted"]
    print(f"abelo: wrote {args.out}: R {predicted['load_ohm']:.0f} Ohm, tail {predicted['tail_a'] * 1e6:.1f} uA, "
          f"gm R {predicted['gain']:.2f} (least {predicted['startup']['least_gain']:.2f} at {predicted['startup']['at']}), "
          f"fmax {predicted['fmax_hz'] / 1e6:.0f} MHz at {predicted['node_f'] * 1e15:.1f} fF, in {time.monotonic() - start:.2f} s")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="abelo")
    commands = parser.add_subparsers(dest="command", required=True)

    sweep = commands.add_parser("tables", help="sweep the devices in ngspice into gm/ID tables")
    sweep.add_argument("--out", default=TABLES)
    sweep.add_argument("--jobs", type=int, default=None, help="ngspice runs at once (default: the core count)")
    sweep.set_defaults(run=tables)

    cut = commands.add_parser("slice", help="write the small slice of the tables that the unit tests read")
    cut.add_argument("source")
    cut.add_argument("out")
    cut.set_defaults(run=table_slice)

    sizing = commands.add_parser("size", help="size the LO core for a frequency, or one stage for a swing, delay and load")
    sizing.add_argument("--tables", default=TABLES)
    sizing.add_argument("--freq", type=float, help="LO frequency in Hz: writes the sizes of the LO core")
    sizing.add_argument("--swing", type=float, help="one stage: single-ended peak-to-peak swing in V")
    sizing.add_argument("--delay", type=float, help="one stage: delay in s")
    sizing.add_argument("--load", type=float, help="one stage: load on each output in F")
    sizing.add_argument("--gmid", type=float, default=stage.Target.pair_gmid, help="one stage: gm/ID of the pair")
    sizing.add_argument("--out", default=None)
    args = parser.parse_args(argv)

    if args.command == "size":
        one = [args.swing, args.delay, args.load]
        if args.freq is not None and any(value is not None for value in one):
            parser.error("give either --freq or --swing, --delay and --load")
        if args.freq is None and any(value is None for value in one):
            missing = [name for name, value in zip(("--swing", "--delay", "--load"), one) if value is None]
            parser.error(f"one stage needs {', '.join(missing)}, or give --freq")
        args.run = size_block if args.freq is not None else size_stage
        args.out = args.out or ("build/sizes/lo_core.json" if args.freq is not None else "build/sizes/stage.json")

    try:
        args.run(args)
    except (SizingError, SimulationError) as error:
        print(f"abelo: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
