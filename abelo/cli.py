"""Command line of abelo."""

import argparse
import json
import os
import sys
import time

from . import bias, design, files, gmid, mismatch, stage, wiring
from .kit import SizingError
from .ngspice import SimulationError

TABLES = "build/tables"
REPORT = "build/signoff/lo_core/report.json"
EXTRACTED = "build/signoff/lo_core/netlists/ring_vco.spice"
SELECTOR_EXTRACTED = "build/signoff/lo_core/netlists/phase_sel.spice"


def write_json(path, data):
    files.write_text(path, json.dumps(data, indent=2, sort_keys=True) + "\n")


def tables(args):
    start = time.monotonic()
    written = gmid.sweep(args.out, jobs=args.jobs)
    print(f"abelo: {len(written)} tables in {args.out}, {time.monotonic() - start:.1f} s on {args.jobs or len(os.sched_getaffinity(0))} workers")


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
    sizes = design.size(gmid.Tables(args.tables), args.freq, args.wiring, jobs=args.jobs or len(os.sched_getaffinity(0)), vref=args.vref,
                        selector_wiring=args.selector_wiring)
    write_json(args.out, sizes)
    predicted = sizes["predicted"]
    trim = predicted["trim"]
    print(f"abelo: wrote {args.out}: R {predicted['load_ohm']:.0f} Ohm, tail {predicted['tail_a'] * 1e6:.1f} uA, "
          f"ring {predicted['ring_current_a'] * 1e3:.2f} mA, gm R {predicted['gain']:.2f} "
          f"(least {predicted['startup']['least_gain']:.2f} at {predicted['startup']['at']}), "
          f"switch finger {sizes['trim']['switch']['w_finger']:g} um, in {time.monotonic() - start:.1f} s")
    lines = sizes["selector_wiring"]
    print(f"abelo: ring node wiring: {sizes['wiring']['node_fF']:.2f} fF of ring_vco ({sizes['wiring']['node']}) and "
          f"{lines['input_fF']:.2f} fF of phase_sel's inputs, a neighbouring line weighing {lines['line_weights'][1]:.3f} "
          f"and the complement {lines['line_weights'][-1]:.3f} by {lines['weighed_by']}")
    for label, worst, inequality in (("as the kit models it", trim["worst"], trim["inequality"]),
                                     ("with the resistor tc", trim["worst_with_resistor_tc"], trim["inequality_with_resistor_tc"])):
        print(f"abelo: trim {label}: fmax {worst['fmax_mhz']:.0f} MHz at {worst['fmax_at']}, "
              f"fmin {worst['fmin_mhz']:.0f} MHz at {worst['fmin_at']}, span {worst['span_mhz']:.0f} MHz at {worst['span_at']}, "
              f"spread {inequality['spread']:.3f} against {inequality['limit']:.3f} ({100 * inequality['margin']:+.0f} percent)")
    if trim["span_refused"]:
        print(f"abelo: the trim rows whole: {trim['span_refused']}")
        print("abelo: sized instead to reach 500 MHz at every point; the span misses " + ", ".join(trim["span_misses"] or ["nothing"]))
    for miss in trim["misses_with_resistor_tc"]:
        print(f"abelo: with the resistor tc the ring misses {miss}")
    print(f"abelo: {mismatch.summary(sizes['mismatch'])}")
    found = predicted["bias"]
    typical, least = found["tt"], found["headroom"]["least"]
    print(f"abelo: lo_bias at tt: reference {typical['reference_a'] * 1e6:.1f} uA, ibias_ring {typical['ring_a'] * 1e6:.1f} uA, "
          f"ibias_sel {typical['selector_a'] * 1e6:.1f} uA, OTA {typical['ota_a'] * 1e6:.1f} uA, {typical['supply_a'] * 1e6:.1f} uA "
          f"from vdd with the copies; least headroom {least['margin'] * 1e3:.0f} mV on the {least['device']} at {least['at']}; "
          f"unity gain near {found['ugf_hz'] / 1e6:.1f} MHz")
    picked, shares = predicted["selector"], predicted["lo_core"]
    amps = {item["corner"]: item["amp_mv"] for item in picked["corners"]}
    print(f"abelo: selector at tt: stage 1 {picked['stage1_a'] * 1e6:.1f} uA (8 pairs), stage 2 {picked['stage2_a'] * 1e6:.1f} uA "
          f"(2 sign pairs), stage 1 swing {picked['stage1_swing_v']:.2f} V; amp_mv " + ", ".join(f"{name} {value:.1f}" for name, value in amps.items())
          + f"; worst pull {max(item['pull_deg'] for item in picked['corners']):.3f} deg")
    print(f"abelo: lo_core at tt: ring {shares['ring_a'] * 1e3:.3f} mA, lo_bias {shares['bias_a'] * 1e3:.3f} mA, selector stage 1 "
          f"{shares['selector_stage1_a'] * 1e3:.3f} mA, stage 2 {shares['selector_stage2_a'] * 1e3:.3f} mA, "
          f"{shares['total_a'] * 1e3:.3f} mA in all")


