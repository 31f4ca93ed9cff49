from pathlib import Path

import pytest

from abelo import ngspice

CASES = Path(__file__).parent / "cases"


def test_divider_runs(tmp_path):
    assert ngspice.run(CASES / "divider.sp", tmp_path, ["vb"])["vb"] == pytest.approx(1.2)
    assert "num_threads=1" in (tmp_path / ".spiceinit").read_text()


def test_missing_deck_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="missing"):
        ngspice.run(CASES / "no_such_deck.sp", tmp_path, ["vb"])


def test_garbled_output_fails():
    with pytest.raises(ngspice.SimulationError, match="garbled"):
        ngspice.parse((CASES / "garbled.txt").read_text(), ["vb"])


def test_failed_measure_fails():
    with pytest.raises(ngspice.SimulationError, match="failed"):
        ngspice.parse((CASES / "failed_measure.txt").read_text(), ["fmax_mhz"])


def test_missing_figure_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="no figure"):
        ngspice.run(CASES / "divider.sp", tmp_path, ["vb", "va"])


def test_wrdata_is_read_by_its_header(tmp_path):
    path = tmp_path / "out.dat"
    path.write_text(" time v1\n 0 1\n 1e-9 2\n 2e-9 3\n")
    assert ngspice.read_wrdata(path, ["time", "v1"]).tolist() == [[0, 1], [1e-9, 2], [2e-9, 3]]


@pytest.mark.parametrize("text, message", [
    (" time v1\n 0 1\n 1e-9\n 2e-9 3\n", "unequal length"),
    (" time v1\n 0 1\n 1e-9 2\n 1e-9 3\n", "time does not increase"),
    (" time v2\n 0 1\n 1e-9 2\n 2e-9 3\n", "header columns"),
    (" time v1\n 0 1\n 1e-9 x\n 2e-9 3\n", "could not convert"),
    (" time v1\n 0 1\n 1e-9 2\n", "fewer than three"),
])
def test_garbled_wrdata_fails(tmp_path, text, message):
    path = tmp_path / "out.dat"
    path.write_text(text)
    with pytest.raises(ngspice.SimulationError, match=message):
        ngspice.read_wrdata(path, ["time", "v1"])


def test_missing_wrdata_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="missing"):
        ngspice.read_wrdata(tmp_path / "none.dat", ["time", "v1"])
