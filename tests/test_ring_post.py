import numpy as np
import pytest

from abelo import phase, ring_post


def write(path, header, rows):
    path.write_text(header + "\n" + "\n".join(" ".join(f"{value:.6e}" for value in row) for row in rows) + "\n")


def waveforms(freq=600e6, stop=40e-9, points=20000):
    time = np.linspace(0, stop, points)
    return time, [0.4 * np.sin(2 * np.pi * freq * time - np.radians(22.5 * k)) for k in range(8)]


def test_figures_of_a_clean_ring(tmp_path):
    time, outputs = waveforms()
    write(tmp_path / "ring.dat", "time " + " ".join(f"d{k}" for k in range(8)), np.column_stack([time, *outputs]))
    found = ring_post.figures(*ring_post.read(tmp_path / "ring.dat", 8))
    assert found["freq_mhz"] == pytest.approx(600.0, rel=1e-4)
    assert found["step_err_deg"] < 0.01
    assert found["amp_mv"] == pytest.approx(400.0, rel=1e-3)


def test_missing_file_fails(tmp_path):
    with pytest.raises(phase.ReadingError, match="missing"):
        ring_post.read(tmp_path / "ring.dat", 8)


def test_wrong_columns_fail(tmp_path):
    time, outputs = waveforms()
    write(tmp_path / "ring.dat", "time " + " ".join(f"d{k}" for k in range(7)), np.column_stack([time, *outputs[:7]]))
    with pytest.raises(phase.ReadingError, match="columns"):
        ring_post.read(tmp_path / "ring.dat", 8)


def test_garbled_number_fails(tmp_path):
    (tmp_path / "ring.dat").write_text("time d0 d1 d2 d3 d4 d5 d6 d7\n0 1 2 3 4 5 6 7 x\n")
    with pytest.raises(phase.ReadingError):
        ring_post.read(tmp_path / "ring.dat", 8)


def test_ring_that_stopped_fails():
    time, outputs = waveforms()
    with pytest.raises(phase.ReadingError):
        ring_post.figures(time, [np.where(time < 10e-9, value, 0.05) for value in outputs])


def test_main_fails_without_waveforms(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert ring_post.main() == 1
    assert "missing" in capsys.readouterr().err
