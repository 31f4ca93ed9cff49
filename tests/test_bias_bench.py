import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from abelo import bias_bench
from abelo.bias_bench import BenchError

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
SWEEP = np.logspace(0, 9, 9 * bias_bench.DECADE_POINTS + 1)


def two_pole(freq, gain=1000.0, first=10e3, second=20e6):
    s = 2j * np.pi * np.asarray(freq)
    return gain / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))


def two_pole_margin(gain=1000.0, first=10e3, second=20e6):
    """Unity-gain frequency and phase margin of two_pole from the quadratic in f squared."""
    a, b, c = 1 / (first * second) ** 2, 1 / first ** 2 + 1 / second ** 2, 1 - gain ** 2
    ugf = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    return ugf, 180 - math.degrees(math.atan(ugf / first) + math.atan(ugf / second))


def resonant(freq, centre=30e6, quality=8.0):
    """two_pole with a resonance past its first crossing, which lifts |T| above 1 again."""
    s, w0 = 2j * np.pi * np.asarray(freq), 2 * np.pi * centre
    return two_pole(freq) * w0 ** 2 / (s ** 2 + s * w0 / quality + w0 ** 2)


def write_loop(path, freq, gain, header="frequency rtop rtop broken broken"):
    """The AC output of voltage injection for a loop gain T: v(break) - v(rtop) = 1 and v(rtop) = -T v(break)."""
    broken = 1 / (1 + gain)
    rtop = -gain * broken
    rows = np.column_stack([freq, rtop.real, rtop.imag, broken.real, broken.imag])
    path.write_text(header + "\n" + "\n".join(" ".join(f"{value:.10e}" for value in row) for row in rows) + "\n")
    return path


# LOOP GAIN

def test_two_pole_margin_against_hand_calculation():
    ugf, pm = bias_bench.margin(SWEEP, two_pole(SWEEP))
    expected_ugf, expected_pm = two_pole_margin()
    assert ugf == pytest.approx(expected_ugf, rel=0.02)
    assert pm == pytest.approx(expected_pm, abs=0.5)
    assert 40 < expected_pm < 80


@pytest.mark.parametrize("second", [2e6, 8e6, 50e6])
def test_margin_follows_the_second_pole(second):
    ugf, pm = bias_bench.margin(SWEEP, two_pole(SWEEP, second=second))
    expected_ugf, expected_pm = two_pole_margin(second=second)
    assert ugf == pytest.approx(expected_ugf, rel=0.02)
    assert pm == pytest.approx(expected_pm, abs=0.5)


def test_last_of_two_crossings_is_taken():
    gain = resonant(SWEEP)
    magnitude = np.abs(gain)
    assert np.count_nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1)) == 2
    fine = np.logspace(np.log10(30e6), np.log10(300e6), 200001)
    fine_gain = resonant(fine)
    last = np.nonzero(np.abs(fine_gain) >= 1)[0][-1]
    whole = np.logspace(0, np.log10(fine[last]), 400001)
    expected_pm = 180 + np.degrees(np.unwrap(np.angle(resonant(whole))))[-1]
    ugf, pm = bias_bench.margin(SWEEP, gain)
    # The phase turns by 35 degrees between the samples either side of this crossing, so the line
    # between them reads it to 1 degree only.
    assert ugf == pytest.approx(fine[last], rel=0.02)
    assert pm == pytest.approx(expected_pm, abs=1.0)
    assert ugf > 30e6


def test_swapped_sign_fails():
    with pytest.raises(BenchError, match="not positive real"):
        bias_bench.margin(SWEEP, -two_pole(SWEEP))


def test_loop_without_gain_fails():
    with pytest.raises(BenchError, match="no loop gain"):
        bias_bench.margin(SWEEP, two_pole(SWEEP, gain=0.9))


def test_sweep_that_ends_above_unity_fails():
    with pytest.raises(BenchError, match="end of the sweep"):
        bias_bench.margin(SWEEP[:300], two_pole(SWEEP[:300]))


def test_loop_output_gives_t_back(tmp_path):
    freq, gain = bias_bench.read_loop(write_loop(tmp_path / "loop.dat", SWEEP, two_pole(SWEEP)))
    assert np.allclose(gain, two_pole(SWEEP), rtol=1e-8)
    assert bias_bench.margin(freq, gain) == pytest.approx(bias_bench.margin(SWEEP, two_pole(SWEEP)))


def test_missing_loop_output_fails(tmp_path):
    with pytest.raises(BenchError, match="missing"):
        bias_bench.read_loop(tmp_path / "loop.dat")


