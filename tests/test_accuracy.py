from pathlib import Path

import numpy as np
import pytest

from abelo import accuracy, gmid, stage

SLICE = Path(__file__).parent / "cases" / "gmid"


def test_error_just_inside_the_bound_passes():
    assert accuracy.within(114.9, 100.0)


def test_error_just_past_the_bound_fails():
    assert not accuracy.within(115.1, 100.0)


@pytest.mark.parametrize("predicted", [85.1, 114.9])
def test_error_is_taken_either_side(predicted):
    assert accuracy.error(predicted, 100.0) == pytest.approx(0.149)


def test_zero_measured_figure_fails():
    with pytest.raises(accuracy.ProofError, match="zero"):
        accuracy.error(1.0, 0.0)


def rows_with(delay_errors):
    return [{"target": f"t{index}", "corner": "tt", "delay_s": (1.0, 1.0, share), "gain": (1.0, 1.0, 0.0),
             "swing_v": (1.0, 1.0, 0.0)} for index, share in enumerate(delay_errors)]


@pytest.mark.parametrize("errors", [(0.151, 0.02), (0.02, 0.151)])
def test_misses_name_the_row_past_the_bound_in_either_order(errors):
    missed = accuracy.misses(rows_with(errors))
    assert missed == [f"t{errors.index(0.151)} at tt: delay_s off by 15.1 %"]


def test_missing_waveforms_fail(tmp_path):
    with pytest.raises(accuracy.ProofError, match="missing"):
        accuracy.measure(tmp_path, 2e-9)


def test_garbled_waveforms_fail(tmp_path):
    (tmp_path / "chain.dat").write_text("time d1 d2 out\n0 0.1 0.1 x\n")
    with pytest.raises(accuracy.ProofError):
        accuracy.measure(tmp_path, 2e-9)


def test_delay_reading_against_hand_calculation(tmp_path):
    # d2 is d1 delayed by 100 ps, so both edges read 100 ps; out swings from 1.4 to 1.8 V
    period = 2e-9
    time = np.linspace(0, 4 * period, 8001)
    d1 = np.sin(2 * np.pi * time / period)
    d2 = np.sin(2 * np.pi * (time - 100e-12) / period)
    out = 1.6 + 0.2 * d2
    np.savetxt(tmp_path / "chain.dat", np.column_stack([time, d1, d2, out]), header="time d1 d2 out", comments="")
    delay, swing = accuracy.measure(tmp_path, period)
    assert delay == pytest.approx(100e-12, rel=1e-3)
    assert swing == pytest.approx(0.4, rel=1e-3)


def test_inverted_stage_reads_half_a_period_late(tmp_path):
    period = 2e-9
    time = np.linspace(0, 4 * period, 8001)
    d1 = np.sin(2 * np.pi * time / period)
    d2 = -np.sin(2 * np.pi * (time - 100e-12) / period)
    np.savetxt(tmp_path / "chain.dat", np.column_stack([time, d1, d2, d2]), header="time d1 d2 out", comments="")
    assert accuracy.measure(tmp_path, period)[0] == pytest.approx(1.1e-9, rel=1e-3)


@pytest.fixture(scope="module")
def tables():
    return gmid.Tables(SLICE)


def test_short_proof_on_the_slice(tables, tmp_path):
    # One chain run, enough to carry a sized stage through the generator, the deck and the reading.
    # make accuracy runs every target at every corner on the full tables after the tests.
    target = accuracy.TARGETS[0]
    rows = accuracy.prove(tables, tmp_path, targets=(target,), corners=("tt",))
    assert [(row["target"], row["corner"]) for row in rows] == [(target.name, "tt")]
    assert accuracy.misses(rows) == [], accuracy.table_text(rows)


def test_chain_deck_takes_each_corner(tables):
    sized = stage.size(tables, accuracy.TARGETS[0])
    for corner in accuracy.CORNERS:
        assert accuracy.params(sized, corner, "kit.lib").startswith(f".lib kit.lib {corner}\n.temp 27\n")
