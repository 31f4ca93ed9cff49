import json
import math

import pytest

from abelo import cli, wiring

from conftest import ROOT

CASES = ROOT / "tests" / "cases" / "wiring"


def report(tmp_path, value):
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"figures": {"ring_vco.wiring_fF": value}}))
    return path


def committed(tmp_path, total=200.0):
    path = tmp_path / "wiring.json"
    path.write_text(json.dumps({"run": "a test", "wiring_fF": total, "node_fF": dict.fromkeys(wiring.NODES, 7.0)}))
    return path


def test_node_wiring_against_hand_calculation():
    # p0: 4 fF to vss and 1.5 fF to n0 in its floor, 0.4 and 0.9 fF of fringe to plates 0 and 3; plate 3
    # carries 2 fF to vss and 0.5 fF to trim3, and the 0.7 fF between two plates of one slice is left out
    found = wiring.node_wiring(CASES / "ring_vco.spice")
    floor, fringe, plates = found["p0"]
    assert floor == pytest.approx(4.0 + 1.5)
    assert fringe == pytest.approx([0.4, 0.0, 0.0, 0.9])
    assert plates == pytest.approx([0.0, 0.0, 0.0, 2.5])
    assert found["n0"][0] == pytest.approx(5.5 + 1.5) and found["n7"][0] == pytest.approx(8.0)


def test_record_writes_the_run_with_its_figures(tmp_path):
    out = tmp_path / "wiring.json"
    data = wiring.record(report(tmp_path, 228.154), CASES / "ring_vco.spice", "a named run", out)
    assert data["wiring_fF"] == pytest.approx(228.154)
    assert wiring.load(out)["run"] == "a named run"
    assert wiring.load(out)["node_fF"]["p0"] == pytest.approx(5.5)
    assert wiring.load(out)["fringe_fF"]["p0"] == pytest.approx([0.4, 0.0, 0.0, 0.9])
    assert wiring.load(out)["bottom_fF"]["p0"] == pytest.approx([0.0, 0.0, 0.0, 2.5])


@pytest.mark.parametrize("now", [180.2, 219.8])
def test_wiring_within_ten_percent_passes(tmp_path, now):
    wiring.compare(committed(tmp_path), report(tmp_path, now))


@pytest.mark.parametrize("now", [179.8, 220.2])
def test_wiring_past_ten_percent_fails(tmp_path, now):
    with pytest.raises(wiring.WiringError, match="past 10"):
        wiring.compare(committed(tmp_path), report(tmp_path, now))


def test_missing_report_figure_fails(tmp_path):
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"figures": {"cml_stage.wiring_fF": 27.6}}))
    with pytest.raises(wiring.WiringError, match="no ring_vco.wiring_fF"):
        wiring.compare(committed(tmp_path), path)
    with pytest.raises(wiring.WiringError, match="no figures"):
        wiring.report_figure(tmp_path / "none.json")


def test_garbled_or_missing_netlist_fails(tmp_path):
    garbled = tmp_path / "garbled.spice"
    garbled.write_text((CASES / "ring_vco.spice").read_text().replace("Cw3 p1 vss 7e-15", "Cw3 p1 vss 7e-1S"))
    with pytest.raises(wiring.WiringError, match="not a number"):
        wiring.node_wiring(garbled)
    with pytest.raises(wiring.WiringError, match="missing"):
        wiring.node_wiring(tmp_path / "none.spice")
    bare = tmp_path / "bare.spice"
    bare.write_text((CASES / "ring_vco.spice").read_text().replace("Cw9 p7 vss 7e-15\n", ""))
    with pytest.raises(wiring.WiringError, match="no wiring on p7"):
        wiring.node_wiring(bare)


def test_garbled_committed_file_fails(tmp_path):
    path = tmp_path / "wiring.json"
    path.write_text('{"run": "x", "wiring_fF": "lots"}')
    with pytest.raises(wiring.WiringError, match="no committed wiring"):
        wiring.load(path)


