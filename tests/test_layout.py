import json
import re
import shutil
import subprocess
import sys
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from layout import bias, guard, ring, selector, stage, trim  # noqa: E402

SIZES = "build/sizes/lo_core.json"
LEFT_OUT = shutil.ignore_patterns(".git", "build", ".venv*", "__pycache__", ".pytest_cache")


@pytest.fixture
def project(tmp_path, request):
    copy = tmp_path / "project"
    shutil.copytree(ROOT, copy, ignore=LEFT_OUT)
    (copy / SIZES).parent.mkdir(parents=True)
    # the session's sizing only when the work tree has no sizes of its own
    shutil.copy(ROOT / SIZES if (ROOT / SIZES).is_file() else request.getfixturevalue("block_sizes_file"), copy / SIZES)
    return copy


def build_layout(project):
    return subprocess.run([sys.executable, "-m", "layout", SIZES], cwd=project, capture_output=True, text=True)


def test_clean_copy_passes_the_guard_ring_check(project):
    result = build_layout(project)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    for cell in ("cml_stage", "trim_bank"):
        assert any(line.startswith(f"layout: {cell} ") and "guard ring closed" in line for line in lines), result.stdout
    # the outer ring, eight stages and sixteen trim slices
    assert any(line.startswith("layout: ring_vco ") and "25 guard rings closed" in line for line in lines), result.stdout
    # the p+ ring round the OTA's nfets and the n+ ring round the pfets
    assert any(line.startswith("layout: lo_bias ") and "2 guard rings closed" in line for line in lines), result.stdout
    sizes = json.loads((project / SIZES).read_text())
    assert set(resistor_lengths(project / "build/mag", "ring_vco").values()) == {sizes["stage"]["load"]["l"]}
    sized = sizes["bias"]
    rref = {f"/rref_{k}": sized["rref"]["l"] for k in range(sized["rref"]["segments"] + 2)}
    assert resistor_lengths(project / "build/mag", "lo_bias") == {"/tail_res": sized["tail_res"]["l"],
                                                                 "/comp_res": sized["comp_res"]["l"], **rref}
    assert ports(project / "build/mag/lo_bias.mag") == ["vref", "ibias_ring", "ibias_sel", "vdd", "vss"]
    # the outer p+ ring and the logic's n+ ring, eight phase groups, two sign blocks and the logic's p+ ring
    assert any(line.startswith("layout: phase_sel ") and "14 guard rings closed" in line for line in lines), result.stdout
    assert any(re.fullmatch(r"layout: summing stems from the tree roots: p (\S+) um, n \1 um", line) for line in lines), result.stdout
    first, second = sizes["selector"]["stage1"]["load"]["l"], sizes["selector"]["stage2"]["load"]["l"]
    loads = {f"/sign_{bank}/res_{k}": first if k >= 4 else second for bank in "iq" for k in range(8)}
    assert resistor_lengths(project / "build/mag", "phase_sel") == loads
    assert ports(project / "build/mag/phase_sel.mag") == SELECTOR_PORTS
    # the phase bus ends on the bottom edge in phase order, no p line beside its own n line
    bus = sorted((x, name) for name, x, y in label_places(project / "build/mag/phase_sel.mag") if re.fullmatch(r"[pn]\d", name))
    assert [name for _, name in bus] == [f"p{k}" for k in range(8)] + [f"n{k}" for k in range(8)]
    assert all(y == 0 for name, x, y in label_places(project / "build/mag/phase_sel.mag") if re.fullmatch(r"[pn]\d", name))
    # four plain and four turned phase groups
    text = (project / "build/mag/phase_sel.mag").read_text()
    assert text.count("use sel_group ") == 4 and text.count("use sel_group_turned ") == 4


SELECTOR_PORTS = ([f"p{k}" for k in range(8)] + [f"n{k}" for k in range(8)] + [f"sel_i{k}" for k in range(8)]
                  + [f"sel_q{k}" for k in range(8)] + ["sign_i", "sign_q", "ibias", "lo_ip", "lo_in", "lo_qp", "lo_qn", "vdd", "vss"])


def label_places(path):
    """(name, x, y) of the lower left corner of every label of a .mag file, in its own units."""
    return [(name, int(x), int(y)) for x, y, name in re.findall(r"^flabel \S+ (-?\d+) (-?\d+) .* (\S+)$", path.read_text(), re.M)]


def ports(path):
    """Names of the port labels of a .mag file, by port number."""
    found = re.findall(r"^flabel (\S+) .* (\S+)\nport (\d+) ", path.read_text(), re.M)
    assert all(layer.startswith("metal") for layer, _, _ in found)
    return [name for _, name, _ in sorted(found, key=lambda entry: int(entry[2]))]


@pytest.mark.parametrize("patch, cell, tap", [("no_guard_ring.patch", "cml_stage", "p+"),
                                             ("no_switch_guard_ring.patch", "trim_bank", "p+"),
                                             ("no_pfet_guard_ring.patch", "lo_bias", "n+"),
                                             ("no_ota_guard_ring.patch", "lo_bias", "p+"),
                                             ("no_sel_guard_ring.patch", "sel_group", "p+")])
def test_missing_guard_ring_fails_the_build(project, patch, cell, tap):
    subprocess.run(["patch", "-p1", "-i", str(ROOT / "tests/faults" / patch)], cwd=project, check=True, capture_output=True)
    result = build_layout(project)
    assert result.returncode != 0
    assert f"guard ring check: {cell}: no closed {tap} tap ring around {cell} " in result.stderr


