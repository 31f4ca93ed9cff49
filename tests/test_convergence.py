from pathlib import Path

import pytest

from abelo import convergence

DECK = Path(__file__).parent.parent / "benches/ring.sp"


def test_deck_lengths_are_read():
    found = convergence.lengths(DECK.read_text())
    assert set(found) == set(convergence.LENGTHS)
    assert all(0 < value < 1e-6 for value in found.values())
    convergence.check_grid(found)


def test_doubled_run_is_twice_as_long_with_half_the_step():
    chosen = {"settle0": 30e-9, "window0": 8e-9, "maxstep0": 8e-12, "settle15": 30e-9, "window15": 40e-9, "maxstep15": 32e-12}
    longer = convergence.doubled(chosen)
    assert longer["settle0"] == pytest.approx(60e-9) and longer["window15"] == pytest.approx(80e-9)
    assert longer["maxstep0"] == pytest.approx(4e-12) and longer["maxstep15"] == pytest.approx(16e-12)


def test_rewritten_deck_reads_back():
    deck = DECK.read_text()
    longer = convergence.doubled(convergence.lengths(deck))
    assert convergence.lengths(convergence.with_lengths(deck, longer)) == pytest.approx(longer)


@pytest.mark.parametrize("word, seconds", [("30n", 30e-9), ("8p", 8e-12), ("1.2e-08", 1.2e-8), ("0.5u", 0.5e-6)])
def test_lengths_in_ngspice_notation(word, seconds):
    assert convergence.seconds(word) == pytest.approx(seconds)


def test_deck_without_a_length_fails():
    deck = DECK.read_text().replace("let window15 =", "let window_15 =")
    with pytest.raises(convergence.ConvergenceError, match="window15"):
        convergence.lengths(deck)


def test_window_off_the_step_grid_fails():
    chosen = convergence.lengths(DECK.read_text()) | {"window0": 8.004e-9}
    with pytest.raises(convergence.ConvergenceError, match="whole number"):
        convergence.check_grid(chosen)


def test_folder_that_is_not_a_signoff_run_fails(tmp_path):
    with pytest.raises(convergence.ConvergenceError):
        convergence.prepare(tmp_path, tmp_path / "copy", convergence.lengths(DECK.read_text()))


@pytest.mark.parametrize("worst, passed", [
    ({"steps_deg": 0.0499, "step_err_deg": 0.01, "freq": 0.0009}, True),
    ({"steps_deg": 0.0501, "step_err_deg": 0.01, "freq": 0.0009}, False),
    ({"steps_deg": 0.01, "step_err_deg": 0.0501, "freq": 0.0009}, False),
    ({"steps_deg": 0.01, "step_err_deg": 0.01, "freq": 0.0011}, False),
])
def test_limits_just_inside_and_just_past(worst, passed):
    assert convergence.converged(worst) is passed


@pytest.mark.parametrize("order", [1, -1])
def test_largest_step_difference_in_either_order(order):
    steps = [[22.5] * 16, [22.5] * 15 + [22.53]][::order]
    short = {code: {"steps_deg": steps[0], "step_err_deg": 0.0, "freq_mhz": 500.0} for code in convergence.CODES}
    long = {code: {"steps_deg": steps[1], "step_err_deg": 0.0, "freq_mhz": 500.5} for code in convergence.CODES}
    found = convergence.compare(short, long)
    assert all(value["steps_deg"] == pytest.approx(0.03) and value["freq"] == pytest.approx(0.5 / 500.5) for value in found.values())
