"""Command line of abelo."""

import argparse
import json
import os
import sys
import tempfile
from pathlib import Path

from . import firstcut
from .kit import SizingError


def write_json(path, data):
    """Write through a temporary file, so a failed run leaves no half-written sizes."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=path.parent, suffix=".tmp")
    with os.fdopen(handle, "w") as stream:
        json.dump(data, stream, indent=2, sort_keys=True)
        stream.write("\n")
    os.replace(temporary, path)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="abelo")
    commands = parser.add_subparsers(dest="command", required=True)
    sizing = commands.add_parser("size", help="size the ring and write the sizes JSON")
    sizing.add_argument("--freq", type=float, default=500e6)
    sizing.add_argument("--out", default="build/sizes/lo_core.json")
    args = parser.parse_args(argv)

    try:
        sizes = firstcut.size(args.freq)
    except SizingError as error:
        print(f"abelo: {error}", file=sys.stderr)
        return 1
    write_json(args.out, sizes)
    predicted = sizes["predicted"]
    print(f"abelo: wrote {args.out}: R {predicted['load_ohm']:.0f} Ohm, tail {predicted['tail_a'] * 1e6:.1f} uA, "
          f"gm R {predicted['gm_r']:.2f}, fmax {predicted['fmax_hz'] / 1e6:.0f} MHz at {predicted['node_floor_f'] * 1e15:.0f} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main())
