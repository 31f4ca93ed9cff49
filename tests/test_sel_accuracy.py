import json
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from abelo import sel_accuracy, selector

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
HDL = ROOT / ".venv-hdl21/bin/python"
PERIOD = 2e-9


# BOUNDS

def test_error_just_inside_the_bound_passes():
    assert sel_accuracy.within(114.9, 100.0)
    assert sel_accuracy.within(85.1, 100.0)


def test_error_just_past_the_bound_fails():
    assert not sel_accuracy.within(115.1, 100.0)
    assert not sel_accuracy.within(84.9, 100.0)


def test_zero_measured_figure_fails():
    with pytest.raises(sel_accuracy.ProofError, match="zero"):
        sel_accuracy.error(1.0, 0.0)


@pytest.mark.parametrize("predicted, measured", [(0.19, 0.0), (-0.19, 0.0), (1.0, 1.19), (-2.0, -1.81)])
def test_pull_just_inside_the_bound_passes(predicted, measured):
    assert sel_accuracy.pull_within(predicted, measured)


@pytest.mark.parametrize("predicted, measured", [(0.21, 0.0), (-0.21, 0.0), (1.0, 1.21), (-2.0, -1.79)])
def test_pull_just_past_the_bound_fails(predicted, measured):
    assert not sel_accuracy.pull_within(predicted, measured)


def row(name, delay_share=0.0, i_pulls=None):
    quiet = [0.0] * sel_accuracy.CODES
    figures = {figure: (1.0, 1.0, 0.0) for figure in sel_accuracy.FIGURES}
    figures["stage1_delay_s"] = (1.0, 1.0, delay_share)
    return {"case": name, **figures, "pulls": {"model": {"i": quiet, "q": quiet}, "ngspice": {"i": i_pulls or quiet, "q": quiet}}}


@pytest.mark.parametrize("shares", [(0.151, 0.149), (0.149, 0.151)])
def test_misses_name_the_figure_past_the_bound_in_either_order(shares):
    rows = [row("a", shares[0]), row("b", shares[1])]
    assert sel_accuracy.misses(rows) == [(f"{'ab'[shares.index(0.151)]}: stage1_delay_s off by 15.1 %, past 15 %", False)]


@pytest.mark.parametrize("codes", [(3, 11), (11, 3)])
def test_misses_name_the_code_past_the_pull_bound(codes):
    pulls = [0.0] * sel_accuracy.CODES
    pulls[codes[0]], pulls[codes[1]] = 0.21, 0.19
    assert sel_accuracy.misses([row("tt", i_pulls=pulls)]) == [
        (f"tt: I code {codes[0]} pull +0.000 deg against +0.210 deg, past 0.2 deg", False)]


def test_a_listed_pull_miss_is_named_and_marked():
    pulls = [0.0] * sel_accuracy.CODES
    pulls[4] = 0.3
    found = sel_accuracy.misses([row("tt_no_neutraliser", i_pulls=pulls), row("tt", delay_share=0.2)])
    assert found == [("tt: stage1_delay_s off by 20.0 %, past 15 %", False),
                     ("tt_no_neutraliser: I code 4 pull +0.000 deg against +0.300 deg, past 0.2 deg", True)]


def test_worst_pull_miss_is_the_largest_either_side():
    pulls = [0.0] * sel_accuracy.CODES
    pulls[2], pulls[9] = 0.05, -0.12
    assert sel_accuracy.largest_pull_miss(row("tt", i_pulls=pulls)) == pytest.approx(0.12)


def test_rows_print_as_a_markdown_table():
    lines = sel_accuracy.table_text([row("tt", 0.05)]).split("\n")
    assert lines[0].startswith("| case |") and len(lines) == 3
    cells = [cell.strip() for cell in lines[2].split("|")]
    assert cells[1] == "tt" and cells[3].endswith("/ 5.0 %") and cells[2].endswith("/ 0.0 %")
    assert len(sel_accuracy.pull_text([row("tt")]).split("\n")) == 2 + 4


# READING

def sine(time, degrees, amplitude=0.4):
    return amplitude * np.sin(2 * np.pi * time / PERIOD - np.radians(degrees))


