import numpy as np
import pytest

from abelo import phase

FREQ = 500e6
STEP = 22.5


def ring(offset=0.0, errors=(), cycles=12, points=2000):
    """Eight differential outputs, each lagging the one before by 22.5 degrees plus its error."""
    time = np.arange(cycles * points) / (points * FREQ)
    delays = np.cumsum([0.0] + [STEP + (errors[k] if k < len(errors) else 0.0) for k in range(7)])
    outputs = [0.4 * np.sin(2 * np.pi * FREQ * time - np.radians(delay)) + offset for delay in delays]
    return time, outputs, delays


def test_offset_sinusoid_keeps_phase():
    time, outputs, delays = ring(offset=0.02)
    cycle, phases = phase.ring_phases(time, outputs)
    assert cycle == pytest.approx(1 / FREQ, rel=1e-6)
    for measured, expected in zip(phases, list(delays) + list(delays + 180)):
        assert abs((measured - expected + 180) % 360 - 180) < 0.01


def test_offset_sinusoid_keeps_its_own_phase():
    time, outputs, delays = ring(offset=0.02)
    measured = phase.delay_degrees(time, outputs[5], 0.0, 1 / FREQ)
    assert abs(measured - delays[5]) < 0.01


def test_one_edge_reading_would_miss_the_offset():
    time, outputs, _ = ring(offset=0.02)
    rises = phase.crossings(time, outputs[0], True)
    one_edge = np.degrees(2 * np.pi * FREQ * rises[0]) % 360
    assert one_edge > 2.0  # asin(0.02 / 0.4) is 2.87 degrees


def test_inverted_signal_reads_half_a_cycle_later():
    time, outputs, _ = ring()
    cycle = phase.period(time, outputs[0])
    reference = phase.crossings(time, outputs[0], True)[0]
    upright = phase.delay_degrees(time, outputs[0], reference, cycle)
    swapped = phase.delay_degrees(time, -outputs[0], reference, cycle)
    assert upright == pytest.approx(0.0, abs=0.01) or upright == pytest.approx(360.0, abs=0.01)
    assert swapped == pytest.approx(180.0, abs=0.01)


def test_steps_close_to_a_full_turn():
    time, outputs, _ = ring(errors=(1.0, -0.5))
    _, phases = phase.ring_phases(time, outputs)
    assert sum(phase.steps(phases)) == pytest.approx(360.0)


@pytest.mark.parametrize("errors, worst", [((2.0, 0.0, -0.5), 2.0), ((0.5, 0.0, -2.0), 2.0), ((-1.6,), 1.6)])
def test_step_error_takes_the_worst_in_either_order(errors, worst):
    time, outputs, _ = ring(errors=errors)
    _, phases = phase.ring_phases(time, outputs)
    assert phase.step_error(phases) == pytest.approx(worst, abs=0.01)


def test_step_error_just_past_the_limit():
    time, outputs, _ = ring(errors=(1.51,))
    _, phases = phase.ring_phases(time, outputs)
    assert phase.step_error(phases) > 1.5


def test_flat_signal_fails():
    time = np.linspace(0, 10e-9, 1000)
    with pytest.raises(phase.ReadingError):
        phase.period(time, np.full_like(time, 0.1))


def test_garbled_waveform_fails():
    time, outputs, _ = ring()
    outputs[3] = outputs[3].copy()
    outputs[3][100] = np.nan
    with pytest.raises(phase.ReadingError):
        phase.ring_phases(time, outputs)


def test_time_that_runs_backwards_fails():
    with pytest.raises(phase.ReadingError):
        phase.crossings([0.0, 2.0, 1.0], [-1.0, 1.0, -1.0], True)


@pytest.mark.parametrize("errors, worst", [((1.0, 1.0, -0.5), 2.0), ((-1.0, -1.0, 0.5), 2.0)])
def test_code_error_adds_the_steps_up_in_either_sense(errors, worst):
    time, outputs, _ = ring(errors=errors)
    _, phases = phase.ring_phases(time, outputs)
    assert phase.code_error(phases) == pytest.approx(worst, abs=0.01)


def test_curved_edge_is_read_between_coarse_samples():
    # a parabola through zero at t0, sampled 16 ps apart: the cubic through four samples is exact
    step, t0 = 16e-12, 53.7e-12
    time = np.arange(10) * step
    value = (time - t0) / step + 0.4 * ((time - t0) / step) ** 2
    found = phase.crossings(time, value, True)
    assert found == pytest.approx([t0], abs=1e-6 * step)
    share = -value[3] / (value[4] - value[3])
    assert abs(time[3] + share * step - t0) > 1e-3 * step  # a line between samples misses it


@pytest.mark.parametrize("offset", [0.0, 0.25, 0.5, 0.75])
def test_steps_do_not_follow_the_sample_grid(offset):
    # edges bent by a shifted third harmonic, 56 samples a period as at the fastest ring point
    points, cycles = 56, 8
    time = (np.arange(cycles * points) + offset) / (points * FREQ)
    outputs = []
    for k in range(8):
        angle = 2 * np.pi * FREQ * time - np.radians(STEP * k)
        outputs.append(np.sin(angle) + 0.3 * np.sin(3 * angle + 1.0))
    _, phases = phase.ring_phases(time, outputs)
    assert phase.step_error(phases) < 0.005