@pytest.mark.parametrize("patch", sorted(path.name for path in (ROOT / "tests/faults").glob("*.patch")))
def test_every_planted_patch_says_it_is_a_test_bug(patch):
    assert (ROOT / "tests/faults" / patch).read_text().startswith("Deliberate test bug: ")


def resistor_lengths(folder, cell, path=""):
    """l of every res_xhigh_po under cell, by instance path, from the .mag files that the build wrote."""
    text = (folder / f"{cell}.mag").read_text()
    if "string gencell sky130_fd_pr__res_xhigh_po" in text:
        return {path: float(re.search(r"^string parameters .*? l (\S+)", text, re.M).group(1))}
    assert not re.search(r"^array ", text, re.M), f"{cell}.mag places an array, which is not read here"
    found = {}
    for child, instance in re.findall(r"^use (\S+)\s+(\S+)", text, re.M):
        found.update(resistor_lengths(folder, child, f"{path}/{instance}"))
    return found


def test_half_length_load_patch_is_a_marked_layout_change():
    text = (ROOT / "tests/faults/half_length_load.patch").read_text()
    assert text.startswith("Deliberate test bug: ")
    touched = re.findall(r"^\+\+\+ b/(\S+)", text, re.M)
    assert touched and all(name.startswith("layout/") for name in touched)


def test_half_length_load_draws_one_load_at_half_length(project):
    subprocess.run(["patch", "-p1", "-i", str(ROOT / "tests/faults/half_length_load.patch")],
                   cwd=project, check=True, capture_output=True)
    result = build_layout(project)
    assert result.returncode == 0, result.stderr
    nominal = json.loads((project / SIZES).read_text())["stage"]["load"]["l"]
    lengths = resistor_lengths(project / "build/mag", "ring_vco")
    # four loads a stage, and stage 0's outp load is its load_1
    assert len(lengths) == 32
    assert {path for path, value in lengths.items() if value != nominal} == {"/stage0/load_1"}
    assert lengths["/stage0/load_1"] == pytest.approx(nominal / 2)


DUMMY_PAIR_PATCH = ROOT / "tests/faults/dummy_pair_removed_load.patch"
HDL = ROOT / ".venv-hdl21/bin/python"


def test_dummy_pair_removed_load_patch_is_a_marked_change_of_both_views():
    text = DUMMY_PAIR_PATCH.read_text()
    assert text.startswith("Deliberate test bug: ")
    assert re.findall(r"^\+\+\+ b/(\S+)", text, re.M) == ["generators/phase_sel.py", "layout/selector.py"]


def build_selector(project):
    """The phase_sel netlist and every layout of a copy, as the fault's build makes them."""
    netlist = project / "build/netlist/phase_sel.spice"
    subprocess.run([HDL, "-m", "generators.phase_sel", SIZES, netlist], cwd=project, check=True, capture_output=True)
    result = build_layout(project)
    assert result.returncode == 0, result.stderr
    assert any(line.startswith("layout: phase_sel ") and "14 guard rings closed" in line for line in result.stdout.splitlines())
    return netlist.read_text().split("\n", 1)[1]


def netlist_lines(text):
    """Counts of the netlist's lines with their continuations joined, comments and blank lines left out."""
    return Counter(line for line in re.sub(r"\n\+", " ", text).splitlines() if line.strip() and not line.startswith("*"))


def own_cells(project):
    return {path.name for path in (project / "build/mag").glob("*.mag") if not path.name.startswith(stage.KIT)}


def mag_text(path):
    return [line for line in path.read_text().splitlines() if not line.startswith("timestamp ")]


def cell_gates(path):
    """{cell: gate centres} of every cell of a GDS file, each over its whole hierarchy."""
    layout = db.Layout()
    layout.read(str(path))
    return {cell.name: set(guard.gate_kinds(layout, cell)) for cell in layout.each_cell()}


def placed(path, cell="phase_sel"):
    """(transformation, child) of every instance in cell, by the bottom edge of its box, then its left edge."""
    layout = db.Layout()
    layout.read(str(path))
    found = sorted((instance.dbbox().bottom, instance.dbbox().left, str(instance.dcplx_trans), instance.cell.name)
                   for instance in layout.cell(cell).each_inst())
    return [(where, child) for _, _, where, child in found]


def test_dummy_pair_removed_load_leaves_out_the_dummy_pair_of_phase_3_only(project, tmp_path):
    clean = tmp_path / "clean"
    shutil.copytree(project, clean)
    subprocess.run(["patch", "-p1", "-i", str(DUMMY_PAIR_PATCH)], cwd=project, check=True, capture_output=True)
    clean_lines, lines = netlist_lines(build_selector(clean)), netlist_lines(build_selector(project))

    # SCHEMATIC: pair_d3 and nothing else
    removed = clean_lines - lines
    assert [line.split()[0] for line in removed] == ["xpair_d3"] and removed.total() == 1
    assert not lines - clean_lines

    # LAYOUT: every other cell of the project as drawn before, and row 3 on a cell of its own at the same place.
    # Magic wrote a device cell at magscale 1 in one build and 1 2 in the other, so only the project's own
    # cells are compared as text.
    cells = own_cells(clean)
    assert own_cells(project) == cells | {"sel_group_no_dummy.mag"}
    for name in sorted(cells - {"phase_sel.mag"}):
        assert mag_text(project / "build/mag" / name) == mag_text(clean / "build/mag" / name), name
    before, after = placed(clean / "build/gds/phase_sel.gds"), placed(project / "build/gds/phase_sel.gds")
    assert [where for where, _ in after] == [where for where, _ in before]
    changed = [(index, old, new) for index, ((_, old), (_, new)) in enumerate(zip(before, after)) if old != new]
    assert len(changed) == 1
    index, replaced, bare = changed[0]
    groups = [position for position, (_, child) in enumerate(before) if child.startswith("sel_group")]
    assert bare == "sel_group_no_dummy" and index == groups[3]
    text = mag_text(project / "build/mag/phase_sel.mag")
    clean_text = mag_text(clean / "build/mag/phase_sel.mag")
    assert [line for line in clean_text if line not in text] == [f"use {replaced}  group3"]
    assert [line for line in text if line not in clean_text] == [f"use {bare}  group3"]

    # one dummy pair fewer: its pair and neutraliser fingers, its switch and its tail
    first = json.loads((project / SIZES).read_text())["selector"]["stage1"]
    fingers = 2 * first["pair"]["fingers"] + 2 * first["neutraliser"]["fingers"] + first["switch"]["fingers"] + first["tail"]["fingers"]
    old, new = cell_gates(clean / "build/gds/phase_sel.gds"), cell_gates(project / "build/gds/phase_sel.gds")
    assert new[bare] < old[replaced] and len(old[replaced] - new[bare]) == fingers
    assert new["phase_sel"] < old["phase_sel"] and len(old["phase_sel"] - new["phase_sel"]) == fingers
    layout = db.Layout()
    layout.read(str(project / "build/gds/phase_sel.gds"))
    assert layout.cell(bare).dbbox() == layout.cell(replaced).dbbox()