def wiring_record(args):
    if args.cell == wiring.SELECTOR:
        netlist, out = args.netlist or SELECTOR_EXTRACTED, args.out or design.SELECTOR_WIRING
        data = wiring.record_selector(args.report, netlist, args.made_by, out)
        print(f"abelo: wrote {out}: {data['cell']}.wiring_fF {data['wiring_fF']:.2f}, summing nodes "
              f"{min(data['summing_fF'].values()):.2f} to {max(data['summing_fF'].values()):.2f} fF, outputs "
              f"{min(data['output_fF'].values()):.2f} to {max(data['output_fF'].values()):.2f} fF, ring inputs "
              f"{min(map(sum, data['input_fF'].values())):.2f} to {max(map(sum, data['input_fF'].values())):.2f} fF in all")
        return
    netlist, out = args.netlist or EXTRACTED, args.out or design.WIRING
    data = wiring.record(args.report, netlist, args.made_by, out)
    print(f"abelo: wrote {out}: {data['cell']}.wiring_fF {data['wiring_fF']:.2f}, "
          f"ring nodes {min(data['node_fF'].values()):.2f} to {max(data['node_fF'].values()):.2f} fF")


def wiring_check(args):
    committed = args.committed or (design.SELECTOR_WIRING if args.cell == wiring.SELECTOR else design.WIRING)
    before, now, change = wiring.compare(committed, args.report, cell=args.cell)
    print(f"abelo: {args.cell}.wiring_fF {now:.2f} fF against {before:.2f} fF committed ({100 * change:+.1f} percent, "
          f"within {100 * wiring.TOLERANCE:.0f})")
    if args.cell == wiring.SELECTOR:
        before, now, change = wiring.compare_inputs(committed, args.netlist or SELECTOR_EXTRACTED)
        print(f"abelo: phase_sel's ring inputs {now:.2f} fF each against {before:.2f} fF committed ({100 * change:+.1f} percent, "
              f"within {100 * wiring.TOLERANCE:.0f})")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="abelo")
    commands = parser.add_subparsers(dest="command", required=True)

    sweep = commands.add_parser("tables", help="sweep the devices in ngspice into gm/ID tables")
    sweep.add_argument("--out", default=TABLES)
    sweep.add_argument("--jobs", type=int, default=None, help="ngspice runs at once (default: the cores this process may use)")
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
    sizing.add_argument("--wiring", default=design.WIRING, help="committed extracted wiring of ring_vco")
    sizing.add_argument("--selector-wiring", default=design.SELECTOR_WIRING, help="committed extracted wiring of phase_sel")
    sizing.add_argument("--vref", type=float, default=bias.VREF_V, help="lo_bias reference voltage in V")
    sizing.add_argument("--jobs", type=int, default=None, help="processes for the ring model (default: the cores this process may use)")
    sizing.add_argument("--out", default=None)

    extracted = commands.add_parser("wiring", help="record the extracted wiring of ring_vco or phase_sel, or check a run against it")
    steps = extracted.add_subparsers(dest="step", required=True)
    keep = steps.add_parser("record", help="write the committed wiring file from a signoff run")
    keep.add_argument("--cell", choices=(wiring.CELL, wiring.SELECTOR), default=wiring.CELL)
    keep.add_argument("--report", default=REPORT)
    keep.add_argument("--netlist", default=None)
    keep.add_argument("--run", dest="made_by", required=True, help="the run that made the figures, as the file will name it")
    keep.add_argument("--out", default=None)
    keep.set_defaults(run_step=wiring_record)
    check = steps.add_parser("check", help="fail when a signoff run's wiring differs from the committed one by more than 10 percent")
    check.add_argument("--cell", choices=(wiring.CELL, wiring.SELECTOR), default=wiring.CELL)
    check.add_argument("--report", default=REPORT)
    check.add_argument("--committed", default=None)
    check.add_argument("--netlist", default=None, help="phase_sel's extracted netlist, whose ring inputs are compared too")
    check.set_defaults(run_step=wiring_check)
    args = parser.parse_args(argv)
    if args.command == "wiring":
        args.run = args.run_step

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
