import dataclasses
import json
import math
import subprocess
import sys
from pathlib import Path

import pytest

from abelo import cli, design, gmid, ring, stage
from abelo.kit import SizingError

ROOT = Path(__file__).resolve().parents[1]
SLICE = ROOT / "tests" / "cases" / "gmid"


@pytest.fixture(scope="module")
def sizes(block_sizes):
    return block_sizes


def test_ring_is_sized_for_the_trim_rows(sizes):
    predicted = sizes["predicted"]
    trim = predicted["trim"]
    assert predicted["tail_a"] * predicted["load_ohm"] == pytest.approx(0.4)
    assert 0.38 < predicted["swing_v"] <= 0.4
    assert predicted["ring_current_a"] == pytest.approx(8 * predicted["tail_a"])
    assert predicted["startup"]["least_gain"] >= stage.MARGIN_GAIN
    worst = trim["worst"]
    high, low = 500 * (1 + ring.FREQUENCY_MARGIN), 500 * (1 - ring.FMIN_MARGIN)
    assert worst["fmax_mhz"] >= high and worst["fmin_mhz"] <= low
    assert worst["least_gain"] >= stage.MARGIN_GAIN
    assert len(predicted["points"]) == len(predicted["points_with_resistor_tc"]) == 20
    assert trim["inequality"]["margin"] > 0 and "margin" in trim["inequality_with_resistor_tc"]
    if trim["span_refused"]:
        # the whole trim rows could not be met, so the ring reaches 500 MHz with the least current and
        # the span that it misses is named
        assert "no ring size covers the trim rows" in trim["span_refused"]
        assert [miss.split()[0] for miss in trim["span_misses"]] == ["span"]
        assert worst["fmax_mhz"] < high * 1.02
    else:
        assert worst["span_mhz"] >= high and min(worst["span_mhz"], worst["fmax_mhz"]) < high * 1.02


def test_ring_bias_is_one_tail_finger_share(sizes):
    # the ring's copy of lo_bias feeds one tail finger's current into the mirror input at tt
    typical = sizes["predicted"]["bias"]["tt"]
    assert typical["ring_a"] == pytest.approx(sizes["predicted"]["tail_a"] / sizes["stage"]["tail"]["fingers"], rel=1e-3)
    assert sizes["bias"]["ring_mirror"] == sizes["ring"]["mirror"]


def test_sizes_hold_what_the_generators_and_layout_read(sizes):
    for part in ("pair", "load", "tail"):
        assert set(sizes["stage"][part]) >= ({"device", "w", "l"} if part == "load" else {"w_finger", "fingers", "l"})
    assert sizes["ring"]["mirror"]["fingers"] == 1
    assert sizes["stages"] == 8
    for part in ("pass", "copy_ring", "copy_sel", "pair", "load", "tail", "tail_bias"):
        assert set(sizes["bias"][part]) == {"w_finger", "fingers", "l"}
        assert sizes["bias"][part]["l"] >= 1.0
    for part in ("rref", "tail_res", "comp_res"):
        assert set(sizes["bias"][part]) >= {"device", "w", "l"}
    assert sizes["bias"]["comp_cap"]["units"] >= 1


@pytest.mark.parametrize("freq", [0, -5e8, None, float("nan")])
def test_bad_frequency_fails(freq):
    with pytest.raises(SizingError, match="must be positive"):
        design.size(gmid.Tables(SLICE), freq)


def test_frequency_beyond_reach_fails():
    with pytest.raises(SizingError, match="beyond the reach"):
        design.size(gmid.Tables(SLICE), 40e9)


def test_cli_writes_the_sizes(sizes):
    assert sizes["stage"]["pair"]["fingers"] >= 2
    assert sizes["generator"].startswith("abelo size")