def test_trim_units_are_common_centroid():
    weights = [1, 2, 4, 8]
    grid = trim.pattern(weights)
    assert len(grid) == 15 and grid[2, 1] == 0
    for branch, weight in enumerate(weights):
        places = [place for place, owner in grid.items() if owner == branch]
        assert len(places) == weight
        assert sum(row for row, _ in places) / weight == 2 and sum(column for _, column in places) / weight == 1


TRIM = {"trim": {"unit": {"w": 2.0, "l": 2.0}, "weights": [1, 2, 4, 8], "switch": {"w_finger": 0.73, "l": 0.15, "fingers": [1, 2, 2, 2]}}}
RING = {**TRIM, "stages": 8, "ring": {"mirror": {"fingers": 1, "w_finger": 4.0, "l": 1.0}},
        "stage": {"pair": {"fingers": 4, "w_finger": 2.0, "l": 0.15}, "tail": {"fingers": 10, "w_finger": 4.0, "l": 1.0},
                  "load": {"device": "res_xhigh_po_2p85", "w": 2.85, "l": 1.92}}}


BIAS = {"bias": {
    "pass": {"fingers": 2, "l": 1.0, "w_finger": 9.11}, "copy_ring": {"fingers": 4, "l": 1.0, "w_finger": 9.11},
    "copy_sel": {"fingers": 2, "l": 1.0, "w_finger": 9.11}, "load": {"fingers": 2, "l": 1.0, "w_finger": 1.83},
    "pair": {"fingers": 2, "l": 1.0, "w_finger": 1.72}, "tail": {"fingers": 1, "l": 1.0, "w_finger": 2.4},
    "tail_bias": {"fingers": 1, "l": 1.0, "w_finger": 2.4}, "tail_res": {"device": "res_xhigh_po_0p35", "l": 14.05, "w": 0.35},
    "comp_res": {"device": "res_xhigh_po_0p35", "l": 0.87, "w": 0.35},
    "rref": {"device": "res_xhigh_po_1p41", "l": 8.39, "segments": 4, "w": 1.41},
    "comp_cap": {"l": 10.0, "units": 6, "w": 10.0}}}


def bias_sizes(**changed):
    return {"bias": {**BIAS["bias"], **changed}}


def centroids(roles, xs):
    return {role: sum(x for other, x in zip(roles, xs) if other == role) / roles.count(role) for role in set(roles) - {"dummy"}}


def test_pass_device_and_copies_are_common_centroid_with_a_dummy_at_each_end():
    cell = bias.Bias(BIAS)
    assert cell.mirror_roles == ["dummy"] + list("BABCCBAB") + ["dummy"]
    found = centroids(cell.mirror_roles, cell.x)
    assert found["A"] == pytest.approx(found["B"]) and found["A"] == pytest.approx(found["C"])


def test_pair_and_loads_are_abba_and_the_tail_stands_beside_its_diode():
    cell = bias.Bias(BIAS)
    assert cell.load_roles == ["dummy"] + list("ABBA") + ["dummy"]
    assert cell.nfet_roles == ["dummy"] + list("ABBA") + ["dummy", "dummy", "T", "D", "dummy"]
    for roles in (cell.load_roles, cell.nfet_roles[:6]):
        found = centroids(roles, cell.x)
        assert found["A"] == pytest.approx(found["B"])


def test_every_matched_device_has_as_many_drains_left_as_right():
    cell = bias.Bias(BIAS)
    for roles, sides in ((cell.mirror_roles, cell.mirror_sides), (cell.load_roles, cell.load_sides),
                         (cell.nfet_roles, cell.nfet_sides)):
        for role in set(roles) & {"A", "B", "C"}:
            assert sum(side for other, side in zip(roles, sides) if other == role) == 0


@pytest.mark.parametrize("counts", [{"A": 2, "B": 4, "C": 2}, {"A": 4, "B": 2, "C": 2}, {"A": 2, "B": 2, "C": 6},
                                    {"A": 4, "B": 4}, {"A": 6, "B": 2}, {"A": 2, "B": 6}])
def test_mirrored_rows_of_other_counts_are_common_centroid(counts):
    roles = bias.mirrored(counts)
    assert roles == roles[::-1] and {role: roles.count(role) for role in counts} == counts
    largest = max(counts, key=counts.get)
    assert roles[0] == largest


