"""gm/ID tables of the kit's 1.8 V devices: ngspice sweeps, their CSV files, and lookups by gm/ID or current density."""

import os
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pandas as pd

from . import files, ngspice
from .kit import SizingError

DEVICES = {"nfet_01v8": 1, "pfet_01v8": -1, "pfet_01v8_lvt": -1}
SWEPT = ("nfet_01v8", "pfet_01v8_lvt")   # the bias draws its pfets low-threshold, so pfet_01v8 is not swept
CORNERS = ("tt", "ss", "ff")
TEMPS = (-40, 27, 125)
LENGTHS = (0.15, 0.5, 1.0)
SHORTEST_UM = {"pfet_01v8_lvt": 0.35}
WIDTH_UM = 2.0                 # swept finger width; the sizing draws fingers of this width
VGS = (0.0, 1.8, 0.01)
VDS = (0.2, 0.4, 0.6, 0.8, 1.0, 1.2, 1.5, 1.8)
VSB = (0.0, 0.4, 0.8, 1.2)
QUANTITIES = ("id", "gm", "gds", "cgg", "cgs", "cgd", "cdd", "cjd")
COLUMNS = ("l", "vds", "vsb", "vgs") + QUANTITIES

# ngspice gives BSIM4's intrinsic charge derivatives (with the sign of dQg/dVs) and the overlap and
# junction terms apart, so the terminal capacitances are rebuilt from them. The tests hold the result
# against the AC currents of the same finger.
TERMINAL = {
    "cgg": (("cgg", "cgso", "cgdo", "cgbo"), ()),
    "cgs": (("cgso",), ("cgs",)),
    "cgd": (("cgdo",), ("cgd",)),
    "cdd": (("cdd", "cgdo", "capbd"), ()),
    "cjd": (("capbd",), ()),
}


class TableError(SizingError):
    """A gm/ID table that is missing, garbled or does not cover the request."""


def kit_library():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise TableError("PDK_ROOT is not set")
    library = Path(pdk) / "sky130A/libs.tech/combined/sky130.lib.spice"
    if not library.is_file():
        raise TableError(f"no sky130A model library at {library}")
    return library


def file_name(device, corner, temp):
    return f"{device}_{corner}_{temp}.csv"


# SWEEP DECK

def lengths(device):
    """The swept lengths that the kit allows for the device."""
    return tuple(length for length in LENGTHS if length >= SHORTEST_UM.get(device, 0.0))