@pytest.mark.parametrize("damage, message", [
    (lambda text: text.replace("1.0000000000e+06", "1.0000000000e+0x", 1), "could not convert"),
    (lambda text: text.replace("broken broken", "broken"), "header"),
    (lambda text: "\n".join(text.split("\n")[:200]) + "\n", "sweep runs from"),
    (lambda text: "\n".join(line + " 0.5" if index == 5 else line for index, line in enumerate(text.split("\n"))), "columns"),
    (lambda text: "\n".join(text.split("\n")[:1]) + "\n", "rows"),
])
def test_garbled_loop_output_fails(tmp_path, damage, message):
    path = write_loop(tmp_path / "loop.dat", SWEEP, two_pole(SWEEP))
    path.write_text(damage(path.read_text()))
    with pytest.raises(BenchError, match=message):
        bias_bench.read_loop(path)


def test_loop_output_with_nan_fails(tmp_path):
    path = write_loop(tmp_path / "loop.dat", SWEEP, two_pole(SWEEP))
    lines = path.read_text().split("\n")
    lines[100] = " ".join(lines[100].split()[:3] + ["nan", "nan"])
    path.write_text("\n".join(lines))
    with pytest.raises(BenchError, match="not a number"):
        bias_bench.read_loop(path)


@pytest.mark.parametrize("injected, opened, agrees", [
    ((10e6, 80.0), (10e6, 81.9), True), ((10e6, 81.9), (10e6, 80.0), True),
    ((10e6, 80.0), (10e6, 82.1), False), ((10e6, 82.1), (10e6, 80.0), False),
    ((10.49e6, 80.0), (10e6, 80.0), True), ((10e6, 80.0), (10.53e6, 80.0), False),
    ((10.6e6, 80.0), (10e6, 80.0), False), ((9.6e6, 80.0), (10e6, 80.0), True),
])
def test_readings_agree_within_2_degrees_and_5_percent(injected, opened, agrees):
    assert bias_bench.loop_agrees(injected, opened) is agrees


# START-UP

def settling(stop=3e-6, delay=50e-9, tau=60e-9, final=50e-6, points=6001):
    time = np.linspace(0, stop, points)
    ring = np.where(time > delay, final * (1 - np.exp(-(time - delay) / tau)), 0.0)
    return time, ring, np.full_like(time, bias_bench.VREF_V)


def test_settling_at_a_known_time():
    time, ring, rtop = settling()
    found = bias_bench.start_up(time, ring, rtop)
    assert found["start_s"] == pytest.approx(50e-9 + 60e-9 * math.log(100), abs=1e-9)
    assert found["ring_a"] == pytest.approx(50e-6, rel=1e-9)
    assert found["note"] == ""


@pytest.mark.parametrize("height, start", [(0.0099, 0.4e-6), (0.0101, 1.8e-6)])
def test_bump_just_inside_and_just_past_one_percent(height, start):
    time = np.linspace(0, 3e-6, 30001)
    ring = np.where(time < 0.4e-6, 40e-6, 50e-6)
    ring = ring + 50e-6 * height * np.clip(1 - np.abs(time - 1.8e-6) / 20e-9, 0, None)
    found = bias_bench.start_up(time, ring, np.full_like(time, 1.2))
    assert found["start_s"] == pytest.approx(start, abs=2e-9)


def test_bias_that_never_starts_gets_the_run_length():
    time = np.linspace(0, 3e-6, 3001)
    found = bias_bench.start_up(time, np.full_like(time, 1e-12), np.full_like(time, 2e-3))
    assert found["start_s"] == pytest.approx(3e-6)
    assert "did not start" in found["note"]


@pytest.mark.parametrize("rtop, started", [(1.2 * 0.991, True), (1.2 * 0.989, False), (1.2 * 1.009, True), (1.2 * 1.011, False)])
def test_rtop_just_inside_and_just_past_one_percent_of_vref(rtop, started):
    time, ring, _ = settling()
    found = bias_bench.start_up(time, ring, np.full_like(time, rtop))
    assert (found["start_s"] < 1e-6) == started


def test_current_still_moving_at_the_end_gets_the_run_length():
    time = np.linspace(0, 3e-6, 3001)
    ring = 50e-6 * (1 + 0.05 * np.sin(2 * np.pi * 5e6 * time))
    found = bias_bench.start_up(time, ring, np.full_like(time, 1.2))
    assert found["start_s"] == pytest.approx(3e-6)
    assert "did not settle" in found["note"]


def write_start(path, time, ring, rtop, header="time ring sel supply rtop"):
    rows = np.column_stack([time, ring, ring / 2, 2.4 * ring, rtop])
    path.write_text(header + "\n" + "\n".join(" ".join(f"{value:.10e}" for value in row) for row in rows) + "\n")
    return path


def test_start_output_is_read_whole(tmp_path):
    time, ring, selector, supply, rtop = bias_bench.read_start(write_start(tmp_path / "start.dat", *settling()))
    assert bias_bench.final(time, supply) == pytest.approx(2.4 * 50e-6, rel=1e-9)


