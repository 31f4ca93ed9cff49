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
