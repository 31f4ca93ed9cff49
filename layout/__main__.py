import json
import sys
import time
from pathlib import Path

from layout import bias, guard, magic, ring, selector, stage, trim

STAGE = "cml_stage"
SLICE = "trim_bank"
BIAS = "lo_bias"
SELECTOR = "phase_sel"


def build(sizes_path):
    sizes = json.loads(Path(sizes_path).read_text())
    root = Path.cwd()

    # CML STAGE
    geometry, cell = stage.draw(sizes, STAGE)
    seconds = magic.run(STAGE, cell.script(root))
    guard.check(STAGE)
    print(f"layout: {STAGE} {geometry.width:.3f} x {geometry.height:.3f} um, Magic {seconds:.1f} s, guard ring closed")

    # TRIM SLICE
    bank, cell = trim.draw(sizes, SLICE)
    seconds = magic.run(SLICE, cell.script(root))
    guard.check(SLICE)
    print(f"layout: {SLICE} {bank.width:.3f} x {bank.height:.3f} um, Magic {seconds:.1f} s, guard ring closed")

    # RING
    cells = [STAGE] * sizes["stages"]
    children = sorted(set(cells) | {SLICE})
    placement, cell, lengths, stubs = ring.draw(sizes, geometry, bank, cells, SLICE)
    seconds = magic.run("ring_vco", cell.script(root, children=children))
    rings = guard.check("ring_vco", children=set(children))
    print(f"layout: ring_vco {placement.width:.3f} x {placement.height:.3f} um, Magic {seconds:.1f} s, "
          f"{rings} guard rings closed")
    for k, wires in lengths.items():
        print(f"layout: link {k} -> {(k + 1) % placement.count}: p {wires['p']:.3f} um, n {wires['n']:.3f} um")
    print(f"layout: trim stub of every node: p {stubs['p']:.3f} um, n {stubs['n']:.3f} um")

    # BIAS
    placement, cell = bias.draw(sizes, BIAS)
    seconds = magic.run(BIAS, cell.script(root))
    rings = guard.check(BIAS)
    print(f"layout: {BIAS} {placement.width:.3f} x {placement.height:.3f} um, Magic {seconds:.1f} s, "
          f"{rings} guard rings closed")

    # SELECTOR: the phase group, sign and logic blocks, then the top cell
    placement, cells = selector.draw(sizes, SELECTOR)
    seconds = 0.0
    for cell in cells[:-1]:
        seconds += magic.run(cell.cell, cell.script(root))
        guard.check(cell.cell)
    seconds += magic.run(SELECTOR, cells[-1].script(root, children=selector.CHILDREN))
    rings = guard.check(SELECTOR, children=set(selector.CHILDREN))
    print(f"layout: {SELECTOR} {placement.width:.3f} x {placement.height:.3f} um, Magic {seconds:.1f} s, "
          f"{rings} guard rings closed")
    for net, (wire, path) in placement.tree_lengths().items():
        print(f"layout: summing tree {net}: {wire:.3f} um, {path:.3f} um from every pair of rows to the root")
    lengths = placement.stem_lengths()
    print(f"layout: summing stems from the tree roots: p {lengths['p']:.3f} um, n {lengths['n']:.3f} um")
    bus, track = placement.bus_lengths()
    print(f"layout: phase bus: every line {bus:.3f} um, and {track:.3f} um in its row")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m layout SIZES_JSON", file=sys.stderr)
        return 2
    start = time.monotonic()
    try:
        build(argv[0])
    except (magic.LayoutError, guard.GuardRingError, ValueError, KeyError, OSError) as error:
        print(f"layout: {error}", file=sys.stderr)
        return 1
    print(f"layout: done in {time.monotonic() - start:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