def deck(device, corner, temp, library):
    sign = DEVICES[device]
    swept = lengths(device)
    lines = [f"* gm/ID sweep of {device} at {corner}, {temp} C, {WIDTH_UM} um fingers",
             f".lib {library} {corner}",
             f".temp {temp}",
             "vd d 0 0", "vg g 0 0", "vb b 0 0"]
    for index, length in enumerate(swept):
        # drain and source areas as the generators write them
        lines.append(f"xm{index} d g 0 b sky130_fd_pr__{device} w={WIDTH_UM} l={length} nf=1 "
                     f"ad={0.29 * WIDTH_UM:.4f} as={0.29 * WIDTH_UM:.4f} pd={2 * (WIDTH_UM + 0.29):.4f} "
                     f"ps={2 * (WIDTH_UM + 0.29):.4f} nrd={0.29 / WIDTH_UM:.4f} nrs={0.29 / WIDTH_UM:.4f}")
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "set wr_nomsg"]
    names = ["cgg", "cgs", "cgd", "cdd", "cgso", "cgdo", "cgbo", "capbd", "id", "gm", "gds"]
    saved = [f"@m.xm{index}.msky130_fd_pr__{device}[{name}]" for index in range(len(swept)) for name in names]
    lines.append("save " + " ".join(saved))
    start, stop, step = VGS
    for block, (vsb, vds) in enumerate((vsb, vds) for vsb in VSB for vds in VDS):
        lines += [f"alter vb dc={-sign * vsb}", f"alter vd dc={sign * vds}",
                  f"dc vg {sign * start} {sign * stop} {sign * step}"]
        for index in range(len(swept)):
            device_name = f"@m.xm{index}.msky130_fd_pr__{device}"
            for name, (added, taken) in TERMINAL.items():
                terms = [f"+ {device_name}[{part}]" for part in added] + [f"- {device_name}[{part}]" for part in taken]
                lines.append(f"let {name}{index} = {' '.join(terms)[2:]}")
            for name in ("id", "gm", "gds"):
                lines.append(f"let {name}{index} = abs({device_name}[{name}])")
        vectors = " ".join(f"{name}{index}" for index in range(len(swept)) for name in QUANTITIES)
        lines.append(f"wrdata block{block}.dat {vectors}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def read_blocks(folder, device):
    """The run's wrdata blocks as one frame, per um of width, in magnitudes."""
    sign, swept = DEVICES[device], lengths(device)
    frames = []
    for block, (vsb, vds) in enumerate((vsb, vds) for vsb in VSB for vds in VDS):
        path = folder / f"block{block}.dat"
        if not path.is_file():
            raise TableError(f"{path} is missing: the sweep wrote no data")
        raw = pd.read_csv(path, sep=r"\s+")
        wanted = [f"{name}{index}" for index in range(len(swept)) for name in QUANTITIES]
        if list(raw.columns[1:]) != wanted:
            raise TableError(f"{path}: columns {list(raw.columns)}")
        for index, length in enumerate(swept):
            frame = pd.DataFrame({"l": length, "vds": vds, "vsb": vsb, "vgs": sign * raw.iloc[:, 0]})
            for name in QUANTITIES:
                frame[name] = raw[f"{name}{index}"] / WIDTH_UM
            frames.append(frame)
    return pd.concat(frames, ignore_index=True)


def write_csv(frame, path, comment=None, digits=6):
    text = frame.to_csv(index=False, float_format=f"%.{digits}g")
    files.write_text(path, (f"# {comment}\n" if comment else "") + text)


def sweep_one(device, corner, temp, out, library):
    folder = Path(out) / "runs" / f"{device}_{corner}_{temp}"
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("block*.dat"):
        stale.unlink()
    path = folder / "sweep.sp"
    path.write_text(deck(device, corner, temp, library))
    ngspice.run(path, folder, [])
    frame = read_blocks(folder, device)
    Table(frame, device, corner, temp, source=str(folder))
    write_csv(frame, Path(out) / file_name(device, corner, temp))
    for block in folder.glob("block*.dat"):
        block.unlink()
    return device, corner, temp


def sweep(out, jobs=None, devices=SWEPT, corners=CORNERS, temps=TEMPS):
    """Run every sweep, one ngspice thread each, spread over the cores. Returns the table files."""
    library = kit_library()
    runs = [(device, corner, temp) for device in devices for corner in corners for temp in temps]
    with ThreadPoolExecutor(max_workers=jobs or len(os.sched_getaffinity(0))) as pool:
        done = list(pool.map(lambda run: sweep_one(*run, out, library), runs))
    return [Path(out) / file_name(*run) for run in done]


# TABLES

class Table:
    """One device at one corner and temperature: quantities per um of width against gm/ID or current density."""

    def __init__(self, frame, device, corner, temp, source="table"):
        self.device, self.corner, self.temp, self.source = device, corner, temp, source
        missing = [name for name in COLUMNS if name not in frame.columns]
        if missing:
            raise TableError(f"{source}: no column {', '.join(missing)}")
        values = frame[list(COLUMNS)]
        if not all(pd.api.types.is_numeric_dtype(values[name]) for name in COLUMNS) or not np.isfinite(values.to_numpy(float)).all():
            raise TableError(f"{source}: a value is not a number")
        self.frame = values.copy()
        self.frame["gmid"] = self.frame["gm"] / self.frame["id"]
        self.curves, self.whole = {}, {}
        for key, group in self.frame.groupby(["l", "vds", "vsb"]):
            group = group.sort_values("vgs")
            whole = {name: group[name].to_numpy() for name in ("vgs",) + QUANTITIES}
            whole["log_id"] = np.log(np.maximum(whole["id"], 1e-30))
            self.whole[tuple(float(value) for value in key)] = whole
            if len(group) < 3:
                raise TableError(f"{source}: only {len(group)} points at l {key[0]}, vds {key[1]}, vsb {key[2]}")
            # Deep in weak inversion gm/ID is flat to a few parts in a million and wanders, so the
            # lookups use the points above the last one where it did not fall.
            rising = np.nonzero(np.diff(group["gmid"].to_numpy()) >= 0)[0]
            branch = group.iloc[rising[-1] + 1 if len(rising) else 0:]
            if len(branch) < 3 or np.any(np.diff(branch["id"].to_numpy()) <= 0):
                raise TableError(f"{source}: gm/ID does not fall steadily with vgs at l {key[0]}, vds {key[1]}, vsb {key[2]}")
            self.curves[tuple(float(value) for value in key)] = branch
        self.lengths = sorted({key[0] for key in self.curves})
        self.grids = {(name, length): sorted({key[index] for key in self.curves if key[0] == length})
                      for name, index in (("vds", 1), ("vsb", 2)) for length in self.lengths}

    def __repr__(self):
        return f"Table({self.device}, {self.corner}, {self.temp} C)"

    def grid(self, name, length):
        return self.grids[(name, float(length))]

    def top_vgs(self, length):
        """The least top of the gate sweep over the curves of a length."""
        return min(curve["vgs"][-1] for key, curve in self.whole.items() if key[0] == float(length))

    @staticmethod
    def bracket(points, value, name, source):
        if value < points[0] - 1e-9 or value > points[-1] + 1e-9:
            raise TableError(f"{source}: {name} {value:.3f} V is outside the table ({points[0]} to {points[-1]} V)")
        upper = int(np.searchsorted(points, value))
        upper = min(max(upper, 1), len(points) - 1)
        low, high = points[upper - 1], points[upper]
        share = 0.0 if high == low else (value - low) / (high - low)
        return [(low, 1 - share), (high, share)] if len(points) > 1 else [(points[0], 1.0)]

    def neighbours(self, length, vds, vsb):
        """The swept curves around a bias point, with their bilinear weights."""
        length = float(length)
        if length not in self.lengths:
            raise TableError(f"{self.source}: no length {length} um (has {', '.join(f'{x:g}' for x in self.lengths)})")
        for drain, drain_share in self.bracket(self.grid("vds", length), vds, "vds", self.source):
            for body, body_share in self.bracket(self.grid("vsb", length), vsb, "vsb", self.source):
                if drain_share * body_share == 0:
                    continue
                if (length, drain, body) not in self.whole:
                    raise TableError(f"{self.source}: no curve at l {length}, vds {drain}, vsb {body}")
                yield (length, drain, body), drain_share * body_share

    def lookup(self, length, vds, vsb, key, value):
        """Every quantity and vgs at a given gm/ID (key "gmid") or id per um (key "id"), bilinear in vds and vsb."""
        result = dict.fromkeys(("vgs", "gmid") + QUANTITIES, 0.0)
        for curve, share in self.neighbours(length, vds, vsb):
            found = self.along(self.curves[curve], key, value)
            for name in result:
                result[name] += share * found[name]
        return result

    def at_vgs(self, length, vds, vsb, vgs, names=("id", "cgs")):
        """Quantities at given gate voltages (an array) on the whole sweep, bilinear in vds and vsb.
        The current is interpolated on a log scale, the rest linearly."""
        vgs = np.asarray(vgs, float)
        result = {name: np.zeros_like(vgs) for name in names}
        for key, share in self.neighbours(length, vds, vsb):
            curve = self.whole[key]
            # below a sweep that starts at zero the device is off, and its values at zero stand in
            low = -np.inf if curve["vgs"][0] <= 0 else curve["vgs"][0] - 1e-9
            if vgs.size and (vgs.min() < low or vgs.max() > curve["vgs"][-1] + 1e-9):
                raise TableError(f"{self.source}: vgs {vgs.min():.3f} to {vgs.max():.3f} V is outside the table "
                                 f"({curve['vgs'][0]:g} to {curve['vgs'][-1]:g} V at l {key[0]}, vds {key[1]}, vsb {key[2]})")
            for name in names:
                if name == "id":
                    found = np.exp(np.interp(vgs, curve["vgs"], curve["log_id"]))
                else:
                    found = np.interp(vgs, curve["vgs"], curve[name])
                result[name] += share * found
        return result

    def along(self, curve, key, value):
        """Quantities at one gm/ID or density on one curve. Currents and conductances are interpolated
        on a log scale, where they are nearly straight in weak and moderate inversion, the rest linearly."""
        if key == "gmid":
            axis = curve["gmid"].to_numpy()[::-1]
            order = slice(None, None, -1)
            what, shown = "gm/ID", f"{axis[0]:.3g} to {axis[-1]:.3g}"
        elif key == "id":
            axis = np.log(curve["id"].to_numpy())
            order = slice(None)
            what, shown = "current density", f"{np.exp(axis[0]) * 1e6:.3g} to {np.exp(axis[-1]) * 1e6:.3g} uA/um"
        else:
            raise TableError(f"unknown key {key}")
        place = value if key == "gmid" else (np.log(value) if value > 0 else -np.inf)
        if not axis[0] <= place <= axis[-1]:
            raise TableError(f"{self.source}: {what} is outside the table at {self.corner}, {self.temp} C ({shown})")

        def linear(name):
            return float(np.interp(place, axis, curve[name].to_numpy()[order]))

        def logarithmic(name):
            return float(np.exp(np.interp(place, axis, np.log(curve[name].to_numpy()[order]))))

        found = {name: linear(name) for name in ("vgs", "cgg", "cgs", "cgd", "cdd", "cjd")}
        found["gds"] = logarithmic("gds")
        if key == "gmid":
            found["id"] = logarithmic("id")
            found["gm"] = value * found["id"]
        else:
            found["id"] = value
            found["gm"] = logarithmic("gm")
        found["gmid"] = found["gm"] / found["id"]
        return found


class Tables:
    """Every table of a folder, by device, corner and temperature."""

    def __init__(self, folder, devices=SWEPT):
        self.folder = Path(folder)
        if not self.folder.is_dir():
            raise TableError(f"no gm/ID tables in {self.folder}: run 'abelo tables' first")
        self.tables = {}
        for device in devices:
            for path in sorted(self.folder.glob(f"{device}_*.csv")):
                corner, temp = path.stem[len(device) + 1:].rsplit("_", 1)
                try:
                    frame = pd.read_csv(path, comment="#")
                    temp = int(temp)
                except (ValueError, pd.errors.ParserError, UnicodeDecodeError) as error:
                    raise TableError(f"{path}: {error}") from None
                self.tables[(device, corner, temp)] = Table(frame, device, corner, temp, source=str(path))
            if not any(key[0] == device for key in self.tables):
                raise TableError(f"no {device} table in {self.folder}: run 'abelo tables' first")

    def get(self, device, corner, temp):
        try:
            return self.tables[(device, corner, temp)]
        except KeyError:
            raise TableError(f"no {device} table at {corner}, {temp} C in {self.folder}") from None

    def points(self, device):
        """(corner, temp) of every table of the device."""
        return sorted((corner, temp) for name, corner, temp in self.tables if name == device)


def slice_tables(source, out, command):
    """A small part of the tables for the unit tests on a 40 mV grid of vgs over the whole sweep: nfet_01v8
    at every corner and temperature near the bias points of a CML pair (L 0.15 um), its tail (L 1 um)
    and a trim switch (L 0.15 um at the least VDS), and pfet_01v8_lvt at L 1 um without body bias, as
    the bias draws it."""
    Path(out).mkdir(parents=True, exist_ok=True)
    written = []
    for device in SWEPT:
        paths = sorted(Path(source).glob(f"{device}_*.csv"))
        if not paths:
            raise TableError(f"no {device} tables in {source} to slice")
        for path in paths:
            frame = pd.read_csv(path, comment="#")
            millivolts = np.round(frame["vgs"] * 1000).astype(int)
            grid = millivolts % 40 == 0
            if device == "nfet_01v8":
                pair = (frame["l"] == 0.15) & frame["vds"].isin([0.6, 0.8, 1.0, 1.2]) & frame["vsb"].isin([0.0, 0.4, 0.8, 1.2])
                tail = (frame["l"] == 1.0) & frame["vds"].isin([0.4, 0.6, 0.8, 1.0, 1.2]) & (frame["vsb"] == 0.0)
                switch = (frame["l"] == 0.15) & frame["vds"].isin([0.2, 0.4]) & (frame["vsb"] == 0.0)
                bias = (frame["l"] == 1.0) & frame["vds"].isin([0.2, 0.4]) & frame["vsb"].isin([0.0, 0.4, 0.8])
                kept = pair | tail | switch | bias
            else:
                kept = (frame["l"] == 1.0) & (frame["vsb"] == 0.0)
            target = Path(out) / path.name
            write_csv(frame[grid & kept], target, comment=f"slice of {path.name}, made by: {command}", digits=5)
            written.append(target)
    return written