@pytest.mark.parametrize("damage, message", [
    (lambda text: text.replace("e-05", "e-0x", 1), "could not convert"),
    (lambda text: text.replace("supply rtop", "rtop"), "header"),
    (lambda text: "\n".join(text.split("\n")[:3000]) + "\n", "run ends at"),
    (lambda text: "", "header"),
])
def test_garbled_start_output_fails(tmp_path, damage, message):
    path = write_start(tmp_path / "start.dat", *settling())
    path.write_text(damage(path.read_text()))
    with pytest.raises(BenchError, match=message):
        bias_bench.read_start(path)


def test_missing_start_output_fails(tmp_path):
    with pytest.raises(BenchError, match="missing"):
        bias_bench.read_start(tmp_path / "start.dat")


def test_bench_prints_the_run_length_when_the_bias_never_starts(tmp_path, monkeypatch, capsys):
    time = np.linspace(0, 3e-6, 3001)
    found = bias_bench.start_up(time, np.full_like(time, 1e-12), np.full_like(time, 2e-3))
    monkeypatch.setattr(bias_bench, "figures", lambda *args: found | {"sel_a": 0.0, "supply_a": 1e-5, "ugf_hz": 8e6, "pm_deg": 88.0})
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.setenv(name, str(tmp_path))
    loads = tmp_path / "loads.spice"
    loads.write_text("")
    assert bias_bench.main(["--loads", str(loads)]) == 0
    out = capsys.readouterr().out
    assert "start_us = 3.0000" in out and "did not start" in out
    names = [line.split(" = ")[0] for line in out.strip().split("\n") if " = " in line]
    assert names == ["pm_deg", "ugf_mhz", "start_us", "ibias_ring_ua", "ibias_sel_ua", "idd_ua", "rtop_v"]


def test_bench_fails_when_a_simulation_fails(tmp_path, monkeypatch, capsys):
    def failed(*args, **kwargs):
        raise bias_bench.ngspice.SimulationError("ngspice reported: Error: no such vector")
    monkeypatch.setattr(bias_bench.ngspice, "run", failed)
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER"):
        monkeypatch.setenv(name, str(tmp_path))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "lo_bias_extracted.spice"))
    loads = tmp_path / "loads.spice"
    loads.write_text("")
    assert bias_bench.main(["--loads", str(loads)]) == 1
    captured = capsys.readouterr()
    assert "no such vector" in captured.err and " = " not in captured.out