def test_an_odd_finger_count_is_refused():
    with pytest.raises(ValueError, match="mirrored halves"):
        bias.mirrored({"A": 2, "B": 3})
    with pytest.raises(ValueError, match="mirrored halves"):
        bias.Bias(bias_sizes(copy_sel={"fingers": 1, "l": 1.0, "w_finger": 9.11}))


def test_copies_of_another_finger_width_are_refused():
    with pytest.raises(ValueError, match="one finger size"):
        bias.Bias(bias_sizes(copy_ring={"fingers": 4, "l": 1.0, "w_finger": 9.12}))
    with pytest.raises(ValueError, match="one finger size"):
        bias.Bias(bias_sizes(tail_bias={"fingers": 1, "l": 1.0, "w_finger": 2.5}))


@pytest.mark.parametrize("units, grid", [(6, (2, 3)), (5, (2, 3)), (3, (1, 3)), (1, (1, 1))])
def test_capacitor_units_fill_rows_as_wide_as_the_cell(units, grid):
    cell = bias.Bias(bias_sizes(comp_cap={"l": 10.0, "units": units, "w": 10.0}))
    assert (cell.rows, cell.columns) == grid and len(cell.grid) == units
    assert cell.plate_x[0] - cell.plate.half_x >= 0 and cell.plate_x[-1] + cell.plate.half_x <= cell.width
    # the top plate strap keeps its via's metal3 off the lowest capm
    assert cell.plate_y[0] - cell.plate.l / 2 - (cell.y_strap + bias.PAD_HALF) >= bias.CAPM_CLEAR - 1e-9


def ring_frame():
    return ring.Ring(RING, stage.Stage(RING), trim.Bank(RING))


# Listed miss: with an odd number of two-finger groups a side (2 or 6 fingers) the row ends in B A
# and the two sides' centroids stand apart. The sizing may ask for those counts; the ring takes 4.
ODD_GROUPS = pytest.mark.xfail(strict=True, reason="odd group count a side is not common-centroid")


@pytest.mark.parametrize("fingers", [4, 8, pytest.param(2, marks=ODD_GROUPS), pytest.param(6, marks=ODD_GROUPS)])
def test_pair_groups_share_drains_and_are_common_centroid(fingers):
    sizes = {**RING, "stage": {**RING["stage"], "pair": {**RING["stage"]["pair"], "fingers": fingers}}}
    cell = stage.Stage(sizes)
    drains, sources = cell.terminals()
    assert len(drains["A"]) == len(drains["B"]) == fingers // 2 and len(sources) == fingers * 2
    assert sum(drains["A"]) == pytest.approx(sum(drains["B"]))
    assert cell.pattern[0] == cell.pattern[-1] == "dummy"


def test_pair_refuses_an_odd_finger_count():
    sizes = {**RING, "stage": {**RING["stage"], "pair": {**RING["stage"]["pair"], "fingers": 3}}}
    with pytest.raises(ValueError, match="two-finger groups"):
        stage.Stage(sizes)


def test_each_trim_branch_has_one_switch_of_its_whole_width():
    bank = trim.Bank(TRIM)
    assert [(switch.w, switch.fingers) for switch in bank.switches] == [(0.73, 1), (0.73, 2), (1.46, 2), (2.92, 2)]
    assert sorted(bank.order) == [0, 1, 2, 3] and len(set(bank.finger_x.values())) == 4
    boxes = [(bank.finger_x[branch] - bank.switches[branch].half_diff, bank.finger_x[branch] + bank.switches[branch].half_diff)
             for branch in bank.order]
    assert all(after[0] - before[1] >= trim.FINGER_SPACE - 1e-9 for before, after in zip(boxes, boxes[1:]))


def test_two_finger_switch_has_its_drain_between_the_gates():
    switch = trim.Bank(TRIM).switches[3]
    assert switch.drain == 0 and switch.sources == [-0.48, 0.48] and switch.half_diff == pytest.approx(0.625)
    assert switch.parameters()["nf"] == 2


def test_sizes_without_switch_fingers_are_refused():
    sizes = {"trim": {**TRIM["trim"], "switch": {"w_finger": 0.73, "l": 0.15}}}
    with pytest.raises(ValueError, match=r"trim\.switch\.fingers"):
        trim.Bank(sizes)


def test_switch_drains_stand_under_their_own_tracks():
    bank = trim.Bank(TRIM)
    for branch in bank.order:
        column = bank.switch_column[branch]
        assert (column, branch) in bank.tracks
        assert bank.riser(branch) == bank.track_x(column, branch)
    # only a branch with more than one track has a bus
    counts = {branch: sum(net == branch for _, net in bank.tracks) for branch in bank.order}
    assert sorted(bank.y_bus) == [branch for branch, count in counts.items() if count > 1]


def test_trim_pattern_refuses_weights_that_do_not_pair():
    with pytest.raises(ValueError, match="do not pair"):
        trim.pattern([1, 3, 5])


def test_slices_of_a_column_stand_side_by_side_at_the_array_pitch():
    frame = ring_frame()
    width = frame.bank.width
    assert frame.space == 1.2
    assert frame.x_slice_p - (frame.x_slice_n + width) >= frame.space - 1e-9
    assert frame.x_slice_n + frame.pitch - (frame.x_slice_p + width) >= frame.space - 1e-9
    assert frame.y_tier > frame.stage.height


