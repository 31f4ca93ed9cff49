import numpy as np
import pytest

from abelo import phase, ring_mc_post, trim
from abelo.kit import SizingError

HEADER = "time " + " ".join(f"d{k}" for k in range(8))
SEARCH = {"freq0_mhz": 1000.0, "freq15_mhz": 250.0, "search_code": 5}     # a third of the period span: code 5


def waveforms(freq=500e6, steps=None, start=28e-9, window=8.4e-9, points=6000, envelope=None):
    """Eight outputs whose phase steps are the given eight stage delays in degrees, d0 first."""
    steps = [22.5] * 8 if steps is None else steps
    time = start + np.linspace(0, window, points)
    delays = np.cumsum([0.0] + list(steps[:7]))
    scale = envelope(time - start) if envelope else 1.0
    return time, [0.38 * scale * np.sin(2 * np.pi * freq * time - np.radians(delay)) for delay in delays]


def write_run(folder, waves=None, search=SEARCH, log=None):
    if waves is not None:
        rows = np.column_stack([waves[0], *waves[1]])
        text = HEADER + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n"
        (folder / ring_mc_post.WAVEFORMS).write_text(text)
    if log is None and search is not None:
        log = "\n".join(f"{name} = {float(value):.10e}" for name, value in search.items()) + "\n"
    if log is not None:
        (folder / ring_mc_post.LOG).write_text("Circuit: * run at tt, 1.8 V, 27 C\n" + log)


def one_longer(index, longer=0.8):
    """Stage delays that close the ring at 180 degrees, with one of them longer than the rest."""
    steps = [22.5 - longer / 7] * 8
    steps[index] = 22.5 + longer
    return steps


# NEAREST CODE

@pytest.mark.parametrize("first, second", [(1000.0, 250.0), (250.0, 1000.0)])
def test_nearest_code_takes_the_readings_in_either_order(first, second):
    assert trim.nearest_code(first, second, 500.0, 15) == 5


@pytest.mark.parametrize("first, second, code", [(900.0, 300.0, 6), (300.0, 900.0, 6), (550.0, 480.0, 10), (480.0, 550.0, 10)])
def test_nearest_code_on_unequal_frequencies(first, second, code):
    assert trim.nearest_code(first, second, 500.0, 15) == code


def test_nearest_code_at_the_ends_of_the_range():
    assert trim.nearest_code(500.0, 300.0, 500.0, 15) == 0
    assert trim.nearest_code(700.0, 500.0, 500.0, 15) == 15


@pytest.mark.parametrize("slow_ns, code", [(3.002, 7), (2.998, 8)])
def test_code_changes_half_way_between_codes(slow_ns, code):
    # Codes 0 and 15 at 1 and 3 ns put 500 MHz at code 7.5
    assert trim.nearest_code(1000.0, 1e3 / slow_ns, 500.0, 15) == code


@pytest.mark.parametrize("first, second", [(499.9, 300.0), (300.0, 499.9), (900.0, 500.1), (500.1, 900.0)])
def test_target_past_either_end_is_refused_naming_both_frequencies(first, second):
    with pytest.raises(SizingError) as error:
        trim.nearest_code(first, second, 500.0, 15)
    assert f"{first:.4f}" in str(error.value) and f"{second:.4f}" in str(error.value)


def test_equal_or_unusable_frequencies_are_refused():
    with pytest.raises(SizingError):
        trim.nearest_code(500.0, 500.0, 500.0, 15)
    with pytest.raises(SizingError):
        trim.nearest_code(float("nan"), 300.0, 500.0, 15)
    with pytest.raises(SizingError):
        trim.nearest_code(900.0, 0.0, 500.0, 15)


# CROSSED STEP

@pytest.mark.parametrize("index", range(8))
def test_step_across_the_crossed_connection_is_read(tmp_path, index):
    steps = one_longer(index)
    write_run(tmp_path, waveforms(steps=steps))
    found = ring_mc_post.figures(tmp_path)
    assert found["step_deg"] == pytest.approx(steps[7], abs=0.01)
    assert 0.4 < found["code_err_deg"] < 0.81
    assert found["freq_mhz"] == pytest.approx(500.0, rel=1e-4)
    # half the differential peak-to-peak of a 0.38 V sine
    assert found["amp_mv"] == pytest.approx(380.0, rel=1e-3)
    assert found["code"] == 5


