from pathlib import Path

import pytest

from abelo import loadcheck, ngspice
from abelo.loadcheck import INPUTS, STATES, LoadError

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
CELL = CASES / "load_cell.spice"
HEADER = CASES / "load_header.spice"


def expected(name, state):
    """Capacitance of one input of load_cell in fF, with its stage driven in anti-phase: 5 fF to vss,
    twice the 2 fF from p3 to n3, the 1 fF from p1 to n2 of another stage, and the capacitors that the
    selects switch in (0.25 fF on p3 by sel_i3, 0.4 fF on n5 by sel_q5, 0.1 fF on n0 by sign_i and
    0.1 fF on p6 by sign_q)."""
    value = 5.0 + {"p3": 4.0, "n3": 4.0, "p1": 1.0, "n2": 1.0}.get(name, 0.0)
    if state is None:
        return value
    quadrature = (state + 12) % 16
    switched = {"p3": state % 8 == 3 and 0.25, "n5": quadrature % 8 == 5 and 0.4, "n0": state >= 8 and 0.1, "p6": quadrature >= 8 and 0.1}
    return value + (switched.get(name) or 0.0)


def printed(caps):
    return "\n".join(f"{loadcheck.vector(state, name)} = {caps[name][state]:.10e}" for name in INPUTS for state in STATES) + "\n"


def flat(value=5.0):
    return {name: {state: value for state in STATES} for name in INPUTS}


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    return loadcheck.measure(tmp_path_factory.mktemp("load"), HEADER, CELL)


# SELECT STATES

@pytest.mark.parametrize("code, high", [
    (0, {"sel_i0", "sel_q4", "sign_q"}),
    (3, {"sel_i3", "sel_q7", "sign_q"}),
    (4, {"sel_i4", "sel_q0"}),
    (5, {"sel_i5", "sel_q1"}),
    (8, {"sel_i0", "sel_q4", "sign_i"}),
    (11, {"sel_i3", "sel_q7", "sign_i"}),
    (12, {"sel_i4", "sel_q0", "sign_i", "sign_q"}),
    (15, {"sel_i7", "sel_q3", "sign_i", "sign_q"}),
    (None, set()),
])
def test_selects_of_a_code(code, high):
    assert {name for name, level in loadcheck.selects(code).items() if level} == high


def test_one_pair_of_three_conducts_on_every_phase():
    for state in STATES:
        banks = [loadcheck.bank(state, phase) for phase in range(8)]
        if state is None:
            assert banks == ["d"] * 8
        else:
            assert banks.count("i") == 1 and banks.count("q") == 1
            assert banks.index("q") == (banks.index("i") + 4) % 8


def test_code_out_of_range_fails():
    with pytest.raises(LoadError, match="not one of 0 to 15"):
        loadcheck.selects(16)


# READING ON NGSPICE

def test_capacitors_read_as_the_hand_calculation(measured):
    for name in INPUTS:
        for state in STATES:
            assert measured[name][state] == pytest.approx(expected(name, state), abs=1e-6), (name, state)


def test_capacitor_across_a_stage_reads_twice_its_value(measured):
    assert measured["p3"][None] - measured["p4"][None] == pytest.approx(4.0, abs=1e-6)
    assert measured["n3"][None] - measured["n4"][None] == pytest.approx(4.0, abs=1e-6)


def test_capacitor_between_stages_reads_its_value(measured):
    assert measured["p1"][None] == pytest.approx(6.0, abs=1e-6)
    assert measured["n2"][None] == pytest.approx(6.0, abs=1e-6)


def test_stage_outputs_are_driven_in_anti_phase():
    text = loadcheck.deck(HEADER, CELL)
    assert "vp3 p3 0 dc {vdd-0.2} ac 0\n" in text and "vn3 n3 0 dc {vdd-0.2} ac 0 180\n" in text
    assert "alter vp3 acmag=0.5\nalter vn3 acmag=0.5\nac lin 1 5e+08 5e+08\n" in text
    assert text.count("ac lin") == 8 * 17


def test_spreads_and_worst_input_of_the_capacitors(measured):
    spread = loadcheck.spreads(measured)
    assert spread["p3"] == pytest.approx(0.25, abs=1e-6)
    assert spread["n0"] == pytest.approx(0.1, abs=1e-6) and spread["p6"] == pytest.approx(0.1, abs=1e-6)
    assert spread["n3"] == pytest.approx(0.0, abs=1e-6)
    name, largest = loadcheck.worst(spread)
    assert name == "n5" and largest == pytest.approx(0.4, abs=1e-6)


def test_run_without_cload_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.8\n")
    with pytest.raises(ngspice.SimulationError, match="exited with 1"):
        loadcheck.measure(tmp_path / "run", header, CELL)
    assert "cload" in (tmp_path / "run" / "ngspice.log").read_text()


def reordered(tmp_path, change):
    """load_cell with its .subckt line rewritten by change, which takes and returns the list of ports."""
    text = CELL.read_text()
    start = text.index(".subckt")
    end = text.index("\ncp0")
    words = text[start:end].replace("\n+", " ").split()
    netlist = tmp_path / "cells.spice"
    netlist.write_text(text[:start] + " ".join(words[:2] + change(words[2:])) + text[end:])
    return netlist