def test_stubs_are_equal_and_end_on_the_node_ports():
    frame = ring_frame()
    stubs = frame.stubs()
    lengths = ring.check_stubs(stubs)
    assert abs(lengths["p"] - lengths["n"]) <= ring.LINK_TOLERANCE and lengths["p"] < 30
    assert stubs["n"][-1][0][-1] == (frame.n_port, frame.y_tier)
    assert stubs["p"][-1][0][-1] == (frame.p_port, frame.y_tier)
    # the shield stands between the two stubs as far as their turns
    (x, low), (_, high) = frame.shield()
    assert frame.x_n < x < frame.x_p and high == frame.y_turn


def test_every_link_is_as_long_as_the_gap():
    frame = ring_frame()
    routes, jogs = frame.links()
    lengths = ring.check_links(routes, jogs)
    for k, wires in lengths.items():
        for value in wires.values():
            assert abs(value - jogs[k] - frame.gap) <= ring.LINK_TOLERANCE


def test_stub_check_fails_on_a_longer_stub():
    stubs = {net: [([(0.0, 0.0), (2.0, 0.0)], "m3"), ([(2.0, 0.0), (2.0, 50.0)], "m4")] for net in "pn"}
    assert ring.check_stubs(stubs) == {"p": 52.0, "n": 52.0}
    stubs["p"][1] = ([(2.0, 0.0), (2.0, 50.1)], "m4")
    with pytest.raises(ValueError, match="trim stubs differ on m4"):
        ring.check_stubs(stubs)


def test_link_check_fails_on_a_longer_link():
    routes = {k: {net: [([(0.0, 0.0), (2.0, 0.0)], "m2")] for net in "pn"} for k in range(8)}
    jogs = dict.fromkeys(routes, 0.0)
    ring.check_links(routes, jogs)
    routes[3]["n"] = [([(0.0, 0.0), (2.1, 0.0)], "m2")]
    with pytest.raises(ValueError, match="link lengths differ"):
        ring.check_links(routes, jogs)


def ring_cell(layout, name, gap=False, ring=True, size=10000, tap="p", well=False):
    """One gate inside a square tap ring (p+ or n+), which a gap opens. An nwell over the whole cell
    makes the gate a pfet's."""
    cell = layout.create_cell(name)
    for layer, box in ((guard.POLY, (4000, 3000, 4150, 7000)), (guard.DIFF, (3000, 4000, 5200, 6000))):
        cell.shapes(layout.layer(*layer)).insert(db.Box(*box))
    if well:
        cell.shapes(layout.layer(*guard.NWELL)).insert(db.Box(-200, -200, size + 200, size + 200))
    if ring:
        strips = [(0, 0, size, 500), (0, size - 500, size, size), (0, 0, 500, size), (size - 500, 0, size, size)]
        if gap:
            strips[1] = (0, size - 500, 4000, size)
        for layer in (guard.TAP, guard.PSDM if tap == "p" else guard.NSDM):
            for box in strips:
                cell.shapes(layout.layer(*layer)).insert(db.Box(*box))
    return cell


def check_drawn(tmp_path, name="stage", children=(), **drawn):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = ring_cell(layout, name, size=60000 if children else 10000, **drawn)
    if children:
        child = ring_cell(layout, "child")
        cell.insert(db.CellInstArray(child.cell_index(), db.Trans(20000, 20000)))
        cell.insert(db.CellInstArray(child.cell_index(), db.Trans(40000, 20000)))
    path = tmp_path / f"{name}.gds"
    layout.write(str(path))
    return guard.check(name, set(children), gds=path)


def test_closed_ring_passes(tmp_path):
    assert check_drawn(tmp_path) == 1


def test_open_ring_fails(tmp_path):
    with pytest.raises(guard.GuardRingError, match="no closed p\\+ tap ring around stage"):
        check_drawn(tmp_path, gap=True)


def test_child_without_its_own_ring_fails(tmp_path):
    layout = db.Layout()
    top = ring_cell(layout, "top")
    child = ring_cell(layout, "child", ring=False)
    top.insert(db.CellInstArray(child.cell_index(), db.Trans(2000, 2000)))
    layout.write(str(tmp_path / "top.gds"))
    with pytest.raises(guard.GuardRingError, match="child at"):
        guard.check("top", {"child"}, gds=tmp_path / "top.gds")


def test_children_in_their_own_rings_pass(tmp_path):
    assert check_drawn(tmp_path, children=("child",)) == 3


def test_missing_file_fails(tmp_path):
    with pytest.raises(guard.GuardRingError, match="cannot read"):
        guard.check("stage", gds=tmp_path / "none.gds")


def test_pfet_gate_in_a_closed_n_ring_passes(tmp_path):
    assert check_drawn(tmp_path, tap="n", well=True) == 1


def test_pfet_gate_without_an_n_ring_fails(tmp_path):
    with pytest.raises(guard.GuardRingError, match="no closed n\\+ tap ring around stage"):
        check_drawn(tmp_path, well=True)


def test_pfet_gate_in_an_open_n_ring_fails(tmp_path):
    with pytest.raises(guard.GuardRingError, match="no closed n\\+ tap ring around stage"):
        check_drawn(tmp_path, tap="n", well=True, gap=True)


def test_nfet_gate_inside_only_an_n_ring_fails(tmp_path):
    with pytest.raises(guard.GuardRingError, match="no closed p\\+ tap ring around stage"):
        check_drawn(tmp_path, tap="n")