def test_check_command_fails_past_the_tolerance(tmp_path, capsys):
    assert cli.main(["wiring", "check", "--committed", str(committed(tmp_path)), "--report", str(report(tmp_path, 250.0))]) == 1
    assert "past 10" in capsys.readouterr().err
    assert cli.main(["wiring", "check", "--committed", str(committed(tmp_path)), "--report", str(report(tmp_path, 205.0))]) == 0


def test_committed_wiring_names_its_run():
    data = wiring.load(ROOT / "runs" / "ring_vco.wiring.json")
    assert data["run"].startswith("signoff run")


def test_record_without_a_run_fails(tmp_path):
    with pytest.raises(wiring.WiringError, match="must name the run"):
        wiring.record(report(tmp_path, 228.154), CASES / "ring_vco.spice", " ", tmp_path / "wiring.json")
    assert not (tmp_path / "wiring.json").exists()


# PHASE_SEL

def test_differential_wiring_counts_the_partner_twice():
    found = wiring.differential_wiring(CASES / "phase_sel.spice", wiring.SELECTOR_PAIRS["summing"])
    # si_p: 3.0 to vss, 0.1 to lo_ip and twice the 1.5 to si_n; si_n: 4.0 + 0.5 + 2 x 1.5
    assert found["si_p"] == pytest.approx(3.0 + 0.1 + 2 * 1.5)
    assert found["si_n"] == pytest.approx(4.0 + 0.5 + 2 * 1.5)
    assert found["sq_p"] == pytest.approx(3.5 + 2 * 1.0) and found["sq_n"] == pytest.approx(3.5 + 2 * 1.0)


def test_input_wiring_sorts_each_ring_line_by_phase_difference():
    found = wiring.input_wiring(CASES / "phase_sel.spice")
    # p0: 1.0 to vss, 0.5 to its complement n0, 2.0 to p1 and 0.4 to n7, each one step of 22.5 degrees
    # away (n7 runs at 337.5 degrees, across the crossed link)
    assert found["p0"] == pytest.approx([1.0, 2.4, 0, 0, 0, 0, 0, 0, 0.5])
    assert found["p1"] == pytest.approx([1.0, 2.0, 0, 0, 0, 0, 0, 0, 0])
    assert found["n0"] == pytest.approx([1.0, 0, 0, 0, 0, 0, 0, 0, 0.5])
    assert found["p2"] == pytest.approx([1.3, 0, 0, 0, 0, 0, 0, 0, 0])
    assert found["n7"] == pytest.approx([1.0, 0.4, 0, 0, 0, 0, 0, 0, 0])
    # p3 at 67.5 and n1 at 202.5 degrees: six steps apart, seen from either end
    assert found["p3"] == pytest.approx([1.0, 0, 0, 0, 0, 0, 0.25, 0, 0])
    assert found["n1"] == pytest.approx([1.0, 0, 0, 0, 0, 0, 0.25, 0, 0])


def test_input_wiring_without_a_ring_line_fails(tmp_path):
    text = (CASES / "phase_sel.spice").read_text()
    missing = tmp_path / "missing.spice"
    missing.write_text("\n".join(line for line in text.split("\n") if " p3 " not in line))
    with pytest.raises(wiring.WiringError, match="no wiring on p3"):
        wiring.input_wiring(missing)
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(text.replace("C40 p0 n0 0.5e-15", "C40 p0 n0"))
    with pytest.raises(wiring.WiringError, match="unreadable capacitor line"):
        wiring.input_wiring(garbled)