def test_ports_are_wired_by_name(tmp_path):
    caps = loadcheck.measure(tmp_path / "run", HEADER, reordered(tmp_path, lambda ports: ports[::-1]))
    assert caps["n5"][1] == pytest.approx(expected("n5", 1), abs=1e-6)
    assert caps["p3"][11] == pytest.approx(expected("p3", 11), abs=1e-6)
    assert "xdut 0 vdd lo_qn" in (tmp_path / "run" / "load.sp").read_text()


@pytest.mark.parametrize("change, message", [
    (lambda ports: ports[:-1], "missing vss, unplanned none"),
    (lambda ports: ports + ["trim"], "missing none, unplanned trim"),
    (lambda ports: [port.replace("sign_q", "sgn_q") for port in ports], "missing sign_q, unplanned sgn_q"),
])
def test_cell_with_other_ports_fails(tmp_path, change, message):
    with pytest.raises(LoadError, match=message):
        loadcheck.measure(tmp_path / "run", HEADER, reordered(tmp_path, change))


def test_netlist_without_the_cell_fails():
    with pytest.raises(LoadError, match="0 definitions of subcircuit phase_sel"):
        loadcheck.cell_ports(CELL.read_text().replace(".subckt phase_sel", ".subckt other_sel"))


# PRINTED OUTPUT

def test_printed_readings_are_read_back():
    caps = flat()
    caps["n2"][7] = 5.125
    assert loadcheck.read(printed(caps)) == caps


def test_missing_reading_fails():
    lines = printed(flat()).split("\n")
    with pytest.raises(LoadError, match="no figure printed for c_c9_p4"):
        loadcheck.read("\n".join(line for line in lines if not line.startswith("c_c9_p4 ")))


@pytest.mark.parametrize("value", ["5.0e-1x", "nan", "-inf", "*****"])
def test_garbled_reading_fails(value):
    text = printed(flat()).replace("c_z_n7 = 5.0000000000e+00", f"c_z_n7 = {value}")
    with pytest.raises(LoadError, match="garbled"):
        loadcheck.read(text)


@pytest.mark.parametrize("value", [0.0, -5.0])
def test_reading_without_capacitance_fails(value):
    caps = flat()
    caps["p1"][None] = value
    with pytest.raises(LoadError, match="p1 at all-zero"):
        loadcheck.read(printed(caps))


def test_ngspice_error_in_the_output_fails():
    with pytest.raises(LoadError, match="ngspice reported"):
        loadcheck.read("Error: no such vector vp3\n" + printed(flat()))


# SPREAD AND WORST INPUT

def test_bound_is_the_spec_row():
    assert loadcheck.bound(ROOT / "signoff" / "lo_core.toml") == 0.3


@pytest.mark.parametrize("high, over", [(5.2999, []), (5.3001, ["n5"])])
def test_spread_just_inside_and_just_past_the_bound(high, over):
    caps = flat()
    caps["n5"][1] = high
    spread = loadcheck.spreads(caps)
    assert loadcheck.past(spread, 0.3) == over
    lines = loadcheck.report(caps, 0.3)
    assert ngspice.parse("\n".join(lines), ["spread_ff"])["spread_ff"] == pytest.approx(high - 5.0, abs=1e-4)
    assert any("past 0.3 fF on n5" in line for line in lines) is bool(over)


@pytest.mark.parametrize("first, second", [(0.20, 0.25), (0.25, 0.20)])
def test_worst_input_in_both_orders(first, second):
    spread = dict.fromkeys(INPUTS, 0.01) | {"p2": first, "n6": second}
    assert loadcheck.worst(spread) == (("n6", second) if second > first else ("p2", first))


@pytest.mark.parametrize("low, high", [(0, None), (None, 0)])
def test_spread_takes_largest_less_least_in_both_orders(low, high):
    caps = flat()
    caps["p7"][low], caps["p7"][high] = 4.9, 5.2
    assert loadcheck.spreads(caps)["p7"] == pytest.approx(0.3)


def test_report_names_the_extremes_and_their_pairs():
    caps = flat()
    caps["p4"][0], caps["p4"][None] = 5.1, 4.95
    lines = loadcheck.report(caps, 0.3)
    assert "loadcheck: p4 4.9500 fF at all-zero (dummy pair conducting) to 5.1000 fF at code 0 (Q pair conducting)" in lines
    assert "loadcheck: worst input p4, 0.1500 fF" in lines
    assert ngspice.parse("\n".join(lines), ["p4_spread_ff", "spread_ff"]) == {"p4_spread_ff": 0.15, "spread_ff": 0.15}


def test_bound_without_the_row_fails(tmp_path):
    config = tmp_path / "lo_core.toml"
    config.write_text('[[spec]]\nname = "other"\nmax = 0.3\n')
    with pytest.raises(LoadError, match="no spec row sel_load_spread"):
        loadcheck.bound(config)


def test_garbled_configuration_fails(tmp_path):
    config = tmp_path / "lo_core.toml"
    config.write_text('[[spec]\nname = "sel_load_spread"\n')
    with pytest.raises(LoadError, match="lo_core.toml"):
        loadcheck.bound(config)


def test_bench_outside_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert loadcheck.main() == 1
    assert "must be set" in capsys.readouterr().err