def both_kinds(tmp_path, nfet_tap="p", pfet_tap="n"):
    """An nfet in one ring and a pfet in an nwell and another ring, side by side."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("bias")
    nfet = ring_cell(layout, "nfet", tap=nfet_tap)
    pfet = ring_cell(layout, "pfet", tap=pfet_tap, well=True)
    top.insert(db.CellInstArray(nfet.cell_index(), db.Trans(0, 0)))
    top.insert(db.CellInstArray(pfet.cell_index(), db.Trans(20000, 0)))
    path = tmp_path / "bias.gds"
    layout.write(str(path))
    return guard.check("bias", gds=path)


def test_nfet_and_pfet_in_their_own_rings_pass(tmp_path):
    assert both_kinds(tmp_path) == 2


@pytest.mark.parametrize("taps, missing", [(("n", "n"), "p"), (("p", "p"), "n")])
def test_either_ring_of_the_wrong_kind_fails(tmp_path, taps, missing):
    with pytest.raises(guard.GuardRingError, match=f"no closed {missing}\\+ tap ring around bias \\(1 gates\\)$"):
        both_kinds(tmp_path, *taps)


def test_swapped_rings_fail_for_both_kinds(tmp_path):
    with pytest.raises(guard.GuardRingError, match="no closed p\\+ tap ring .*, and no closed n\\+ tap ring"):
        both_kinds(tmp_path, "n", "p")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "stage.gds"
    path.write_bytes(b"not a gds stream")
    with pytest.raises(guard.GuardRingError, match="cannot read"):
        guard.check("stage", gds=path)


# PHASE SELECTOR
SEL = {"selector": {
    "stage1": {"pair": {"w_finger": 0.84, "fingers": 2, "l": 0.15}, "neutraliser": {"w_finger": 0.84, "fingers": 2, "l": 0.15},
               "switch": {"w_finger": 1.0, "fingers": 1, "l": 0.15}, "tail": {"w_finger": 2.0, "fingers": 6, "l": 1.0},
               "load": {"device": "res_xhigh_po_1p41", "w": 1.41, "l": 9.0}},
    "stage2": {"pair": {"w_finger": 2.6, "fingers": 2, "l": 0.15}, "switch": {"w_finger": 2.0, "fingers": 2, "l": 0.15},
               "tail": {"w_finger": 2.0, "fingers": 16, "l": 1.0}, "load": {"device": "res_xhigh_po_1p41", "w": 1.41, "l": 2.7}},
    "mirror": {"w_finger": 2.0, "fingers": 4, "l": 1.0},
    "logic": {"nfet": {"w_finger": 0.42, "fingers": 1, "l": 0.15}, "pfet": {"w_finger": 0.84, "fingers": 1, "l": 0.15}}}}


def sel_sizes(**first):
    """The selector's sizes with some stage 1 devices changed, each a {key: value} over the original."""
    stage1 = {name: {**size, **first.get(name, {})} for name, size in SEL["selector"]["stage1"].items()}
    return {"selector": {**SEL["selector"], "stage1": stage1}}


def pair_centroids(group, bank):
    slots = group.sections["pi"] if bank == "i" else [slot for slot in group.slots if "_d" in slot.left + slot.right and slot.role in selector.FINGER_NETS]
    return centroids([slot.role for slot in slots if slot.role in selector.FINGER_NETS], [slot.x for slot in slots if slot.role in selector.FINGER_NETS])


# Listed miss: one finger, or an odd number, of a device a side cannot share a centroid with its twin in one row;
# the odd fingers stand at the centre of the pattern
ODD_FINGERS = pytest.mark.xfail(strict=True, reason="an odd finger count a side is not common-centroid")


@pytest.mark.parametrize("pair, neutraliser", [(2, 2), (4, 2), (4, 4), (2, 0), pytest.param(1, 1, marks=ODD_FINGERS),
                                               pytest.param(3, 2, marks=ODD_FINGERS), pytest.param(2, 1, marks=ODD_FINGERS)])
def test_stage1_pairs_are_common_centroid_with_a_dummy_at_each_end(pair, neutraliser):
    group = selector.Group(sel_sizes(pair={"fingers": pair}, neutraliser={"fingers": neutraliser}))
    for bank in "id":
        found = pair_centroids(group, bank)
        assert len(set(round(value, 6) for value in found.values())) == 1, found
    roles = [slot.role for slot in group.sections["pi"]]
    assert roles[roles.index("S") + 1] == "dummy" and roles[-1] == "dummy"
    assert sum(role in selector.FINGER_NETS for role in roles) == 2 * (pair + neutraliser)


def test_q_half_of_a_phase_group_mirrors_the_i_half():
    group = selector.Group(SEL)
    slots = sorted(group.slots, key=lambda slot: slot.x)
    i_pair = [slot for slot in slots if slot.role in selector.FINGER_NETS and "_i" in slot.left + slot.right]
    q_pair = [slot for slot in slots if slot.role in selector.FINGER_NETS and "_q" in slot.left + slot.right]
    assert [group.mirror(slot.x) for slot in i_pair] == [slot.x for slot in reversed(q_pair)]
    assert [slot.role for slot in i_pair] == [slot.role for slot in reversed(q_pair)]
    assert group.width == pytest.approx(2 * group.axis)


def test_outn_drains_stand_outside_the_outp_drains():
    group = selector.Group(SEL)
    contacts = list(selector.Row(group.sections["pi"], 0, 1, {}, 0).contacts())
    outp = [x for net, x in contacts if net == "outp_i"]
    outn = [x for net, x in contacts if net == "outn_i"]
    assert not any(min(outp) < x < max(outp) for x in outn)


def test_summing_tree_gives_every_pair_the_same_path_to_the_root():
    leaves = [3.0 + 6.4 * k for k in range(8)]
    segments, root = selector.tree_levels(leaves)
    assert root == pytest.approx((leaves[0] + leaves[-1]) / 2)
    # from each leaf, up each level's segment that ends at the node below to its midpoint
    for leaf in leaves:
        node, path = leaf, 0.0
        for level in range(3):
            low, high = next((low, high) for other, low, high in segments if other == level and node in (low, high))
            path, node = path + (high - low) / 2, selector.snap((low + high) / 2)
        assert node == root and path == pytest.approx(3.5 * 6.4)
    assert sorted({level for level, _, _ in segments}) == [0, 1, 2]