def test_selector_record_and_check(tmp_path):
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"figures": {"phase_sel.wiring_fF": 50.0}}))
    out = tmp_path / "phase_sel.wiring.json"
    data = wiring.record_selector(path, CASES / "phase_sel.spice", "a named run", out)
    assert data["output_fF"]["lo_in"] == pytest.approx(2.0 + 2 * 0.25)
    assert wiring.load_selector(out)["summing_fF"]["si_n"] == pytest.approx(7.5)
    assert wiring.load_selector(out)["input_fF"]["n0"] == pytest.approx([1.0, 0, 0, 0, 0, 0, 0, 0, 0.5])
    path.write_text(json.dumps({"figures": {"phase_sel.wiring_fF": 55.1}}))
    with pytest.raises(wiring.WiringError, match="phase_sel.wiring_fF is 55.10 fF"):
        wiring.compare(out, path, cell=wiring.SELECTOR)
    path.write_text(json.dumps({"figures": {"phase_sel.wiring_fF": 54.9}}))
    assert wiring.compare(out, path, cell=wiring.SELECTOR)[1] == pytest.approx(54.9)


def test_selector_wiring_without_a_net_or_with_a_garbled_line_fails(tmp_path):
    text = (CASES / "phase_sel.spice").read_text()
    missing = tmp_path / "missing.spice"
    missing.write_text("\n".join(line for line in text.split("\n") if "sq_" not in line))
    with pytest.raises(wiring.WiringError, match="no wiring on sq_p, sq_n"):
        wiring.differential_wiring(missing, wiring.SELECTOR_PAIRS["summing"])
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(text.replace("C4 sq_p vss 3.5e-15", "C4 sq_p vss 3.5x"))
    with pytest.raises(wiring.WiringError, match="not a number"):
        wiring.differential_wiring(garbled, wiring.SELECTOR_PAIRS["summing"])
    with pytest.raises(wiring.WiringError, match="missing"):
        wiring.differential_wiring(tmp_path / "none.spice", wiring.SELECTOR_PAIRS["summing"])
    (tmp_path / "bad.json").write_text(json.dumps({"run": "x", "wiring_fF": 10.0, "summing_fF": {}}))
    with pytest.raises(wiring.WiringError):
        wiring.load_selector(tmp_path / "bad.json")


def test_selector_wiring_with_a_short_or_negative_input_fails(tmp_path):
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"figures": {"phase_sel.wiring_fF": 50.0}}))
    data = wiring.record_selector(path, CASES / "phase_sel.spice", "a named run", tmp_path / "good.json")
    for name, parts in (("short", [1.0] * 8), ("negative", [1.0] * 8 + [-0.1])):
        (tmp_path / f"{name}.json").write_text(json.dumps(data | {"input_fF": data["input_fF"] | {"p5": parts}}))
        with pytest.raises(wiring.WiringError, match="needs 9 capacitances"):
            wiring.load_selector(tmp_path / f"{name}.json")
    (tmp_path / "none.json").write_text(json.dumps({key: value for key, value in data.items() if key != "input_fF"}))
    with pytest.raises(wiring.WiringError, match="no committed wiring"):
        wiring.load_selector(tmp_path / "none.json")


@pytest.mark.parametrize("scale, holds", [(1.099, True), (0.901, True), (1.101, False), (0.899, False)])
def test_ring_inputs_just_inside_and_just_past_the_tolerance(tmp_path, scale, holds):
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"figures": {"phase_sel.wiring_fF": 50.0}}))
    out = tmp_path / "committed.json"
    data = wiring.record_selector(path, CASES / "phase_sel.spice", "a named run", out)
    # every ring input's capacitances scaled together scale their mean by the same factor
    out.write_text(json.dumps(data | {"input_fF": {net: [part / scale for part in parts] for net, parts in data["input_fF"].items()}}))
    if holds:
        assert wiring.compare_inputs(out, CASES / "phase_sel.spice")[2] == pytest.approx(scale - 1, abs=2e-3)
    else:
        with pytest.raises(wiring.WiringError, match="ring inputs carry"):
            wiring.compare_inputs(out, CASES / "phase_sel.spice")


def test_ring_inputs_without_an_extracted_netlist_fail(tmp_path):
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"figures": {"phase_sel.wiring_fF": 50.0}}))
    wiring.record_selector(path, CASES / "phase_sel.spice", "a named run", tmp_path / "committed.json")
    with pytest.raises(wiring.WiringError, match="missing"):
        wiring.compare_inputs(tmp_path / "committed.json", tmp_path / "none.spice")