def code_file(path, delays, start=6 * PERIOD, points=4000, glitch=False):
    """A code's waveforms over the window, each a sine delayed from d0 by its degrees."""
    time = start + np.linspace(0, sel_accuracy.WINDOW_PERIODS * PERIOD, points)
    columns = [sine(time, 0.0)] + [sine(time, delays[name]) for name in ("si", "sq", "loi", "loq")]
    if glitch:
        columns[3][points // 2:points // 2 + 3] = -np.sign(columns[3][points // 2]) * 0.1
    table = np.column_stack([time] + columns)
    path.write_text(" time d0 si sq loi loq\n" + "\n".join(" ".join(f"{value:.12e}" for value in line) for line in table) + "\n")
    return path


def test_stage_figures_against_hand_calculation(tmp_path):
    # si lags d0 by 45 deg, 250 ps at 500 MHz, and loi lags si by 27 deg, 150 ps
    path = code_file(tmp_path / "code0.dat", {"si": 45.0, "sq": 135.0, "loi": 72.0, "loq": 342.0})
    reading = sel_accuracy.read_code(path, PERIOD, 6 * PERIOD)
    found = sel_accuracy.stages(reading, PERIOD)
    assert found["stage1_delay_s"] == pytest.approx(250e-12, abs=0.1e-12)
    assert found["stage2_delay_s"] == pytest.approx(150e-12, abs=0.1e-12)
    assert found["stage1_amp_v"] == pytest.approx(0.4, rel=1e-3)
    assert found["stage2_amp_v"] == pytest.approx(0.4, rel=1e-3)


def readings(errors_i, errors_q, offset=30.0):
    """Readings of every code whose outputs sit off their nominal phases by the errors, lead positive."""
    found = {}
    for code in range(sel_accuracy.CODES):
        nominal = offset + 22.5 * code
        found[code] = {"d0": {"degrees": 10.0}, "loi": {"degrees": (10.0 + nominal - errors_i[code]) % 360.0},
                       "loq": {"degrees": (10.0 + nominal - 90.0 - errors_q[code]) % 360.0}}
    return found


def test_pulls_read_lead_positive_against_i_at_code_0():
    errors_i = [0.0] + [0.01 * code for code in range(1, 16)]
    errors_q = [-0.02 * code for code in range(16)]
    found = sel_accuracy.pulls(readings(errors_i, errors_q))
    assert found["i"] == pytest.approx(errors_i, abs=1e-9)
    assert found["q"] == pytest.approx(errors_q, abs=1e-9)


def test_pulls_of_a_missing_code_fail():
    found = readings([0.0] * 16, [0.0] * 16)
    del found[7]
    with pytest.raises(sel_accuracy.ProofError, match="codes"):
        sel_accuracy.pulls(found)


def test_missing_output_fails(tmp_path):
    with pytest.raises(sel_accuracy.ProofError, match="missing"):
        sel_accuracy.read_code(tmp_path / "code0.dat", PERIOD, 6 * PERIOD)


@pytest.mark.parametrize("text, message", [
    (" time d0 si sq loi loq\n 0 1 1 1 1 1\n 1e-9 1 1 x 1 1\n 2e-9 1 1 1 1 1\n", "could not convert"),
    (" time d0 si sq loi\n 0 1 1 1 1\n 1e-9 1 1 1 1\n 2e-9 1 1 1 1\n", "header"),
    (" time d0 si sq loi loq\n 0 1 1 1 1 1\n 1e-9 1 1 1\n 2e-9 1 1 1 1 1\n", "unequal"),
])
def test_garbled_output_fails(tmp_path, text, message):
    path = tmp_path / "code0.dat"
    path.write_text(text)
    with pytest.raises(sel_accuracy.ProofError, match=message):
        sel_accuracy.read_code(path, PERIOD, 6 * PERIOD)


def test_short_run_fails(tmp_path):
    path = code_file(tmp_path / "code0.dat", {"si": 45.0, "sq": 135.0, "loi": 72.0, "loq": 342.0}, start=7 * PERIOD)
    with pytest.raises(sel_accuracy.ProofError, match="not the window"):
        sel_accuracy.read_code(path, PERIOD, 6 * PERIOD)


def test_glitch_fails(tmp_path):
    path = code_file(tmp_path / "code0.dat", {"si": 45.0, "sq": 135.0, "loi": 72.0, "loq": 342.0}, glitch=True)
    with pytest.raises(sel_accuracy.ProofError, match="loi: .*crossings"):
        sel_accuracy.read_code(path, PERIOD, 6 * PERIOD)


def test_flat_output_fails():
    time = np.linspace(0, 6 * PERIOD, 3000)
    with pytest.raises(sel_accuracy.phase.ReadingError):
        sel_accuracy.signal(time, 0.01 * np.sin(2 * np.pi * time / PERIOD), PERIOD, 0.0)


def test_unsettled_output_fails():
    # the phase slides by 0.005 deg a period, 0.015 deg between the halves' centres
    time = np.linspace(0, 6 * PERIOD, 6000)
    value = 0.4 * np.sin(2 * np.pi * time / PERIOD - np.radians(0.005 * time / PERIOD))
    with pytest.raises(sel_accuracy.phase.ReadingError, match="not settled"):
        sel_accuracy.signal(time, value, PERIOD, 0.0)


def test_settled_output_reads_its_phase():
    time = np.linspace(0, 6 * PERIOD, 6000)
    assert sel_accuracy.signal(time, sine(time, 33.0), PERIOD, 0.0)["degrees"] == pytest.approx(33.0, abs=1e-4)


# DRIVE

def test_resampling_keeps_a_band_limited_period():
    grid = np.arange(1000) / 1000
    shape = np.sin(2 * np.pi * grid) + 0.1 * np.sin(6 * np.pi * grid)
    fine = np.arange(256) / 256
    assert sel_accuracy.resampled(shape, 256) == pytest.approx(np.sin(2 * np.pi * fine) + 0.1 * np.sin(6 * np.pi * fine), abs=1e-12)


def test_every_phase_is_the_first_moved_by_whole_samples():
    shape = np.sin(2 * np.pi * np.arange(256) / 256)
    times, first = sel_accuracy.phase_points(shape, 0, PERIOD)
    for k in range(1, 8):
        moved, values = sel_accuracy.phase_points(shape, k, PERIOD)
        assert moved.tolist() == times.tolist()
        # p_k lags p_0 by k x 22.5 deg
        assert values[:-1] == pytest.approx(np.sin(2 * np.pi * (times[:-1] / PERIOD - k / 16)), abs=1e-12)
        assert values[-1] == values[0]


def test_shape_off_the_sixteenth_grid_fails():
    with pytest.raises(sel_accuracy.ProofError, match="multiple"):
        sel_accuracy.phase_points(np.zeros(250), 1, PERIOD)


def test_drive_sources_sit_about_the_common_mode():
    drive = selector.Drive(0.4, np.sin(2 * np.pi * np.arange(1000) / 1000), 1.6)
    text = sel_accuracy.drive_text(drive)
    sources = {}
    for name, body in re.findall(r"^v(\w+) \w+ vss pwl\(\n(.*?)\n\+ \) r=0$", text, re.M | re.S):
        sources[name] = np.array([float(word) for line in body.split("\n") for word in line[1:].split()][1::2])
    assert sorted(sources) == sorted(f"{side}{k}" for side in "pn" for k in range(8))
    for k in range(8):
        assert sources[f"p{k}"] + sources[f"n{k}"] == pytest.approx(3.2, abs=1e-8)
        assert np.max(sources[f"p{k}"] - sources[f"n{k}"]) == pytest.approx(0.4, rel=1e-3)
        assert len(sources[f"p{k}"]) == sel_accuracy.PWL_POINTS + 1


def test_garbled_shape_fails():
    with pytest.raises(sel_accuracy.ProofError, match="shape"):
        sel_accuracy.drive_text(selector.Drive(0.4, np.array([0.0, np.nan] * 500), 1.6))


# NETLIST

@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    folder = tmp_path_factory.mktemp("phase_sel")
    subprocess.run([HDL, "-m", "generators.phase_sel", CASES / "selector_sizes.json", folder / "phase_sel.spice"], cwd=ROOT, check=True)
    return (folder / "phase_sel.spice").read_text()


def test_no_neutraliser_copy_drops_exactly_the_two_neutralisers(netlist):
    bare = sel_accuracy.strip_neutralisers(netlist)
    assert "xneutral" in netlist and "xneutral" not in bare
    assert bare.count("\nxpair_") == netlist.count("\nxpair_")
    # an instance takes four lines: name, nodes, device and parameters
    assert len(netlist.split("\n")) - len(bare.split("\n")) == 2 * 4


def test_netlist_without_neutralisers_fails(netlist):
    with pytest.raises(sel_accuracy.ProofError, match="0 neutraliser"):
        sel_accuracy.strip_neutralisers(sel_accuracy.strip_neutralisers(netlist))


def test_netlist_without_sel_pair_fails():
    with pytest.raises(sel_accuracy.ProofError, match="0 sel_pair"):
        sel_accuracy.strip_neutralisers((CASES / "phase_sel_ideal.spice").read_text())


def test_tree_goes_on_the_four_summing_nodes_inside_phase_sel(netlist):
    text = sel_accuracy.with_tree(netlist)
    body = text[text.index(".SUBCKT phase_sel"):]
    body = body[:body.index(".ENDS")]
    assert [line.split()[:3] for line in body.split("\n") if line.startswith("ctree_")] == [
        [f"ctree_{node}", node, "vss"] for node in sel_accuracy.SUMMING]


def test_tree_on_a_netlist_without_summing_nodes_fails(netlist):
    with pytest.raises(sel_accuracy.ProofError, match="summing node si_p"):
        sel_accuracy.with_tree(netlist.replace(" si_p ", " sx_p "))


# MODEL

def test_no_neutraliser_sizes_have_a_neutraliser_of_no_width():
    sizes = json.loads((CASES / "selector_sizes.json").read_text())["selector"]
    bare = sel_accuracy.without_neutraliser(sizes)
    assert selector.width(bare["stage1"]["neutraliser"]) == 0
    assert selector.width(sizes["stage1"]["neutraliser"]) > 0
    assert bare["stage1"]["pair"] == sizes["stage1"]["pair"]


def test_q_takes_the_model_pull_of_its_ring_index():
    class Figures:
        pulls_deg = [float(code) for code in range(16)]
    found = sel_accuracy.model_pulls(Figures)
    assert found["i"] == Figures.pulls_deg
    assert found["q"][0] == 12.0 and found["q"][4] == 0.0 and found["q"][15] == 11.0


# BENCH

def test_bench_selects_every_code_on_an_ideal_selector(tmp_path):
    # The deck's selects, signs and reading on a stand-in of ideal selection and sign with an RC a
    # stage: every code of I and Q must sit on its nominal phase.
    library = tmp_path / "empty.lib"
    library.write_text(".lib tt\n.endl tt\n")
    # the shape has no sample at exactly zero, on which a crossing can't be placed
    drive = selector.Drive(0.4, np.sin(2 * np.pi * (np.arange(1000) + 0.3) / 1000), 1.6)
    stages, pulls = sel_accuracy.run_case(sel_accuracy.Case("tt", "tt"), drive, 26e-6, CASES / "phase_sel_ideal.spice",
                                          tmp_path / "run", library, selector.Wire(4e-15, 2e-15), steps=200)
    assert max(abs(value) for channel in pulls.values() for value in channel) < 0.005
    assert 0 < stages["stage1_delay_s"] < PERIOD / 4 and 0 < stages["stage2_delay_s"] < PERIOD / 4
    assert stages["stage1_amp_v"] == pytest.approx(0.4 / np.hypot(1, 2 * np.pi * 500e6 * 10e3 * 14e-15), rel=0.01)


def test_sizes_without_the_selector_wiring_fail():
    with pytest.raises(sel_accuracy.ProofError, match="selector_wiring"):
        sel_accuracy.wire_of({"selector": {}})
    with pytest.raises(sel_accuracy.ProofError, match="selector_wiring"):
        sel_accuracy.wire_of({"selector_wiring": {"summing_fF": "20x", "output_fF": 6.0}})
    found = sel_accuracy.wire_of({"selector_wiring": {"summing_fF": 20.0, "output_fF": 6.0}})
    assert (found.summing_f, found.output_f) == pytest.approx((20e-15, 6e-15))