def test_tree_and_bus_lengths_follow_the_row_pitch():
    placement = selector.Selector(SEL)
    group = placement.group
    pitch, line, ring = group.pitch, selector.LINE, selector.RING_WIDTH
    # each summing node links its inner tracks across two ring strips; its outer tracks lie on the other two
    links = 2 * (2 * group.b_inner - ring)
    for wire, path in placement.tree_lengths().values():
        # links, then levels of two and four pitches joined by six jogs of a line pitch
        assert wire == pytest.approx(links + 8 * pitch + 6 * line, abs=0.005)
        assert path == pytest.approx(3 * pitch + 2 * line, abs=0.005)
    # every bus line from the bottom edge to the top row, and a row's track from the I pair's first gate to
    # the Q pair's last
    bus, track = placement.bus_lengths()
    assert bus == pytest.approx(placement.y_rows[-1] + pitch)
    first = min(slot.x for slot in placement.group.sections["pi"] if slot.role in selector.FINGER_NETS)
    assert track == pytest.approx(placement.group.mirror(first) - first)


def test_summing_tree_refuses_a_count_that_does_not_halve():
    with pytest.raises(ValueError, match="balanced binary tree"):
        selector.tree_levels([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])


@pytest.mark.parametrize("changed", [{}, {"pair": {"fingers": 4}, "neutraliser": {"fingers": 1}},
                                     {"tail": {"fingers": 2}}, {"switch": {"w_finger": 2.5}}])
def test_summing_stems_carry_the_same_wire(changed):
    placement = selector.Selector({"selector": {**SEL["selector"], "stage1": sel_sizes(**changed)["selector"]["stage1"]}})
    lengths = placement.stem_lengths()
    assert lengths["p"] == pytest.approx(lengths["n"], abs=0.01)
    # the two trees of a pair keep apart, the near one on the sign block's side
    group = placement.group
    assert min(group.tree_x[selector.FAR]) - max(group.tree_x[selector.NEAR]) >= 2 * selector.LINE - 1e-9


def test_phase_bus_is_in_phase_order_over_the_dummy_pair():
    group = selector.Group(SEL)
    assert group.bus_x == sorted(group.bus_x) and len(group.bus_x) == 18
    assert group.bus_x[0] - group.x_bias_d >= selector.LINE and group.mirror(group.bus_x[-1]) - group.x_bias_d >= selector.LINE
    assert group.bus_x[-1] - group.bus_x[0] == pytest.approx(17 * selector.LINE)


def test_select_lines_fit_over_a_narrow_tail():
    group = selector.Group(sel_sizes(tail={"fingers": 2}))
    assert group.select_x[0] - selector.LINE_WIDTH / 2 >= selector.RING_WIDTH
    assert group.select_x[-1] <= group.sections["ti"][-1].x + group.tail.half_diff


@pytest.mark.parametrize("first, message", [({"neutraliser": {"w_finger": 0.9}}, "shares its pair's diffusion"),
                                            ({"neutraliser": {"l": 0.18}}, "shares its pair's diffusion"),
                                            ({"tail": {"fingers": 1}}, "cannot stand either side")])
def test_group_refuses_sizes_it_cannot_draw(first, message):
    with pytest.raises(ValueError, match=message):
        selector.Group(sel_sizes(**first))


def test_turned_group_needs_as_many_neutralisers_as_pair_fingers():
    with pytest.raises(ValueError, match="as many neutraliser fingers"):
        selector.Group(sel_sizes(neutraliser={"fingers": 1}), turned=True)
    assert selector.Selector(SEL).turned_group is not None
    assert selector.Selector(sel_sizes(neutraliser={"fingers": 0})).turned_group is None


def test_group_accepts_a_neutraliser_as_large_as_the_pair():
    assert selector.Group(sel_sizes(neutraliser={"fingers": 2})).roles.count("NA") == 2


def test_missing_or_garbled_selector_sizes_fail():
    with pytest.raises(KeyError):
        selector.Group({"selector": {"stage1": {}}})
    with pytest.raises(KeyError):
        selector.Selector({"stage": {}})
    with pytest.raises(ValueError):
        selector.Group(sel_sizes(pair={"fingers": 0}, neutraliser={"fingers": 0}))


def test_logic_refuses_more_than_one_finger():
    sizes = {"selector": {**SEL["selector"], "logic": {**SEL["selector"]["logic"], "pfet": {"w_finger": 0.84, "fingers": 2, "l": 0.15}}}}
    with pytest.raises(ValueError, match="one finger"):
        selector.Logic(sizes)


def test_risers_a_riser_space_apart_pass_and_closer_ones_fail():
    selector.check_risers({"a": (1.0, 0.0, 5.0), "b": (1.0 + selector.RISER_SPACE, 0.0, 5.0)}, "cell")
    selector.check_risers({"a": (1.0, 0.0, 5.0), "b": (1.2, 6.0, 9.0)}, "cell")
    with pytest.raises(ValueError, match="risers a and b stand 0.795 um apart"):
        selector.check_risers({"a": (1.0, 0.0, 5.0), "b": (1.795, 0.0, 5.0)}, "cell")
    with pytest.raises(ValueError, match="risers a and b"):
        selector.check_risers({"b": (1.795, 2.0, 3.0), "a": (1.0, 0.0, 5.0)}, "cell")


