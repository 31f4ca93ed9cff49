import json
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
HDL = ROOT / ".venv-hdl21/bin/python"
CELLS = ("cml_stage", "trim_bank", "ring_vco", "phase_sel")


@pytest.fixture(scope="module")
def netlists(tmp_path_factory, block_sizes):
    folder = tmp_path_factory.mktemp("netlist")
    sizes = folder / "lo_core.json"
    sizes.write_text(json.dumps(block_sizes))
    for cell in CELLS:
        subprocess.run([HDL, "-m", f"generators.{cell}", sizes, folder / f"{cell}.spice"], cwd=ROOT, check=True)
    return {cell: (folder / f"{cell}.spice").read_text() for cell in CELLS} | {"sizes": json.loads(sizes.read_text())}


def instances(text):
    """{instance: [nodes..., subcircuit]} of the netlister's continued lines."""
    joined = re.sub(r"\n\+", " ", text)
    return {line.split()[0]: line.split()[1:] for line in joined.split("\n") if line.startswith("x")}


def test_ports_in_the_planned_order(netlists):
    joined = re.sub(r"\n\+", " ", netlists["ring_vco"])
    ports = re.search(r"(?m)^\.SUBCKT ring_vco (.*)$", joined)[1].split()
    assert ports == [f"p{k}" for k in range(8)] + [f"n{k}" for k in range(8)] + [f"trim{k}" for k in range(4)] + ["ibias", "vdd", "vss"]
    bank = re.search(r"(?m)^\.SUBCKT trim_bank (.*)$", re.sub(r"\n\+", " ", netlists["trim_bank"]))[1].split()
    assert bank == ["node", "trim0", "trim1", "trim2", "trim3", "vss"]
    stage = re.search(r"(?m)^\.SUBCKT cml_stage (.*)$", re.sub(r"\n\+", " ", netlists["cml_stage"]))[1].split()
    assert stage == ["inp", "inn", "outp", "outn", "nbias", "vdd", "vss"]


def test_ring_closes_crossed(netlists):
    found = instances(netlists["ring_vco"])
    assert found["xstage0"][:4] == ["n7", "p7", "p0", "n0"]
    for k in range(1, 8):
        assert found[f"xstage{k}"][:4] == [f"p{k - 1}", f"n{k - 1}", f"p{k}", f"n{k}"]


def test_stage_devices_follow_the_sizes(netlists):
    stage = netlists["sizes"]["stage"]
    found = instances(netlists["cml_stage"])
    assert found["xload_p"][:3] == ["vdd", "outp", "vss"] and found["xload_p"][3] == "sky130_fd_pr__" + stage["load"]["device"]
    assert f"l='{stage['load']['l']:g}'" in " ".join(found["xload_p"])
    assert found["xpair_p"][:4] == ["outn", "inp", "tail", "vss"]
    # the pair as two-finger groups about one drain, as the layout draws it
    pair = " ".join(found["xpair_p"])
    assert f"w='{2 * stage['pair']['w_finger']:g}'" in pair and "nf='2'" in pair and f"m='{stage['pair']['fingers'] // 2}'" in pair
    assert f"m='{stage['tail']['fingers']}'" in " ".join(found["xsource"])


def test_every_ring_node_has_its_own_trim_slice(netlists):
    found = instances(netlists["ring_vco"])
    slices = {name: nodes for name, nodes in found.items() if nodes[-1] == "trim_bank"}
    assert sorted(nodes[0] for nodes in slices.values()) == sorted([f"p{k}" for k in range(8)] + [f"n{k}" for k in range(8)])
    assert all(nodes[1:6] == ["trim0", "trim1", "trim2", "trim3", "vss"] for nodes in slices.values())


def test_trim_branches_are_binary_with_one_switch_of_their_whole_width(netlists):
    found = instances(netlists["trim_bank"])
    unit, switch = netlists["sizes"]["trim"]["unit"], netlists["sizes"]["trim"]["switch"]
    for k, weight in enumerate((1, 2, 4, 8)):
        cap, fet = " ".join(found[f"xcap{k}"]), " ".join(found[f"xswitch{k}"])
        assert found[f"xcap{k}"][:3] == ["node", f"bottom{k}", "sky130_fd_pr__cap_mim_m3_1"]
        assert f"w='{unit['w']}'" in cap and f"m='{weight}'" in cap
        assert found[f"xswitch{k}"][:4] == [f"bottom{k}", f"trim{k}", "vss", "vss"]
        # one device of weight x w_finger, in two fingers about one drain where the sizes split it
        fingers = switch["fingers"][k]
        assert f"w='{weight * switch['w_finger']:g}'" in fet and f"nf='{fingers}'" in fet and "m='1'" in fet


def test_ring_bench_joins_phase_sel_port_by_port_at_code_0(netlists):
    from abelo import selector

    deck = re.sub(r"\n\+", " ", (ROOT / "benches/ring_circuit.sp").read_text())
    ports = re.search(r"(?m)^\.SUBCKT phase_sel (.*)$", re.sub(r"\n\+", " ", netlists["phase_sel"]))[1].split()
    nodes = instances(deck)["xsel"]
    assert nodes[-1] == "phase_sel"
    assert nodes[:-1] == [{"ibias": "ibias_sel"}.get(port, port) for port in ports]

    # every select and sign held at its level of code 0, and each output loaded by cload
    word = selector.select_word(0)
    levels = {f"{bank}{k}": bit for bank in ("sel_i", "sel_q") for k, bit in enumerate(word[bank])} | {"sign_i": word["sign_i"], "sign_q": word["sign_q"]}
    sources = {line.split()[1]: line.split()[3] for line in deck.split("\n") if re.match(r"^v(sel|sign)_", line)}
    assert sources == {name: "{vdd}" if high else "0" for name, high in levels.items()}
    loads = {line.split()[1]: line.split()[3] for line in deck.split("\n") if line.startswith("cl_")}
    assert loads == dict.fromkeys(("lo_ip", "lo_in", "lo_qp", "lo_qn"), "{cload}")