def test_bench_outside_signoff_fails(tmp_path, monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    loads = tmp_path / "loads.spice"
    loads.write_text("")
    assert bias_bench.main(["--loads", str(loads)]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_bench_without_loads_fails(tmp_path, capsys):
    assert bias_bench.main(["--loads", str(tmp_path / "bias_bench.spice")]) == 1
    assert "make netlists" in capsys.readouterr().err


def runs(start=0.40e-6, ring=50e-6, note=""):
    return {"start_s": start, "ring_a": ring, "sel_a": ring / 2, "supply_a": 2.4 * ring, "note": note}


@pytest.mark.parametrize("double, half, moved", [
    (runs(), runs(), []),
    (runs(start=0.4019e-6), runs(start=0.3981e-6), []),
    (runs(start=0.4021e-6), runs(), ["double_length"]),
    (runs(), runs(start=0.3979e-6), ["half_step"]),
    (runs(ring=50.02e-6), runs(ring=49.98e-6), []),
    (runs(ring=50.03e-6), runs(), ["double_length"]),
    (runs(), runs(note="did not start"), ["half_step"]),
])
def test_lengths_that_move_a_figure_are_named(double, half, moved):
    assert bias_bench.lengths_hold({"deck": runs(), "double_length": double, "half_step": half}) == moved


# NETLIST REWRITE

def devices(text):
    """{name: nodes and model} of the lines of subcircuit lo_bias."""
    found = {}
    for line in bias_bench.logical_lines(text):
        if line[:1] and line[0].lower() in "xvlc":
            nodes, model = bias_bench.nodes_of(line)
            found[line.split()[0].lower()] = nodes + [model]
    return found


def test_schematic_gate_on_rtop_moves_to_the_break():
    text, moved = bias_bench.voltage_injection((CASES / "lo_bias_schematic.spice").read_text())
    found = devices(text)
    assert moved == ["xpair_fb"]
    assert found["xpair_fb"] == ["mirror", "rtop_break", "tail", "vss", "sky130_fd_pr__nfet_01v8"]
    assert found["xpair_ref"][:4] == ["gate", "vref", "tail", "vss"]
    assert found["xpass_device"][:4] == ["rtop", "gate", "vdd", "vdd"]
    assert found["xcomp_cap"][:2] == ["rtop", "zero"]
    assert found["vloop"] == ["rtop_break", "rtop", "dc", "0", "ac", "1"]
    assert "w='1.72' l='1' nf='1' ad='int((nf+1)/2) * w/nf * 0.29'" in text
    lines = text.split("\n")
    assert lines.index("vloop rtop_break rtop dc 0 ac 1") == lines.index(".ENDS") - 1


def test_extracted_gate_on_rtop_moves_with_either_terminal_order():
    original = (CASES / "lo_bias_extracted.spice").read_text()
    text, moved = bias_bench.voltage_injection(original)
    found = devices(text)
    assert moved == ["X3", "X4"]
    assert found["x3"][:4] == ["mirror", "rtop_break", "tail", "vss"]
    assert found["x4"][:4] == ["tail", "rtop_break", "mirror", "vss"]
    assert found["x11"][:4] == ["rtop", "vss", "vss", "vss"]
    assert found["cw0"][:2] == ["rtop", "vss"]
    assert "ad=0.4988 pd=4.02 as=0.4988 ps=4.02 w=1.72 l=1" in text
    assert len(text.strip().split("\n")) == len(original.strip().split("\n")) + 1


def test_full_break_holds_dc_through_the_inductor():
    text, moved = bias_bench.full_break((CASES / "lo_bias_schematic.spice").read_text())
    found = devices(text)
    assert moved == ["xpair_fb"]
    assert found["lbreak"] == ["rtop", "rtop_break", "1e+09"]
    assert found["cbreak"] == ["rtop_break", "rtop_drive", "1"]
    assert found["vdrive"][:2] == ["rtop_drive", "0"]
    assert "vloop" not in found


def test_netlist_without_an_nfet_on_rtop_fails():
    text = (CASES / "lo_bias_extracted.spice").read_text().replace("X3 mirror rtop", "X3 mirror vref").replace("X4 tail rtop", "X4 tail vref")
    with pytest.raises(BenchError, match="no sky130_fd_pr__nfet_01v8 of lo_bias has its gate on rtop"):
        bias_bench.voltage_injection(text)


def test_lvt_or_pfet_on_rtop_does_not_count():
    text = (CASES / "lo_bias_schematic.spice").read_text().replace(
        "+ mirror rtop tail vss \n+ sky130_fd_pr__nfet_01v8\n", "+ mirror rtop tail vss \n+ sky130_fd_pr__nfet_01v8_lvt\n")
    with pytest.raises(BenchError, match="has its gate on rtop"):
        bias_bench.voltage_injection(text)


def test_netlist_without_rtop_fails():
    text = (CASES / "lo_bias_schematic.spice").read_text().replace("rtop", "rtap")
    with pytest.raises(BenchError, match="no net rtop"):
        bias_bench.voltage_injection(text)


def test_netlist_without_lo_bias_fails():
    text = (CASES / "lo_bias_schematic.spice").read_text().replace(".SUBCKT lo_bias", ".SUBCKT lo_bias2")
    with pytest.raises(BenchError, match="0 definitions of subcircuit lo_bias"):
        bias_bench.voltage_injection(text)


def test_netlist_with_the_break_net_taken_fails():
    text = (CASES / "lo_bias_extracted.spice").read_text().replace("Cw2 mirror vss", "Cw2 rtop_break vss")
    with pytest.raises(BenchError, match="already has a net rtop_break"):
        bias_bench.voltage_injection(text)


def test_cell_without_ends_fails():
    text = (CASES / "lo_bias_extracted.spice").read_text().replace(".ends lo_bias", "")
    with pytest.raises(BenchError, match="no .ends"):
        bias_bench.voltage_injection(text)


# LOADS AND ONE RUN

def test_loads_follow_the_sizes(tmp_path):
    out = tmp_path / "bias_bench.spice"
    subprocess.run([sys.executable, "-m", "generators.bias_bench", CASES / "bias_sizes.json", out], cwd=ROOT, check=True)
    lines = {line.split()[0]: line.split() for line in out.read_text().split("\n") if line.startswith("x")}
    assert out.read_text().count(".subckt") == 2
    assert lines["xtails"][1:5] == ["tails", "ibias", "vss", "vss"]
    assert lines["xtails"][5:] == ["sky130_fd_pr__nfet_01v8", "w=4.0", "l=1.0", "nf=1", "m=48"]
    assert lines["xdiode"][1:3] == ["ibias", "ibias"]


def test_voltage_injection_against_the_full_break_at_tt(tmp_path):
    loads = tmp_path / "bias_bench.spice"
    subprocess.run([sys.executable, "-m", "generators.bias_bench", CASES / "bias_sizes.json", loads], cwd=ROOT, check=True)
    injected, opened = bias_bench.check_loop(CASES / "lo_bias_schematic.spice", loads, tmp_path)
    assert bias_bench.loop_agrees(injected, opened)
    assert 60 < injected[1] < 120 and 1e6 < injected[0] < 50e6