@pytest.mark.parametrize("shift, fails", [(0.0, False), (-0.01, True)])
def test_logic_risers_keep_clear_of_the_select_lines(shift, fails):
    placement = selector.Selector(SEL)
    pins = [x for gate in placement.logic.gates for x in gate["inputs"] + [gate["output"]]] + [placement.logic.x_bias, placement.logic.x_vdd]
    # the logic's leftmost riser right at the least distance from the left select lines, or just short of it
    low = placement.x_array + max(placement.group.select_x) + selector.RISER_SPACE
    placement.x_logic = low - min(pins) + shift
    if fails:
        with pytest.raises(ValueError, match="over the select lines"):
            placement.check()
    else:
        placement.check()


def test_a_track_behind_a_gate_contact_is_refused():
    fet = selector.Fet(0.84, 0.15)
    row = selector.Row([selector.Slot(fet, 1.0, "g", "d", "s", "A")], 2.0, 1, {"g": 2.5, "d": 1.5, "s": 1.0}, 0.2)
    cell = selector.Drawing("cell")
    with pytest.raises(ValueError, match="the g track at 2.5 um is behind a gate contact"):
        row.draw(cell)


def chain_nets(fingers, nets=None):
    """The nets of the diffusion under a chain, left to right, with a None wherever it breaks."""
    found = []
    for role, side in fingers:
        left, right = selector.ends(role, side, nets)
        if found and found[-1] != left:
            found.append(None)
        if not found or found[-1] is None:
            found.append(left)
        found.append(right)
    return found


@pytest.mark.parametrize("pair, neutraliser", [(2, 2), (4, 4), (4, 2), (2, 0)])
def test_stage1_pair_shares_one_diffusion_with_sources_at_its_ends(pair, neutraliser):
    fingers = selector.chain({"A": pair, "B": pair, "NA": neutraliser, "NB": neutraliser})
    nets = chain_nets(fingers)
    assert None not in nets
    if neutraliser == pair:
        assert nets[0] in ("common", "vdd") and nets[-1] in ("common", "vdd")
    outp = [index for index, net in enumerate(nets) if net == "outp"]
    outn = [index for index, net in enumerate(nets) if net == "outn"]
    assert min(outn) < min(outp) and max(outp) < max(outn)


def summing(slot):
    """The summing node on a pair finger's drain."""
    (net,) = [net for net in (slot.left, slot.right) if net.startswith("out")]
    return net


def test_turned_group_keeps_the_gates_and_swaps_the_summing_drains():
    plain, turned = selector.Group(SEL), selector.Group(SEL, turned=True)
    for bank in ("i", "q"):
        first = [slot for slot in plain.slots if selector.shared(slot) and f"_{bank}" in slot.left + slot.right]
        second = [slot for slot in turned.slots if selector.shared(slot) and f"_{bank}" in slot.left + slot.right]
        assert [(slot.x, slot.gate) for slot in first] == [(slot.x, slot.gate) for slot in second]
        swap = {f"outp_{bank}": f"outn_{bank}", f"outn_{bank}": f"outp_{bank}"}
        assert [swap[summing(slot)] for slot in first] == [summing(slot) for slot in second]
    assert plain.levels["outp_i"] == turned.levels["outn_i"] == plain.b_inner
    assert plain.levels["outn_i"] == turned.levels["outp_i"] == plain.b_outer


def test_each_summing_node_has_as_many_inner_tracks_as_outer_ones():
    placement = selector.Selector(SEL)
    group = placement.group
    for net in ("p", "n"):
        levels = [placement.row_group(k).levels[f"out{net}_i"] for k in range(selector.PHASES)]
        assert levels.count(group.b_inner) == levels.count(group.b_outer) == selector.PHASES // 2
    # the rows of a pair face each other with their summing tracks across one ring strip, where the outer
    # tracks run, and every pair's leaves stand even about it
    for net in ("p", "n"):
        for pair, (low, high) in enumerate(placement.leaves(net)):
            assert placement.upside_down[2 * pair] and not placement.upside_down[2 * pair + 1]
            assert (low + high) / 2 == pytest.approx(placement.nodes[pair])
            assert (low == high) == placement.outer(net, pair)
        tracks = placement.outer_tracks(net)
        assert len(tracks) == 2 * (len(group.outer_x()) + 1)
        assert {points[0][1] for points in tracks if points[0][1] == points[1][1]} <= set(placement.nodes)


def test_shared_pitch_leaves_room_for_a_source_between_two_gate_vias():
    fet = selector.Fet(0.42, 0.15)
    step = selector.shared_pitch(fet)
    assert step / 2 - selector.VIA / 2 - selector.RISER / 2 >= selector.M1_SPACE
    assert selector.shared_pitch(fet, between=False) < step
    # a finger that steps its contact out towards the diffusion keeps a metal1 space from the last via
    strip, switch = selector.Slot(fet, 0, "inp", "common", "outn", "A"), selector.Slot(selector.Fet(1.26, 0.15), 0, role="S")
    gap = selector.spacing(strip, switch, step) - step / 2 - selector.VIA / 2 - (selector.STEP_OUT + selector.VIA / 2)
    assert gap >= selector.M1_SPACE - 1e-9


def test_sign_pairs_share_one_diffusion_and_are_common_centroid():
    sign = selector.Sign(SEL)
    fingers = [slot for slot in sign.pair_slots if selector.shared(slot)]
    assert len(selector.runs(sign.pair_slots, sign.step)) == 1
    found = centroids([slot.role for slot in fingers], [slot.x for slot in fingers])
    assert set(found) == set(selector.SIGN_NETS) and len({round(value, 6) for value in found.values()}) == 1
    # the summing nodes' tracks lie either side of the vss shield
    assert sign.t2 < sign.shield < sign.t1
