from pathlib import Path

import pytest

from abelo import convergence

DECK = Path(__file__).parent.parent / "benches/ring.sp"


def test_deck_lengths_are_read():
    found = convergence.lengths(DECK.read_text())
    assert set(found) == set(convergence.LENGTHS)
    assert all(0 < value < 1e-6 for value in found.values())
    convergence.check_grid(found)


def test_finer_run_halves_the_step_only():
    chosen = {"settle0": 8e-9, "window0": 6e-9, "maxstep0": 16e-12, "settle15": 8e-9, "window15": 16e-9, "maxstep15": 40e-12}
    finer = convergence.finer(chosen)
    assert finer["maxstep0"] == pytest.approx(8e-12) and finer["maxstep15"] == pytest.approx(20e-12)
    assert all(finer[name] == chosen[name] for name in chosen if not name.startswith("maxstep"))


def test_longer_run_doubles_settling_and_window_only():
    chosen = {"settle0": 8e-9, "window0": 6e-9, "maxstep0": 16e-12, "settle15": 8e-9, "window15": 16e-9, "maxstep15": 40e-12}
    longer = convergence.longer(chosen)
    assert longer["settle0"] == pytest.approx(16e-9) and longer["window15"] == pytest.approx(32e-9)
    assert longer["maxstep0"] == chosen["maxstep0"] and longer["maxstep15"] == chosen["maxstep15"]


@pytest.mark.parametrize("variant", ["finer", "longer"])
def test_rewritten_deck_reads_back(variant):
    deck = DECK.read_text()
    changed = convergence.VARIANTS[variant](convergence.lengths(deck))
    assert convergence.lengths(convergence.with_lengths(deck, changed)) == pytest.approx(changed)
    convergence.check_grid(changed)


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
    ({"steps_deg": 0.0499, "step_err_deg": 0.0499, "freq": 0.0049}, True),
    ({"steps_deg": 0.0501, "step_err_deg": 0.01, "freq": 0.0049}, False),
    ({"steps_deg": 0.01, "step_err_deg": 0.0501, "freq": 0.0049}, False),
    ({"steps_deg": 0.01, "step_err_deg": 0.01, "freq": 0.0051}, False),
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


def figures_of(freq_mhz, steps):
    return {code: {"steps_deg": steps, "step_err_deg": max(abs(step - 22.5) for step in steps), "freq_mhz": freq_mhz}
            for code in convergence.CODES}


@pytest.mark.parametrize("finer_off, longer_off", [(True, False), (False, True)])
def test_worst_is_taken_over_the_finer_and_the_longer_run(finer_off, longer_off):
    chosen = convergence.lengths(DECK.read_text())
    even, bent = [22.5] * 16, [22.5] * 15 + [22.54]
    results = {
        ("point", "chosen"): (chosen, 8.0, figures_of(700.0, even)),
        ("point", "finer"): (convergence.finer(chosen), 16.0, figures_of(703.0 if finer_off else 700.7, bent if finer_off else even)),
        ("point", "longer"): (convergence.longer(chosen), 16.0, figures_of(703.0 if longer_off else 700.7, bent if longer_off else even)),
    }
    lines, worst = convergence.summary(results)
    assert worst["freq"] == pytest.approx(3.0 / 703.0)
    assert worst["steps_deg"] == pytest.approx(0.04)
    assert convergence.converged(worst)
    assert lines[0].startswith("point: 8.0 s")