def test_cli_sizes_one_stage(tmp_path):
    out = tmp_path / "stage.json"
    assert cli.main(["size", "--swing", "0.4", "--delay", "125e-12", "--load", "30e-15", "--tables", str(SLICE), "--out", str(out)]) == 0
    assert json.loads(out.read_text())["predicted"]["delay_s"] == pytest.approx(125e-12, rel=0.02)


@pytest.mark.parametrize("arguments, message", [
    (["--delay", "10e-12", "--load", "30e-15"], "beyond the reach"),
    (["--delay", "125e-12", "--load=-30e-15"], "negative"),
    (["--swing", "0.9", "--delay", "125e-12", "--load", "30e-15"], "beyond the headroom at 1.62 V"),
])
def test_cli_refuses_bad_input_and_writes_nothing(tmp_path, capsys, arguments, message):
    out = tmp_path / "sizes" / "stage.json"
    if "--swing" not in arguments:
        arguments = ["--swing", "0.4"] + arguments
    assert cli.main(["size", *arguments, "--tables", str(SLICE), "--out", str(out)]) == 1
    assert message in capsys.readouterr().err
    assert not out.parent.exists() or list(out.parent.iterdir()) == []


def test_cli_refuses_a_missing_load():
    with pytest.raises(SystemExit):
        cli.main(["size", "--swing", "0.4", "--delay", "125e-12", "--tables", str(SLICE)])


@pytest.mark.parametrize("damage", ["missing", "garbled"])
def test_cli_refuses_a_missing_or_garbled_table_and_writes_nothing(tmp_path, capsys, damage):
    folder = tmp_path / "tables"
    folder.mkdir()
    if damage == "garbled":
        for path in SLICE.glob("*.csv"):
            (folder / path.name).write_text(path.read_text().replace("e-05", "e-0S", 1))
    out = tmp_path / "lo_core.json"
    assert cli.main(["size", "--freq", "500e6", "--tables", str(folder if damage == "garbled" else tmp_path / "none"),
                     "--out", str(out)]) == 1
    assert ("not a number" if damage == "garbled" else "run 'abelo tables' first") in capsys.readouterr().err
    assert not out.exists()


def test_command_line_entry_point(tmp_path):
    done = subprocess.run([sys.executable, "-m", "abelo.cli", "size", "--swing", "0.4", "--delay", "125e-12", "--load", "30e-15",
                           "--tables", str(SLICE), "--out", str(tmp_path / "stage.json")], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "wrote" in done.stdout


def test_rounds_settle_only_when_the_selector_wire_moves_less_than_its_tolerance():
    floor = ring.Floor(15e-15, 16.6e-15, 0.84, 9.0, neutral_w=0.84)
    step = design.WIRE_SETTLED_F
    assert design.settled(floor, dataclasses.replace(floor, selector_wire_f=floor.selector_wire_f + 0.98 * step))
    assert design.settled(floor, dataclasses.replace(floor, selector_wire_f=floor.selector_wire_f - 0.98 * step))
    assert not design.settled(floor, dataclasses.replace(floor, selector_wire_f=floor.selector_wire_f + 1.02 * step))
    assert not design.settled(floor, dataclasses.replace(floor, selector_wire_f=floor.selector_wire_f - 1.02 * step))
    assert not design.settled(floor, dataclasses.replace(floor, selector_w=1.0))


def test_ring_node_carries_phase_sel_inputs_weighed_by_the_ring_wave(sizes):
    from abelo import wiring

    lines = sizes["selector_wiring"]
    committed = wiring.load_selector(ROOT / lines["file"])
    assert lines["input_fF"] == pytest.approx(ring.selector_wire(committed["input_fF"], lines["line_weights"]))
    # the ring's edges are steeper than a sinusoid's, and the complement always counts twice
    assert 1 - math.cos(math.radians(22.5)) < lines["line_weights"][1] < 0.5
    assert lines["line_weights"][-1] == pytest.approx(2.0, abs=1e-3)
    assert lines["weighed_by"] == f"the ring's wave at {sizes['predicted']['trim']['worst']['span_at']}"