def test_both_steps_of_the_crossed_stage_read_the_same():
    time, outputs = waveforms(steps=one_longer(7))
    _, phases = phase.ring_phases(time, outputs)
    taken = phase.steps(phases)
    assert taken[ring_mc_post.CROSSED] == pytest.approx(taken[7], abs=1e-9)
    assert taken[ring_mc_post.CROSSED] == pytest.approx(23.3, abs=0.01)


def test_main_prints_every_figure_once(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, waveforms())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert ring_mc_post.main() == 0
    lines = capsys.readouterr().out.strip().split("\n")
    assert [line.split(" = ")[0] for line in lines] == ["step_deg", "code_err_deg", "freq_mhz", "amp_mv", "code"]
    assert lines[-1] == "code = 5"


# DECK CODE

@pytest.mark.parametrize("code", [4, 6])
def test_deck_code_that_disagrees_fails(tmp_path, monkeypatch, capsys, code):
    write_run(tmp_path, waveforms(), search=SEARCH | {"search_code": code})
    with pytest.raises(ring_mc_post.SearchError, match=f"chose code {code}"):
        ring_mc_post.figures(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert ring_mc_post.main() == 1
    assert "give code 5" in capsys.readouterr().err


def test_deck_code_that_is_not_a_trim_code_fails(tmp_path):
    write_run(tmp_path, waveforms(), search=SEARCH | {"search_code": 5.5})
    with pytest.raises(ring_mc_post.SearchError, match="not a trim code"):
        ring_mc_post.figures(tmp_path)


def test_deck_that_held_an_unreachable_target_to_the_end_fails(tmp_path):
    write_run(tmp_path, waveforms(), search={"freq0_mhz": 480.0, "freq15_mhz": 200.0, "search_code": 0})
    with pytest.raises(ring_mc_post.SearchError, match="outside the trim range"):
        ring_mc_post.figures(tmp_path)


# FILES

def test_missing_log_fails(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, waveforms(), search=None)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert ring_mc_post.main() == 1
    assert "run.log is missing" in capsys.readouterr().err


def test_log_without_a_search_figure_fails(tmp_path):
    write_run(tmp_path, waveforms(), log="freq0_mhz = 1.0e+03\nsearch_code = 5\n")
    with pytest.raises(ring_mc_post.SearchError, match="freq15_mhz"):
        ring_mc_post.figures(tmp_path)


def test_garbled_log_fails(tmp_path):
    write_run(tmp_path, waveforms(), log="freq0_mhz = 1.0e+03\nfreq15_mhz = 2.5e+0x2\nsearch_code = 5\n")
    with pytest.raises(ring_mc_post.SearchError, match="garbled"):
        ring_mc_post.figures(tmp_path)


def test_missing_waveforms_fail(tmp_path, monkeypatch, capsys):
    write_run(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert ring_mc_post.main() == 1
    assert "ring_mc.dat is missing" in capsys.readouterr().err


def test_garbled_waveforms_fail(tmp_path, monkeypatch, capsys):
    write_run(tmp_path)
    (tmp_path / ring_mc_post.WAVEFORMS).write_text(HEADER + "\n0 1 2 3 4 5 6 7 x\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert ring_mc_post.main() == 1
    assert "ring_mc_post:" in capsys.readouterr().err


def test_waveforms_with_wrong_columns_fail(tmp_path):
    write_run(tmp_path)
    (tmp_path / ring_mc_post.WAVEFORMS).write_text("time d0 d1\n0 1 2\n1 2 3\n")
    with pytest.raises(phase.ReadingError, match="columns"):
        ring_mc_post.figures(tmp_path)


# NO OSCILLATION

def test_flat_ring_fails(tmp_path, monkeypatch, capsys):
    time, _ = waveforms()
    write_run(tmp_path, (time, [np.full_like(time, 0.3 * (-1) ** k) for k in range(8)]))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert ring_mc_post.main() == 1
    assert "does not oscillate" in capsys.readouterr().err


def test_unsettled_ring_fails(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, waveforms(envelope=lambda elapsed: 1 - 0.5 * np.exp(-elapsed / 3e-9)))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert ring_mc_post.main() == 1
    assert "has not settled" in capsys.readouterr().err
