import numpy as np
import pytest

from abelo import phase, ring_post

HEADER = "time " + " ".join(f"d{k}" for k in range(8))


def waveforms(freq, start=30e-9, window=40e-9, points=20000, errors=(), envelope=None):
    """The measured window of one code: eight outputs 22.5 degrees apart, the step after output k off by errors[k]."""
    time = start + np.linspace(0, window, points)
    delays = np.cumsum([0.0] + [22.5 + (errors[k] if k < len(errors) else 0.0) for k in range(7)])
    scale = envelope(time - start) if envelope else 1.0
    return time, [0.4 * scale * np.sin(2 * np.pi * freq * time - np.radians(delay)) for delay in delays]


def write(path, time, outputs, header=HEADER):
    rows = np.column_stack([time, *outputs])
    path.write_text(header + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")


def write_run(folder, fast=None, slow=None):
    for code, waves in ((ring_post.FAST, fast), (ring_post.SLOW, slow)):
        if waves is not None:
            write(folder / f"ring{code}.dat", *waves)


# TWO CODES

def test_both_codes_give_fmax_fmin_and_span(tmp_path):
    write_run(tmp_path, fast=waveforms(700e6, window=8e-9), slow=waveforms(150e6))
    found = ring_post.combined(ring_post.codes(tmp_path))
    assert found["fmax_mhz"] == pytest.approx(700.0, rel=1e-4)
    assert found["fmin_mhz"] == pytest.approx(150.0, rel=1e-4)
    assert found["span_mhz"] == pytest.approx(550.0, rel=1e-4)
    assert found["step_err_deg"] < 0.01
    assert found["amp_mv"] == pytest.approx(400.0, rel=1e-3)


@pytest.mark.parametrize("fast_error, slow_error", [(0.8, 0.3), (0.3, 0.8), (-0.8, 0.3), (0.3, -0.8)])
def test_worse_step_of_the_two_codes_is_taken(tmp_path, fast_error, slow_error):
    write_run(tmp_path, fast=waveforms(700e6, window=8e-9, errors=(0.0, fast_error)),
              slow=waveforms(150e6, errors=(0.0, 0.0, slow_error)))
    found = ring_post.combined(ring_post.codes(tmp_path))
    assert found["step_err_deg"] == pytest.approx(0.8, abs=0.01)
    assert found["code_err_deg"] == pytest.approx(0.8, abs=0.01)


@pytest.mark.parametrize("fast_scale, slow_scale", [(1.0, 0.9), (0.9, 1.0)])
def test_smaller_amplitude_of_the_two_codes_is_taken(tmp_path, fast_scale, slow_scale):
    fast_time, fast = waveforms(700e6, window=8e-9)
    slow_time, slow = waveforms(150e6)
    write_run(tmp_path, fast=(fast_time, [fast_scale * value for value in fast]),
              slow=(slow_time, [slow_scale * value for value in slow]))
    assert ring_post.combined(ring_post.codes(tmp_path))["amp_mv"] == pytest.approx(360.0, rel=1e-3)


def test_main_prints_every_figure_once(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, fast=waveforms(700e6, window=8e-9), slow=waveforms(150e6))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert ring_post.main() == 0
    names = [line.split(" = ")[0] for line in capsys.readouterr().out.strip().split("\n")]
    assert names == ["fmax_mhz", "fmin_mhz", "span_mhz", "step_err_deg", "code_err_deg", "amp_mv"]


# FILES

def test_missing_second_file_fails(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, fast=waveforms(700e6, window=8e-9))
    with pytest.raises(phase.ReadingError, match="ring15.dat is missing"):
        ring_post.codes(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert ring_post.main() == 1
    assert "missing" in capsys.readouterr().err


def test_main_fails_without_waveforms(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert ring_post.main() == 1
    assert "ring0.dat is missing" in capsys.readouterr().err


def test_wrong_columns_fail(tmp_path):
    time, outputs = waveforms(700e6, window=8e-9)
    write(tmp_path / "ring0.dat", time, outputs[:7], header="time " + " ".join(f"d{k}" for k in range(7)))
    with pytest.raises(phase.ReadingError, match="columns"):
        ring_post.read(tmp_path / "ring0.dat")


def test_garbled_number_fails(tmp_path):
    (tmp_path / "ring0.dat").write_text(HEADER + "\n0 1 2 3 4 5 6 7 x\n")
    with pytest.raises(phase.ReadingError):
        ring_post.read(tmp_path / "ring0.dat")


def test_run_too_short_fails(tmp_path):
    write_run(tmp_path, fast=waveforms(700e6, window=8e-9), slow=waveforms(150e6, window=12e-9))
    with pytest.raises(phase.ReadingError, match="ring15.dat: only"):
        ring_post.codes(tmp_path)


# NO OSCILLATION

def test_ring_at_a_dc_level_fails():
    time, outputs = waveforms(700e6, window=8e-9)
    with pytest.raises(phase.ReadingError, match="does not oscillate"):
        ring_post.figures(time, [np.full_like(time, 0.3 * (-1) ** k) for k in range(8)])


def test_ring_at_a_balanced_dc_point_fails_though_noise_crosses_zero():
    time, _ = waveforms(700e6, window=8e-9)
    noise = np.random.default_rng(1).normal(0.0, 1e-6, (8, len(time)))
    with pytest.raises(phase.ReadingError, match="does not oscillate"):
        ring_post.figures(time, list(noise))


@pytest.mark.parametrize("loss", [0.5, 0.1, 0.04])
def test_ring_dying_out_fails_while_it_still_crosses_zero(loss):
    time, outputs = waveforms(150e6, envelope=lambda elapsed: (1 - loss) ** (elapsed / 40e-9))
    assert len(phase.crossings(time, outputs[0], True)) == 6
    with pytest.raises(phase.ReadingError, match="has not settled"):
        ring_post.figures(time, outputs)


def test_ring_still_starting_fails():
    time, outputs = waveforms(700e6, window=8e-9, envelope=lambda elapsed: 1 - 0.5 * np.exp(-elapsed / 3e-9))
    with pytest.raises(phase.ReadingError, match="has not settled"):
        ring_post.figures(time, outputs)


def test_ring_that_stopped_fails():
    time, outputs = waveforms(700e6, window=8e-9)
    with pytest.raises(phase.ReadingError):
        ring_post.figures(time, [np.where(time < 34e-9, value, 0.05) for value in outputs])


def test_one_output_stuck_fails():
    time, outputs = waveforms(700e6, window=8e-9)
    outputs[5] = np.full_like(time, -0.2)
    with pytest.raises(phase.ReadingError):
        ring_post.figures(time, outputs)
